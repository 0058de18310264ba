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
     - la_loop ss_hot rload=50 vset=0.6: phase_margin_deg=76.587, gain_margin_db=16.244

       la_loop ss_hot rload=50 vset=1.5: phase_margin_deg=76.517, gain_margin_db=17.22

       la_loop ss_hot rload=50 vset=2.4: phase_margin_deg=76.759, gain_margin_db=17.059

       la_loop ss_hot rload=1000000.0 vset=0.6: phase_margin_deg=50.235, gain_margin_db=12.726

       la_loop ss_hot rload=1000000.0 vset=1.5: phase_margin_deg=49.941, gain_margin_db=13.927

       la_loop ss_hot rload=1000000.0 vset=2.4: phase_margin_deg=49.267, gain_margin_db=16.334

       row la_phase_margin, met on the schematic: 49.2675 deg (at least 45) at ss_hot rload=1000000.0 vset=2.4; 6 values from 49.267 to 76.759

       row la_gain_margin, met on the schematic: 12.7265 dB (at least 10) at ss_hot rload=1000000.0 vset=0.6; 6 values from 12.726 to 17.22
   * - ``la_loop``
     - ff_cold_low
     - la_loop ff_cold_low rload=50 vset=0.6: phase_margin_deg=68.893, gain_margin_db=14.072

       la_loop ff_cold_low rload=50 vset=1.5: phase_margin_deg=69.157, gain_margin_db=15.125

       la_loop ff_cold_low rload=50 vset=2.4: phase_margin_deg=69.703, gain_margin_db=18.001

       la_loop ff_cold_low rload=1000000.0 vset=0.6: phase_margin_deg=44.332, gain_margin_db=11.184

       la_loop ff_cold_low rload=1000000.0 vset=1.5: phase_margin_deg=43.935, gain_margin_db=12.149

       la_loop ff_cold_low rload=1000000.0 vset=2.4: phase_margin_deg=43.441, gain_margin_db=14.568

       row la_phase_margin, missed on the schematic: 43.441 deg (at least 45) at ff_cold_low rload=1000000.0 vset=2.4; 6 values from 43.441 to 69.703, 3 outside

       row la_gain_margin, met on the schematic: 11.1843 dB (at least 10) at ff_cold_low rload=1000000.0 vset=0.6; 6 values from 11.184 to 18.001
   * - ``la_loop``
     - ss_cold_rc_low
     - la_loop ss_cold_rc_low rload=50 vset=0.6: phase_margin_deg=68.137, gain_margin_db=14.488

       la_loop ss_cold_rc_low rload=50 vset=1.5: phase_margin_deg=68.261, gain_margin_db=15.591

       la_loop ss_cold_rc_low rload=50 vset=2.4: phase_margin_deg=68.923, gain_margin_db=18.007

       la_loop ss_cold_rc_low rload=1000000.0 vset=0.6: phase_margin_deg=40.099, gain_margin_db=11.375

       la_loop ss_cold_rc_low rload=1000000.0 vset=1.5: phase_margin_deg=40.227, gain_margin_db=12.546

       la_loop ss_cold_rc_low rload=1000000.0 vset=2.4: phase_margin_deg=39.842, gain_margin_db=14.167

       row la_phase_margin, missed on the schematic: 39.8421 deg (at least 45) at ss_cold_rc_low rload=1000000.0 vset=2.4; 6 values from 39.842 to 68.923, 3 outside

       row la_gain_margin, met on the schematic: 11.3751 dB (at least 10) at ss_cold_rc_low rload=1000000.0 vset=0.6; 6 values from 11.375 to 18.007
   * - ``la_loop``
     - ff_hot_rc_high
     - la_loop ff_hot_rc_high rload=50 vset=0.6: phase_margin_deg=76.929, gain_margin_db=15.648

       la_loop ff_hot_rc_high rload=50 vset=1.5: phase_margin_deg=76.868, gain_margin_db=16.402

       la_loop ff_hot_rc_high rload=50 vset=2.4: phase_margin_deg=77.03, gain_margin_db=17.356

       la_loop ff_hot_rc_high rload=1000000.0 vset=0.6: phase_margin_deg=56.21, gain_margin_db=12.476

       la_loop ff_hot_rc_high rload=1000000.0 vset=1.5: phase_margin_deg=55.483, gain_margin_db=12.873

       la_loop ff_hot_rc_high rload=1000000.0 vset=2.4: phase_margin_deg=54.926, gain_margin_db=14.41

       row la_phase_margin, met on the schematic: 54.9265 deg (at least 45) at ff_hot_rc_high rload=1000000.0 vset=2.4; 6 values from 54.926 to 77.03

       row la_gain_margin, met on the schematic: 12.4759 dB (at least 10) at ff_hot_rc_high rload=1000000.0 vset=0.6; 6 values from 12.476 to 17.356
   * - ``la_slew``
     - ss_hot
     - la_slew ss_hot: rise10=2.0834e-07, rise90=2.305e-07, fall90=7.0729e-07, fall10=7.2628e-07, rise_v_per_us=64.963, fall_v_per_us=75.829

       row la_slew_rise, met on the schematic: 64.9632 V/us (at least 37) at ss_hot

       row la_slew_fall, met on the schematic: 75.8294 V/us (at least 37) at ss_hot
   * - ``la_slew``
     - ff_cold_low
     - la_slew ff_cold_low: rise10=2.0747e-07, rise90=2.2799e-07, fall90=7.0585e-07, fall10=7.2334e-07, rise_v_per_us=70.206, fall_v_per_us=82.316

       row la_slew_rise, met on the schematic: 70.2055 V/us (at least 37) at ff_cold_low

       row la_slew_fall, met on the schematic: 82.3158 V/us (at least 37) at ff_cold_low
   * - ``la_slew``
     - ss_cold_rc_low
     - la_slew ss_cold_rc_low: rise10=2.0707e-07, rise90=2.2549e-07, fall90=7.058e-07, fall10=7.2238e-07, rise_v_per_us=78.205, fall_v_per_us=86.876

       row la_slew_rise, met on the schematic: 78.2048 V/us (at least 37) at ss_cold_rc_low

       row la_slew_fall, met on the schematic: 86.8763 V/us (at least 37) at ss_cold_rc_low
   * - ``la_slew``
     - ff_hot_rc_high
     - la_slew ff_hot_rc_high: rise10=2.0857e-07, rise90=2.3027e-07, fall90=7.0623e-07, fall10=7.2663e-07, rise_v_per_us=66.363, fall_v_per_us=70.597

       row la_slew_rise, met on the schematic: 66.3634 V/us (at least 37) at ff_hot_rc_high

       row la_slew_fall, met on the schematic: 70.5965 V/us (at least 37) at ff_hot_rc_high
