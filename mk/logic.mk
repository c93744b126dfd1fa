# Logic bench around the loop model
LOGIC_BUILD := $(BUILD)/logic

.PHONY: logic-bench
all: logic-bench

logic-bench: $(BIN)/lasma_logic_bench

# Expand the model's variables late, because mk/model.mk is read after this file.
.SECONDEXPANSION:

$(LOGIC_BUILD)/logic_bench.o: tb/logic_bench.cpp $$(MODEL_HEADERS) $$(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

$(BIN)/lasma_logic_bench: $(LOGIC_BUILD)/logic_bench.o $$(MODEL_BUILD)/liblasma_model.a $$(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) -o $@ $(LOGIC_BUILD)/logic_bench.o $(MODEL_LINK)
