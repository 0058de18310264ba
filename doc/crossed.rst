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
     - bias_start ss_hot: ifinal=2.1533e-05, tlast=2.0944e-07, tready=3.6785e-07, settle_us=0.10894, ready_us=0.26735, ibias_ua=21.533, iramp=2.1533e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.108938 us (at most 0.5) at ss_hot

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ss_hot
   * - ``bias_start``
     - ff_cold_low
     - bias_start ff_cold_low: ifinal=1.6752e-05, tlast=1.9234e-07, tready=3.2746e-07, settle_us=0.091837, ready_us=0.22696, ibias_ua=16.752, iramp=1.6752e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.0918369 us (at most 0.5) at ff_cold_low

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ff_cold_low
   * - ``bias_start``
     - ss_cold_rc_low
     - bias_start ss_cold_rc_low: ifinal=2.0638e-05, tlast=1.9053e-07, tready=2.9443e-07, settle_us=0.090033, ready_us=0.19393, ibias_ua=20.638, iramp=2.0638e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.0900327 us (at most 0.5) at ss_cold_rc_low

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ss_cold_rc_low
   * - ``bias_start``
     - ff_hot_rc_high
     - bias_start ff_hot_rc_high: ifinal=1.8392e-05, tlast=2.0967e-07, tready=4.6449e-07, settle_us=0.10917, ready_us=0.36399, ibias_ua=18.392, iramp=1.8392e-05, ramp_error_pct=0

       row bias_startup, met on the schematic: 0.109168 us (at most 0.5) at ff_hot_rc_high

       row bias_startup_ramp, met on the schematic: 0 % (at most 5) at ff_hot_rc_high
   * - ``precharge``
     - ss_hot
     - precharge ss_hot cfstart=0: tpre_edge=4.2005e-07, tdone=7.2423e-07, done_us=0.30418, cf_error_pct=1.0659, cf_error_signed_pct=1.0659

       precharge ss_hot cfstart=1.3: tpre_edge=4.2005e-07, tdone=7.0859e-07, done_us=0.28853, cf_error_pct=0.61349, cf_error_signed_pct=0.61349

       row precharge_error, met on the schematic: 1.06593 % (at most 2) at ss_hot cfstart=0; 2 values from 0.61349 to 1.0659

       row precharge_done, met on the schematic: 0.304176 us (at most 0.8) at ss_hot cfstart=0; 2 values from 0.28853 to 0.30418
   * - ``precharge``
     - ff_cold_low
     - precharge ff_cold_low cfstart=0: tpre_edge=4.2005e-07, tdone=8.5996e-07, done_us=0.43991, cf_error_pct=0.37462, cf_error_signed_pct=0.37462

       precharge ff_cold_low cfstart=1.3: tpre_edge=4.2005e-07, tdone=8.9101e-07, done_us=0.47096, cf_error_pct=0.93106, cf_error_signed_pct=0.93106

       row precharge_error, met on the schematic: 0.931056 % (at most 2) at ff_cold_low cfstart=1.3; 2 values from 0.37462 to 0.93106

       row precharge_done, met on the schematic: 0.470964 us (at most 0.8) at ff_cold_low cfstart=1.3; 2 values from 0.43991 to 0.47096
   * - ``precharge``
     - ss_cold_rc_low
     - precharge ss_cold_rc_low cfstart=0: tpre_edge=4.2005e-07, tdone=7.0445e-07, done_us=0.2844, cf_error_pct=1.0627, cf_error_signed_pct=1.0627

       precharge ss_cold_rc_low cfstart=1.3: tpre_edge=4.2005e-07, tdone=7.1227e-07, done_us=0.29222, cf_error_pct=0.73171, cf_error_signed_pct=0.73171

       row precharge_error, met on the schematic: 1.06269 % (at most 2) at ss_cold_rc_low cfstart=0; 2 values from 0.73171 to 1.0627

       row precharge_done, met on the schematic: 0.292222 us (at most 0.8) at ss_cold_rc_low cfstart=1.3; 2 values from 0.2844 to 0.29222
   * - ``precharge``
     - ff_hot_rc_high
     - precharge ff_hot_rc_high cfstart=0: tpre_edge=4.2005e-07, tdone=8.7778e-07, done_us=0.45773, cf_error_pct=0.25089, cf_error_signed_pct=0.25089

       precharge ff_hot_rc_high cfstart=1.3: tpre_edge=4.2005e-07, tdone=8.9841e-07, done_us=0.47836, cf_error_pct=0.87293, cf_error_signed_pct=0.87293

       row precharge_error, met on the schematic: 0.872931 % (at most 2) at ff_hot_rc_high cfstart=1.3; 2 values from 0.25089 to 0.87293

       row precharge_done, met on the schematic: 0.478362 us (at most 0.8) at ff_hot_rc_high cfstart=1.3; 2 values from 0.45773 to 0.47836
   * - ``la_loop``
     - ss_hot
     - la_loop ss_hot rload=50 vset=0.6: phase_margin_deg=78.523, gain_margin_db=17.088

       la_loop ss_hot rload=50 vset=1.5: phase_margin_deg=78.31, gain_margin_db=17.041

       la_loop ss_hot rload=50 vset=2.4: phase_margin_deg=78.475, gain_margin_db=16.877

       la_loop ss_hot rload=1000000.0 vset=0.6: phase_margin_deg=53.376, gain_margin_db=13.718

       la_loop ss_hot rload=1000000.0 vset=1.5: phase_margin_deg=53.017, gain_margin_db=14.905

       la_loop ss_hot rload=1000000.0 vset=2.4: phase_margin_deg=52.149, gain_margin_db=16.876

       row la_phase_margin, met on the schematic: 52.1492 deg (at least 45) at ss_hot rload=1000000.0 vset=2.4; 6 values from 52.149 to 78.523

       row la_gain_margin, met on the schematic: 13.7183 dB (at least 10) at ss_hot rload=1000000.0 vset=0.6; 6 values from 13.718 to 17.088
   * - ``la_loop``
     - ff_cold_low
     - la_loop ff_cold_low rload=50 vset=0.6: phase_margin_deg=71.082, gain_margin_db=15.36

       la_loop ff_cold_low rload=50 vset=1.5: phase_margin_deg=70.962, gain_margin_db=16.412

       la_loop ff_cold_low rload=50 vset=2.4: phase_margin_deg=71.405, gain_margin_db=18.898

       la_loop ff_cold_low rload=1000000.0 vset=0.6: phase_margin_deg=47.068, gain_margin_db=12.19

       la_loop ff_cold_low rload=1000000.0 vset=1.5: phase_margin_deg=46.57, gain_margin_db=13.311

       la_loop ff_cold_low rload=1000000.0 vset=2.4: phase_margin_deg=45.833, gain_margin_db=15.449

       row la_phase_margin, met on the schematic: 45.8333 deg (at least 45) at ff_cold_low rload=1000000.0 vset=2.4; 6 values from 45.833 to 71.405

       row la_gain_margin, met on the schematic: 12.1901 dB (at least 10) at ff_cold_low rload=1000000.0 vset=0.6; 6 values from 12.19 to 18.898
   * - ``la_loop``
     - ss_cold_rc_low
     - la_loop ss_cold_rc_low rload=50 vset=0.6: phase_margin_deg=70.536, gain_margin_db=15.902

       la_loop ss_cold_rc_low rload=50 vset=1.5: phase_margin_deg=70.482, gain_margin_db=16.604

       la_loop ss_cold_rc_low rload=50 vset=2.4: phase_margin_deg=70.975, gain_margin_db=18.868

       la_loop ss_cold_rc_low rload=1000000.0 vset=0.6: phase_margin_deg=42.875, gain_margin_db=12.598

       la_loop ss_cold_rc_low rload=1000000.0 vset=1.5: phase_margin_deg=42.967, gain_margin_db=13.545

       la_loop ss_cold_rc_low rload=1000000.0 vset=2.4: phase_margin_deg=42.38, gain_margin_db=15.199

       row la_phase_margin, missed on the schematic: 42.3802 deg (at least 45) at ss_cold_rc_low rload=1000000.0 vset=2.4; 6 values from 42.38 to 70.975, 3 outside

       row la_gain_margin, met on the schematic: 12.5979 dB (at least 10) at ss_cold_rc_low rload=1000000.0 vset=0.6; 6 values from 12.598 to 18.868
   * - ``la_loop``
     - ff_hot_rc_high
     - la_loop ff_hot_rc_high rload=50 vset=0.6: phase_margin_deg=78.819, gain_margin_db=16.573

       la_loop ff_hot_rc_high rload=50 vset=1.5: phase_margin_deg=78.515, gain_margin_db=17.286

       la_loop ff_hot_rc_high rload=50 vset=2.4: phase_margin_deg=78.419, gain_margin_db=17.182

       la_loop ff_hot_rc_high rload=1000000.0 vset=0.6: phase_margin_deg=59.255, gain_margin_db=13.382

       la_loop ff_hot_rc_high rload=1000000.0 vset=1.5: phase_margin_deg=58.491, gain_margin_db=14.17

       la_loop ff_hot_rc_high rload=1000000.0 vset=2.4: phase_margin_deg=57.806, gain_margin_db=15.559

       row la_phase_margin, met on the schematic: 57.8064 deg (at least 45) at ff_hot_rc_high rload=1000000.0 vset=2.4; 6 values from 57.806 to 78.819

       row la_gain_margin, met on the schematic: 13.3822 dB (at least 10) at ff_hot_rc_high rload=1000000.0 vset=0.6; 6 values from 13.382 to 17.286
   * - ``la_slew``
     - ss_hot
     - la_slew ss_hot: rise10=2.0876e-07, rise90=2.3182e-07, fall90=7.0769e-07, fall10=7.2773e-07, rise_v_per_us=62.452, fall_v_per_us=71.843

       row la_slew_rise, met on the schematic: 62.4515 V/us (at least 37) at ss_hot

       row la_slew_fall, met on the schematic: 71.8427 V/us (at least 37) at ss_hot
   * - ``la_slew``
     - ff_cold_low
     - la_slew ff_cold_low: rise10=2.0779e-07, rise90=2.2868e-07, fall90=7.0614e-07, fall10=7.2397e-07, rise_v_per_us=68.918, fall_v_per_us=80.788

       row la_slew_rise, met on the schematic: 68.9183 V/us (at least 37) at ff_cold_low

       row la_slew_fall, met on the schematic: 80.7877 V/us (at least 37) at ff_cold_low
   * - ``la_slew``
     - ss_cold_rc_low
     - la_slew ss_cold_rc_low: rise10=2.0744e-07, rise90=2.2629e-07, fall90=7.0614e-07, fall10=7.2309e-07, rise_v_per_us=76.394, fall_v_per_us=84.968

       row la_slew_rise, met on the schematic: 76.3938 V/us (at least 37) at ss_cold_rc_low

       row la_slew_fall, met on the schematic: 84.9678 V/us (at least 37) at ss_cold_rc_low
   * - ``la_slew``
     - ff_hot_rc_high
     - la_slew ff_hot_rc_high: rise10=2.0896e-07, rise90=2.3139e-07, fall90=7.0657e-07, fall10=7.2772e-07, rise_v_per_us=64.189, fall_v_per_us=68.077

       row la_slew_rise, met on the schematic: 64.1889 V/us (at least 37) at ff_hot_rc_high

       row la_slew_fall, met on the schematic: 68.0774 V/us (at least 37) at ff_hot_rc_high
