# Bucket-Pair: build, tests and the benches that are run one at a time while designing.
CONFIG := signoff/bucket_pair.toml
BUILD  := build
RTL    := rtl/bp_file.sv rtl/bp_div.sv rtl/bp_meas.sv rtl/bp_sort3s.sv rtl/bp_lut.sv rtl/bp_cal.sv rtl/bp_top.sv rtl/bp_cosim.sv
CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: build deps rtl layout layout_png generate test top inl settle osc count_pair supply logic_cases logic model flow array crossings clean

build: deps rtl generate layout

# Python packages that the measurements and tests import, installed once a checkout.
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The logic for d_cosim (Icarus), and a synthesis read of the same sources (read_slang). The clock gates
# are the kit's own cell: Icarus takes the kit's Verilog as libraries, yosys its Liberty as black boxes.
# Icarus warns about every specify block of the kit's Verilog, so its messages go to a log.
rtl: $(BUILD)/bp_cosim.vvp
$(BUILD)/bp_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL) -l $(CELLS)/verilog/sg13g2_udp.v -l $(CELLS)/verilog/sg13g2_stdcell.v \
	  2> $(BUILD)/iverilog.log || { cat $(BUILD)/iverilog.log; exit 1; }
	yosys -q -p "read_liberty -lib $(CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib; \
	  read_slang $(RTL) --top bp_top; hierarchy -top bp_top; proc; check -assert" > $(BUILD)/yosys_read.log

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
# About 7 CPU-minutes (426 CPU-s at tt, doc/cpu_top.rst): show the run's log and the time every 30 s.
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

inl settle osc supply logic_cases logic model: deps rtl layout
	signoff sim $(CONFIG) $@ --corner tt

# The logic through the kit's stock OpenROAD flow to detailed routing, timed at the kit's slow and fast
# corners and its power taken at tt (flow/run.sh): about 60 CPU-minutes, on every core.
flow: deps
	signoff sim $(CONFIG) flow --corner tt

count_pair: deps rtl layout
	signoff sim $(CONFIG) $@ --corner ss_hot --samples 5

array: deps layout
	signoff sim signoff/unit_array.toml array --corner tt

# Each block's shortest bench at the crossings of the specification's ranges, outside CI: osc and settle
# nominal, inl with two seeds (signoff sim takes no single sample), top at tt at both supplies. Three
# rounds keep the load near the core count, so that no run meets its time-out. Results go into
# doc/crossings.rst by hand, with the commit and the date. About 40 minutes on 8 cores.
CROSS := benches/crossings.toml
CROSSINGS := ss_cold:1.32 ss_hot:1.32 ff_hot:1.08 tt:1.08 tt:1.32 ss_cold_bcs:1.08 ff_hot_wcs:1.32
crossings: deps rtl layout
	mkdir -p $(BUILD)/crossings
	-for at in $(CROSSINGS); do \
	  corner=$${at%:*}; vdd=$${at#*:}; \
	  signoff sim $(CROSS) osc settle --corner $$corner --at vdd=$$vdd --samples 0 \
	    --out $(BUILD)/crossings/$${corner}_$$vdd > $(BUILD)/crossings/$${corner}_$$vdd.log 2>&1 & \
	done; wait
	-for at in $(CROSSINGS); do \
	  corner=$${at%:*}; vdd=$${at#*:}; \
	  signoff sim $(CROSS) inl --corner $$corner --at vdd=$$vdd --samples 2 \
	    --out $(BUILD)/crossings/inl_$${corner}_$$vdd > $(BUILD)/crossings/inl_$${corner}_$$vdd.log 2>&1 & \
	done; wait
	-signoff sim $(CROSS) top --corner tt --at vdd=1.08,1.32 --out $(BUILD)/crossings/top > $(BUILD)/crossings/top.log 2>&1
	grep -h -e '^row' -e 'failed' -e 'finished' $(BUILD)/crossings/*.log

clean:
	rm -rf $(BUILD)
