# Closed loop on transistors until lock, dither on, outside CI
TRACK_BUILD := $(BUILD)/track
TRACK_CELLS := lasma_refrx lasma_tdc lasma_div lasma_retime lasma_dco lasma_buf

.PHONY: track

$(TRACK_BUILD)/netlist.sp: $(DCO_BUILD)/kit_cells.sp $(patsubst %,spice/%.sp,$(TRACK_CELLS))
	@mkdir -p $(@D)
	printf '* LASMA block netlist for the track bench\n' >$@
	for file in $(abspath $(patsubst %,spice/%.sp,$(TRACK_CELLS)) $<); do printf '.include %s\n' $$file >>$@; done

track: check-corner tools $(TRACK_BUILD)/netlist.sp $(DCO_BUILD)/header_$(CORNER).sp
	rm -rf $(TRACK_BUILD)/$(CORNER)
	@mkdir -p $(TRACK_BUILD)/$(CORNER)
	LASMA_CORNER=$(CORNER) LASMA_HEADER=$(abspath $(DCO_BUILD)/header_$(CORNER).sp) \
	  LASMA_NETLIST=$(abspath $(TRACK_BUILD)/netlist.sp) LASMA_WORK=$(abspath $(TRACK_BUILD)/$(CORNER)/run) \
	  bash benches/track.sh >$(TRACK_BUILD)/$(CORNER)/track.txt
	cat $(TRACK_BUILD)/$(CORNER)/track.txt
