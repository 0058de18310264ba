.. ======================================================================
.. datasheet.rst    ermtrack envelope-tracking supply modulator
.. ======================================================================

===========================================
ermtrack envelope-tracking supply modulator
===========================================

1. Description
==============

ermtrack is a hybrid envelope-tracking supply modulator for the power
amplifier of a time-division radio, in SKY130 at transistor level. A
two-stage Miller amplifier with a class-AB output (g5v0d10v5 devices)
sets the output and supplies the fast part of the load current. A
hysteretic three-level buck supplies its slow part through a 47 uH
inductor. The buck is steered by the amplifier's own output current,
which a replica copies at 1/50, so the amplifier only carries the ripple
and the envelope's fast edges.

The three-level stage holds its off-chip flying capacitor CF at VIN/2.
Its worst inductor ripple is a quarter of a two-level stage's, and it
nearly vanishes at mid-rail. CF is precharged to VIN/2 through its own
switches at every enable, so the modulator can sleep between bursts
without overshoot or switch stress at wake-up.

The modulator tracks a 5 MHz, 0.6 to 2.4 V envelope from a 3.0 to 3.6 V
supply, with its controller at 1.8 V, from -40 to 85 C, into 50 ohm in
parallel with 100 pF.

2. Pins
=======

The top cell ``etm_top`` has the pins listed in the following table.

======  =========  ==============  ==========================================
Pin     Direction  Level           Function
======  =========  ==============  ==========================================
VIN     supply     3.0 to 3.6 V    power stage, amplifier and analog blocks
VDD18   supply     1.8 V           controller and level-shifter inputs
VSS     ground     0 V             one ground for every block
VENV    input      0.6 to 2.4 V    envelope, driven through 50 ohm
VOUT    output     0.6 to 2.4 V    PA supply, amplifier output, inductor return
LX      output     0 to VIN        switch node to the inductor
CFP     inout      VIN/2 to VIN    flying capacitor, top plate
CFN     inout      0 to VIN/2      flying capacitor, bottom plate
EN      input      1.8 V logic     wake (high) and sleep (low); low until VIN
                                   is within 3.0 to 3.6 V and VDD18 is up
CLK     input      1.8 V square    controller clock; stopped or square while
                   wave, 50 MHz    EN is low
RST_N   input      1.8 V logic     controller reset, active low
READY   output     1.8 V logic     precharge done, output tracking
======  =========  ==============  ==========================================

EN must stay low until VIN is within 3.0 to 3.6 V and VDD18 is up (section
3.2). CLK is a square wave; a sine or slow-edged clock left running while
EN is low fails the power-down limit at ff_hot, so CLK should be stopped
while EN is low or driven as a square wave (section 4).

VIN and VDD18 each carry damped on-chip decoupling to VSS: 200 pF with
1.6 ohm inside the power stage, and 50 pF with 4.6 ohm beside the level
shifters, so that neither rings with its package pins.

The off-chip parts assumed in every figure of this datasheet are given in
the next table. The corners scale L and CF as shown.

=================  ===========================  ============================
Part               Value                        Corners
=================  ===========================  ============================
Inductor           47 uH, 1 ohm DCR, Q 25       0.8 x at ss_cold, 1.2 x at ff_hot
Flying capacitor   56 nF, 20 mohm, 0.4 nH       0.8 x at ss_cold, 1.1 x at ff_hot
Each package pin   0.5 nH, 50 mohm              none
VIN decoupling     1 uF, 10 mohm                none
=================  ===========================  ============================

3. Operation
============

3.1 Tracking
------------

The amplifier drives VOUT to VENV. When its sensed output current leaves
a window of about +-4.7 mA, the hysteretic comparator ``hcomp`` steps the
switch node up or down one level. The level-select comparator picks the
pair of levels (0 and VIN/2, or VIN/2 and VIN) from VOUT against VIN/2,
with its threshold moved down by about 88 mV for every mA that the
amplifier sources on average, so the switcher takes over the load's mean
current. These two figures are the ``model`` bench's fits at tt to the
schematic of ``hcomp`` and ``isense``, from the sign-off run named in
section 4. The following table gives the switch state for positive
inductor current.

=====  ===  ======================  =====  =================================
Level  H    (SA, SB)                LX     CF
=====  ===  ======================  =====  =================================
0      0    (0, 0)                  0      out of the path
0      1    (1, 0) or (0, 1), held  VIN/2  (1, 0) charges, (0, 1) discharges
1      0    (1, 0) or (0, 1), held  VIN/2  (1, 0) charges, (0, 1) discharges
1      1    (1, 1)                  VIN    out of the path
=====  ===  ======================  =====  =================================

The phase of a VIN/2 dwell is taken from the balance comparator when the
dwell begins. When CF moves 2 % from VIN/2 in the direction that the held
phase drives it, the controller passes for two clock cycles through the
pair's other level and then takes the other phase, so only one switch
pair changes at a time. The level moves only at a clock edge after a
clock period without an H edge, so two hard commutations never overlap.

3.2 Controller states
---------------------

The controller ``rtl/etm_ctrl.sv`` sequences the wake-up and the
shutdown. Its states are given in the following table.

========  ======  =========  ====  ====  ==============================================
State     BIASEN  PRE        LAEN  SWEN  Leaves on
========  ======  =========  ====  ====  ==============================================
SLEEP     0       0          0     0     EN
WAKE      1       after RDY  0     0     DONE while precharging, or 76 clock periods
IDLE      1       0          1     0     first H
TRACK     1       0          1     1     EN low
SHUTDOWN  1       0          0     1     101 clock periods with LX at ground
========  ======  =========  ====  ====  ==============================================

EN opens the controller's clock gate and starts the bias and ``hcomp``,
whose mean-current filter settles while the amplifier is still off. Once
the bias gives RDY, the controller asserts PRE and ``fcpre`` charges CF
with a current-limited PMOS of about 250 mA (or discharges a capacitor
that starts above VIN/2). DONE rises when the balance comparator B first
crosses VIN/2 in the direction in which CF is driven. DONE enables the amplifier, and the first rise of H starts the
switcher. EN low passes through SHUTDOWN into SLEEP, where the clock
stops. SHUTDOWN entered from VIN opens pair A one clock period ahead of
pair B. The controller's bench, reset test and flow are described in the
controller's own page (ermtrack controller).

EN must stay low until VIN is within 3.0 to 3.6 V and VDD18 is up. RDY
and DONE come from output stages on VDD18 with their inputs in the VIN
domain, so with EN high while VIN rises they can read high before VIN is
up. The controller then leaves WAKE without the precharge, and the flying
capacitor starts far from VIN/2 while READY is high and the stage
switches.

4. Electrical characteristics
=============================

The figures below come from one whole run of the sign-off, named under
the tables. Every whole-circuit bench simulates ``pstage`` and ``gdrv``
from their extracted layouts and every other block from its schematic,
and cosimulates the controller in Icarus. The quiescent and power-down
figures therefore leave out the controller's own supply current. Runs
with the controller as the kit's cells at transistor level did not
finish within an hour of CPU (page "ermtrack sleep and quiescent,
controller cells"), and this is listed as unmet.

The power-down figure holds with CLK stopped or driven as a square wave
while EN is low. CLK reaches only the controller's clock gate
(``sky130_fd_sc_hd__dlclkp_1``) while asleep, and that cell, run alone at
transistor level with its gate closed (a run by hand of the kit's cell
netlist, which the kit extracted from the cell's layout, outside the
sign-off and with its deck not committed, averaged over 20 clock
periods), draws 3.4 uA from
VDD18 at ff_hot when CLK is the 50 MHz sine of the project's own benches,
through 50 ohm, against the 2 uA limit, 0.49 uA with a square wave of
200 ps edges, and 0.0002 uA with CLK stopped. A sine or slow-edged clock
left running while EN is low therefore fails the power-down limit at
ff_hot.

Quiescent current misses its 4 mA limit, with 4.19 mA at tt and up to
4.51 mA over the mismatch samples. It is read over whole periods of the
idle cycle after a wake with the precharge run, and the change of the
energy stored in CF over those periods is taken out. With no load the
stage keeps cycling between 0 and a VIN/2 dwell about every 1.1 us, and
the amplifier sources the positive part of the inductor's triangle from
VIN. In that cycle CF also leaves VIN/2 by 0.5 to 0.8 % a microsecond
without a balance swap, which is listed as unmet.

.. include:: characteristics.rst

5. Typical curves
=================

5.1 Output against the envelope
-------------------------------

The figure below shows VOUT against the envelope at tt. It comes from the
transistors, with ``pstage`` and ``gdrv`` as their extracted layouts and
every other block as its schematic, and is drawn by
``measure/plot_track.py`` from the ``track`` run at tt of the sign-off
run named in section 4 (``make sim`` draws it again from a run of its
own).

.. image:: track_tt.png

5.2 Efficiency against back-off
-------------------------------

The figure below shows efficiency on the 5 MHz envelope as its mean and
swing are scaled down to 12 dB below full scale. It comes from the
averaged model with the parameters fitted at tt (``make backoff``, page
"ermtrack efficiency at back-off").

.. image:: model_backoff.png

5.3 Ripple against VOUT
-----------------------

The figure below shows the output ripple at DC against VOUT at tt. It
comes from the transistors, with the extracted stage and drivers and
the other blocks schematic, from the run of ``make ripple_vout`` named in
its caption. That run was made on commit 846dd32, before the amplifier
was resized and the ripple record was made to start settled, so its
figures are those of the earlier design. The ripple rows of section 4
come from the current one.

.. image:: ripple_vout.png

5.4 Wake-up
-----------

The figure below shows VOUT and CF from enable at tt, for targets of 0.8
and 2.4 V. It comes from the transistors, with the extracted stage and
drivers and the other blocks schematic, from the ``wake`` runs of the
clean-clone sign-off named in its caption.

.. image:: wake_tt.png

6. Layout
=========

The power stage and its gate drivers are drawn by Magic scripts
(``layout/pstage.tcl``, ``layout/gdrv.tcl``) with the kit's device
generators, deep n-wells and guard rings. Both pass DRC in Magic and
KLayout and match their schematics in Netgen. They are simulated in
every whole-circuit bench from their C-only extractions, the stage's
fingers merged. In ``signoff/pstage.toml`` and ``signoff/gdrv.toml`` of
the sign-off run named in section 4 both end SIGNOFF PASS, the stage
covers 277,078 um2 and one driver 25,565 um2. The pictures are drawn by
``make pictures`` from the layouts.

.. image:: pstage_layout.png

.. image:: gdrv_layout.png

7. Averaged model
=================

``model/etm_avg.va`` is an averaged Verilog-A model of the whole modulator
without events, compiled by OpenVAF. Its parameters are fitted at each
corner from block runs of the ``model`` bench, and its efficiency on the
envelope is compared with the transistors' in the same bench. The
equations, the fitted parameters and the agreement are given in the
model's page (ermtrack averaged model). Records too long for the
sign-off use it: efficiency at back-off (``make backoff``) and multi-tone
envelopes (``make multitone``, page "ermtrack multi-tone envelopes").
