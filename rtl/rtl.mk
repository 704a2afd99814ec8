# LOGIC BUILD
RTL_BUILD      := build/rtl
COSIM_LIBRARY  := $(RTL_BUILD)/goovan_integ_cosim.so
COSIM_SOURCES  := rtl/goovan_integ.sv rtl/goovan_integ_cosim.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(COSIM_SOURCES) bench/cosim/vlnggen.sh
	bench/cosim/vlnggen.sh $@ goovan_integ_cosim $(COSIM_SOURCES)

cosim-clean:
	rm -rf $(COSIM_LIBRARY) $(RTL_BUILD)/goovan_integ_cosim_vlnggen
