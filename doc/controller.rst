.. ======================================================================
.. controller.rst    controller states, bench, reset test and flow
.. ======================================================================

=====================
ermtrack controller
=====================

1. Design
=========

The controller (``rtl/etm_ctrl.sv``) runs from the 1.8 V supply on the
50 MHz clock. It sequences the bias, the precharge and the amplifier at
enable, and in tracking it turns H, L and the balance comparators into
the two switch-pair commands SA and SB. The analog benches cosimulate
the same file in Icarus through d_cosim.

The clock is stopped at its root while the controller sleeps. A latch
that is open while CLK is low passes EN or the wake flag, and the gated
clock is CLK and that latch. In the stock flow the gate is the kit's
clock-gating cell ``sky130_fd_sc_hd__dlclkp_1``, which holds the same
latch and AND. EN, RDY, DONE, H, B, BHI and BLO pass two flops before
they act on the state or the held phase.

1.1 States
----------

The states and their outputs are given in the following table. An
unused state code goes to SHUTDOWN.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 10 10 10 30

   * - State
     - BIASEN
     - PRE
     - LAEN
     - SWEN
     - READY
     - Leaves on
   * - SLEEP
     - 0
     - 0
     - 0
     - 0
     - 0
     - EN
   * - WAKE
     - 1
     - after RDY
     - 0
     - 0
     - 0
     - DONE seen while PRE is asserted, or 76 clock periods (1.52 us).
       EN low goes to SHUTDOWN.
   * - IDLE
     - 1
     - 0
     - 1
     - 0
     - 1
     - First H. EN low goes to SHUTDOWN.
   * - TRACK
     - 1
     - 0
     - 1
     - 1
     - 1
     - EN low
   * - SHUTDOWN
     - 1
     - 0
     - 0
     - 1
     - 0
     - 101 clock periods, whatever EN does

In SHUTDOWN both pairs are low (LX at ground). When TRACK ends at (1, 1),
SB stays high for the first period of SHUTDOWN, so pair A opens one
period ahead of pair B.

1.2 Switch decode
-----------------

In TRACK, SA and SB follow the raw H without clock latency. At level 0
H low gives (0, 0), at level 1 H high gives (1, 1), and the other
combinations give the VIN/2 dwell, (1, 0) to charge CF or (0, 1) to
discharge it. The dwell's phase is taken from B when the dwell begins
and held through it.

The level takes L at a clock edge only when H had no edge in the
period before, no balance swap is under way, and none starts at that
edge. For one period after a level move the decode uses H as sampled
at that edge. A level move is therefore at least one clock period away
from any other pair move. H edges between clock edges are marked by two
flops, toggled by the rise and by the fall of H, so that a glitch which
returns before the next edge still holds the level. Two whole H pulses
within one period would pass unseen.

When BHI (CF above VIN/2 by 2 %) shows while the dwell charges CF, or
BLO while it discharges CF, the decode passes for two clock periods
through the pair's other level, (0, 0) at level 0 or (1, 1) at level 1,
and then takes the other phase. Only one switch pair changes at a time.

2. Verification
===============

2.1 Self-checking bench
-----------------------

``ctrl_bench`` (``verif/ctrl_bench.sv``) runs the controller beside a
reference model (``verif/etm_ctrl_model.sv``), which is written from the
rules of section 1 with its own clock gate, synchronisers and counters.
The bench runs 80 bursts of sleep, wake, idle, tracking and shutdown
from seed 20261220. Every input change falls at an offset of 0.1 to
19.89 ns (10 ps steps) after a clock edge, never on an edge. H, L, B,
BHI and BLO move only while BIASEN is high, as the comparators do. H
and L glitch for 0.2 to 5 ns at random, with at most one H glitch in a
clock period. The wake-up draws RDY then DONE, DONE before RDY, no RDY,
RDY without DONE, or EN falling and rising again inside WAKE. EN falls
in IDLE in some bursts and toggles inside SHUTDOWN in about half.

The checks are listed in the following table. Each check that is made
counts once in ``checks``, and each that fails once in ``failures``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Made
   * - Model against device
     - All seven outputs and the state, at every clock edge, at every
       mid-period and 1 ps after every input change
   * - Legal state
     - The state code is one of the five states at every comparison
   * - Legal transition
     - Every state change is one of the seven in the table of
       section 1.1
   * - Outputs of each state
     - BIASEN, PRE, LAEN, SWEN, READY and SA in SHUTDOWN against the
       state table, apart from the model
   * - PRE after RDY
     - At every rise of PRE, RDY was high at the gated edge two edges
       earlier
   * - LAEN after DONE or time-out
     - At every rise of LAEN, DONE was high two edges earlier with PRE
       already asserted, or WAKE lasted 75 periods
   * - One pair at a time
     - While SWEN stays high, SA and SB never change together (settled
       values, 1 ps after each change)
   * - Level move apart
     - A pair move at a level move comes more than one period after the
       previous pair move
   * - Pass-through level
     - Every completed balance swap holds (0, 0) or (1, 1), the level,
       for at least two periods
   * - Asleep
     - While the model sleeps with its gate closed, the gated clock
       stays low and no flop of the device changes
   * - Coverage
     - Each of the following is reached: every state, every way into
       SHUTDOWN, five swaps at each level, EN toggling in WAKE and in
       SHUTDOWN, a time-out, DONE before RDY, ten glitches on each of H
       and L, 100 clock edges checked asleep

The run gave the results below (RTL in Icarus, ``signoff sim
signoff/ermtrack.toml ctrl_bench --corner tt --samples 0``, 6 s of
CPU).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - failures
     - 0
   * - checks
     - 255,562
   * - Simulated time
     - 548.97 us (27,448 clock periods)
   * - Visits of SLEEP, WAKE, IDLE, TRACK, SHUTDOWN
     - 80, 80, 69, 57, 80
   * - Completed balance swaps at level 0 and at level 1
     - 143, 104
   * - EN toggles inside WAKE and inside SHUTDOWN
     - 16, 100
   * - Wake-ups without RDY or DONE, and with DONE before RDY
     - 30, 14
   * - Glitches on H and on L
     - 450, 243
   * - Clock edges checked asleep
     - 1,622

The bench failed on the controller as it stood before this work, with
54 failures from two faults (the same run, the asleep check without
the H edge flops, which that form lacked). An SB held over from a burst that
ended at (1, 1) showed for one period in a later SHUTDOWN entered from
WAKE or IDLE, and the level moved 2 to 9 ns after a pair move made by
an H glitch. Both are fixed (design notes, section 4).

2.2 Reset test
--------------

``ctrl_reset`` (``verif/ctrl_reset.sv``) starts with every input unknown,
asserts RST_N between clock edges, sets the inputs, and then runs a wake
and tracking with a second reset in the middle of tracking. Every output
is sampled at both clock edges and 1 ps after every input and output
change from 1 ns after the first reset. Each output that is ever unknown
counts once in ``unknown_outputs``. A register left unknown by reset
counts once as well, because the decode's default branch shows an
unknown state as zeros in Icarus. The run gave ``unknown_outputs = 0``
(``signoff sim signoff/ermtrack.toml ctrl_reset --corner tt --samples 0``).
A copy whose state register was left out of reset gave
``unknown_outputs = 1``.

2.3 Planted fault
-----------------

``tests/faults/swap_no_pass_through.patch`` drops the pass-through level
from the switch decode, so the held phase flips straight from (1, 0) to
(0, 1). With the patch applied to a copy of the tree, ``ctrl_bench``
gave 1,541 failures, among them SA and SB changing together and swaps
without the pass-through level, against 0 on the clean tree. The check
was made with ``signoff sim`` on the copy, not through the sign-off's
fault run.

3. Implementation
=================

``flow/ctrl_flow.sh`` takes the controller through the stock OpenROAD
flow for sky130hd at 50 MHz, with the kit's slow (ss, -40 C, 1.60 V) and
fast (ff, 100 C, 1.95 V) cell libraries as the flow's two corners, and
two cores. The flow writes into the bench's own folder under
``build/``. The routed block is then timed once at each corner alone,
with the flow's OpenRCX parasitics and a 5 % derate (early 0.95, late
1.05, on cells and nets, clock and data). KLayout checks the GDS with
the platform's DRC deck on one thread.

Every input but CLK is asynchronous. The constraints give the inputs
4 ns of the period and the outputs 4 ns, except SA and SB, which are
required 13 ns before the period's end. The raw path from H, L and B
through the switch decode to SA and SB thus has 2.8 ns after the
0.2 ns clock uncertainty. The two H edge flops are clocked by H and are
not timed.

The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - drc_violations (router and KLayout)
     - 0 (0 from the router, 0 from KLayout)
   * - antenna_violations
     - 0
   * - setup_slack_ns, worst corner
     - 0.333 ns at slow, 2.103 ns at fast
   * - hold_slack_ns, worst corner
     - 0.099 ns at fast, 0.742 ns at slow
   * - derate_pct
     - 5
   * - Standard cells, without fill and taps
     - 200
   * - H to SA at the slow corner, derated
     - 2.47 ns

The same routed block was also timed by hand with ``flow/timing.tcl`` at
three other cell corners of the kit. The fast corner at -40 C and 1.95 V
gives 0.086 ns of hold slack, the slow corner at 100 C and 1.60 V
0.544 ns of setup slack, and the typical corner 1.10 ns from H to SA
with the derate, against the 1 ns that the loop-delay budget gives the
controller. The port buffers take about 0.4 ns of it.

The figures come from the routed layout (``signoff sim
signoff/ermtrack.toml ctrl_flow --corner tt --samples 0``, 4.3 minutes of
CPU with its child processes, 3.3 minutes of wall time). The worst setup
path is the raw path from H to SA at the slow corner, and the worst hold
path runs from the level flop to its delayed copy at the fast corner. The synthesised netlist is not yet simulated at transistor
level, so the controller's supply current is not in the ``sleep`` and
``quiescent`` figures.
