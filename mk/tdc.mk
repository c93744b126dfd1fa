# TDC decode harness and suite
TDC_BUILD := $(BUILD)/tdc

.PHONY: tdc-decode tdc-suite

tdc-decode: $(TDC_BUILD)/tdc_decode_check.vvp

$(TDC_BUILD)/tdc_decode_check.vvp: tb/tdc_decode_check.sv rtl/lasma_tdc_decode.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s tdc_decode_check $^

tdc-suite:
	bash tests/suite_tdc.sh
