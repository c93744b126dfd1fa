# Stock OpenROAD flow of the logic, in build/flow
.PHONY: flow logic-layout

FLOW_DIR := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_DIR)/results/asap7/lasma_logic/base

flow:
	LASMA_FLOW_DIR=$(abspath $(FLOW_DIR)) bash benches/flow.sh

# Draw the routed logic from the last `make flow`
logic-layout:
	$(PYTHON_EXE) flow/draw_layout.py $(FLOW_RESULTS)/6_final.gds doc/logic_layout.png
