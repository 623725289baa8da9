iguron net current into sum, integrating with no events
.include spice/neuron.spice

vsup vdd 0 {vdd}
iib vdd ibias dc 100n
rib vdd ibias 1g
vvt vth_source 0 0.85
rvt vth_source vth 1k
vvr vreset_source 0 0.6
rvr vreset_source vreset 1k

* logic through 1 kohm: rst falls as the sweep variable open goes from 0 to
* 1, then integrating with cal low, code 10000, events accepted and no
* strobes
brst rst_source 0 v = {vdd} * (1 - v(open))
rrst rst_source rst 1k
rcal cal 0 1k
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
racc vdd accept 1k
rleak leak 0 1k
rexc exc_ev 0 1k
rew3 exc_w3 0 1k
rew2 exc_w2 0 1k
rew1 exc_w1 0 1k
rew0 exc_w0 0 1k
rinh inh_ev 0 1k
riw3 inh_w3 0 1k
riw2 inh_w2 0 1k
riw1 inh_w1 0 1k
riw0 inh_w0 0 1k

xdut vdd 0 ibias vreset vth inn sum rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron_open
xfire fire_logic fire vdd 0 sg13g2_buf_1
cvmem vmem 0 2p

* the input pair's gate current, where inn joins sum
vjoin sum inn dc 0

* An ideal transconductor holds out at the level of vlevel by feeding sum
* the current that the devices on it leave over. It stands in for the
* charge that would pile up on cint, so that each level is a dc operating
* point. Its own current is not read, because the 55 mohm plate resistors
* of cint put about 1.8 kS on sum and the rounding of their currents leaves
* about 1 pA of error in the balance of currents there, so the net current
* is summed from the devices on the node instead.
* An operating point with the switch open and the servo on can settle on a
* false solution with sum above vdd, or fail at slow_cold. Each level is
* therefore reached by a dc sweep of open, which starts from the plain reset
* loop and brings the servo in as rst falls.
vopen open 0 0
vlevel level 0 0.6
bservo 0 sum i = 100n * v(open) * (v(xdut.out) - v(level))

* The devices are read from their operating-point outputs, which PSP gives
* in the NMOS sense, with drain and source exchanged where sdint is -1.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set devices = ( xrst.xmnsw.nsg13_lv_nmos xrst.xmpsw.nsg13_lv_pmos )
set devices = ( $devices xleak.xmntopsum.nsg13_lv_nmos )
foreach port xexc xinh
  foreach bit 0 1 2 3
    set devices = ( $devices {$port}.xmntop{$bit}sum.nsg13_lv_nmos {$port}.xmptop{$bit}sum.nsg13_lv_pmos )
  end
end
set vectors = ( xdut.out level open vjoin#branch )
foreach device $devices
  foreach output ctype sdint ide ise ige vgs
    set vectors = ( $vectors @n.xdut.{$device}[{$output}] )
  end
end
save $vectors
* The current tolerance is 1 fA, because at the default of 1 pA one sweep
* point just after rst fell settled with sum 60 pA out of balance.
option abstol=1e-15
dc vopen 0 1 50m vlevel 0.6 0.85 125m
wrdata leak.dat $vectors
.endc
.end
