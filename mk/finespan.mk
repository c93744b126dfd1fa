# Fine span at every middle code, outside CI
.PHONY: fine-span

fine-span: check-corner dco-netlist meas
	rm -rf $(DCO_BUILD)/$(CORNER)/fine_span
	@mkdir -p $(DCO_BUILD)/$(CORNER)
	LASMA_HEADER=$(abspath $(DCO_BUILD)/header_$(CORNER).sp) LASMA_NETLIST=$(abspath $(DCO_BUILD)/netlist.sp) \
	  LASMA_WORK=$(abspath $(DCO_BUILD)/$(CORNER)/fine_span) bash benches/fine_span.sh >$(DCO_BUILD)/$(CORNER)/fine_span.txt
	cat $(DCO_BUILD)/$(CORNER)/fine_span.txt
