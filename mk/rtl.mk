# Logic, its testbench and the co-simulation models
RTL_SOURCES := $(wildcard rtl/*.sv)
BEHAV_SOURCES := $(wildcard benches/behav/*.sv)
COSIM_SOURCES := $(wildcard benches/cosim/*.sv benches/cosim/*.inc) benches/cosim/build.sh
RTL_BUILD := $(BUILD)/rtl
COSIM_BUILD := $(BUILD)/cosim

.PHONY: cosim rtl-tb rtl-synth pi-gains

cosim: $(COSIM_BUILD)/lasma_logic_cosim.vvp $(COSIM_BUILD)/lasma_settle_cosim.vvp \
       $(COSIM_BUILD)/lasma_logic_cosim.inc $(COSIM_BUILD)/lasma_settle_cosim.inc

# Build every model and include in one pass
$(COSIM_BUILD)/lasma_logic_cosim.vvp $(COSIM_BUILD)/lasma_settle_cosim.vvp \
$(COSIM_BUILD)/lasma_logic_cosim.inc $(COSIM_BUILD)/lasma_settle_cosim.inc &: \
        $(RTL_SOURCES) $(BEHAV_SOURCES) $(COSIM_SOURCES)
	bash benches/cosim/build.sh $(COSIM_BUILD)

rtl-tb: $(RTL_BUILD)/lasma_logic_tb.vvp

$(RTL_BUILD)/lasma_logic_tb.vvp: tb/lasma_logic_tb.sv tb/lasma_behav_tdc.sv $(BEHAV_SOURCES) $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s lasma_logic_tb tb/lasma_logic_tb.sv tb/lasma_behav_tdc.sv $(BEHAV_SOURCES) $(RTL_SOURCES)

pi-gains: $(BIN)/pi_gains

$(BIN)/pi_gains: tb/pi_gains.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

# Synthesise with the generic library and refuse latches
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top lasma_logic; check -assert; stat"
	@if grep -Eq '^ +[0-9]+ +\$$_?(DLATCH|dlatch)' $(RTL_BUILD)/synth.log; then \
		echo "rtl-synth: latches in the netlist" >&2; exit 1; fi
