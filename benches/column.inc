* whole column from power-up: bias current from 0, enable 60 us later
iib vdd ibias dc 150n
rib vdd ibias 1g
vvt vth_source 0 0.85
rvt vth_source vth 1k
vclk clk_source 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 60u 0 60.005u {vdd})
ren en_source en 1k

* named from this folder, where ngspice looks for a nested include
.include configuration.inc

xdut vdd 0 ibias vreset vth clk en exc_ev exc_w3 exc_w2 exc_w1 exc_w0
+ inh_ev inh_w3 inh_w2 inh_w1 inh_w0 leak_rate1 leak_rate0 refractory1 refractory0
+ trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ spike done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 vmem iguron

* next stages: a logic input on each output and the test pad
xspike spike_logic spike vdd 0 sg13g2_inv_1
xdone done_logic done vdd 0 sg13g2_inv_1
xtrim_code4 trim_code4_logic trim_code4 vdd 0 sg13g2_inv_1
xtrim_code3 trim_code3_logic trim_code3 vdd 0 sg13g2_inv_1
xtrim_code2 trim_code2_logic trim_code2 vdd 0 sg13g2_inv_1
xtrim_code1 trim_code1_logic trim_code1 vdd 0 sg13g2_inv_1
xtrim_code0 trim_code0_logic trim_code0 vdd 0 sg13g2_inv_1
cvmem vmem 0 2p
