# Bucket-Pair: build, tests and the benches that are run one at a time while designing.
CONFIG := signoff/bucket_pair.toml
BUILD  := build
RTL    := rtl/bp_div.sv rtl/bp_meas.sv rtl/bp_sort3s.sv rtl/bp_lut.sv rtl/bp_cal.sv rtl/bp_top.sv rtl/bp_cosim.sv

.PHONY: build deps rtl layout layout_png generate test top inl settle osc supply logic_cases logic array crossings clean

build: deps rtl generate layout

# Python packages that the measurements and tests import, installed once a checkout.
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The logic for d_cosim (Icarus), and a synthesis read of the same sources (read_slang).
rtl: $(BUILD)/bp_cosim.vvp
$(BUILD)/bp_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL)
	yosys -q -p "read_slang $(RTL) --top bp_top; hierarchy -top bp_top; proc; check -assert" > $(BUILD)/yosys_read.log

# The unit array drawn with klayout.db and the kit's PCells, and the picture of it in doc/.
layout: deps
	python3 layout/unit_array.py $(BUILD)/layout/unit_array.gds

layout_png: layout
	python3 layout/png.py $(BUILD)/layout/unit_array.gds doc/unit_array.png

# Generated files are committed beside their generators; these copies are what signoff compares them with.
generate: deps
	python3 ip/gen_unit_array.py $(BUILD)/generated
	python3 benches/gen_top.py $(BUILD)/generated

# The project's tests (measurements, reference, logic in Icarus).
test: deps rtl
	python3 -m pytest -q tests

# The main job: the whole DAC on transistors with the logic in d_cosim, at the typical corner.
# It takes about 10 minutes on one core: show the run's log and the time spent every 30 s.
top: deps rtl layout
	@start=$$(date +%s); run=$(BUILD)/signoff/bucket_pair.sim.top/spec/top/tt; shown=0; \
	signoff sim $(CONFIG) top --corner tt > $(BUILD)/top.log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null; do \
	  sleep 30; \
	  if [ -f $$run/run.log ]; then \
	    lines=$$(wc -l < $$run/run.log); \
	    tail -n +$$((shown + 1)) $$run/run.log | grep -v '^ *$$' | grep -iv '^[a-z_0-9.#]* *[-0-9.e+]*$$' | cut -c1-100; \
	    shown=$$lines; \
	  fi; \
	  echo "top: $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	done; \
	wait $$sim; status=$$?; \
	cat $(BUILD)/top.log; \
	echo "top: finished in $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	exit $$status

inl settle osc supply logic_cases logic: deps rtl layout
	signoff sim $(CONFIG) $@ --corner tt

array: deps layout
	signoff sim signoff/unit_array.toml array --corner tt

# Each block's shortest bench at the crossings of the specification's ranges, outside CI; inl with two
# seeds. Results go into doc/crossings.rst by hand, with the commit and the date. About 40 minutes on 8 cores.
CROSS := benches/crossings.toml
crossings: deps rtl layout
	mkdir -p $(BUILD)/crossings
	-for at in "ss_cold 1.32" "ss_hot 1.32" "ff_hot 1.08" "tt 1.08" "tt 1.32" "ss_cold_bcs 1.08" "ff_hot_wcs 1.32"; do \
	  set -- $$at; \
	  signoff sim $(CROSS) osc settle inl --corner $$1 --at vdd=$$2 --samples 2 --out $(BUILD)/crossings/$$1_$$2 \
	    > $(BUILD)/crossings/$$1_$$2.log 2>&1 & \
	done; \
	signoff sim $(CROSS) top --corner tt --at vdd=1.08,1.32 --out $(BUILD)/crossings/top > $(BUILD)/crossings/top.log 2>&1; \
	wait
	tail -n 40 $(BUILD)/crossings/*.log

clean:
	rm -rf $(BUILD)
