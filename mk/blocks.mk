# Block benches: reference receiver, divider and retiming flop
.PHONY: blocks

blocks: check-corner tools
	bash benches/run_bench.sh refrx $(CORNER) $(TEMP)
	bash benches/run_bench.sh div $(CORNER) $(TEMP)
	bash benches/run_bench.sh retime $(CORNER) $(TEMP)
