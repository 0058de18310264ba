# ======================================================================
# Makefile    netlists, controller image, simulation and checks
# ======================================================================

CELLS      := lshift gdrv pstage fcpre la isense hcomp bias
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
NETLISTS   := $(CELLS:%=$(BUILD)/spice/%.spice)
CONTROLLER := $(BUILD)/rtl/etm_ctrl.vvp
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3

.PHONY: all netlists rtl sim la_mismatch crossed_la check test clean

all: netlists rtl

netlists: $(NETLISTS)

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
# Amplifier sweeps outside CI
# ----------------------------------------------------------------------
# doc/la_mismatch.rst is committed; this target makes it again, misses included.
la_mismatch: all
	-signoff sim signoff/ermtrack.toml la_mismatch --corner tt --samples 30 --out $(BUILD)/la_mismatch
	$(PYTHON) -m measure.mismatch_table $(BUILD)/la_mismatch/spec/values.csv doc/la_mismatch.rst

# The configuration sits below signoff/ so that check leaves it out.
CROSSED := ss_hot,ff_cold_low,ss_cold_rc_low,ff_hot_rc_high

crossed_la: all
	signoff sim signoff/crossed/crossed_la.toml la_loop la_slew --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed_la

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
