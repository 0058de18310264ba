.. Made by make crossed (measure/crossed.py) from the runs' output.

========================
ermtrack crossed corners
========================

Each block's shortest bench was run once with ``signoff sim`` on the
schematic at corners that cross process, temperature, supply and the
passives within the specification's ranges. These corners are not part
of the sign-off. The corners are defined in
``signoff/crossed/crossed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bench
     - Corner
     - Output
   * - ``bias_start``
     - ss_hot
     - bias_start ss_hot: ifinal=2.1338e-05, tlast=2.0851e-07, tready=3.6695e-07, settle_us=0.10801, ready_us=0.26645, ibias_ua=21.338, iramp=2.1338e-05, ramp_error_pct=4.6865e-05

       row bias_startup, met on the schematic: 0.108011 us (at most 0.5) at ss_hot

       row bias_startup_ramp, met on the schematic: 4.68651e-05 % (at most 5) at ss_hot
   * - ``bias_start``
     - ff_cold_low
     - bias_start ff_cold_low: ifinal=1.6708e-05, tlast=1.9467e-07, tready=3.267e-07, settle_us=0.094165, ready_us=0.2262, ibias_ua=16.708, iramp=1.6708e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.0941652 us (at most 0.5) at ff_cold_low

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ff_cold_low
   * - ``bias_start``
     - ss_cold_rc_low
     - bias_start ss_cold_rc_low: ifinal=2.0496e-05, tlast=1.8852e-07, tready=2.9417e-07, settle_us=0.088015, ready_us=0.19367, ibias_ua=20.497, iramp=2.0496e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.0880155 us (at most 0.5) at ss_cold_rc_low

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ss_cold_rc_low
   * - ``bias_start``
     - ff_hot_rc_high
     - bias_start ff_hot_rc_high: ifinal=1.834e-05, tlast=2.1243e-07, tready=4.6407e-07, settle_us=0.11193, ready_us=0.36357, ibias_ua=18.34, iramp=1.834e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.11193 us (at most 0.5) at ff_hot_rc_high

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ff_hot_rc_high
   * - ``precharge``
     - ss_hot
     - precharge ss_hot cfstart=0: tpre_edge=4.2005e-07, tdone=7.2423e-07, done_us=0.30418, cf_error_pct=1.0664, cf_error_signed_pct=1.0664

       precharge ss_hot cfstart=1.3: tpre_edge=4.2005e-07, tdone=7.0859e-07, done_us=0.28853, cf_error_pct=0.61349, cf_error_signed_pct=0.61349

       row precharge_error, met on the schematic: 1.06639 % (at most 2) at ss_hot cfstart=0; 2 values from 0.61349 to 1.0664

       row precharge_done, met on the schematic: 0.304177 us (at most 0.8) at ss_hot cfstart=0; 2 values from 0.28853 to 0.30418
   * - ``precharge``
     - ff_cold_low
     - precharge ff_cold_low cfstart=0: tpre_edge=4.2005e-07, tdone=8.5996e-07, done_us=0.43991, cf_error_pct=0.37516, cf_error_signed_pct=0.37516

       precharge ff_cold_low cfstart=1.3: tpre_edge=4.2005e-07, tdone=8.9101e-07, done_us=0.47097, cf_error_pct=0.93116, cf_error_signed_pct=0.93116

       row precharge_error, met on the schematic: 0.931156 % (at most 2) at ff_cold_low cfstart=1.3; 2 values from 0.37516 to 0.93116

       row precharge_done, met on the schematic: 0.470965 us (at most 0.8) at ff_cold_low cfstart=1.3; 2 values from 0.43991 to 0.47097
   * - ``precharge``
     - ss_cold_rc_low
     - precharge ss_cold_rc_low cfstart=0: tpre_edge=4.2005e-07, tdone=7.0445e-07, done_us=0.2844, cf_error_pct=1.0627, cf_error_signed_pct=1.0627

       precharge ss_cold_rc_low cfstart=1.3: tpre_edge=4.2005e-07, tdone=7.1227e-07, done_us=0.29222, cf_error_pct=0.73166, cf_error_signed_pct=0.73166

       row precharge_error, met on the schematic: 1.06269 % (at most 2) at ss_cold_rc_low cfstart=0; 2 values from 0.73166 to 1.0627

       row precharge_done, met on the schematic: 0.292217 us (at most 0.8) at ss_cold_rc_low cfstart=1.3; 2 values from 0.2844 to 0.29222
   * - ``precharge``
     - ff_hot_rc_high
     - precharge ff_hot_rc_high cfstart=0: tpre_edge=4.2005e-07, tdone=8.7778e-07, done_us=0.45773, cf_error_pct=0.25065, cf_error_signed_pct=0.25065

       precharge ff_hot_rc_high cfstart=1.3: tpre_edge=4.2005e-07, tdone=8.9841e-07, done_us=0.47836, cf_error_pct=0.87242, cf_error_signed_pct=0.87242

       row precharge_error, met on the schematic: 0.872416 % (at most 2) at ff_hot_rc_high cfstart=1.3; 2 values from 0.25065 to 0.87242

       row precharge_done, met on the schematic: 0.478362 us (at most 0.8) at ff_hot_rc_high cfstart=1.3; 2 values from 0.45773 to 0.47836
   * - ``la_loop``
     - ss_hot
     - la_loop ss_hot rload=50 vset=0.6: phase_margin_deg=79.061, gain_margin_db=17.461

       la_loop ss_hot rload=50 vset=1.5: phase_margin_deg=78.91, gain_margin_db=17.432

       la_loop ss_hot rload=50 vset=2.4: phase_margin_deg=79.224, gain_margin_db=17.278

       la_loop ss_hot rload=1000000.0 vset=0.6: phase_margin_deg=52.258, gain_margin_db=17.46

       la_loop ss_hot rload=1000000.0 vset=1.5: phase_margin_deg=51.727, gain_margin_db=17.431

       la_loop ss_hot rload=1000000.0 vset=2.4: phase_margin_deg=51.473, gain_margin_db=17.277

       row la_phase_margin, met on the schematic: 51.4728 deg (at least 45) at ss_hot rload=1000000.0 vset=2.4; 6 values from 51.473 to 79.224

       row la_gain_margin, met on the schematic: 17.2773 dB (at least 10) at ss_hot rload=1000000.0 vset=2.4; 6 values from 17.277 to 17.461
   * - ``la_loop``
     - ff_cold_low
     - la_loop ff_cold_low rload=50 vset=0.6: phase_margin_deg=70.393, gain_margin_db=19.582

       la_loop ff_cold_low rload=50 vset=1.5: phase_margin_deg=70.484, gain_margin_db=19.57

       la_loop ff_cold_low rload=50 vset=2.4: phase_margin_deg=71.234, gain_margin_db=19.451

       la_loop ff_cold_low rload=1000000.0 vset=0.6: phase_margin_deg=43.72, gain_margin_db=19.581

       la_loop ff_cold_low rload=1000000.0 vset=1.5: phase_margin_deg=43.629, gain_margin_db=19.568

       la_loop ff_cold_low rload=1000000.0 vset=2.4: phase_margin_deg=43.635, gain_margin_db=19.449

       row la_phase_margin, missed on the schematic: 43.6289 deg (at least 45) at ff_cold_low rload=1000000.0 vset=1.5; 6 values from 43.629 to 71.234, 3 outside

       row la_gain_margin, met on the schematic: 19.4492 dB (at least 10) at ff_cold_low rload=1000000.0 vset=2.4; 6 values from 19.449 to 19.582
   * - ``la_loop``
     - ss_cold_rc_low
     - la_loop ss_cold_rc_low rload=50 vset=0.6: phase_margin_deg=68.678, gain_margin_db=19.512

       la_loop ss_cold_rc_low rload=50 vset=1.5: phase_margin_deg=68.912, gain_margin_db=19.501

       la_loop ss_cold_rc_low rload=50 vset=2.4: phase_margin_deg=69.76, gain_margin_db=19.375

       la_loop ss_cold_rc_low rload=1000000.0 vset=0.6: phase_margin_deg=42.363, gain_margin_db=19.51

       la_loop ss_cold_rc_low rload=1000000.0 vset=1.5: phase_margin_deg=42.667, gain_margin_db=19.499

       la_loop ss_cold_rc_low rload=1000000.0 vset=2.4: phase_margin_deg=42.935, gain_margin_db=19.373

       row la_phase_margin, missed on the schematic: 42.3633 deg (at least 45) at ss_cold_rc_low rload=1000000.0 vset=0.6; 6 values from 42.363 to 69.76, 3 outside

       row la_gain_margin, met on the schematic: 19.3732 dB (at least 10) at ss_cold_rc_low rload=1000000.0 vset=2.4; 6 values from 19.373 to 19.512
   * - ``la_loop``
     - ff_hot_rc_high
     - la_loop ff_hot_rc_high rload=50 vset=0.6: phase_margin_deg=80.788, gain_margin_db=17.621

       la_loop ff_hot_rc_high rload=50 vset=1.5: phase_margin_deg=80.413, gain_margin_db=17.616

       la_loop ff_hot_rc_high rload=50 vset=2.4: phase_margin_deg=80.462, gain_margin_db=17.529

       la_loop ff_hot_rc_high rload=1000000.0 vset=0.6: phase_margin_deg=55.582, gain_margin_db=17.62

       la_loop ff_hot_rc_high rload=1000000.0 vset=1.5: phase_margin_deg=54.678, gain_margin_db=17.616

       la_loop ff_hot_rc_high rload=1000000.0 vset=2.4: phase_margin_deg=54.319, gain_margin_db=17.528

       row la_phase_margin, met on the schematic: 54.3187 deg (at least 45) at ff_hot_rc_high rload=1000000.0 vset=2.4; 6 values from 54.319 to 80.788

       row la_gain_margin, met on the schematic: 17.5282 dB (at least 10) at ff_hot_rc_high rload=1000000.0 vset=2.4; 6 values from 17.528 to 17.621
   * - ``la_slew``
     - ss_hot
     - la_slew ss_hot: rise10=2.0813e-07, rise90=2.3156e-07, fall90=7.0667e-07, fall10=7.2669e-07, rise_v_per_us=61.476, fall_v_per_us=71.907

       row la_slew_rise, met on the schematic: 61.4757 V/us (at least 37) at ss_hot

       row la_slew_fall, met on the schematic: 71.9069 V/us (at least 37) at ss_hot
   * - ``la_slew``
     - ff_cold_low
     - la_slew ff_cold_low: rise10=2.0736e-07, rise90=2.297e-07, fall90=7.0539e-07, fall10=7.2395e-07, rise_v_per_us=64.465, fall_v_per_us=77.579

       row la_slew_rise, met on the schematic: 64.465 V/us (at least 37) at ff_cold_low

       row la_slew_fall, met on the schematic: 77.5795 V/us (at least 37) at ff_cold_low
   * - ``la_slew``
     - ss_cold_rc_low
     - la_slew ss_cold_rc_low: rise10=2.069e-07, rise90=2.2636e-07, fall90=7.0538e-07, fall10=7.2259e-07, rise_v_per_us=73.976, fall_v_per_us=83.633

       row la_slew_rise, met on the schematic: 73.9763 V/us (at least 37) at ss_cold_rc_low

       row la_slew_fall, met on the schematic: 83.6329 V/us (at least 37) at ss_cold_rc_low
   * - ``la_slew``
     - ff_hot_rc_high
     - la_slew ff_hot_rc_high: rise10=2.0836e-07, rise90=2.3236e-07, fall90=7.056e-07, fall10=7.2657e-07, rise_v_per_us=59.992, fall_v_per_us=68.666

       row la_slew_rise, met on the schematic: 59.9915 V/us (at least 37) at ff_hot_rc_high

       row la_slew_fall, met on the schematic: 68.6663 V/us (at least 37) at ff_hot_rc_high
