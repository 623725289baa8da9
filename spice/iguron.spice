* iguron column with its controller in Icarus

.include sg13g2_stdcell.spice

.subckt iguron vdd vss ibias vreset vth clk en exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0
+ spike done vmem
xcol vdd vss ibias vreset vth rst cal trim4 trim3 trim2 trim1 trim0 accept
+ exc_ev exc_w3 exc_w2 exc_w1 exc_w0 inh_ev inh_w3 inh_w2 inh_w1 inh_w0 fire vmem neuron

* controller inputs
xclk clk_buf clk vdd vss sg13g2_buf_1
xen en_buf en vdd vss sg13g2_buf_1
xfire fire_buf fire vdd vss sg13g2_buf_1
ainputs [clk_buf en_buf fire_buf] [clk_bit en_bit fire_bit] input_bridge

* controller
acontroller [clk_bit en_bit fire_bit]
+ [~rst_bit ~cal_bit ~trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit accept_bit spike_bit done_bit] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]

* controller outputs
aoutputs [rst_bit cal_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit accept_bit spike_bit done_bit]
+ [rst_in cal_in trim4_in trim3_in trim2_in trim1_in trim0_in accept_in spike_in done_in] output_bridge
xrst rst rst_in vdd vss sg13g2_buf_1
xcal cal cal_in vdd vss sg13g2_buf_1
xtrim4 trim4 trim4_in vdd vss sg13g2_buf_1
xtrim3 trim3 trim3_in vdd vss sg13g2_buf_1
xtrim2 trim2 trim2_in vdd vss sg13g2_buf_1
xtrim1 trim1 trim1_in vdd vss sg13g2_buf_1
xtrim0 trim0 trim0_in vdd vss sg13g2_buf_1
xaccept accept accept_in vdd vss sg13g2_buf_1
xspike spike spike_in vdd vss sg13g2_buf_2
xdone done done_in vdd vss sg13g2_buf_2

* The bridge levels follow the supply parameter vdd, which every deck defines, because a bridge
* model cannot read the supply node.
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.ends
