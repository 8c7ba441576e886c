# Bucket-Pair: build, tests and the benches that are run one at a time while designing.
CONFIG := signoff/bucket_pair.toml
BUILD  := build
RTL    := rtl/bp_div.sv rtl/bp_meas.sv rtl/bp_sort3s.sv rtl/bp_lut.sv rtl/bp_cal.sv rtl/bp_top.sv rtl/bp_cosim.sv

.PHONY: build rtl generate test top inl settle osc supply logic_cases clean

build: rtl

# The logic for d_cosim (Icarus), and a synthesis read of the same sources (read_slang).
rtl: $(BUILD)/bp_cosim.vvp
$(BUILD)/bp_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL)
	yosys -q -p "read_slang $(RTL) --top bp_top; hierarchy -top bp_top; proc; check -assert" > $(BUILD)/yosys_read.log

# Generated files, committed with their generators: the unit array's netlist and the top bench's deck.
generate:
	python3 ip/gen_unit_array.py
	python3 benches/gen_top.py

# The project's tests (measurements, reference, logic in Icarus).
test:
	python3 -m pytest -q tests

# The main job: the whole DAC on transistors with the logic in d_cosim, at the typical corner.
top: rtl
	signoff sim $(CONFIG) top --corner tt

inl settle osc supply logic_cases:
	signoff sim $(CONFIG) $@ --corner tt

clean:
	rm -rf $(BUILD)
