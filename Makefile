# ======================================================================
# Makefile    netlists, layouts, controller image, simulation and checks
# ======================================================================

CELLS      := lshift gdrv pstage fcpre la isense hcomp bias
DRAWN      := pstage gdrv
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
NETLISTS   := $(CELLS:%=$(BUILD)/spice/%.spice)
CONTROLLER := $(BUILD)/rtl/etm_ctrl.vvp
MODEL      := $(BUILD)/model/etm_avg.osdi
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%_merged.spice)
PICTURES   := $(DRAWN:%=doc/%_layout.png)

.PHONY: all netlists layout pictures rtl model sim la_mismatch backoff multitone check test results crossed clean

all: netlists layout rtl model

netlists: $(NETLISTS)

layout: $(LAYOUTS)

rtl: $(CONTROLLER)

model: $(MODEL)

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
# Averaged model for OpenVAF
# ----------------------------------------------------------------------
$(MODEL): model/etm_avg.va
	@mkdir -p $(@D)
	openvaf $< -o $@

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

# ----------------------------------------------------------------------
# Model records outside CI
# ----------------------------------------------------------------------
# The model bench's block step fits the parameters at tt; the records run
# the averaged model alone. doc/model_backoff.rst, doc/model_multitone.rst
# and their plots are committed; these targets make them again, failed
# runs included.
MODEL_PARAMS := $(BUILD)/model_blocks_tt/spec/model/tt/params.json

$(MODEL_PARAMS):
	$(MAKE) all
	-MODEL_BLOCKS_ONLY=1 signoff sim signoff/ermtrack.toml model --corner tt --samples 0 \
	  --out $(BUILD)/model_blocks_tt
	@test -s $@ || { echo "$@: the block step wrote no parameters"; exit 1; }

backoff: $(MODEL_PARAMS)
	$(PYTHON) -m measure.model_records backoff --params $(MODEL_PARAMS) --run-dir $(BUILD)/model_records \
	  --page doc/model_backoff.rst --plot doc/model_backoff.png

multitone: $(MODEL_PARAMS)
	$(PYTHON) -m measure.model_records multitone --params $(MODEL_PARAMS) --run-dir $(BUILD)/model_records \
	  --page doc/model_multitone.rst --plot doc/model_multitone.png

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The CPU time of every signoff run, ngspice included, is summed against
# the 150 core-minute budget.
check: all test
	@status=0; : > $(BUILD)/signoff_cpu.txt; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -a -o $(BUILD)/signoff_cpu.txt -f "$$config %U %S %e" signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	echo "---- sign-off CPU time ----"; \
	awk '$$2 ~ /^[0-9.]+$$/ { cpu += $$2 + $$3; wall += $$4; printf "%-28s %8.1f core-min %6.1f min\n", $$1, ($$2 + $$3) / 60, $$4 / 60 } \
	     END { printf "%-28s %8.1f core-min %6.1f min (budget 150 core-min)\n", "total", cpu / 60, wall / 60 }' \
	  $(BUILD)/signoff_cpu.txt; \
	exit $$status

# ----------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------
# Each block's shortest bench once at the crossings of process,
# temperature, supply and passives. The configuration sits below signoff/
# so that check leaves it out. doc/crossed.rst is written from the runs'
# output, failures included.
CROSSED_CONFIG  := signoff/crossed/crossed.toml
CROSSED_CORNERS := ss_hot ff_cold_low ss_cold_rc_low ff_hot_rc_high
CROSSED_BENCHES := bias_start precharge la_loop la_slew

crossed: all
	@mkdir -p $(BUILD)/crossed
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/crossed/run 2>&1 | grep -v '^Not a sign-off'; \
	done; done > $(BUILD)/crossed/runs.txt
	$(PYTHON) -m measure.crossed $(BUILD)/crossed/runs.txt doc/crossed.rst

# README results table from the last whole run of signoff/ermtrack.toml
results:
	$(PYTHON) -m measure.results_table $(BUILD)/signoff/ermtrack --run "$(RUN)"

clean:
	rm -rf $(BUILD)
