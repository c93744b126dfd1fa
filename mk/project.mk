# Project targets
.PHONY: test tools dco loop settle tdc blocks model logic check-corner wires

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

# Rerun the sign-off benches with every estimated wire load doubled, and write doc/wires.md
wires: tools
	bash tools/wires/make_wires.sh
