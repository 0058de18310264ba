.. ======================================================================
.. design_failures.rst    failures met while building, with cause and fix
.. ======================================================================

=======================
ermtrack design notes
=======================

Each note gives a failure met while the first cut was built, its cause and
the fix. The figures in section 1 come from block test decks on the
schematic at tt (unless a corner is given), which were run while the cells
were designed and are not kept in the repository. The figures in section 2
come from the whole-modulator benches in ``benches/`` at tt, run with
``signoff sim``.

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
L = 1 um gives 2.3 to 2.65 ns at all three corners.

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
