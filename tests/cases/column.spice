* small column for the netlist readers
.subckt integrator inp inn sum out vdd vss
xamp inp inn out vdd vss amp
xc0 sum out cap_cmim w=2.53u l=2.53u
xc1 out sum cap_cmim w=2.53u
+ l=2.53u m=2
cwire sum out 0.2f
xpar sum out cparasitic C=1f
xtop sum vss cparasitic C=5f
.ends

.subckt amp inp inn out vdd vss
xm1 la inn tail vss sg13_lv_nmos w=2u l=8u
xm2 out inp tail vss sg13_lv_nmos w=2u l=8u
xm3 la la vdd vdd sg13_lv_pmos w=1u l=4u
xm4 out la vdd vdd sg13_lv_pmos w=1u l=4u
.ends

.subckt switch a b vdd vss
xmn a vss b vss sg13_lv_nmos w=0.15u l=0.13u
xmp a vdd b vdd sg13_lv_pmos w=0.2u l=0.13u
xdummy b vss b vss sg13_lv_nmos w=0.15u l=0.13u ; both ends on b
.ends

.subckt synapse sum vref
xc0 top0 bot0 cap_cmim w=2.53u l=2.53u
xc1[1] top1 bot1 cap_cmim w=2.53u l=2.53u
xc1[0] top1 bot1 cap_cmim w=2.53u l=2.53u
xsw sum top0 vdd 0 switch
.ends

.subckt mixed sum out
xc0 sum out cap_cmim w=2.53u l=2.53u
xc1 sum out cap_cmim w=3u l=3u
rleak sum out 1g
.ends

xdut vreset sum sum out vdd 0 integrator
xrst out sum vdd 0 switch
xsyn sum vreset synapse
vjoin sum inn dc 0
.control
xnot sum 0 nothing
.endc
.end
