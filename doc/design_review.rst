.. ======================================================================
.. design_review.rst    findings on the plan and their fixes
.. ======================================================================

=====================
ermtrack plan review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete
case at the worst corner. A second reading of the plan gave the cases
RC-1 to RC-3. The table gives each failing case, its severity, the fix
taken, and the run or test that covers it. "Later" names the part that
the cover waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Ripple at ss_cold with a 10 uH inductor and an amplifier of 40 mS
       and 30 MHz reaches 25 mV.
     - high
     - 47 uH inductor. The amplifier is held to L_eq below 180 nH, with
       its phase margin on the real gate-node capacitance.
     - ``ripple`` at 0.8, 1.65 and 2.4 V at every corner;
       ``la_phase_margin`` and ``la_gain_margin``.
   * - DR-2
     - Precharge through two 20 ohm switches takes 1.5 us at ff_hot, and
       the amplifier drives LX through Q2's junctions into CF.
     - high
     - One current-limited PMOS charges CFP while a dedicated NMOS holds
       CFN at ground. LAEN rises only after DONE.
     - ``wakeup`` and ``wakeup_mismatch``; ``wakeup_charged`` with CF
       starting at VIN/2 and at 1.3 x VIN/2.
   * - DR-3
     - A free-running 50 MHz clock costs some 2.6 uA in two synchroniser
       flops, over the 2 uA power-down limit.
     - high
     - The clock is stopped at its root in SLEEP by a latch-based gate
       that EN opens asynchronously.
     - Later: ``power_down`` with the controller as the kit's cells,
       once the flow exists. Listed as pending.
   * - DR-4
     - A p+ diffusion in a well tied to LX forward-biases in every dead
       time and injects some 20 mA into the substrate.
     - high
     - Q3 is an NMOS in deep n-well with its body at CFN. Q2's PMOS well
       is at CFP. No p-type device has its body on LX.
     - ``tests/test_pstage.py``. Later: the drawn stage.
   * - DR-5
     - DONE or the first H changes the state register inside its setup
       window and leaves an illegal code.
     - medium
     - EN, RDY, DONE, H, B, BHI and BLO pass two flops before they act on
       state. Unused codes go to SHUTDOWN.
     - Later: the controller's own bench with inputs at random phases.
   * - DR-6
     - A fixed bias count ends the precharge on a half-biased comparator.
     - medium
     - WAKE waits for RDY from the bias before PRE and for DONE before
       LAEN, with a 1.5 us time-out. RDY is a delay charged by a copy of
       the bias current, so a slow start delays it.
     - ``wakeup``; ``bias_startup`` and ``bias_startup_ramp``.
   * - DR-7
     - A balance swap inside a VIN/2 dwell turns both switch pairs over
       at once and adds 11 mV of ripple.
     - medium
     - The dwell's phase is taken from B when the dwell begins and held.
       A swap happens only beyond +-5 % and passes for two clock cycles
       through the pair's other level.
     - ``ripple`` at 1.65 V. Later: the controller bench's check that
       SA and SB never change together.
   * - DR-8
     - One sign-off with a 10 minute ``track`` run exceeds 30 minutes on
       8 cores.
     - medium
     - Whole-circuit runs are kept short. ``ripple``, ``quiescent`` and
       ``sleep`` start with CF set by ``.ic``. ``bias_start`` simulates
       the bias alone.
     - ``.ci/run`` prints the time of each stage.
   * - DR-9
     - A constant-gm bias raises the quiescent current 1.6 times at
       ff_hot.
     - checked
     - None. The quiescent row holds at typical only, and the bias keeps
       gm steady for ripple, delay and stability.
     - ``quiescent`` at typical; the datasheet gives all three corners.
   * - RC-1
     - Precharge starting together with the bias overcharges a CF that
       kept its charge, because the comparator has no bias yet.
     - high
     - PRE is asserted only after RDY. The discharge path is current
       limited and bounded by the WAKE time-out.
     - ``wakeup_charged`` at cfstart 1.0 and 1.3.
   * - RC-2
     - On the sine alone CF hardly moves, so the balance row passes even
       with a broken swap.
     - medium
     - The ``ripple`` bench, which holds 0.8, 1.65 and 2.4 V for some
       microseconds with long VIN/2 dwells, also measures the largest
       deviation of CF. A row of the project's own holds it to the same
       10 %. Adding the dwells to ``track`` instead would have made that
       run 2.5 times longer.
     - ``fc_balance_dc`` at every corner and level; ``fc_balance``.
   * - RC-3
     - The controller has no signal for the +-5 % swap and cannot hold
       B through a dwell.
     - medium
     - ``fcpre`` gives BHI and BLO. The controller holds the dwell's
       phase in a register and times the pass-through level by count.
     - ``fc_balance_dc``. Later: the controller bench.
