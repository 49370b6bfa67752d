# Maupil build and benches

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := pfd cp_int cp_prop ring injector div bias buf injected_ring
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/maupil.toml
RING_CONFIG := signoff/maupil_ring.toml

# Every bench simulates the drawn cell's extraction from this GDS. SCHEMATIC=1
# runs the design targets below on the schematic instead, without the GDS.
LAYOUT := build/gds/injected_ring.gds
ifeq ($(SCHEMATIC),1)
DRAWN :=
SIM_FLAGS := --schematic
else
DRAWN := $(LAYOUT)
SIM_FLAGS :=
endif

.PHONY: all netlists setup test unit typical plots bringup clean
all: netlists

netlists: $(NETLISTS)

# Netlist each leaf schematic as a subcircuit. xschem can exit 0 without a
# netlist, so the rule checks for the closing .ends.
# injected_ring's netlist holds ring and buf as well
build/netlist/injected_ring.spice: cells/ring.sch cells/ring.sym cells/buf.sch cells/buf.sym
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# Python packages of the benches, in a virtual environment of the build
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Both sign-off runs, the drawn cell's and the whole design's, then the unit
# tests. The second configuration runs even when the first fails, so one CI run
# reports both.
test: setup netlists lint synth $(LAYOUT)
	@status=0; \
	for config in $(RING_CONFIG) $(CONFIG); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
	$(PYTHON) -m pytest -q tests

unit: setup
	$(PYTHON) -m pytest -q tests

# The ring and the loop at the typical corner, with their plots: the ring's
# tuning at 1.2 V and 25 C on the schematic and on the extraction, and the
# loop's lock. The loop's own locked = 1 decides here. The committed plots are
# removed first, so the check shows this run made them.
TYPICAL_LOG := build/typical/spec/loop/tt/command.log
NOMINAL := --at vdd=1.2 --at temp=25
typical plots: setup netlists $(LAYOUT)
	@mkdir -p doc/plots build/plots/schematic build/plots/extracted
	rm -f doc/plots/tuning_tt.png doc/plots/lock_tt.png build/plots/*/tuning_tt.json
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH MAUPIL_PLOTS=$(CURDIR)/build/plots/schematic signoff sim $(CONFIG) ring --corner tt $(NOMINAL) --schematic --out build/plots/schematic
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH MAUPIL_PLOTS=$(CURDIR)/build/plots/extracted signoff sim $(CONFIG) ring --corner tt $(NOMINAL) --out build/plots/extracted
	$(PYTHON) tools/plot_tuning.py build/plots/schematic/tuning_tt.json build/plots/extracted/tuning_tt.json doc/plots/tuning_tt.png
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH MAUPIL_PLOTS=$(CURDIR)/doc/plots signoff sim $(CONFIG) loop --corner tt $(SIM_FLAGS) --out build/typical
	@grep -q '^locked = 1$$' $(TYPICAL_LOG) || { echo "typical: the loop failed or did not lock"; exit 1; }
	@test -f doc/plots/tuning_tt.png && test -f doc/plots/lock_tt.png || { echo "typical: a plot is missing"; exit 1; }

# The bring-up order at the typical corner, through the loop bench's cells.
# It prints none of the loop's rows, so signoff's verdict on those rows is not
# the result here: each of the four steps must print its own locked = 1.
BRINGUP_LOG := build/bringup/spec/loop/tt/command.log
bringup: setup netlists $(DRAWN)
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH MAUPIL_BRINGUP=1 signoff sim $(CONFIG) loop --corner tt $(SIM_FLAGS) --out build/bringup
	@grep ' = ' $(BRINGUP_LOG)
	@test "$$(grep -c '^[a-z]*_locked = 1$$' $(BRINGUP_LOG))" -eq 4 || { echo "bring-up: a step failed or did not lock"; exit 1; }

# The bring-up program, with the register shim that speaks over a pipe. Its
# bench runs it against the logic's RTL and the model (signoff bench bringup).
BRINGUP_PROGRAM := build/bringup_code/maupil_bringup
BRINGUP_SOURCES := bringup/main.c bringup/maupil_bringup.c bringup/maupil_shim_pipe.c
BRINGUP_CFLAGS := -O2 -Wall -Wextra -Werror -std=c11
.PHONY: bringup-code
bringup-code: $(BRINGUP_PROGRAM)
$(BRINGUP_PROGRAM): $(BRINGUP_SOURCES) $(wildcard bringup/*.h)
	@mkdir -p $(dir $@)
	gcc $(BRINGUP_CFLAGS) -o $@ $(BRINGUP_SOURCES)

clean:
	rm -rf build

# The logic through the OpenROAD flow into build/flow. The flow bench runs the
# same script and judges the layout.
FLOW_CORES ?= 3
.PHONY: flow
flow:
	NUM_CORES=$(FLOW_CORES) flow/run.sh build/flow

# Lint and synthesis of the logic, both failing on a warning or a latch
RTL := $(sort $(wildcard rtl/*.sv))
.PHONY: lint synth
lint:
	verilator --lint-only -Wall --top-module maupil_logic $(RTL)

# ABC's own note on combinational networks is not a Yosys warning, so it is left out
synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p 'read_slang $(RTL) --top maupil_logic; synth -top maupil_logic; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH* t:$$_SR*; tee -o build/synth/stat.txt stat'
	@! grep -iE '^warning|[^C]: warning|[1-9][0-9]* warnings' build/synth/yosys.log | grep -v '^ABC:' || { echo "synth: warnings above"; exit 1; }
	@echo "synth: no warning and no latch"

# The 16 mismatch samples of the duty and static phase error benches at ss and
# ff, outside CI. signoff runs a row's samples at the corners that --corner
# names, with the corner's mismatch libraries. The rows judge tt alone, so read
# the figures in each sample's command.log.
.PHONY: mismatch-corners
MISMATCH_CORNERS := build/mismatch_corners
MISMATCH_JOBS ?= 2
mismatch-corners: setup netlists $(DRAWN)
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) duty spe --corner ss,ff -j $(MISMATCH_JOBS) $(SIM_FLAGS) --out $(MISMATCH_CORNERS)
	@grep -H '^\(band\|band_n[0-9]*\|min_pct\|max_pct\|sampler_offset_ps\|after_trim_ps\|before_trim_ps\|cpu_s\) = ' $(MISMATCH_CORNERS)/spec/*/*/command.log

# Each block's shortest bench, the power-up bench and the loop model at the corner crossings that
# the supply, temperature and passive ranges allow, outside CI. signoff's verdict on the
# crossing rows is printed, and the figures are in each run's command.log.
CROSSINGS := ss_cold,ff_hot_low,ss_passives_fast,ff_passives_slow
CROSSINGS_JOBS ?= 4
.PHONY: crossings
crossings: setup netlists $(DRAWN)
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/crossings.toml ring pump pump_hold pump_dc model power_up --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) $(SIM_FLAGS) --out build/crossings
	@grep -H '^[a-z_]* = ' build/crossings/spec/*/*/command.log

# The divider's output into the logic's loads at tt and at ss and ff at both
# ends of the temperature range, outside CI. The figures are in each run's
# command.log.
DIV_LOAD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
.PHONY: div-load
div-load: setup netlists
	rm -rf build/div_load
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/loads.toml div_load --corner $(DIV_LOAD_CORNERS) -j 1 --out build/div_load
	@grep -H '^[a-z_]* = ' build/div_load/spec/*/*/command.log
	@test "$$(cat build/div_load/spec/div_load/*/command.log | grep -c '^fb_edge_ps = ')" -eq 5 || { echo "div-load: a corner gave no figures"; exit 1; }

# Layout of the drawn injected ring. Magic exits 0 after a failed script
# line, so the rule also fails on an error in its log or on a missing GDS.
# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, which
# the kit's DRC deck asks for, so a second step adds them.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's Python module is in the EDA tools' own Python
PYTHON_EXE ?= python3
.PHONY: gds layout-png
gds: build/gds/injected_ring.gds
build/gds/injected_ring.gds: layout/injected_ring.tcl
	@mkdir -p build/gds build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/injected_ring.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -iE "^error|unrecognized|couldn't|cannot|can't|not found" build/layout/magic.log || { echo "gds: Magic reported an error (build/layout/magic.log)"; rm -f $@; exit 1; }
	@test -s $@ || { echo "gds: Magic wrote no GDS (build/layout/magic.log)"; exit 1; }
	$(PYTHON_EXE) tools/gds_resistor_layers.py $@ || { rm -f $@; exit 1; }
	@echo "gds: wrote $@"

# Picture of the layout for the documents, kept under 200 kB
layout-png: build/gds/injected_ring.gds
	@mkdir -p doc/plots
	$(PYTHON_EXE) tools/layout_png.py $< doc/plots/injected_ring_layout.png --width 1000
	@test "$$(stat -c %s doc/plots/injected_ring_layout.png)" -lt 204800 || { echo "layout-png: picture over 200 kB"; exit 1; }

# The datasheet from a finished sign-off run. DATASHEET_FROM is the run's
# project root or build folder, and DATASHEET_RUN names the run in the tables
# (for example "CI run of 49b04d9").
DATASHEET_FROM ?= .
DATASHEET_RUN ?=
.PHONY: datasheet
datasheet:
	python3 doc/datasheet.py $(DATASHEET_FROM) $(if $(DATASHEET_RUN),--run-name "$(DATASHEET_RUN)")
