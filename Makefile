# ==============================================================================
# Makefile   demo, tests, benches and sign-off of gorse-probe
# ==============================================================================

SHELL   := /bin/bash
CONFIG  ?= signoff/gorse_probe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= transfer
CORNER  ?= tt
BENCHES := transfer untrimmed span startup startup_slow dead_release loop buffer reference idd ripple ripple_shift noise trim gradient model_codes
SIGNOFF_CORES := gorse_probe=7 probe_core=1
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: demo test unit signoff sim $(BENCHES) core layout layout-png model crossings lock clean \
        records records-supply records-startup plots plots-supply plots-startup plots-draw model-records model-sweep model-step model-trim area

# ------------------------------------------------------------------------------
# Channel at typical
# ------------------------------------------------------------------------------

demo:
	tclsh demo/demo.tcl

# ------------------------------------------------------------------------------
# Tests: Tcl unit tests, then sign-off of every configuration
# ------------------------------------------------------------------------------
# The configurations run side by side on their share of the cores, each into
# its own log, which is printed with its run time once all have ended.

test: layout model
	@mkdir -p build
	@tclsh tests/all.tcl | tee build/unit.log; test $${PIPESTATUS[0]} -eq 0
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@status=0; pids=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$$(tr ' ' '\n' <<< "$(SIGNOFF_CORES)" | sed -n "s/^$$name=//p"); \
	  { time signoff run $$config -j $${cores:-1}; } > build/$$name.signoff.log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status
	@tail -n 1 build/unit.log

unit: model
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# Magic exits with 0 after a script error, so the GDS is checked instead.

layout:
	@mkdir -p build/layout
	@rm -f build/layout/probe_core.gds
	$(MAGIC) layout/probe_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@test -s build/layout/probe_core.gds || { tail -n 20 build/layout/magic.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/render.py

# ------------------------------------------------------------------------------
# Channel model
# ------------------------------------------------------------------------------

model:
	@mkdir -p build/model
	openvaf model/gorse_probe.va -o build/model/gorse_probe.osdi

# ------------------------------------------------------------------------------
# One bench at one corner, for design work
# ------------------------------------------------------------------------------

sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BENCHES): layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

core: layout
	signoff sim signoff/probe_core.toml core --corner $(CORNER)

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

CROSSINGS        := ss_cold_lowres,ss_room,ss_warm,ss_hot,ff_cold,ff_hot_low_supply,ff_highres
CROSSING_BENCHES := loop span buffer reference startup dead_release ripple ripple_shift
CROSSING_CORES   ?= 6

crossings: layout
	set -o pipefail; signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  -j $(CROSSING_CORES) --out build/crossings 2>&1 | tee build/crossings.log

# ------------------------------------------------------------------------------
# Datasheet records and curves, outside CI
# ------------------------------------------------------------------------------
# signoff sim empties its --out folder first, so each call below writes its
# own folder under build/records. The slow_cold trim samples bring that
# corner's nominal trim run along again, which the plots do not read. The
# model records take their parameters from the model bench's run and the
# spread of the untrimmed line from the slow_cold trim samples.

RECORDS      := signoff/records/records.toml
RECORD_CORES ?= 3
PLOT_CORNERS := tt,slow_cold,fast_hot
PLOT_VENV    := build/venv
PLOT_OPTIONS ?=

records: layout model
	@mkdir -p build/records
	set -o pipefail; time signoff sim $(RECORDS) loop trim \
	  --corner $(PLOT_CORNERS) --samples 0 -j $(RECORD_CORES) --out build/records/corners \
	  2>&1 | tee build/records/corners.log
	$(MAKE) records-supply
	set -o pipefail; time signoff sim $(RECORDS) model \
	  --corner $(PLOT_CORNERS) -j $(RECORD_CORES) --out build/records/model \
	  2>&1 | tee build/records/model.log
	$(MAKE) records-startup
	set -o pipefail; time signoff sim $(RECORDS) untrimmed block_spread \
	  --corner tt --samples 40 -j $(RECORD_CORES) --out build/records/mismatch_tt \
	  2>&1 | tee build/records/mismatch_tt.log
	set -o pipefail; time signoff sim $(RECORDS) trim \
	  --corner slow_cold --samples 40 -j $(RECORD_CORES) --out build/records/mismatch_slow_cold \
	  2>&1 | tee build/records/mismatch_slow_cold.log

records-supply: layout model
	@mkdir -p build/records
	set -o pipefail; time signoff sim $(RECORDS) ripple ripple_shift noise \
	  --corner $(PLOT_CORNERS) -j $(RECORD_CORES) --out build/records/supply \
	  2>&1 | tee build/records/supply.log

records-startup: layout model
	@mkdir -p build/records
	set -o pipefail; time signoff sim $(RECORDS) startup_record --at vdd=1.62 \
	  --corner $(PLOT_CORNERS) -j $(RECORD_CORES) --out build/records/startup \
	  2>&1 | tee build/records/startup.log

model-sweep: model
	@mkdir -p build/records
	set -o pipefail; tclsh model/records.tcl sweep | tee build/records/model_sweep.log

model-step: model
	@mkdir -p build/records
	set -o pipefail; tclsh model/records.tcl step | tee build/records/model_step.log

model-trim: model
	@mkdir -p build/records
	set -o pipefail; tclsh model/records.tcl trim | tee build/records/model_trim.log

model-records: model-sweep model-step model-trim

$(PLOT_VENV)/plots.stamp:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib==3.11.2
	touch $@

plots-draw: $(PLOT_VENV)/plots.stamp
	@mkdir -p build/records
	set -o pipefail; $(PLOT_VENV)/bin/python doc/plots/plots.py $(PLOT_OPTIONS) | tee build/records/tables.txt

plots: records
	$(MAKE) model-records plots-draw

plots-supply: records-supply $(PLOT_VENV)/plots.stamp
	set -o pipefail; $(PLOT_VENV)/bin/python doc/plots/plots.py --only-supply | tee build/records/supply_tables.txt

plots-startup: records-startup $(PLOT_VENV)/plots.stamp
	set -o pipefail; $(PLOT_VENV)/bin/python doc/plots/plots.py --only-startup | tee build/records/startup_tables.txt

area:
	tclsh doc/area.tcl

lock:
	signoff lock

clean:
	rm -rf build
