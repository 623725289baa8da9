* configuration inputs of iguron through 1 kohm: leak off, one period of
* reset and no trim load, unless the deck sets other codes after this include
.param leak_code=0 refractory_code=0 load_trim=0 loaded_code=0
.func code_bit(code, position) {floor(code / 2**position) - 2 * floor(code / 2**(position + 1))}
vleak_rate1 leak_rate1_source 0 {vdd * code_bit(leak_code, 1)}
vleak_rate0 leak_rate0_source 0 {vdd * code_bit(leak_code, 0)}
vrefractory1 refractory1_source 0 {vdd * code_bit(refractory_code, 1)}
vrefractory0 refractory0_source 0 {vdd * code_bit(refractory_code, 0)}
vtrim_load trim_load_source 0 {vdd * load_trim}
vtrim_in4 trim_in4_source 0 {vdd * code_bit(loaded_code, 4)}
vtrim_in3 trim_in3_source 0 {vdd * code_bit(loaded_code, 3)}
vtrim_in2 trim_in2_source 0 {vdd * code_bit(loaded_code, 2)}
vtrim_in1 trim_in1_source 0 {vdd * code_bit(loaded_code, 1)}
vtrim_in0 trim_in0_source 0 {vdd * code_bit(loaded_code, 0)}
rleak_rate1 leak_rate1_source leak_rate1 1k
rleak_rate0 leak_rate0_source leak_rate0 1k
rrefractory1 refractory1_source refractory1 1k
rrefractory0 refractory0_source refractory0 1k
rtrim_load trim_load_source trim_load 1k
rtrim_in4 trim_in4_source trim_in4 1k
rtrim_in3 trim_in3_source trim_in3 1k
rtrim_in2 trim_in2_source trim_in2 1k
rtrim_in1 trim_in1_source trim_in1 1k
rtrim_in0 trim_in0_source trim_in0 1k
