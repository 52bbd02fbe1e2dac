IVERILOG ?= iverilog
RTL_SOURCES := rtl/lna_ctrl.sv rtl/lna_ctrl_cosim.sv

.PHONY: rtl

rtl: build/rtl/lna_ctrl.vvp

build/rtl/lna_ctrl.vvp: $(RTL_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lna_ctrl_cosim -o $@ $(RTL_SOURCES)
