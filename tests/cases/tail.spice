* two tails on one bias line for the tail finder
.subckt amp inp inn out nb vdd vss
xm1[1] la inn tail vss sg13_lv_nmos w=2u l=8u
xm1[0] tail inn la vss sg13_lv_nmos w=2u l=8u
xm2 out inp tail vss sg13_lv_nmos w=2u l=8u
xm3 la la vdd vdd sg13_lv_pmos w=1u l=4u
xm4 out la vdd vdd sg13_lv_pmos w=1u l=4u
xm5[1] tail nb vss vss sg13_lv_nmos w=10u l=2u
xm5[0] vss nb tail vss sg13_lv_nmos w=10u l=2u
xunit la nb steer vss sg13_lv_nmos w=1.5u l=12u
xsink out nb vss vss sg13_lv_nmos w=10u l=2u
.ends

.subckt cmp in ref nb vdd vss
xma d1 in tail vss sg13_lv_nmos w=4u l=2u m=4
xmb o1 ref tail vss sg13_lv_nmos w=4u l=2u m=4
xmt tail nb vss vss sg13_lv_nmos w=10u l=2u
.ends

xdut vreset inn out nb vdd 0 amp
xcmp out vth nb vdd 0 cmp
