* ermtrack model_ctrl: comparator thresholds, delay and level select
* ==================================================================
* model_ctrl.spice   sense and comparators on the amplifier's current
* ==================================================================
* The output current is swept slowly through the window, then stepped
* at the steepest slope of the envelope's current, with VENV at 1.0 V.
* VENV is then swept slowly across VIN/2, with no output current and
* with 3 mA sourced, for the level select and its mean-current shift.
* The sweeps of VENV take 4 us, so the mean-current filter lags them by
* little.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include board_params.spice

* ------------------------------------------------------------------
* Supplies, pins and enables
* ------------------------------------------------------------------
VSUP   board  0      {vdd}
CBRD   board  0      1u
LPIN   board  vinpin {lpin}
RPIN   vinpin VIN    {rpin}
VCTL   VDD18  0      {vdd_ctl}

REN    VIN    EN     1k
RENB   ENB    0      1k

* ------------------------------------------------------------------
* Bias, with the precharge's input diode
* ------------------------------------------------------------------
xbias  VIN 0 VDD18 EN ENB RDY IBLA IBHC IBFC bias
XDFC   IBFC IBFC 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Amplifier, current sense and comparators
* ------------------------------------------------------------------
VSET   venvsrc 0 pwl(0 1.0 4u 1.0 4.2u {vdd/2-0.2} 8.2u {vdd/2+0.2} 12.2u {vdd/2-0.2}
+                  12.4u {vdd/2-0.45} 13.4u {vdd/2-0.45} 17.4u {vdd/2+0.05})
RENV   venvsrc VENV  50
xla    VIN 0 VENV VOUT LAOUT EN ENB IBLA GP GN la
xsns   VIN 0 GP GN ISNS isense
xhc    VIN 0 VDD18 EN ENB IBHC ISNS VOUT H L hcomp
CH     H      0      10f
CL     L      0      10f

* ------------------------------------------------------------------
* Output ammeter, pin, load and output current
* ------------------------------------------------------------------
VMOUT  LAOUT  VOUT   0
LPOUT  VOUT   pout   {lpin}
RPOUT  pout   VOUT_B {rpin}
CLOAD  VOUT_B 0      100p
ILOAD  VOUT_B 0      pwl(0 0 1u 0 1.5u -8m 2.5u 8m 3u 0 3.2u 0 3.2283u -16m 3.45u -16m
+                        3.5066u 16m 3.7u 16m 3.8u 0 12.4u 0 12.401u 3m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmout) v(H) v(L) v(VOUT) v(xhc.imean) v(ISNS)
tran 0.5n 17.4u 0 2n
wrdata model_ctrl.dat i(vmout) v(H) v(L) v(VOUT) v(xhc.imean) v(ISNS)
.endc
.end
