# ======================================================================
# Makefile    netlists, layouts, controller image, simulation and checks
# ======================================================================

CELLS      := lshift gdrv pstage fcpre la isense hcomp bias
DRAWN      := pstage gdrv
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
NETLISTS   := $(CELLS:%=$(BUILD)/spice/%.spice)
CONTROLLER := $(BUILD)/rtl/etm_ctrl.vvp
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%_merged.spice)
PICTURES   := $(DRAWN:%=doc/%_layout.png)

.PHONY: all netlists layout pictures rtl sim check test clean

all: netlists layout rtl

netlists: $(NETLISTS)

layout: $(LAYOUTS)

rtl: $(CONTROLLER)

# ----------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------
# xschem keeps its state in HOME, so each build has its own.
$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<)
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------
# Drawn cells from Magic
# ----------------------------------------------------------------------
# Each script draws its cell with the kit's generators and writes the
# .mag files and the GDS. The merged netlist is Magic's C-only
# extraction with parallel fingers joined, which the whole-circuit
# benches simulate in place of one device for each finger.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	LAYOUT_DIR=$(abspath $(@D)) $(MAGIC) $< > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

$(BUILD)/layout/%_merged.spice: $(BUILD)/layout/%.gds $(BUILD)/spice/%.spice layout/merge.tcl
	CELL=$* PORTS="$$(sed -n 's/^\.subckt $* //p' $(BUILD)/spice/$*.spice)" LAYOUT_DIR=$(abspath $(@D)) \
	  $(MAGIC) layout/merge.tcl > $(@D)/$*_merged.log 2>&1 || { tail -20 $(@D)/$*_merged.log; exit 1; }
	@grep -q '^\.subckt $* [A-Z]' $@ || { echo "$@: no ports"; rm -f $@; exit 1; }

# Pictures of the drawn cells are committed; KLayout makes them again.
pictures: $(PICTURES)

doc/%_layout.png: $(BUILD)/layout/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------
$(CONTROLLER): rtl/etm_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------
# Main simulation: the envelope at typical
# ----------------------------------------------------------------------
# doc/track_tt.png is committed; this target makes it again.
sim: all
	signoff sim signoff/ermtrack.toml track --corner tt --samples 0
	$(PYTHON) -m measure.plot_track $(BUILD)/signoff/ermtrack.sim.track/spec/track/tt/track.dat doc/track_tt.png

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
