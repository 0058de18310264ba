* ermtrack model_drive: gate drive and switching energy of the stage
* ==================================================================
* model_drive.spice   level shifters, drivers and stage in a cycle
* ==================================================================
* The switch state steps (SA, SB) = 00, 10, 11, 01 every 100 ns, one
* pair at a time as the controller does, so LX climbs 0, VIN/2, VIN and
* falls back while CF is charged and discharged in turn. LX feeds a
* constant current standing for the inductor, 10 mA for two cycles and
* 40 mA for two more. The shifters and drivers have their own supplies.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include board_params.spice

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
VPWR   VPWR   0      {vdd}
VDRV   VDRV   0      {vdd}
VCTL   VDD18  0      {vdd_ctl}

* ------------------------------------------------------------------
* Controller outputs through a buffer's output resistance
* ------------------------------------------------------------------
VSA    sa_s   0      pwl(0 0 0.2u 0 0.2001u {vdd_ctl} 0.4u {vdd_ctl} 0.4001u 0 0.6u 0 0.6001u {vdd_ctl}
+                        0.8u {vdd_ctl} 0.8001u 0 1.0u 0 1.0001u {vdd_ctl} 1.2u {vdd_ctl} 1.2001u 0
+                        1.4u 0 1.4001u {vdd_ctl} 1.6u {vdd_ctl} 1.6001u 0)
VSB    sb_s   0      pwl(0 0 0.3u 0 0.3001u {vdd_ctl} 0.5u {vdd_ctl} 0.5001u 0 0.7u 0 0.7001u {vdd_ctl}
+                        0.9u {vdd_ctl} 0.9001u 0 1.1u 0 1.1001u {vdd_ctl} 1.3u {vdd_ctl} 1.3001u 0
+                        1.5u 0 1.5001u {vdd_ctl} 1.7u {vdd_ctl} 1.7001u 0)
RSA    sa_s   SA     400
RSB    sb_s   SB     400
RSWEN  VDRV   SWEN_H 1k

* ------------------------------------------------------------------
* Shifters, drivers and stage
* ------------------------------------------------------------------
xls_sa SA VDD18 VDRV 0 SA_H SA_HB lshift
xls_sb SB VDD18 VDRV 0 SB_H SB_HB lshift
xdrv_a SA_H SWEN_H VDRV 0 G1  GA_SPARE G4 gdrv
xdrv_b SB_H SWEN_H VDRV 0 G2P G2N      G3 gdrv
xstage VPWR 0 CFP CFN LX G1 G2P G2N G3 G4 pstage

* Flying capacitor, and the inductor as a current sink
CFLY   CFP    cfb    {cfnom*cfscale}
RFLY   cfb    cfl    {cfesr}
LFLY   cfl    CFN    {cfesl}
VMLX   LX     lxm    0
ILX    lxm    0      pwl(0 10m 0.95u 10m 0.96u 40m)

.ic v(CFP)={vdd/2} v(CFN)=0 v(cfb)=0 v(cfl)=0 v(LX)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vpwr) i(vdrv) i(vctl) v(VPWR) v(VDRV) v(VDD18) v(LX) v(CFP) v(cfb) i(vmlx) v(SA) v(SB)
tran 0.1n 1.8u 0 0.5n
let p_stage = -v(VPWR)*i(vpwr)
let p_drive = -v(VDRV)*i(vdrv)
let p_ctl = -v(VDD18)*i(vctl)
let p_lx = v(LX)*i(vmlx)
let v_fly = v(CFP) - v(cfb)
wrdata model_drive.dat p_stage p_drive p_ctl p_lx v_fly i(vmlx) v(LX) v(SA) v(SB)
.endc
.end
