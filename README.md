# ermtrack

ermtrack is a hybrid envelope-tracking supply modulator for the PA supply of a
time-division radio, designed at transistor level in SKY130. A class-AB linear
amplifier sets the output and a hysteretic three-level buck supplies the slow part
of the load current. The buck's flying capacitor is precharged to VIN/2 through
its own switches at every enable, so the modulator can sleep between bursts
without overshoot or switch stress at wake-up.

## 1. Block diagram

```
 VENV --50R--> [la] -------------------------------+---- VOUT --> 50R || 100p
                 | GP,GN                           |
              [isense] --ISNS--> [hcomp] --H,L--> etm_ctrl --SA,SB,SWEN--> [lshift] --> [gdrv] --> [pstage] --LX--47uH--+
                                                  ^    \--PRE,LAEN,BIASEN--> [lshift]                     | CFP,CFN
              [fcpre] --DONE,B,BHI,BLO------------/                                                       CF (off chip)
              [bias] --RDY--> etm_ctrl; 20 uA each to la, hcomp, fcpre
```

The buck is steered by the amplifier's own output current, which `isense` copies
at 1/50 on the output gates. When that current leaves a window of about +-4.7 mA,
`hcomp` steps the switch node up or down one level. The level-select comparator
picks the pair of levels (0 and VIN/2, or VIN/2 and VIN) from VOUT against VIN/2,
with its threshold moved down by about 88 mV for every mA that the amplifier
sources on average (two RC sections of 250 ns each filter the sensed current).
The two figures are the `model` bench's fits at tt to the schematic of `hcomp` and
`isense`, in the run under the results table. A mean
sourcing current therefore brings in the upper pair earlier, and the switcher
takes over the load's mean current instead of leaving it in the amplifier. The
controller (`rtl/etm_ctrl.sv`, cosimulated by d_cosim in Icarus) holds the VIN/2
dwell's charge or discharge phase and swaps it, one switch pair at a time, when the
flying capacitor leaves VIN/2 by 2 %.

## 2. Operation

EN high opens the controller's clock gate and starts the bias and `hcomp`, whose
filter settles at VIN/2 while the amplifier is still off. Once the bias gives
RDY, the controller asserts PRE: `fcpre` holds CFN at ground and charges CFP with a
current-limited PMOS (about 250 mA), or discharges a capacitor that starts above
VIN/2. DONE rises when the balance comparator B first crosses VIN/2 in the direction
in which CF is driven, whichever of the three comparators trips first. DONE lets the controller enable the
amplifier, and the first rise of H starts the switcher. EN low passes through
SHUTDOWN (LX held at ground for 2.02 us) into SLEEP, where the clock stops.

The controller's states are listed in the following table.

| State    | BIASEN | PRE          | LAEN | SWEN | Leaves on                                   |
|----------|--------|--------------|------|------|---------------------------------------------|
| SLEEP    | 0      | 0            | 0    | 0    | EN                                          |
| WAKE     | 1      | after RDY    | 0    | 0    | DONE seen while precharging, or 76 periods  |
| IDLE     | 1      | 0            | 1    | 0    | first H                                     |
| TRACK    | 1      | 0            | 1    | 1    | EN low                                      |
| SHUTDOWN | 1      | 0            | 0    | 1    | 101 clock periods, SA = SB = 0              |

EN, RDY, DONE, H, B, BHI and BLO pass two flip-flops before they change the state
or the held phase. In TRACK the switch state follows the raw H without clock
latency, as the next table shows for positive inductor current. L is taken into
the level at a clock edge, and only when H has not changed in the clock period
before it and no balance swap is under way. For one period after a level move H is
taken as sampled at that edge, so the two switch pairs never move within one clock
period of each other and two hard commutations never overlap.

| Level | H | (SA, SB)                 | LX    | CF                                   |
|-------|---|--------------------------|-------|--------------------------------------|
| 0     | 0 | (0, 0)                   | 0     | out of the path                      |
| 0     | 1 | (1, 0) or (0, 1), held   | VIN/2 | (1, 0) charges, (0, 1) discharges    |
| 1     | 0 | (1, 0) or (0, 1), held   | VIN/2 | (1, 0) charges, (0, 1) discharges    |
| 1     | 1 | (1, 1)                   | VIN   | out of the path                      |

The phase of a VIN/2 dwell is taken from B (CF above VIN/2) when the dwell begins.
When BHI or BLO shows that CF has moved 2 % from VIN/2 in the direction that the
held phase drives it, the controller passes for two clock cycles through the
pair's other level (0 when the level is low, VIN when it is high) and then takes
the other phase, so only one switch pair changes at a time. SHUTDOWN entered from
VIN opens pair A one clock period ahead of pair B.

## 3. Results

The table below gives every row of the locked specification and the rows of the
project's own. Figures come from the run named under the table. `pstage` and
`gdrv` are simulated as their extracted layouts (C only, the switch fingers of
`pstage` merged), every other block as its schematic (xschem netlists with junction
areas and estimated wire loads), and the controller is cosimulated. A row's status
is the sign-off's own, and "pending" rows stand in `signoff/pending` with their
reason.

<!-- results: made by measure/results_table.py -->
| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Status |
|-----|-------|----|---------|--------|----------|--------|
| function_tt | <= 40 mV | 15.36 |  |  |  | met |
| tracking | <= 40 mV | 15.36 | 30.66 | 8.573 |  | met |
| tracking_delay | <= 10 ns | 5.55 | 7.44 | 4.36 |  | met |
| tracking_mismatch | <= 40 mV |  |  |  | 18.95 | met |
| fc_balance | <= 10 % | 1.903 | 2.904 | 1.521 |  | met |
| fc_balance_mismatch | <= 10 % |  |  |  | 2.696 | met |
| efficiency | >= 50 % | 66.32 |  |  |  | met |
| efficiency_stretch | >= 65 % | 66.32 |  |  |  | stretch, gates nothing |
| ripple | <= 20 mV | 15.56 | 22.53 | 13.68 |  | pending, missed |
| wakeup | <= 2 us | 1.176 | 1.523 | 0.9022 |  | met |
| wakeup_mismatch | <= 2 us |  |  |  | 1.285 | met |
| wakeup_stretch | <= 1 us | 1.176 | 1.523 | 0.9022 |  | stretch, gates nothing |
| quiescent | <= 4 mA | 4.194 |  |  |  | pending, missed |
| quiescent_mismatch | <= 4 mA |  |  |  | 4.505 | pending, missed |
| power_down | <= 2 uA | 0.0125 | 0.01473 | 0.09761 |  | met |
| la_phase_margin | >= 45 deg | 48.24 | 47.48 | 47.78 |  | met |
| la_gain_margin | >= 10 dB | 12.08 | 12.15 | 11.88 |  | met |
| bias_startup | <= 0.5 us | 0.09967 | 0.1106 | 0.4113 |  | met |
| bias_startup_ramp | <= 5 % | 0 | 0.0001575 | 0 |  | met |
| model_agreement | <= 3 pp | 0.451 | 0.463 | 1.123 |  | met |
| logic_bench | <= 0 | 0 |  |  |  | met |
| logic_bench_checks | >= 100 | 2.556e+05 |  |  |  | met |
| logic_reset | <= 0 | 0 |  |  |  | met |
| logic_drc | <= 0 | 0 |  |  |  | met |
| logic_antenna | <= 0 | 0 |  |  |  | met |
| logic_setup | >= 0 ns | 0.3331 |  |  |  | met |
| logic_hold | >= 0 ns | 0.0986 |  |  |  | met |
| logic_derate | >= 5 % | 5 |  |  |  | met |
| wakeup_charged | <= 2 us | 1.215 | 1.562 | 0.9227 |  | met |
| precharge_error | <= 2 % | 0.6133 | 0.9362 | 0.7584 |  | met |
| precharge_done | <= 0.8 us | 0.4125 | 0.4557 | 0.3318 |  | met |
| precharge_error_mismatch | <= 2 % |  |  |  | 0.952 | met |
| precharge_done_mismatch | <= 0.8 us |  |  |  | 0.4439 | met |
| wakeup_overshoot | <= 5 % | 0.492 | 0.602 | 0.531 |  | met |
| la_quiescent_mismatch | <= 3.3 mA |  |  |  | 2.595 | met |
| la_offset_mismatch | >= -10 <= 10 mV |  |  |  | 12.55 | pending, missed |
| la_saturation | >= 100 mV | 161.2 | 107.3 | 131.5 |  | met |
| la_slew_rise | >= 37 V/us | 73.26 | 41.63 | 91.11 |  | met |
| la_slew_fall | >= 37 V/us | 79.5 | 57.2 | 86.21 |  | met |
| fc_balance_dc | <= 10 % | 5.496 | 7.068 | 5.278 |  | met |
| il_error | <= 5 % | 2.916 | 7.689 | 2.39 |  | pending, missed |
| il_drift | <= 2 % | 0.011 | 11.6 | 2.617 |  | pending, missed |
| twotone_il_error | <= 5 % | 1.764 | 6.945 | 9.191 |  | pending, missed |
| twotone_il_drift | <= 2 % | 9.299 | 15.53 | 10.35 |  | pending, missed |
| twotone_tracking | <= 40 mV | 19.2 | 33.39 | 10.97 |  | met |
| twotone_complete | >= 3.45 us | 3.45 | 3.45 | 3.45 |  | met |

Run: extracted pstage and gdrv, other blocks schematic, controller cosimulated; .ci/run on a clean clone of commit c9c9f05 on 2026-12-21, signoff run signoff/ermtrack.toml SIGNOFF OPEN (every figure of the table but those of the two quiescent rows as in the clean-clone run of commit bdc64a1); the mismatch column is the worst of the fixed-seed samples at tt, or three sigma where the row is judged so.
<!-- end of results -->

The modulator tracks at all three corners on this run: tracking 8.6 to 30.7 mV (at
most 40) with 4.4 to 7.4 ns of delay, wake-up in 0.90 to 1.52 us with CF within 5 %
(1.12 to 1.29 us over the mismatch samples at tt), CF within 1.5 to 2.9 % of VIN/2
while tracking, and 66.3 % efficiency at tt. Ripple is 9.8 to 15.6 mV at 0.8, 1.65
and 2.4 V at every corner but one: at ss_cold and 1.65 V the hysteretic loop crosses
both bands (0, VIN/2, VIN) in every period of 1.6 to 1.8 us, and the output moves by
22.5 mV against 20 mV. Each ripple window holds whole periods of the loop, three or
more where it cycles, and counts the balance swaps only inside their own VIN/2
dwell; the earlier window of swaps alone had read 17.5 mV at that point. The
amplifier stays saturated with at least 107 mV to spare at every corner and keeps
47.5 deg and 11.9 dB of margin at every loaded point from -50 to +50 mA. The
precharge ends within 0.95 % of VIN/2 on every mismatch sample, whichever balance
comparator trips first. The averaged model's efficiency lies within 0.45 to 1.12
percentage points of the transistors' at each corner, and the controller passes
its bench, its reset test and the stock OpenROAD flow. The rows still missed are
`ripple` at ss_cold and 1.65 V, quiescent current at tt and over mismatch, the
amplifier's offset judged as three sigma (12.5 mV against 10 mV) and the
switcher's share of the load's mean current (rows `il_error` and `il_drift` of the
project's own), which overshoots by 7.7 % at ss_cold.

Quiescent current fails its 4 mA limit: it reads 4.19 mA at tt and up to 4.51 mA
over the mismatch samples. It is read over whole periods of the idle cycle after a
wake with the precharge run, and the change of the energy stored in CF over those
periods is taken out (0.36 mA at tt). With no load the stage does not hold still.
It cycles between 0 and a VIN/2 dwell about every 1.1 us, and the amplifier
sources the positive part of the inductor's triangle from VIN. In that cycle CF
also leaves VIN/2 by 0.5 to 0.8 % a microsecond without a balance swap
(`idle_cf_drift`). The quiescent and power-down figures leave out the controller's
own current, because runs with its cells at transistor level did not finish within
an hour of CPU (`controller_cells`).

The run under the table took 113 core-minutes of sign-off and 20 minutes of
`make check` on 8 cores, against 150 core-minutes and 40 minutes. The same time
points, but for the longer `quiescent` record, took 197 core-minutes and 35 minutes
in the clean-clone run of commit 9b5d551 and 300 core-minutes and 53 minutes in that
of commit bdc64a1, because the machine's speed varies from day to day by about 2.9
times. The budget is therefore not counted as met (`cpu_budget`).
Every whole-circuit deck but `sleep` sets ngspice's default truncation-error
tolerance (`xtrtol = 7`), which the cosimulated controller would otherwise tighten
sevenfold. VDD18 has 50 pF of damped on-chip decoupling, and `gdrv` is simulated
from its merged extraction. `doc/signoff_time.rst` gives where the time goes and
each row's figure with and without the setting.

The datasheet (`doc/datasheet.rst`) gives the same figures with its typical curves.

The flying capacitor is 56 nF (20 mohm ESR, 0.4 nH ESL, scaled by the corner's
`cfscale`). The largest value that keeps the precharge inside the wake-up row is
estimated at about 105 nF at ss_cold, by scaling the `precharge` bench's 0.41 us
(the run under the table) to its 0.8 us row. The smallest that keeps
`fc_balance_dc` within 10 % was estimated at 19 nF from the `ripple` run at ss_cold
and 2.4 V of the earlier sign-off run of commit 1a0f0a7 (4.78 % at 56 nF, extracted
stage and drivers, other blocks schematic), or 37 nF if the balance loop's latency
on silicon is 75 ns rather than the 30 to 40 ns seen in the cosimulation. The run
under the table gives at most 6.60 % (ss_cold, 2.4 V). Neither bound was swept in
the whole circuit.

In the same run the drawn power stage and its drivers pass their own sign-off
(`signoff/pstage.toml`, `signoff/gdrv.toml`, SIGNOFF PASS): zero DRC errors in KLayout and Magic, an LVS match, the
largest on-resistance at 60 mA of 1.154 ohm at tt, 1.320 ohm at ss_cold and
1.178 ohm at ff_hot (C-only extraction, so no metal resistance), and dead times of
2.13 to 3.66 ns over the corners. The stage covers 277,078 um2 and one driver
25,565 um2.

![Drawn power stage](doc/pstage_layout.png)

![Drawn gate driver](doc/gdrv_layout.png)

## 4. Pins

The top cell `etm_top` (`spice/etm_top.spice`) has the following pins. The ground
pin is VSS, because ngspice takes any net named GND as its own node 0 and would
short the package model of the ground pin.

| Pin    | Direction | Level          | Function                                   |
|--------|-----------|----------------|--------------------------------------------|
| VIN    | supply    | 3.0 to 3.6 V   | power stage, amplifier and analog supply   |
| VDD18  | supply    | 1.8 V          | controller and level-shifter inputs        |
| VSS    | ground    | 0 V            | one ground for every block                 |
| VENV   | input     | 0.6 to 2.4 V   | envelope, driven through 50 ohm            |
| VOUT   | output    | 0.6 to 2.4 V   | PA supply, amplifier output, inductor return |
| LX     | output    | 0 to VIN       | switch node to the 47 uH inductor          |
| CFP    | inout     | VIN/2 to VIN   | flying-capacitor top plate                 |
| CFN    | inout     | 0 to VIN/2     | flying-capacitor bottom plate              |
| EN     | input     | 1.8 V logic    | wake (high) and sleep (low); low until VIN is within 3.0 to 3.6 V and VDD18 is up |
| CLK    | input     | 1.8 V square wave, 50 MHz | controller clock; stopped or square while EN is low |
| RST_N  | input     | 1.8 V logic    | controller reset, active low               |
| READY  | output    | 1.8 V logic    | precharge done, output tracking            |

EN must stay low until VIN is within 3.0 to 3.6 V and VDD18 is up. With EN
high while VIN rises, RDY and DONE, whose output stages run from VDD18, can
read high before VIN is up, so the precharge can be skipped and the flying
capacitor then starts far from VIN/2 while READY is high.

CLK is a square wave. A sine or slow-edged clock left running while EN is
low fails the power-down limit at ff_hot in the controller's clock gate,
so CLK should be stopped while EN is low or driven as a square wave
(datasheet, section 4).

## 5. Use

The following commands cover the work.

| Command            | Does                                                                                  |
|--------------------|---------------------------------------------------------------------------------------|
| `make all`         | builds the netlists, draws and extracts `pstage` and `gdrv`, compiles the controller and the averaged model |
| `make sim`         | runs the whole modulator on the envelope at tt and writes `doc/track_tt.png`           |
| `make check`       | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and the sign-off's CPU time against its 150 core-minute budget (`.ci/run` adds the wall time against 40 minutes) |
| `make la_mismatch` | runs the amplifier alone on 30 mismatch samples and writes `doc/la_mismatch.rst`       |
| `make fccomp_mismatch` | runs the balance comparators on 30 mismatch samples and writes `doc/fccomp_mismatch.rst` |
| `make crossed`     | runs each block's shortest bench at the crossed corners and writes `doc/crossed.rst`   |
| `make backoff`     | fits the model's parameters at tt and writes `doc/model_backoff.rst` and its plot from the model |
| `make multitone`   | fits the model's parameters at tt and writes `doc/model_multitone.rst` and its plot from the model |
| `make pictures`    | draws `doc/pstage_layout.png` and `doc/gdrv_layout.png` from the layouts               |
| `make results`     | writes the results table above from the last `signoff run` of `signoff/ermtrack.toml` |
| `make plots`       | runs the `ripple` bench at five levels and the `wake` bench at tt, and writes `doc/ripple_vout.png` and `doc/wake_tt.png` (`make ripple_vout`, `make wake_tt` for one) |
| `make characteristics` | writes `doc/characteristics.rst` for the datasheet from the last `signoff run` of `signoff/ermtrack.toml` (`RUN` names the run) |
| `make controller_cells` | runs `sleep` and `quiescent` with the controller as the kit's cells at transistor level and writes `doc/controller_cells.rst` (over 30 minutes of CPU a run) |

`signoff` is the project's sign-off tool and must be installed (`signoff help`).
It runs the benches at the corners and with mismatch, and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

The tools used are ngspice (with d_cosim, Icarus and OSDI), OpenVAF, xschem, Magic, KLayout,
Icarus Verilog, Yosys (with `read_slang`), the OpenROAD flow scripts under `$FLOW_HOME`,
Python 3 with numpy, matplotlib and pytest, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages and GNU time and runs
`make check` on a clean clone.

## 6. Layout of the repository

| Folder     | Contents                                                           |
|------------|--------------------------------------------------------------------|
| `xschem/`  | leaf cells: la, isense, hcomp, lshift, gdrv, pstage, fcpre (with its comparator `fccomp`), bias |
| `layout/`  | Magic scripts that draw `pstage` and `gdrv`, and their merged extraction |
| `spice/`   | `etm_core` (analog blocks wired), `etm_top` (with the cosimulated controller) and `etm_top_cells` (with its cells) |
| `rtl/`     | the controller in SystemVerilog                                    |
| `verif/`   | the controller's self-checking bench, its reference model and its reset test |
| `flow/`    | the controller's stock OpenROAD flow script, settings and constraints |
| `syn/`     | Yosys script and netlister that put the controller on sky130_fd_sc_hd cells |
| `model/`   | the averaged Verilog-A model, compiled by OpenVAF                  |
| `benches/` | ngspice decks run by the sign-off tool, and the board model        |
| `measure/` | Python measurements that the benches call, with tests in `tests/`  |
| `signoff/` | the configurations, the locked limits and the pending list; `crossed/` and `cells/` hold configurations that CI does not run |
| `tests/`   | tests of the measurements, their cases and the planted faults      |
| `doc/`     | datasheet, plan review, design notes, model, controller, sign-off time and record pages, plots |

![VOUT against the envelope at tt](doc/track_tt.png)

The plot is made by `measure/plot_track.py` from the `track` run at tt of the
sign-off named under the results table, with the extracted stage and drivers
(`make sim` makes it again from a run of its own).
