BUILD ?= ../build/rtl

$(BUILD)/quantizer.vvp: quantizer.sv | $(BUILD)
	iverilog -g2012 -s quantizer -o $@ $<

$(BUILD):
	mkdir -p $@

.PHONY: clean
clean:
	rm -f $(BUILD)/quantizer.vvp
