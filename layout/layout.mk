# drawn core: Magic draws every cell once, each GDS is then written in a session of its own
# and given the resistor markers that Magic leaves off
LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_CELLS := lo_trim_bank lo_pair lo_bank_unit
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout
layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds) $(LAYOUT_BUILD)/lo_bank_unit.spice

# Magic ends a batch script at its first Tcl error and still exits 0, so the log is read.
$(LAYOUT_BUILD)/magic/drawn: layout/core.tcl layout/bank.tcl layout/pair.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/core.tcl < /dev/null > core.log 2>&1
	@! grep -E '^Error|error while' $(@D)/core.log || { echo "Magic failed, see $(@D)/core.log"; exit 1; }
	touch $@

$(LAYOUT_BUILD)/%.gds: $(LAYOUT_BUILD)/magic/drawn layout/write_gds.tcl layout/fix_gds.py
	rm -f $(LAYOUT_BUILD)/magic/$*.gds
	cd $(LAYOUT_BUILD)/magic && LAYOUT_CELL=$* $(MAGIC) $(CURDIR)/layout/write_gds.tcl < /dev/null > gds_$*.log 2>&1
	@test -s $(LAYOUT_BUILD)/magic/$*.gds || { echo "Magic wrote no $*.gds, see $(LAYOUT_BUILD)/magic/gds_$*.log"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $(LAYOUT_BUILD)/magic/$*.gds $@

# LEF views of the pair and the bank for integrators, built and never committed. Each must
# hold its cell's MACRO with one PIN for each port of the cell's schematic.
LEF_CELLS := lo_pair lo_trim_bank
.PHONY: views
views: layout $(LEF_CELLS:%=$(LAYOUT_BUILD)/%.lef)

$(LAYOUT_BUILD)/%.lef: $(LAYOUT_BUILD)/magic/drawn layout/write_lef.tcl $(BUILD)/xschem/%.spice
	rm -f $(LAYOUT_BUILD)/magic/$*.lef
	cd $(LAYOUT_BUILD)/magic && LAYOUT_CELL=$* $(MAGIC) $(CURDIR)/layout/write_lef.tcl < /dev/null > lef_$*.log 2>&1
	@! grep -E '^Error|error while' $(LAYOUT_BUILD)/magic/lef_$*.log || { echo "Magic failed, see $(LAYOUT_BUILD)/magic/lef_$*.log"; exit 1; }
	@test -s $(LAYOUT_BUILD)/magic/$*.lef || { echo "Magic wrote no $*.lef, see $(LAYOUT_BUILD)/magic/lef_$*.log"; exit 1; }
	@grep -qx 'MACRO $*' $(LAYOUT_BUILD)/magic/$*.lef || { echo "$*.lef holds no MACRO $*"; exit 1; }
	@ports=$$(awk 'tolower($$1) == ".subckt" && $$2 == "$*" {for (i = 3; i <= NF; i++) print $$i}' $(BUILD)/xschem/$*.spice | sort | paste -sd ' '); \
	pins=$$(awk '$$1 == "PIN" {print $$2}' $(LAYOUT_BUILD)/magic/$*.lef | sort | paste -sd ' '); \
	test -n "$$ports" || { echo "no subcircuit $* in $(BUILD)/xschem/$*.spice"; exit 1; }; \
	test "$$pins" = "$$ports" || { echo "$*.lef has the pins $$pins but the schematic the ports $$ports"; exit 1; }; \
	echo "$*.lef: MACRO $* with the pins $$pins"
	cp $(LAYOUT_BUILD)/magic/$*.lef $@

# schematic of one unit, cut from the bank's netlist so that its sizes follow the bank's
$(LAYOUT_BUILD)/lo_bank_unit.spice: $(BUILD)/xschem/lo_trim_bank.spice
	@mkdir -p $(@D)
	{ echo ".subckt lo_bank_unit gp gn c bias vss"; \
	  grep -E '^X(CP|CN|MS|RP|RN)0_0 ' $< | sed -E 's/^(X[A-Z]+)0_0/\1/; s/\bplate_(p|n)0(_0)?\b/plate_\1/g; s/\bc0\b/c/g; s/\bbias0\b/bias/g'; \
	  echo ".ends"; } > $@
	@test $$(grep -c '^X' $@) -eq 5 || { echo "no unit 0_0 in $<"; rm -f $@; exit 1; }

# Magic's netlists of the drawn core, then with parallel fingers merged, resistor segments
# joined, all-vss dummies dropped, parallel capacitors summed and nets that only capacitors
# touch taken out; per-finger devices made each run about ten times slower
EXTRACTED := $(BUILD)/extracted
REDUCED := $(BUILD)/reduced
$(EXTRACTED)/extracted.stamp: $(BUILD)/xschem/lo_pair.spice $(BUILD)/xschem/lo_trim_bank.spice \
		$(LAYOUT_BUILD)/lo_pair.gds $(LAYOUT_BUILD)/lo_trim_bank.gds
	signoff extract layout/core_extract.toml lo_pair lo_trim_bank
	touch $@
$(REDUCED)/%.spice: $(EXTRACTED)/extracted.stamp python/lo6g/reduce.py
	PYTHONPATH=python python3 -m lo6g.reduce $(EXTRACTED)/$*.spice --output $@
.PHONY: reduced
reduced: $(REDUCED)/lo_pair.spice $(REDUCED)/lo_trim_bank.spice

# lo6g_core's LVS reads the netlists of lo_pair and lo_trim_bank and the GDS of both
.PHONY: core-signoff
core-signoff: netlists layout reduced wiring
	signoff run signoff/lo6g_core.toml -j 2
signoff: layout reduced

# the project's own LU.b, wide-metal and electromigration measures on the drawn core; a negative margin fails
.PHONY: layout-rules
layout-rules: $(LAYOUT_BUILD)/lo_pair.gds $(LAYOUT_BUILD)/lo_trim_bank.gds layout/currents.toml
	@for cell in lo_pair lo_trim_bank; do \
		$(PYTHON_EXE) layout/rule_margins.py $(LAYOUT_BUILD)/$$cell.gds --currents layout/currents.toml > $(LAYOUT_BUILD)/$$cell.margins || exit 1; \
		sed "s/^/$$cell: /" $(LAYOUT_BUILD)/$$cell.margins; \
		awk -v cell=$$cell '$$3 < 0 {print cell ": " $$1 " below zero"; bad = 1} END {exit bad}' \
			$(LAYOUT_BUILD)/$$cell.margins || exit 1; \
	done
signoff: layout-rules

# views of the drawn cells for doc/layout.md, committed with this generator
LAYOUT_IMAGES := $(LAYOUT_CELLS:%=doc/layout/%.png)
.PHONY: layout-images
layout-images: $(LAYOUT_IMAGES)
doc/layout/%.png: $(LAYOUT_BUILD)/%.gds layout/snapshots.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/snapshots.py $< $@

# Series inductance and resistance a side of the bank's and the pair's wiring, estimated from
# the drawn geometry by partial inductances, since no extraction here sees inductance. lo_core
# and the steps bench's bank read the parameter files.
WIRING := $(BUILD)/wiring
$(WIRING)/bank_feed.spice: $(LAYOUT_BUILD)/lo_trim_bank.gds python/lo6g/inductance.py
	@mkdir -p $(@D)
	PYTHONPATH=python python3 -m lo6g.inductance $< --cell lo_trim_bank --pins gp,gn \
		--layers TopMetal2,TopMetal1 --vias TopVia2 --tap MIM.drawing --tap-area-max 20 \
		--param $@ --prefix bank_feed > $(WIRING)/bank_feed.txt
	cat $(WIRING)/bank_feed.txt
$(WIRING)/pair_feed.spice: $(LAYOUT_BUILD)/lo_pair.gds python/lo6g/inductance.py
	@mkdir -p $(@D)
	PYTHONPATH=python python3 -m lo6g.inductance $< --cell lo_pair --pins dp,dn \
		--layers Metal1,Metal2,Metal3,Metal4 --vias Via1,Via2,Via3 --tap Cont.drawing --mesh-um 0.5 \
		--param $@ --prefix pair_feed > $(WIRING)/pair_feed.txt
	cat $(WIRING)/pair_feed.txt
.PHONY: wiring
wiring: $(WIRING)/bank_feed.spice $(WIRING)/pair_feed.spice
signoff: wiring
