# locus-peak build and checks

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Crossed corners: each block's shortest benches, outside CI
CROSSED_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold,ss_rc_low,ff_rc_high,tt_rc_high,tt_rc_low
CROSSED_BENCHES := bias_kick loop_vbl loop_csa noise tail loop_shaper1 loop_shaper2 blh_mode loop_blh \
	disc_dc disc_tran loop_pd pd_write pd_alone

.PHONY: all deps gmid logic logic-bench flow flow-picture channel layout layout-picture check tests crossed datasheet yield spectrum clean

all: deps gmid logic flow channel

deps:
	@bash scripts/install.sh
	@$(PYTHON) -c "import numpy, numba, pytest, gdstk, matplotlib"
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v verilator >/dev/null || { echo "verilator is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }

gmid: build/gmid/nfet_01v8.npz

build/gmid/nfet_01v8.npz: scripts/gmid.py
	$(PYTHON) scripts/gmid.py

logic: build/cal/cal_cosim.vvp

build/cal/cal_cosim.vvp: rtl/cal.sv rtl/cal_cosim.sv
	mkdir -p build/cal
	iverilog -g2012 -o $@ rtl/cal_cosim.sv rtl/cal.sv

# Trim search benches in Icarus and Verilator, outside signoff
logic-bench:
	$(PYTHON) scripts/logic_bench.py

# Calibration logic through the stock OpenROAD flow
FLOW_CORES ?= 2
FLOW_SOURCES := rtl/cal.sv flow/run.sh flow/config.mk flow/cal.sdc flow/activity.sv flow/power.tcl flow/load.tcl

flow: build/flow/power_typical.rpt

build/flow/power_typical.rpt: $(FLOW_SOURCES)
	NUM_CORES=$(FLOW_CORES) bash flow/run.sh

# Picture of the routed logic, committed in doc/
flow-picture: build/flow/power_typical.rpt
	$${PYTHON_EXE:-python3} flow/picture.py build/flow/results/sky130hd/cal/base/6_final.gds \
		$${FLOW_HOME}/platforms/sky130hd/sky130hd.lyp doc/flow_cal.png

layout: build/peakdet_core.gds

build/peakdet_core.gds: layout/peakdet.py spice/peakdet.spice
	$(PYTHON) layout/peakdet.py

# Picture of the drawn core, committed in doc/
layout-picture: build/peakdet_core.gds
	$${PYTHON_EXE:-python3} layout/render.py build/peakdet_core.gds doc/peakdet_core.png

channel: logic layout
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt

tests: deps gmid
	$(PYTHON) -m pytest -q tests

check: deps gmid logic flow layout
	@mkdir -p build/signoff
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')" > build/signoff/commit
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config; status=$$?; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
		$(PYTHON) scripts/bench_times.py build/signoff/$$(basename $$config .toml); \
		[ $$status -eq 0 ] || exit 1; \
	done
	$(PYTHON) -m pytest -q tests

crossed: deps gmid logic layout
	$(SIGNOFF) sim bench/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 4 --out build/crossed
	@echo "crossed: table in build/crossed/spec/table.md, figures in build/crossed/spec/values.csv"

# Datasheet tables and curves from the last make check
datasheet: deps
	$(PYTHON) scripts/datasheet.py

# Model records, outside CI: results in doc/, failures too
yield: deps gmid
	rm -rf build/yield
	$(PYTHON) -m model.calibration

spectrum: deps gmid logic layout
	rm -rf build/spectrum
	$(PYTHON) -m model.spectrum

clean:
	rm -rf build
