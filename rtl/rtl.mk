CONTROLLER_VVP := build/rtl/controller.vvp
MODEL_VVP := build/rtl/neuron_model.vvp

.PHONY: rtl
rtl: $(CONTROLLER_VVP) $(MODEL_VVP)

# the file name stays in lower case, because ngspice lowers the case of sim_args
$(CONTROLLER_VVP): rtl/controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s controller_cosim -o $@ $<

# the benches compile the model with their own testbenches; this build
# only catches errors early
$(MODEL_VVP): rtl/neuron_model.sv rtl/controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s neuron_model -o $@ $^
