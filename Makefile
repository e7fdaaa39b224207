SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

# xschem exits without a netlist when HOME has no .xschem, so it gets a home of its own.
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists stress clean
all: netlists stress

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@ && grep -qi '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# stress measures over every sg13_lv device of the macro, from the netlists, with the save
# lines that they need
STRESS_NODES := vdd,0,iref,en,c0,c1,c2,c3,c4,c5,lop,lon,div_out
$(BUILD)/stress/lo6g.spice: $(NETLISTS) $(wildcard spice/*.spice) python/lo6g/stress.py
	PYTHONPATH=python python3 -m lo6g.stress $(NETLISTS) $(wildcard spice/*.spice) \
		--top lo6g --instance xdut --nodes $(STRESS_NODES) --output $@ --save $(@:.spice=_save.spice)

# the same from 8 ns on, for runs that start from a kick
$(BUILD)/stress/lo6g_settled.spice: $(NETLISTS) $(wildcard spice/*.spice) python/lo6g/stress.py
	PYTHONPATH=python python3 -m lo6g.stress $(NETLISTS) $(wildcard spice/*.spice) \
		--top lo6g --instance xdut --nodes $(STRESS_NODES) --start 8n --output $@ --save $(@:.spice=_save.spice)

$(BUILD)/stress/lo_trim_bank.spice: $(BUILD)/xschem/lo_trim_bank.spice python/lo6g/stress.py
	PYTHONPATH=python python3 -m lo6g.stress $< --top lo_trim_bank --instance xbank \
		--nodes gp,gn,c0,c1,c2,c3,c4,c5,vcm,vdd,0 --output $@ --save $(@:.spice=_save.spice)

stress: $(BUILD)/stress/lo6g.spice $(BUILD)/stress/lo6g_settled.spice $(BUILD)/stress/lo_trim_bank.spice

xschem/lo_trim_bank.sch: xschem/make_trim_bank.py
	python3 $<

# set-up, tests and sign-off
.PHONY: setup test signoff
setup:
	python3 -m pip install --quiet --disable-pip-version-check -e . pytest

test: setup all
	python3 -m pytest -q tests

signoff: setup all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done

# Sweeps and crossings outside CI; their results are recorded in doc/, failures too.
JOBS ?= 4
ALL_CODES := $(shell seq -s, 0 63)
.PHONY: sweeps crossings
sweeps: setup all layout reduced wiring
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	-signoff sim signoff/lo6g.toml swing_settled --corner slow_hot,fast_cold --at code=$(ALL_CODES) \
		-j $(JOBS) --out $(BUILD)/sweeps/swing > $(BUILD)/sweeps.log 2>&1
	PYTHONPATH=python python3 -m lo6g.sweep_report $(BUILD)/sweeps/swing/spec/values.csv \
		--row amplitude_code_extremes=V --row device_stress_code_extremes=V \
		--table doc/sweeps/swing_stress.md --plot doc/sweeps/swing_stress.png

CROSSINGS := slow_cold_high,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives
crossings: setup all layout reduced wiring
	-signoff sim doc/crossings/core.toml bias bank_ac bank swing_settled buffer prescaler --corner $(CROSSINGS) \
		-j $(JOBS) --out $(BUILD)/crossings/core > $(BUILD)/crossings_core.log 2>&1
	{ echo 'Written by make crossings from signoff sim doc/crossings/core.toml, extracted pair and bank.'; echo; \
	  cat $(BUILD)/crossings/core/spec/table.md; } > doc/crossings/core_table.md
	-signoff sim doc/crossings/core.toml steps --samples 0 \
		--corner slow_devices_fast_passives,fast_devices_slow_passives \
		-j $(JOBS) --out $(BUILD)/crossings/steps > $(BUILD)/crossings_steps.log 2>&1
	{ echo 'Written by make crossings from signoff sim doc/crossings/core.toml steps, extracted pair and bank.'; echo; \
	  cat $(BUILD)/crossings/steps/spec/table.md; } > doc/crossings/steps_table.md

# Datasheet plots from the run folder of the last make signoff and the drawn core's GDS,
# committed in doc/datasheet with their generator
.PHONY: datasheet-plots
datasheet-plots: setup $(BUILD)/layout/lo_pair.gds $(BUILD)/layout/lo_trim_bank.gds
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHON_EXE=$(PYTHON_EXE) PYTHONPATH=python python3 -m lo6g.datasheet_plots --run $(BUILD)/signoff/lo6g \
		--layout $(BUILD)/layout --out doc/datasheet

include layout/layout.mk

# The band's worst corners with the wiring inductance doubled, in case the estimate is off by two;
# recorded in doc/inductance_doubled.md, misses too
.PHONY: inductance-doubled
inductance-doubled: setup all layout reduced wiring
	-signoff sim signoff/lo6g.toml lo steps --corner slow_hot,fast_cold --samples 0 --at wiring_scale=2 \
		-j $(JOBS) --out $(BUILD)/inductance_doubled > $(BUILD)/inductance_doubled.log 2>&1
	{ echo 'Written by make inductance-doubled from signoff sim signoff/lo6g.toml lo steps with wiring_scale=2,'; \
	  echo 'extracted pair and bank, the estimated wiring inductance of both feeds doubled.'; echo; \
	  cat $(BUILD)/inductance_doubled/spec/table.md; } > doc/inductance_doubled.md
