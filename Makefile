# ======================================================================
# Makefile    netlists, layouts, controller image, simulation and checks
# ======================================================================

CELLS      := lshift gdrv pstage fcpre la isense hcomp bias
DRAWN      := pstage gdrv
XSCHEMRC   := xschem/xschemrc
BUILD      := build
NETLISTS   := $(CELLS:%=$(BUILD)/spice/%.spice)
CONTROLLER := $(BUILD)/rtl/etm_ctrl.vvp
HD         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_CELLS := $(BUILD)/syn/etm_ctrl_cells.spice
MODEL      := $(BUILD)/model/etm_avg.osdi
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%_merged.spice)
PICTURES   := $(DRAWN:%=doc/%_layout.png)

.PHONY: all netlists layout pictures rtl model sim la_mismatch fccomp_mismatch backoff multitone plots ripple_vout wake_tt \
        check test results characteristics crossed controller_cells clean

all: netlists layout rtl model

netlists: $(NETLISTS)

layout: $(LAYOUTS)

rtl: $(CONTROLLER) $(CTRL_CELLS)

model: $(MODEL)

# ----------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------
# xschem keeps its state in HOME, so each build has its own.
$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(abspath $(XSCHEMRC)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<)
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# fcpre places three copies of the balance comparator, whose subcircuit
# xschem writes into fcpre's netlist. fccomp is not a cell of its own, so
# the sign-off reads exactly one definition of it.
$(BUILD)/spice/fcpre.spice: xschem/fccomp.sch xschem/fccomp.sym xschem/xschemrc

# ----------------------------------------------------------------------
# Drawn cells from Magic
# ----------------------------------------------------------------------
# Each script draws its cell with the kit's generators and writes the
# .mag files and the GDS. The merged netlist is Magic's C-only
# extraction with parallel fingers joined, which the whole-circuit
# benches simulate in place of one device for each finger. Its elements
# are sorted, because Magic writes them in a new order at every run and
# the simulated figures follow that order.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	LAYOUT_DIR=$(abspath $(@D)) $(MAGIC) $< > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

$(BUILD)/layout/%_merged.spice: $(BUILD)/layout/%.gds $(BUILD)/spice/%.spice layout/merge.tcl layout/sort_netlist.py
	CELL=$* PORTS="$$(sed -n 's/^\.subckt $* //p' $(BUILD)/spice/$*.spice)" LAYOUT_DIR=$(abspath $(@D)) \
	  $(MAGIC) layout/merge.tcl > $(@D)/$*_merged.log 2>&1 || { tail -20 $(@D)/$*_merged.log; rm -f $@; exit 1; }
	$(PYTHON) -m layout.sort_netlist $@ || { rm -f $@; exit 1; }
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
# Controller as the kit's cells, for make controller_cells
# ----------------------------------------------------------------------
$(BUILD)/syn/etm_ctrl.v: rtl/etm_ctrl.sv syn/openroad_clkgate_hd.v syn/etm_ctrl.tcl
	@mkdir -p $(@D)
	LIBERTY=$(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$@ TMPDIR=/tmp \
	  yosys -c syn/etm_ctrl.tcl > $(@D)/yosys.log 2>&1 || { tail -20 $(@D)/yosys.log; exit 1; }

$(CTRL_CELLS): $(BUILD)/syn/etm_ctrl.v syn/cells_to_spice.py
	$(PYTHON) -m syn.cells_to_spice $< $(HD)/spice/sky130_fd_sc_hd.spice $@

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
# Datasheet plots outside CI
# ----------------------------------------------------------------------
# doc/ripple_vout.png and doc/wake_tt.png are committed; these targets
# make them again. Each point is a whole-modulator run of 5 to 16 minutes
# of CPU, so PLOT_JOBS stays at 2 and the targets run one at a time.
# A missed row must still be plotted against its limit, so the exit status
# of signoff sim is ignored; the plot scripts fail on any point that the
# run did not give.
PLOT_JOBS   ?= 2
PLOT_RUNS   := $(BUILD)/plots
RIPPLE_VSET := 0.8,1.2,1.65,2.0,2.4
WAKE_VSET   := 0.8,2.4
WHOLE       := $(NETLISTS) $(LAYOUTS) $(CONTROLLER) benches/board.spice $(wildcard spice/*.spice) \
               signoff/ermtrack.toml signoff/ermtrack.limits.toml

plots: ripple_vout wake_tt

.NOTPARALLEL: plots

ripple_vout: doc/ripple_vout.png

wake_tt: doc/wake_tt.png

$(PLOT_RUNS)/ripple_vout/spec/values.csv: $(WHOLE) benches/ripple.spice measure/ripple.py
	-signoff sim signoff/ermtrack.toml ripple --corner tt --samples 0 --at vset=$(RIPPLE_VSET) \
	  -j $(PLOT_JOBS) --out $(PLOT_RUNS)/ripple_vout

doc/ripple_vout.png: $(PLOT_RUNS)/ripple_vout/spec/values.csv measure/plot_ripple.py measure/plotting.py
	$(PYTHON) -m measure.plot_ripple $(PLOT_RUNS)/ripple_vout $@ --vset $(RIPPLE_VSET) \
	  --run "make ripple_vout: bench ripple, corner tt, vset $(RIPPLE_VSET) V"

$(PLOT_RUNS)/wake_tt/spec/values.csv: $(WHOLE) benches/wake.spice measure/wake.py
	-signoff sim signoff/ermtrack.toml wake --corner tt --samples 0 --at vset=$(WAKE_VSET) \
	  -j $(PLOT_JOBS) --out $(PLOT_RUNS)/wake_tt

doc/wake_tt.png: $(PLOT_RUNS)/wake_tt/spec/values.csv measure/plot_wake.py measure/plotting.py
	$(PYTHON) -m measure.plot_wake $(PLOT_RUNS)/wake_tt $@ --vset $(WAKE_VSET) \
	  --run "make wake_tt: bench wake, corner tt, vset $(WAKE_VSET) V"

# ----------------------------------------------------------------------
# Amplifier sweeps outside CI
# ----------------------------------------------------------------------
# doc/la_mismatch.rst is committed; this target makes it again, misses included.
la_mismatch: all
	-signoff sim signoff/ermtrack.toml la_mismatch --corner tt --samples 30 --out $(BUILD)/la_mismatch
	$(PYTHON) -m measure.mismatch_table $(BUILD)/la_mismatch/spec/values.csv doc/la_mismatch.rst

# doc/fccomp_mismatch.rst is committed; this target makes it again from
# 30 samples of the balance comparators' bench, misses included.
fccomp_mismatch: all
	-signoff sim signoff/ermtrack.toml fccomp_mismatch --corner tt --samples 30 -j 2 --out $(BUILD)/fccomp_mismatch
	$(PYTHON) -m measure.fccomp_table $(BUILD)/fccomp_mismatch doc/fccomp_mismatch.rst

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

# ----------------------------------------------------------------------
# Controller as cells in sleep and quiescent, outside CI
# ----------------------------------------------------------------------
# The sign-off's sleep and quiescent decks with the controller's cells at
# transistor level; one such run takes over 30 minutes of CPU. The decks
# are made from the committed ones, and doc/controller_cells.rst is
# written from the runs' output, failures included.
CELLS_CONFIG := signoff/cells/cells.toml
CELLS_DECKS  := $(BUILD)/cells_benches/sleep.spice $(BUILD)/cells_benches/quiescent.spice

$(BUILD)/cells_benches/%.spice: benches/%.spice
	@mkdir -p $(@D)
	sed 's#^\.include \$$ROOT/spice/etm_top\.spice#.include $$ROOT/spice/etm_top_cells.spice#' $< > $@
	@grep -q 'etm_top_cells' $@ || { echo "$@: no controller cells"; rm -f $@; exit 1; }

controller_cells: all $(CELLS_DECKS)
	@mkdir -p $(BUILD)/controller_cells
	@{ for corner in tt ss_cold ff_hot; do \
	  echo "== sleep_cells $$corner"; \
	  signoff sim $(CELLS_CONFIG) sleep_cells --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/controller_cells/run 2>&1 | grep -v '^Not a sign-off'; \
	done; \
	echo "== quiescent_cells tt"; \
	signoff sim $(CELLS_CONFIG) quiescent_cells --corner tt --samples 0 -j 1 \
	  --out $(BUILD)/controller_cells/run 2>&1 | grep -v '^Not a sign-off'; \
	} > $(BUILD)/controller_cells/runs.txt
	$(PYTHON) -m measure.crossed --kind cells $(BUILD)/controller_cells/runs.txt doc/controller_cells.rst

# README results table and the datasheet's characteristics page, from the
# last whole run of signoff/ermtrack.toml; RUN names that run
results:
	$(PYTHON) -m measure.results_table $(BUILD)/signoff/ermtrack --run "$(RUN)"

characteristics:
	$(PYTHON) -m measure.results_table $(BUILD)/signoff/ermtrack --run "$(RUN)" --rst doc/characteristics.rst

clean:
	rm -rf $(BUILD)
