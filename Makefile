PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK

BUILD := build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := flutail_cal_switch flutail_core flutail_loop flutail_load flutail_trim \
         flutail_stage2 flutail_restore flutail_bias flutail_power
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
LOGIC := $(BUILD)/logic/flutail_ctrl.v $(BUILD)/logic/flutail_ctrl.spice
CONFIG := signoff/flutail.toml

.PHONY: all setup tools netlists logic layout rules layout-png search-codes crossings flow datasheet-runs datasheet-plots sim test check clean

all: netlists logic layout

# packages from the distribution, installed when missing
PACKAGES := tcl patch

setup:
	@missing=""; \
	for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
	    if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
	        apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	    else \
	        echo "missing packages:$$missing (install them, or run as root to let make do it)" >&2; exit 1; \
	    fi; \
	fi

# tools
tools: setup
	@for tool in xschem ngspice yosys tclsh magic iverilog vvp openroad signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing flow: FLOW_HOME must name OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	@test -d $(PDK_ROOT)/$(PDK) || { echo "missing kit: $(PDK_ROOT)/$(PDK)" >&2; exit 1; }
	@test -f $(XSCHEMRC) || { echo "missing file: $(XSCHEMRC)" >&2; exit 1; }

# schematics
netlists: tools $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/xschem/home/.xschem
	HOME=$(abspath $(BUILD)/xschem/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(BUILD)/xschem) -N $*.spice $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)" >&2; rm -f $@; exit 1; }

# the trim schematic is typed out by its generator; a stale copy stops the build
xschem/flutail_trim.sch: xschem/flutail_trim.tcl
	@mkdir -p $(BUILD)/xschem
	tclsh $< $(BUILD)/xschem/flutail_trim.sch
	@cmp -s $(BUILD)/xschem/flutail_trim.sch $@ || { echo "xschem/flutail_trim.sch differs from its generator's output" >&2; exit 1; }
	@touch $@

# logic
logic: tools $(LOGIC)

$(BUILD)/logic/flutail_ctrl.v: rtl/flutail_ctrl.sv scripts/synth.tcl
	@mkdir -p $(BUILD)/logic
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log -c scripts/synth.tcl

$(BUILD)/logic/flutail_ctrl.spice: $(BUILD)/logic/flutail_ctrl.v scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl $< $@

# drawn core; Magic runs in build/layout so that nothing lands in the tree
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(BUILD)/layout/flutail_core.gds

$(BUILD)/layout/flutail_core.gds: layout/flutail_core.tcl
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "missing file: $(MAGICRC)" >&2; exit 1; }
	@mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/flutail_core.tcl >magic.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/magic.log)" >&2; exit 1; }

# extraction, capacitance only, as every bench simulates it
EXTRACTED := $(BUILD)/extracted/flutail_core.spice

$(EXTRACTED): $(BUILD)/layout/flutail_core.gds
	signoff extract signoff/core.toml flutail_core

# the project's own layout rules: LU.b, wide-metal spacing, pair centroid,
# and the wiring capacitance of d1 against d2
rules: $(BUILD)/layout/flutail_core.gds $(EXTRACTED)
	tclsh scripts/layout_rules.tcl $<
	tclsh scripts/drain_caps.tcl $(EXTRACTED)

layout-png: $(BUILD)/layout/flutail_core.gds
	@test -n "$(PYTHON_EXE)" || { echo "missing variable: PYTHON_EXE (a Python with the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) doc/plot_layout.py $< doc/flutail_core.png

# runs too long for ci, recorded in doc/
search-codes: netlists logic layout
	@mkdir -p $(BUILD)/search_codes
	-signoff sim $(CONFIG) func --corner tt --samples 3 --out $(BUILD)/search_codes/func
	-signoff sim $(CONFIG) cal --corner tt --samples 3 --out $(BUILD)/search_codes/cal
	{ echo "# written by make search-codes (scripts/search_codes.tcl) on $$(date -u +%F)"; \
	  tclsh scripts/search_codes.tcl $(BUILD)/search_codes/func/spec/func $(BUILD)/search_codes/cal/spec/cal; } >doc/search_codes.txt
	cat doc/search_codes.txt

# calibration on the model over a thousand offsets at each corner, and the
# drift after a move of temperature, outside ci (doc/records.rst)
.PHONY: records
RECORDS_CONFIG := signoff/records/flutail_records.toml
RECORDS_JOBS ?= 3

# the corners of the records are typed out by their generator; a stale copy stops the run
$(RECORDS_CONFIG): scripts/records_corners.tcl
	@mkdir -p $(BUILD)
	tclsh $< $(BUILD)/flutail_records.toml
	@cmp -s $(BUILD)/flutail_records.toml $@ || { echo "$@ differs from its generator's output" >&2; exit 1; }
	@touch $@

records: netlists layout $(RECORDS_CONFIG)
	rm -rf $(BUILD)/records
	@mkdir -p $(BUILD)/records
	signoff sim $(CONFIG) trim --corner tt --samples 8 -j $(RECORDS_JOBS) --out $(BUILD)/records/trim
	signoff sim $(RECORDS_CONFIG) model_range --corner $$(tclsh scripts/records_corners.tcl --list) -j $(RECORDS_JOBS) \
	    --out $(BUILD)/records/model
	tclsh scripts/records.tcl $(BUILD)/records | tee $(BUILD)/records/summary.txt

# corners that the specification leaves out, run outside ci (doc/crossings.rst)
CROSSINGS := ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs

crossings: netlists layout
	signoff sim signoff/crossings/flutail_crossings.toml loop startup trim delay cal cmshift overload \
	    --corner $(CROSSINGS) --samples 0 -j 3 --out $(BUILD)/crossings

# the kit's OpenROAD flow on flutail_ctrl, as the flow bench runs it
flow: tools
	tclsh scripts/flow.tcl $(BUILD)/flow

# the datasheet's plots: runs that no row carries, then the plots from those,
# from the last signoff run and from the records
datasheet-runs: netlists logic layout
	signoff sim signoff/datasheet/flutail_datasheet.toml tail_cm --corner ss_cold,ff_hot -j 2 --out $(BUILD)/datasheet
	signoff sim signoff/datasheet/flutail_datasheet.toml startup_no_line --corner tt,ss_cold,ff_hot -j 3 \
	    --out $(BUILD)/datasheet_startup
	signoff sim signoff/datasheet/flutail_datasheet.toml func_bias_at_en --corner ss_cold,ff_hot -j 2 \
	    --out $(BUILD)/datasheet_func

datasheet-plots:
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot (Debian package gnuplot-nox)" >&2; exit 1; }
	tclsh doc/plot_datasheet.tcl $(BUILD)/signoff/flutail/spec $(BUILD)/datasheet/spec $(BUILD)/records doc

# main job: the function bench at the typical corner
sim: netlists logic layout
	signoff sim $(CONFIG) func --corner tt

test: tools
	tclsh tests/all.tcl

check: netlists logic layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)/xschem $(BUILD)/logic $(BUILD)/layout
	rm -f $(EXTRACTED)
