.. ======================================================================
.. design_failures.rst    failures met while building, with cause and fix
.. ======================================================================

=======================
ermtrack design notes
=======================

Each note gives a failure met while the modulator was built, its cause
and the fix. The figures of notes 1.1 to 1.12 come from block test decks
on the schematic at tt (unless a corner is given), which were run while
the cells were designed and are not kept in the repository. Notes 1.13
and 1.14 and section 2 take their figures from the whole-modulator
benches in ``benches/`` at tt, run with ``signoff sim`` on the schematic,
and from the time-step model of the loop used in review (design review,
section 3). Notes 1.15 to 1.23 come from the ``precharge``, ``wake``,
``quiescent``, ``la_slew`` and ``la_loop`` benches on the schematic.

1. Circuits
===========

1.1 Wide 5 V devices do not load
--------------------------------
A single g5v0d10v5 device wider than about 1010 um stops ngspice with
"could not find a valid modelname", because the kit's width bins end
there. The output devices of ``la``, the switches of ``pstage`` and the
precharge devices of ``fcpre`` are built from segments of at most 1 mm
with ``mult``.

1.2 Multiplier ignored on poly resistors
----------------------------------------
The ``pstage`` damping resistor was 80 strips of res_high_po_5p73 with
``mult=80``. ngspice ignores the multiplier on the kit's resistor
subcircuits, so it simulated as 129 ohm and left the 200 pF decoupling
undamped. It is now one res_generic_po of W = 60 um and L = 2 um
(1.6 ohm). Resistors are never paralleled with ``mult``.

1.3 Amplifier compensation
--------------------------
Compensating ``la`` into the cascode sources gave 7 dB of gain margin,
from a resonance near 130 MHz set by the 1 mS cascodes. Miller
compensation from VOUT onto both output gates with a nulling resistor
replaced it. Larger Miller capacitors (38 um square) then cost loop gain
at 5 MHz and gave 28.7 mV of tracking error on the amplifier alone, so
they were cut to 25 um square.

1.4 Amplifier power-down leak
-----------------------------
One gate of the floating class-AB pair was left unclamped in power-down
and the device leaked 60 nA between the clamped output gates. Both gates
of the floating pair are now clamped (51 pA).

1.5 Amplifier offset
--------------------
VOUT sat 4 mV low at 1.0 V from unequal cascode drain voltages and the
50 ohm source across 20 kohm dividers. A replica floating pair in the
mirror's input branch and 40 kohm divider legs bring it to 0.3 mV.

1.6 Dead time
-------------
The first ``gdrv`` gave 6.5 ns of dead time, from MOS load capacitors and
L = 2 um devices in the delay chains. Removing the loads and using
L = 1 um gave 2.3 to 2.65 ns at all three corners on the schematic. Note
3.5 gives the drawn driver's figures.

1.7 Level-shifter leakage
-------------------------
The thin-oxide input inverter of ``lshift`` with L = 0.15 um drew 53 nA
from VDD18 at ff_hot. L = 0.35 um with wider devices gives 3 pA and a
1.02 ns delay at ss_cold.

1.8 Precharge overshoot
-----------------------
The first ``fcpre`` overshot CF by 8 to 15 %, because six comparator
gates loaded each bridge tap behind about 145 kohm and the taps lagged CF
by some 40 ns. MIM capacitors in the ratio of the bridge resistors and
smaller input pairs bring the lag near 2 ns.

1.9 Balance comparator speed and current
----------------------------------------
The first balance comparator took 29 ns, because its first stage slewed
a large swing on under 1 uA. Two low-swing preamplifiers and a short-L
mirror bring it to 7 to 8 ns. Six comparators would have drawn over
200 uA, so three comparators each switch their own tap pair for
hysteresis.

1.10 Net name clash
-------------------
An internal net ``b`` of ``fcpre`` was the port ``B``, because SPICE
names ignore case. Internal nets now have names that no port has.

1.11 Stuck balance flags after enable
-------------------------------------
BHI or BLO could stay high after enable when CF was already inside their
hysteresis band, because the taps started at CFP or CFN and settled
slowly. The enable switches are at the top of each ladder, and a 150 ns
delay after EN holds the outputs and the precharge until the bridge has
settled.

1.12 Switch-node slew
---------------------
With drivers of equal strength both ways, the 6 mm switches moved LX,
CFP and CFN by over 2 V in well under a nanosecond. A driver turned on
by such an edge while a body diode conducted (Q4 at the start of a
(0,0) to (1,0) change) stopped ngspice with "timestep too small", and
coupled Q3's gate 1.3 V above VIN. The turn-on devices of each ``gdrv``
output stage are now a quarter of the turn-off devices, which limits the
switch-node slew and leaves the dead-time sensing unchanged.

1.13 Outer current thresholds do not settle the mean
----------------------------------------------------
Allowing VIN in the lower pair while the amplifier sources more than
about 12 mA acts only while the inductor's mean current is still 3 to
9 mA short of the load's, because the outer threshold is crossed only near
the current's peaks, where VOUT is above VIN/2 already. Forcing the pair
from comparators on the filtered mean instead overshoots by about 8 mA
and cycles with a 2 us period, because the two RC sections delay the mean
by some 750 ns. Both were found in review with a time-step model of the
loop. The level-select threshold now moves in proportion to the filtered
mean current, which settles without a limit cycle in that model.

1.14 Overlapping commutations
-----------------------------
On the two-tone envelope the whole circuit stopped with "timestep too
small" at 3.451 us. The saved waveforms showed pair A moving from (0,0) to
(1,0) and pair B from (1,0) to (1,1) 3 ns later, while Q1's hard turn-on
was still slewing CFP, and G2P coupled 0.6 V above VIN. L now moves a pair
only at a clock edge that follows a clock period without an H edge, and H
is held for one period after such a move.

1.15 Precharge cut short
------------------------
At ss_cold the precharge stopped with CF at 64 % of VIN/2. The WAKE
time-out ended the charge before DONE: RDY came 0.44 us after EN, and the
time-out fired 0.78 to 1.0 us after WAKE began instead of 1.5 us (note
2.8). The charge current is now about 250 mA (a 1200:1 mirror), so DONE
comes within 0.42 us of PRE at every corner, and the bridge was retapped.

1.16 Balance band against the wake-up band
------------------------------------------
With +-5 % swap thresholds and the controller's latency, CF passed 5 %
in the first swaps of tracking, which the wake-up row counts. The swap
thresholds are now +-2 % (released at +-1 %), B switches at +0.25 and
-0.75 %, and CF is 56 nF.

1.17 DONE and B chatter at the end of the charge
------------------------------------------------
At 250 mA the bridge reads CF plus about 30 mV across the pins and the
ESR. When the current stops that drop goes, and B and DONE pulse once or
twice within about 20 ns. The final CF is still within 1.1 %. This is not
fixed.

1.18 Overshoot at wake-up
-------------------------
VOUT reached 1.74 V on a 1.5 V target (16 %) when the amplifier was
enabled, and 25 % at 0.6 V. The switched input dividers left the target
node at VENV while disabled, and at enable VOUT followed twice that node
as it decayed over some 40 ns. The dividers now have no switch.

1.19 Unloaded wake-up started the switcher
------------------------------------------
With the faster amplifier, charging 100 pF alone took more than the
4 mA of the window, so H fired and the switcher idled at about 1 MHz in
the quiescent bench, which read 6.6 mA. The PMOS bias came up some 60 ns
after the NMOS bias while the target was already rising. The target is
held low until the PMOS bias is up.

1.20 Class-AB current spread
----------------------------
The output stage's idle current goes roughly as the square of the stack
currents over the floating pair's, and those were set by small reference
devices (4/1 and 12/1) and an L = 0.5 um floating pair. The references
are L = 2 um, the floating pair and its replicas L = 1 um.

1.21 Slew limited by the fold
-----------------------------
The gate drive of the output stage is the smaller of the tail and the
fold sink current, 142 uA at ss_cold, which slewed VOUT at 19 V/us down.
Tail and sink are now equal at 400 uA.

1.22 Offset after the rescale
-----------------------------
The rescaled amplifier had 11.8 mV of systematic offset at ff_hot, with
the cascode node 0.5 V below the output gate. M9 and M10 are sized so the
two sit together.

1.23 Phase margin with the larger tail
--------------------------------------
The larger tail took the phase margin to 44.6 deg. The Miller capacitors
are now 27 um square (note 1.3 gave 25 um).

2. Simulation
=============

2.1 Trapezoidal integration stalls
----------------------------------
The whole modulator did not pass 30 ns in five minutes with the default
trapezoidal method, which rings on the 0.5 nH pin models. Gear
integration runs it, and 1 pF of pad capacitance on each signal pin
gives the pin models a realistic load.

2.2 Clock breakpoints
---------------------
A pulse clock sets four breakpoints a period and cost five times the
time points of a run without a clock. The benches drive CLK with a
50 MHz sine from 50 ohm, like an oscillator's clipped-sine output.

2.3 Time step too small
-----------------------
With the sign-off tool's HSPICE-compatible settings, runs stopped with
"timestep too small" on body nodes of the driver devices once the stage
switched. The 1 pA default of abstol could not be met on the 6 mm
switches. abstol is 1 nA for every run.

2.4 Drain and source squares
----------------------------
The schematics first carried nrd and nrs of 0.29/W, which add an inner
node to every device. They are zero now, as in an extracted netlist, and
the wake-up run is 30 % faster.

2.5 Flying-capacitor voltage at the pins
----------------------------------------
The die-side difference V(CFP) - V(CFN) spikes by up to 0.8 V at each
edge through the pin and ESL inductance, which read as a balance error
of 50 %. The benches take the voltage across the capacitor itself.

2.6 GND is node 0
-----------------
ngspice takes any net named GND, in a subcircuit port too, as its own
node 0. With the cells' ground port named GND, the package model of the
ground pin was shorted and no ground bounce was simulated. The ground is
named VSS in every cell and at the top.

2.7 Ringing in a current measurement
------------------------------------
The bias start-up bench read a current through a zero-volt source that
alternated by 4 % from step to step with trapezoidal integration. The
bench uses Gear integration.

2.8 Two edges for every clock edge
----------------------------------
The controller's input bridge had two thresholds (0.45 and 0.55 of the
supply) and gave an unknown state between them. Every clock edge passing
from 0 through x to 1 was two rising edges to the cosimulated controller,
about 0.6 ns apart, so every counted time (the WAKE time-out, SHUTDOWN,
the swap's pass-through level) was about half its design value in every
whole-circuit run of the first cut. A controller-alone deck left WAKE
805 ns after EN instead of 1565 ns. The bridge now has one threshold at
half the supply, as a CMOS input has.

2.9 Mismatch samples by default
-------------------------------
``signoff sim`` runs a bench's mismatch samples too unless it is given
``--samples 0``, which quintupled the CPU time of a ``track`` run while
designing.

3. Layout
=========

The figures of this section come from the drawn cells' own sign-off
configurations (``signoff/pstage.toml``, ``signoff/gdrv.toml``) and from
``track`` at tt with the extracted stage.

3.1 Stale cells in Magic
------------------------
``load`` read a ``.mag`` left by an earlier run and the generator drew
over it, which shorted VIN to VSS in the driver's LVS. Each script now
deletes its own cells before drawing.

3.2 MIM top plane shorted
-------------------------
A solid met4 plane over the decoupling array touched the bottom-plate
contacts, which are on met4 too, so DAMP was shorted to VIN and LVS lost
the capacitor. The met4 columns now clear those contacts and are joined by
a bar above the array.

3.3 Latch-up spacing
--------------------
The middle row of a three-row switch cell sat about 17 um from a tap
(LU.2.1 and LU.3). Every switch cell now has at most two rows, which made
Q2N W = 600 um, nf = 60, m = 4 in place of W = 800 um, nf = 80, m = 3.

3.4 Coupling lost in hierarchical extraction
--------------------------------------------
The merged extraction dropped the coupling capacitors from LX and CFN.
``layout/merge.tcl`` flattens the cell before it extracts.

3.5 Dead time with drawn wiring
-------------------------------
The sensing nets of ``gdrv`` carry 20 to 65 fF once drawn, against the
5 fF estimated, and the dead time reached 3.9 to 6.2 ns at tt. A device
order that keeps those nets short and stronger sensing and delay devices
give 2.13 to 3.66 ns over the corners on the extracted driver. The dead
time counts a switch as on while its gate is more than 1 V from its off
rail. The schematic alone now gives 1.27 ns at tt, because its sizes suit
the drawn wiring.

3.6 Flat extraction too slow
----------------------------
Magic's flat extraction of ``pstage`` holds 2,151 devices, one for each
finger, and the whole-circuit ``track`` run did not finish in 20 minutes
with it. The merged C-only extraction (116 devices, all of Magic's
capacitance) is named as the cell's ``extracted`` netlist.

4. Controller
=============

The figures of notes 4.1 and 4.2 come from ``ctrl_bench`` in Icarus,
with the controller against its reference model, and those of notes 4.3
to 4.5 from whole-circuit runs of ``signoff sim`` at tt.

4.1 Stale SB in SHUTDOWN
------------------------
A burst that left TRACK from (1, 1) set the register that holds SB for
the first period of SHUTDOWN, and nothing cleared it. A later burst
whose EN fell in WAKE or IDLE then asserted SB for one period in
SHUTDOWN, which takes LX to CF instead of holding it at ground. The
register is now cleared on every entry to SHUTDOWN from WAKE or IDLE.

4.2 H glitch between clock edges
--------------------------------
The level moved when H at a clock edge equalled H at the edge before,
so an H pulse that returned between two edges went unseen. The bench
found level moves 2 to 9 ns after a pair move from such a pulse
(design review, case CR-12). Two flops toggled by the rise and the fall
of H now mark every H edge, and the level waits for a period without
one. Two whole H pulses within one 20 ns period would still pass, which
the comparator's 10 ns delay and its hysteresis rule out.

4.3 H-edge flops unknown in the cosimulation
--------------------------------------------
In the whole-circuit benches RST_N was low from the start of the
transient, so the cosimulated controller saw no falling edge of it. The
flops clocked by the gated clock still took their reset values at the
clock edges during reset, but the two flops clocked by H kept an unknown
value, the level register never took L again, and the switcher stayed
at the lower pair of levels. The first ``model`` run with the changed
controller gave 52.7 % of transistor efficiency at tt with 3 mA of
inductor current against a 30 mA load. The silicon resets these flops
by level, so only the benches changed: RST_N now starts high and falls
at 2 ns. Neither ``ctrl_bench`` nor ``ctrl_reset`` can see this case,
because in Icarus a reset that starts unknown gives the edge.

4.4 Controller cells a million times too small
----------------------------------------------
The kit's standard-cell netlists give w and l as "650000u", which the
kit's scale of 1e-6 takes to 0.65 um. The first netlister wrote them as
"0.65u", which the same scale made 0.65 pm, and the quiescent run with the
cells did not finish in 20 minutes. ``syn/cells_to_spice.py`` now writes
plain microns, with its junction estimates in the same units, and its
test holds the values.

4.5 Controller cells too slow for the sign-off
----------------------------------------------
With the controller's 147 cells (about 1,600 transistors) at transistor
level, neither ``quiescent`` nor ``sleep`` finished within 60 minutes of
CPU at tt. ngspice spends about 90 s expanding the cells' device
subcircuits, and each clock edge takes 7 to 10 Newton iterations a time
point against 2.5 without the clock. Nine quiescent and three sleep runs
would take CI past its 2 hours, so the sign-off still cosimulates the
controller there and ``make controller_cells`` keeps the record. Not
fixed.

4.6 READY undriven in the controller's cells
--------------------------------------------
READY equals LAEN in every state, so Yosys writes ``assign ready = laen;``.
``syn/cells_to_spice.py`` joined the two ports' nets under the name
``laen`` and left the subcircuit's ``ready`` port with no device on it,
so READY floated on its load and never rose in IDLE or TRACK. The
netlister's test joined a port to an internal net only, and the runs with
the cells read only supply currents. An output port that Yosys assigns
from another port now gets a ``sky130_fd_sc_hd__buf_1`` of its own, and
``tests/test_cells_to_spice.py`` asks for a driver on each output port.
The flow's routed netlist drives READY from a port buffer of its own.

5. Averaged model
=================

The figures of this section come from the ``model`` bench while it was
being built.

5.1 Controller not loaded in the model's record
-----------------------------------------------
ngspice leaves ``$ROOT`` unexpanded inside the d_cosim arguments of a deck
that a command bench runs itself, so the first whole-circuit record ran
with no controller. The bench now inlines every ``$ROOT`` include with its
path filled in before it runs a deck.

5.2 Level-select sweep short of VIN/2
-------------------------------------
The level-select fit swept VENV over a fixed range, which at ff_hot
(VIN = 3.6 V) did not reach VIN/2, and the fit failed. The sweep is now
centred on each corner's VIN/2.

5.3 Model's tanh
----------------
OpenVAF's compiled ``tanh`` returns nan for large arguments, which stopped
the model's record. The model clamps the argument of every ``tanh``.

6. Balance comparators
======================

The figures of this section come from the ``precharge`` and
``fccomp_mismatch`` benches on the schematic at tt, with mismatch samples
where they are named.

6.1 DONE from two comparators
-----------------------------
DONE was PRE and B and not BHI, taken from two comparators whose
thresholds lay 1.8 % of VIN/2 apart while each had about 2 % of offset
(one sigma). On some mismatch samples BHI tripped before B, so DONE
never rose and CF cycled between charge and discharge until the
controller's time-out. DONE is now set by two latches that record B at
each level while PRE is high. CF charges while only the low one is set
and discharges while only the high one is set, so the precharge ends at
the first crossing of B in the direction in which CF is driven, and BHI
and BLO play no part in it.

6.2 Balance comparator offset
-----------------------------
With a 4 um by 1 um input pair and 1 um loads, the trip points of B, BHI
and BLO spread by 2.2 to 2.4 % of VIN/2 (one sigma over 9 samples),
because the bridge passes only 0.34 of CF to the comparator. The three
copies are now one cell, ``fccomp``, with a 32 um by 2 um pair and
L = 2 um loads, which brings the spread to 0.6 to 0.75 % over 30 samples.

6.3 Tap lag from the larger pair
--------------------------------
The larger pair's gate capacitance made the bridge taps lag CF by some
30 ns. Retuning the tap capacitors alone left the precharge very
sensitive to them: top capacitors of 14 um and 15 um ended the precharge
2.0 % above and 2.2 % below VIN/2. The bridge legs are now four times
wider, which divides the tap impedance, and this sensitivity, by four.

6.4 CF series resistance at the end of the precharge
----------------------------------------------------
While CF charges at 250 mA, the 0.12 ohm of its ESR and two pins adds
30 mV (1.8 % of VIN/2) to the voltage that the bridge sees, so a
comparator without delay ends the precharge that much short. The top
capacitors are sized so that the taps lead CF by the comparator's delay
less 0.12 ohm times CF (6.7 ns). The precharge then ends within 0.6 % of
VIN/2 at every corner, both when charging and when discharging at 70 mA.

6.5 Wider spread of BLO
-----------------------
Over 30 samples BLO spread by 0.74 % of VIN/2 (one sigma), against
0.64 % for B and 0.59 % for BHI. The three copies share one operating
point at their trip points: their taps differ by about 15 mV in common
mode and the first stage's gain is 9.1 in each. A linear model built
from each device's gm and its threshold shift in every sample follows
the measured trip points with a correlation of 0.98. In BLO it gives
each group of devices an ordinary spread (input pair 0.38 %, first-stage
diodes 0.33 %, cross pair 0.25 %, second stage 0.21 %, third stage
0.16 %), but in these samples the groups add in the same direction more
often than in B. Over 60 samples the three read 0.57, 0.53 and 0.68 %.
The excess of BLO is in the draws and not in its circuit, so every copy
was improved alike. The first two stages' loads now have four times the
area at the same W/L, and the input pair is 48 um by 2 um.

6.6 Tap lag from the pair's gate load
-------------------------------------
A 48 um by 2 um pair on the top tap capacitors sized for the 32 um pair
ended the precharge 2.9 % above VIN/2 when charging and 1.35 % below it
when discharging, at tt. Its delay on a 1 V/us ramp of CF rose from
about 6 ns to 15 ns. The extra gate capacitance on each tap, through the
tap's resistance, makes the tap lag CF by about 9 ns, and at the 250 mA
charge rate each nanosecond moves the end of the precharge by 0.27 %.
Top tap capacitors of 18.7 um restore the lead at tt. The gate load
follows the pair's bias, which is lower at ss_cold (9.8 uA of tail
current against 15 uA at tt), so the compensation fits less well away
from tt. Charging from 0 V now ends at -0.92 % at ss_cold and +0.64 % at
ff_hot, where it ended at -0.60 % and -0.06 % with the 32 um pair.

7. Amplifier at its loaded points
=================================

The figures of this section come from the ``la_sat``, ``la_loop``,
``la_slew`` and ``la_mismatch`` benches on the schematic, run with
``signoff sim`` at the corners named, and from the crossed corners of
``make crossed``.

7.1 Cascodes out of saturation at ff_hot
----------------------------------------
At ff_hot the constant-gm bias doubles the fold current, and M7, M8, M11
and M12 sat 97 to 134 mV below their Vdsat. The loop gain fell and the
closed-loop output impedance gained a resistive floor of 2.0 ohm at
1 MHz, against 0.33 ohm at tt. The cascode gate diodes had been sized for
the first fold current, and MBNC at L = 2 um did not follow the threshold
shift of the L = 0.5 um cascodes over process. The NB density is now
halved, the fold sinks have L = 2 um as their reference, the cascodes are
three to four times wider, and MBNC (L = 1 um) and MBPC were resized at
all three corners. The smallest margin is 107 mV (M5 at ss_cold) and the
floor at ff_hot is 0.27 ohm.

7.2 Gain margin with the amplifier sourcing
-------------------------------------------
With the amplifier sourcing 50 mA the gain margin was 7.1 dB at tt. The
1.5 kohm nulling resistor puts a zero near 73 MHz, which the output pole
cancels at idle. Once MPO's transconductance rises the output pole moves
up, the zero flattens the gain beyond the crossover, and the poles of the
gate node and of the fold mirror near 150 MHz are reached above 0 dB.
RCP is now 0.5 kohm, the fold mirror has half its width, the input pair
has L = 0.75 um for a lower transconductance, and CCN is larger than
CCP. The worst gain margin over -50 to +50 mA is 11.9 dB at the sign-off
corners.

7.3 Phase margin with 100 pF alone against the closed-loop delay
----------------------------------------------------------------
At idle with 100 pF alone the phase margin is set by the output pole.
At ss_cold_rc_low (MIM capacitance 11 % low, bias current high) it was
42.4 deg with an L = 1 um input pair, and an L = 1.5 um pair raised it to
45.6 deg. Both lowered the crossover, and the closed-loop delay of
VOUT against VENV at 5 MHz (``la_sat``'s circuit, 50 ohm and 100 pF) at
ss_cold grew from 8.3 ns to 11.9 and 14.6 ns. The whole-circuit best-fit
delay has read about 0.83 times that figure (6.9 ns at ss_cold), against
its 10 ns limit. The pair now has L = 0.75 um, which gives 10.6 ns at
ss_cold and keeps 47.5 deg of phase margin at the sign-off corners. Every
other change tried that raised the phase margin (larger CCN, larger
nulling resistors, more fold current with less Miller capacitance) cost
gain margin when sourcing or rising slew at ss_cold. At the crossed
corners the phase margin is 39.8 deg (ss_cold_rc_low) and 43.4 deg
(ff_cold_low), against 42.4 and 43.6 deg before this section. Not fixed.

7.4 Offset over mismatch
------------------------
The offset over 30 samples has a sigma of 5.16 mV, so the mean plus
three sigma is 16.7 mV against the tracking budget's 10 mV. A
sensitivity run puts 3.4 mV of that sigma in the fold mirror (M9, M10),
2.8 mV in the input pair, 1.3 mV in the fold sinks and about 1.4 mV in
the dividers. The mirror is kept small for the gain margin when sourcing
(note 7.2), and a larger input pair lowers the crossover (note 7.3).
Source resistors of 0.35 to 0.6 kohm on the mirror halve its share, but
they take 0.1 to 0.2 V of the PMOS headroom at ff_hot, which left M7 and
M12 below their 100 mV margin. Not fixed.

7.5 ngspice has no strcat
-------------------------
The saturation bench builds each device's ``@m`` vector name in a loop.
ngspice-45 has no ``strcat`` and does not end a ``$device`` name at a
dot, so the name is written as ``@m.xla.x{$device}.msky130...[vds]`` in a
``set`` and read back with ``let vds = $name``.

7.6 Quiescent current over mismatch
-----------------------------------
In the clean-clone run of commit 5dd0d62 the whole modulator's
quiescent current at 1.0 V reads 3.63 mA at tt and 4.004 mA on one of
eight mismatch samples, against 4 mA. The run of commit 2a572aa gave
2.99 mA and 3.64 mA. The amplifier alone idles at 2.51 mA (2.54 mA
before) and at most 2.60 mA over the same samples, and the wider bridge
of ``fcpre`` adds about 11 uA, so the rise of 0.64 mA lies elsewhere in
the whole circuit. It was found after the run and is not fixed. The row
stands in ``signoff/pending``.

8. Benches and extraction
=========================

The figures of this section come from the ``ripple`` bench at vset 2.4 V
and the ``gdrv`` configuration's ``dead`` bench, run with ``signoff sim``
with the drawn ``pstage`` and ``gdrv`` extracted and the other blocks on
the schematic.

8.1 Ripple window on the inductor's start-up
--------------------------------------------
The ``ripple`` record started with no inductor current. At 2.4 V the
current rises at only (VIN - VOUT)/L, so the stage held VIN until
3.9 us at tt and to the end of the 4 us record at ss_cold, and the
window from 2.5 us held one switching edge or none. The bench now starts
with the load current circulating through the inductor alone, and hands
it to the load at 0.9 us, after the stage first switches. The
measurement takes the whole switching periods after the settling time
and gives no figure for fewer than three. A hand-over sensed from LX
through a behavioural source doubled the run's CPU time, so the time is
fixed.

8.2 Balance swaps counted as periods
------------------------------------
A first count of the switching periods took every upward move of LX,
and the 40 ns visits to the pair's other level during a balance swap
made the 2.4 V record at tt look like a 4 MHz loop, while the
hysteretic loop runs at 0.8 MHz. Only a level held for three clock
periods now counts. Near VIN/2 one period of the loop crosses both bands
(0, VIN/2, VIN, VIN/2), so a period runs between two moves up between
the same two levels.

8.3 Dead time timed on an unused output
---------------------------------------
The ``dead`` bench timed pair A's high side on driver A's GHN output,
which drives no switch, and read 2.68 ns at ss_cold where Q1's gate G1
gives 3.56 ns. Pair A is now timed on G1 alone.

8.4 Extracted netlists in a new order at every build
----------------------------------------------------
Magic's ext2spice numbered the capacitors of the merged extraction, and
ordered the two nodes of each, afresh at every run, and whole-circuit
figures moved in the second or third digit between two builds of one
commit. Make now sorts every extracted netlist, and a test extracts the
built layout twice and compares the files.

8.5 Records too short for three periods
---------------------------------------
With the resized amplifier the 6.5 us record held only two whole
periods at ff_hot (0.8 and 2.4 V) and at ss_cold (2.4 V). At ff_hot and
2.4 V the loop's period is 1.79 us and its first move after the
hand-over comes at 2.33 us, so three periods end near 7.7 us. The record
is now 9 us. At ss_cold and 1.65 V the loop does not cycle at all: VIN/2
is held and the balance swaps, a 40 ns visit to VIN every 240 ns, carry
the load, so no move was counted. Over 9 us the loop moved to VIN once more, at 6.65 us, so its own
period there is about 5 us. Where the hysteretic loop gives fewer than
three periods and one settled dwell covers at least half of the window,
the swaps' visits now count as the periods, and the window runs from the
first visit after that dwell begins to the last, taking in the loop's
occasional move.


8.6 Swap visits standing in for the loop's period
-------------------------------------------------
Where one VIN/2 dwell covered most of the ripple record, the swaps'
visits from the start of that dwell were taken as the periods, even after
the dwell had ended. At ss_cold and 1.65 V the window then left out the
loop's moves to VIN and to 0 and read 17.5 mV. The loop's periods and the
swaps' periods are now counted apart, the window spans whole loop
periods wherever the loop moves, and visits count only inside their own
dwell. Over one loop period the same operating point reads 21.5 to
22.5 mV against 20 mV, so the ``ripple`` row is listed as missed.

8.7 Quiescent current read over part of a period
------------------------------------------------
The ``quiescent`` deck averaged the supplies from 2.5 to 3.0 us, less than
half of one period of the unloaded stage's idle cycle (1.03 to 1.19 us),
and started CF at VIN/2 by ``.ic``. That start skipped the precharge and
picked the VIN/2 dwell that returns CF's charge to VIN, and the row read
3.64 mA at tt and at most 3.95 mA over the mismatch samples. The deck now
wakes from the sleep operating point with the precharge run, and
``measure/quiescent.py`` averages over whole periods of the idle cycle
from 2 us, once they agree within 2 %, with the change of CF's stored
energy taken out. At tt the supplies give 4.56 mA over four periods, CF
takes 0.36 mA of it, and the row reads 4.19 mA. Over the mismatch samples
it reads 3.84 to 4.51 mA, with CF taking between -0.39 and +0.45 mA
depending on the dwell's phase. Both rows are listed as missed.

9. Sign-off run time
====================

The figures of this section come from ``signoff sim`` runs of the
whole-circuit benches at tt, with ``pstage`` and ``gdrv`` extracted and
the other blocks on the schematic (``doc/signoff_time.rst``).

9.1 Truncation error tightened by the cosimulation
--------------------------------------------------
With the controller's ``d_cosim`` and bridges in the circuit, ngspice
reduces trtol from 7 to 1, and every whole-circuit run took two to two
and a half times the time points that it needs. The decks now set
``xtrtol = 7``. The ``sleep`` deck keeps trtol at 1, because its current
of tens of nA over 0.4 us is a charge at the scale of the truncation-error
tolerance, and with trtol at 7 it read 0.0515 uA where it reads 0.0098 uA.

9.2 Undamped VDD18 rail
-----------------------
VDD18 reached the level shifters and comparator outputs through 0.5 nH
of pin with only the 1 pF pad on chip, and with the ground pin it rang at
about 5 GHz with a Q of several hundred after every controller output
edge. Each edge cost a train of 5 to 20 ps time steps. 50 pF of MIM
capacitance in series with 4.6 ohm of poly now damps it, as the stage's
own decoupling does for VIN.
