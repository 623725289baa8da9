CONTROLLER_VVP := build/rtl/controller.vvp

.PHONY: rtl
rtl: $(CONTROLLER_VVP)

# the file name stays in lower case, because ngspice lowers the case of sim_args
$(CONTROLLER_VVP): rtl/controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s controller_cosim -o $@ $<
