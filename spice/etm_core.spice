* ======================================================================
* etm_core.spice    analog blocks of the modulator wired together
* ======================================================================
* The leaf cells (lshift gdrv pstage fcpre la isense hcomp bias) come
* from their xschem schematics.

.subckt etm_core VIN VSS VDD18 VENV VOUT LX CFP CFN
+ SA SB SWEN PRE LAEN BIASEN H L B BHI BLO DONE RDY

* ----------------------------------------------------------------------
* 1.8 V to VIN level shifters
* ----------------------------------------------------------------------
xls_sa    SA     VDD18 VIN VSS SA_H    SA_HB    lshift
xls_sb    SB     VDD18 VIN VSS SB_H    SB_HB    lshift
xls_swen  SWEN   VDD18 VIN VSS SWEN_H  SWEN_HB  lshift
xls_pre   PRE    VDD18 VIN VSS PRE_H   PRE_HB   lshift
xls_laen  LAEN   VDD18 VIN VSS LAEN_H  LAEN_HB  lshift
xls_bias  BIASEN VDD18 VIN VSS BIAS_H  BIAS_HB  lshift

* ----------------------------------------------------------------------
* Damped VDD18 decoupling
* ----------------------------------------------------------------------
* Without it the VDD18 and ground pins (1 nH) ring with the 1 pF pad at
* about 5 GHz after every controller edge, with a Q of several hundred.
* 50 pF gives 4.5 ohm of characteristic impedance with the pins, and the
* series resistor damps it to a Q of about one.
xcdec18 VDD18 dec18 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=28 m=28
xrdec18 dec18 VSS sky130_fd_pr__res_generic_po W=21 L=2 m=1

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias VIN VSS VDD18 BIAS_H BIAS_HB RDY IBLA IBHC IBFC bias

* ----------------------------------------------------------------------
* Linear amplifier, current sense, comparators
* ----------------------------------------------------------------------
xla    VIN VSS VENV VOUT VOUT LAEN_H LAEN_HB IBLA GP GN la
xsense VIN VSS GP GN ISNS isense
* hcomp is enabled with the bias, so its mean-current filter has settled at
* VIN/2 by the end of WAKE, while the amplifier is still off.
xhcomp VIN VSS VDD18 BIAS_H BIAS_HB IBHC ISNS VOUT H L hcomp

* ----------------------------------------------------------------------
* Flying-capacitor precharge and balance
* ----------------------------------------------------------------------
xfcpre VIN VSS VDD18 CFP CFN BIAS_H BIAS_HB PRE_H PRE_HB IBFC DONE B BHI BLO fcpre

* ----------------------------------------------------------------------
* Drivers and power stage
* ----------------------------------------------------------------------
* Pair A: Q1 (VIN to CFP) and Q4 (CFN to VSS). Its GHN output is unused.
xdrv_a SA_H SWEN_H VIN VSS G1  GA_SPARE G4 gdrv
xdrv_b SB_H SWEN_H VIN VSS G2P G2N      G3 gdrv
xstage VIN VSS CFP CFN LX G1 G2P G2N G3 G4 pstage

.ends etm_core
