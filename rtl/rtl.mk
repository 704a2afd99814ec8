# LOGIC BUILD
RTL_BUILD      := build/rtl
COSIM_LIBRARY  := $(RTL_BUILD)/goovan_integ_cosim.so
COSIM_SOURCES  := rtl/goovan_integ.sv rtl/goovan_integ_cosim.sv
CTRL_LIBRARY   := $(RTL_BUILD)/goovan_ctrl_cosim.so
CTRL_SOURCES   := rtl/goovan_ctrl.sv rtl/goovan_regs.sv rtl/goovan_count.sv rtl/goovan_sar.sv \
                  rtl/goovan_integ.sv rtl/goovan_ctrl_cosim.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY) $(CTRL_LIBRARY)

$(COSIM_LIBRARY): $(COSIM_SOURCES) bench/cosim/vlnggen.sh
	bench/cosim/vlnggen.sh $@ goovan_integ_cosim $(COSIM_SOURCES)

$(CTRL_LIBRARY): $(CTRL_SOURCES) bench/cosim/vlnggen.sh
	bench/cosim/vlnggen.sh $@ goovan_ctrl_cosim $(CTRL_SOURCES)

cosim-clean:
	rm -rf $(COSIM_LIBRARY) $(RTL_BUILD)/goovan_integ_cosim_vlnggen
	rm -rf $(CTRL_LIBRARY) $(RTL_BUILD)/goovan_ctrl_cosim_vlnggen
