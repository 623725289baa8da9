* iguron column with its controller in Icarus

.include sg13g2_stdcell.spice

.subckt iguron vdd vss ibias vreset vth clk en exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0
+ leak_rate1 leak_rate0 refractory1 refractory0 trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ spike done trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 vmem
xcol vdd vss ibias vreset vth rst cal trim4 trim3 trim2 trim1 trim0 accept leak
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron

* Every signal crosses the boundary through one kit inverter, and the bridges
* carry the inverted level. The controller leaves rst, cal and trim4 inverted,
* so these pass the bridges as they are and every other bit is inverted there.

* controller inputs
xclk clk_b clk vdd vss sg13g2_inv_1
xen en_b en vdd vss sg13g2_inv_1
xfire fire_b fire vdd vss sg13g2_inv_1
xleak_rate1 leak_rate1_b leak_rate1 vdd vss sg13g2_inv_1
xleak_rate0 leak_rate0_b leak_rate0 vdd vss sg13g2_inv_1
xrefractory1 refractory1_b refractory1 vdd vss sg13g2_inv_1
xrefractory0 refractory0_b refractory0 vdd vss sg13g2_inv_1
xtrim_load trim_load_b trim_load vdd vss sg13g2_inv_1
xtrim_in4 trim_in4_b trim_in4 vdd vss sg13g2_inv_1
xtrim_in3 trim_in3_b trim_in3 vdd vss sg13g2_inv_1
xtrim_in2 trim_in2_b trim_in2 vdd vss sg13g2_inv_1
xtrim_in1 trim_in1_b trim_in1 vdd vss sg13g2_inv_1
xtrim_in0 trim_in0_b trim_in0 vdd vss sg13g2_inv_1
ainputs [clk_b en_b fire_b leak_rate1_b leak_rate0_b refractory1_b refractory0_b
+ trim_load_b trim_in4_b trim_in3_b trim_in2_b trim_in1_b trim_in0_b]
+ [clk_bit en_bit fire_bit leak_rate1_bit leak_rate0_bit refractory1_bit refractory0_bit
+ trim_load_bit trim_in4_bit trim_in3_bit trim_in2_bit trim_in1_bit trim_in0_bit] input_bridge

* controller
* d_cosim cannot abandon a time step. An output that the step has passed by
* more than the output delay cuts the step back, and a rejected retry of that
* step then lands behind Icarus's time and stops the run. With 100 ns, the
* largest step of the column benches, every output goes out directly.
acontroller [~clk_bit ~en_bit ~fire_bit ~leak_rate1_bit ~leak_rate0_bit ~refractory1_bit ~refractory0_bit
+ ~trim_load_bit ~trim_in4_bit ~trim_in3_bit ~trim_in2_bit ~trim_in1_bit ~trim_in0_bit]
+ [rst_bit cal_bit trim4_bit ~trim3_bit ~trim2_bit ~trim1_bit ~trim0_bit ~accept_bit ~spike_bit ~done_bit
+ ~trim_code4_bit ~trim_code3_bit ~trim_code2_bit ~trim_code1_bit ~trim_code0_bit ~leak_bit] controller
.model controller d_cosim simulation="ivlng" delay=100n sim_args=["$ROOT/build/rtl/controller.vvp"]

* controller outputs
aoutputs [rst_bit cal_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit accept_bit spike_bit done_bit
+ trim_code4_bit trim_code3_bit trim_code2_bit trim_code1_bit trim_code0_bit leak_bit]
+ [rst_b cal_b trim4_b trim3_b trim2_b trim1_b trim0_b accept_b spike_b done_b
+ trim_code4_b trim_code3_b trim_code2_b trim_code1_b trim_code0_b leak_b] output_bridge
xrst rst rst_b vdd vss sg13g2_inv_1
xcal cal cal_b vdd vss sg13g2_inv_1
xtrim4 trim4 trim4_b vdd vss sg13g2_inv_1
xtrim3 trim3 trim3_b vdd vss sg13g2_inv_1
xtrim2 trim2 trim2_b vdd vss sg13g2_inv_1
xtrim1 trim1 trim1_b vdd vss sg13g2_inv_1
xtrim0 trim0 trim0_b vdd vss sg13g2_inv_1
xaccept accept accept_b vdd vss sg13g2_inv_1
xleak leak leak_b vdd vss sg13g2_inv_1
xspike spike spike_b vdd vss sg13g2_inv_2
xdone done done_b vdd vss sg13g2_inv_2
xtrim_code4 trim_code4 trim_code4_b vdd vss sg13g2_inv_2
xtrim_code3 trim_code3 trim_code3_b vdd vss sg13g2_inv_2
xtrim_code2 trim_code2 trim_code2_b vdd vss sg13g2_inv_2
xtrim_code1 trim_code1 trim_code1_b vdd vss sg13g2_inv_2
xtrim_code0 trim_code0 trim_code0_b vdd vss sg13g2_inv_2

* The bridge levels follow the supply parameter vdd, which every deck defines, because a bridge
* model cannot read the supply node.
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.ends
