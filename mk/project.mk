# Project targets
.PHONY: test tools dco loop settle tdc blocks model logic check-corner wires wire-check crossings plot-env

CORNERS := tt ss ff

all: tools

tools: meas mack cosim model-tools logic-bench

test:
	bash tests/run.sh

check-corner:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "error: unknown corner '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2;; esac

dco: check-corner tools
	bash benches/run_bench.sh dco $(CORNER) $(TEMP)

loop: check-corner tools
	bash benches/run_bench.sh loop $(CORNER) $(TEMP)

settle: check-corner tools
	bash benches/run_bench.sh settle $(CORNER) $(TEMP)

tdc: check-corner tools
	bash benches/run_bench.sh tdc $(CORNER) $(TEMP)

# Fit the model at a corner, then compare it with the transistors on the loop's phase step
# The loop bench prints both responses cycle by cycle and the model's error.
model: check-corner tools
	bash benches/run_bench.sh model $(CORNER) $(TEMP)
	bash benches/run_bench.sh loop $(CORNER) $(TEMP)

logic: tools
	bash benches/run_bench.sh logic tt

# Python with matplotlib for the plots, from PyPI
PLOT_VENV := $(BUILD)/venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python
$(PLOT_PYTHON):
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib

plot-env: $(PLOT_PYTHON)

# Rerun the sign-off benches with every estimated wire load doubled, and write doc/wires.md and its plot
wires: tools $(PLOT_PYTHON)
	PLOT_PYTHON=$(abspath $(PLOT_PYTHON)) bash tools/wires/make_wires.sh

# Check that every inner net of every block carries one estimated wire load
wire-check:
	python3 tools/wires/wire_check.py spice/*.sp

# Run each block's bench at the crossings of the corners' ranges, and write doc/crossings.md
crossings: tools
	bash tools/crossings/make_crossings.sh
