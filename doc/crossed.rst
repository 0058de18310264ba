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
     - la_loop ss_hot rload=50 vset=0.6: phase_margin_deg=78.81, gain_margin_db=16.303

       la_loop ss_hot rload=50 vset=1.5: phase_margin_deg=78.734, gain_margin_db=16.249

       la_loop ss_hot rload=50 vset=2.4: phase_margin_deg=78.897, gain_margin_db=16.082

       la_loop ss_hot rload=1000000.0 vset=0.6: phase_margin_deg=56.17, gain_margin_db=14.15

       la_loop ss_hot rload=1000000.0 vset=1.5: phase_margin_deg=56.016, gain_margin_db=15.412

       la_loop ss_hot rload=1000000.0 vset=2.4: phase_margin_deg=55.21, gain_margin_db=16.081

       row la_phase_margin, met on the schematic: 55.2099 deg (at least 45) at ss_hot rload=1000000.0 vset=2.4; 6 values from 55.21 to 78.897

       row la_gain_margin, met on the schematic: 14.1504 dB (at least 10) at ss_hot rload=1000000.0 vset=0.6; 6 values from 14.15 to 16.303
   * - ``la_loop``
     - ff_cold_low
     - la_loop ff_cold_low rload=50 vset=0.6: phase_margin_deg=72.048, gain_margin_db=16.338

       la_loop ff_cold_low rload=50 vset=1.5: phase_margin_deg=72.028, gain_margin_db=17.069

       la_loop ff_cold_low rload=50 vset=2.4: phase_margin_deg=72.341, gain_margin_db=18.201

       la_loop ff_cold_low rload=1000000.0 vset=0.6: phase_margin_deg=50.627, gain_margin_db=13.455

       la_loop ff_cold_low rload=1000000.0 vset=1.5: phase_margin_deg=50.216, gain_margin_db=14.338

       la_loop ff_cold_low rload=1000000.0 vset=2.4: phase_margin_deg=49.329, gain_margin_db=16.138

       row la_phase_margin, met on the schematic: 49.3288 deg (at least 45) at ff_cold_low rload=1000000.0 vset=2.4; 6 values from 49.329 to 72.341

       row la_gain_margin, met on the schematic: 13.4551 dB (at least 10) at ff_cold_low rload=1000000.0 vset=0.6; 6 values from 13.455 to 18.201
   * - ``la_loop``
     - ss_cold_rc_low
     - la_loop ss_cold_rc_low rload=50 vset=0.6: phase_margin_deg=71.486, gain_margin_db=16.391

       la_loop ss_cold_rc_low rload=50 vset=1.5: phase_margin_deg=71.544, gain_margin_db=17.554

       la_loop ss_cold_rc_low rload=50 vset=2.4: phase_margin_deg=71.924, gain_margin_db=17.977

       la_loop ss_cold_rc_low rload=1000000.0 vset=0.6: phase_margin_deg=46.041, gain_margin_db=13.491

       la_loop ss_cold_rc_low rload=1000000.0 vset=1.5: phase_margin_deg=46.244, gain_margin_db=14.478

       la_loop ss_cold_rc_low rload=1000000.0 vset=2.4: phase_margin_deg=45.559, gain_margin_db=16.209

       row la_phase_margin, met on the schematic: 45.5593 deg (at least 45) at ss_cold_rc_low rload=1000000.0 vset=2.4; 6 values from 45.559 to 71.924

       row la_gain_margin, met on the schematic: 13.491 dB (at least 10) at ss_cold_rc_low rload=1000000.0 vset=0.6; 6 values from 13.491 to 17.977
   * - ``la_loop``
     - ff_hot_rc_high
     - la_loop ff_hot_rc_high rload=50 vset=0.6: phase_margin_deg=79.139, gain_margin_db=16.569

       la_loop ff_hot_rc_high rload=50 vset=1.5: phase_margin_deg=78.94, gain_margin_db=16.522

       la_loop ff_hot_rc_high rload=50 vset=2.4: phase_margin_deg=78.903, gain_margin_db=16.414

       la_loop ff_hot_rc_high rload=1000000.0 vset=0.6: phase_margin_deg=61.986, gain_margin_db=13.844

       la_loop ff_hot_rc_high rload=1000000.0 vset=1.5: phase_margin_deg=61.506, gain_margin_db=14.714

       la_loop ff_hot_rc_high rload=1000000.0 vset=2.4: phase_margin_deg=60.941, gain_margin_db=15.787

       row la_phase_margin, met on the schematic: 60.941 deg (at least 45) at ff_hot_rc_high rload=1000000.0 vset=2.4; 6 values from 60.941 to 79.139

       row la_gain_margin, met on the schematic: 13.844 dB (at least 10) at ff_hot_rc_high rload=1000000.0 vset=0.6; 6 values from 13.844 to 16.569
   * - ``la_slew``
     - ss_hot
     - la_slew ss_hot: rise10=2.0947e-07, rise90=2.34e-07, fall90=7.0837e-07, fall10=7.2979e-07, rise_v_per_us=58.699, fall_v_per_us=67.247

       row la_slew_rise, met on the schematic: 58.6986 V/us (at least 37) at ss_hot

       row la_slew_fall, met on the schematic: 67.2473 V/us (at least 37) at ss_hot
   * - ``la_slew``
     - ff_cold_low
     - la_slew ff_cold_low: rise10=2.0853e-07, rise90=2.3035e-07, fall90=7.0682e-07, fall10=7.2545e-07, rise_v_per_us=65.999, fall_v_per_us=77.272

       row la_slew_rise, met on the schematic: 65.9993 V/us (at least 37) at ff_cold_low

       row la_slew_fall, met on the schematic: 77.2715 V/us (at least 37) at ff_cold_low
   * - ``la_slew``
     - ss_cold_rc_low
     - la_slew ss_cold_rc_low: rise10=2.0818e-07, rise90=2.2803e-07, fall90=7.068e-07, fall10=7.2444e-07, rise_v_per_us=72.532, fall_v_per_us=81.648

       row la_slew_rise, met on the schematic: 72.532 V/us (at least 37) at ss_cold_rc_low

       row la_slew_fall, met on the schematic: 81.6484 V/us (at least 37) at ss_cold_rc_low
   * - ``la_slew``
     - ff_hot_rc_high
     - la_slew ff_hot_rc_high: rise10=2.0966e-07, rise90=2.3367e-07, fall90=7.0717e-07, fall10=7.2959e-07, rise_v_per_us=59.973, fall_v_per_us=64.247

       row la_slew_rise, met on the schematic: 59.973 V/us (at least 37) at ff_hot_rc_high

       row la_slew_fall, met on the schematic: 64.247 V/us (at least 37) at ff_hot_rc_high
