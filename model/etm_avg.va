// ======================================================================
// etm_avg.va    averaged model of the ermtrack modulator
// ======================================================================
`include "constants.vams"
`include "disciplines.vams"

// tanh with its argument held to +-40, because the compiled tanh
// overflows to nan for large arguments during Newton steps
`define TANH(x) tanh(min(max((x), -40), 40))

module etm_avg(vin, vdd18, vss, venv, vout);
    inout vin, vdd18, vss, venv, vout;
    electrical vin, vdd18, vss, venv, vout;

    // States, each held as the voltage of an internal node: amplifier
    // poles (amp, gate), inductor current in A (il), CF voltage (cf),
    // delayed and filtered amplifier current in A (d1 to d3, im1, im2),
    // level within the pair (lvl) and pair select (sel), both 0 to 1.
    electrical vd, amp, gate, il, cf, d1, d2, d3, im1, im2, lvl, sel;

    // Time derivatives that the law uses, each scaled by t_scale
    electrical dslope, dvout, dlvl, dsel;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------
    // Linear amplifier
    parameter real gm_out   = 30e-3  from (0:inf);
    parameter real a0       = 1e3    from (1:inf);
    parameter real f_unity  = 30e6   from (0:inf);
    parameter real f_out    = 100e6  from (0:inf);
    parameter real iq_out   = 1e-3   from [0:inf);
    parameter real iq_rest  = 1e-3   from [0:inf);
    parameter real k_source = 1      from (0:inf);
    parameter real i_max    = 100e-3 from (0:inf);

    // Current sense, hysteretic comparator, level select
    parameter real g_sense  = 0      ;
    parameter real i_th     = 4e-3   from (0:inf);
    parameter real i_off    = 0      ;
    parameter real t_loop   = 25e-9  from (0:inf);
    parameter real t_edge   = 2e-9   from (0:inf);
    parameter real width    = 0.25   from (0:inf);
    parameter real v_sel    = 0      ;
    parameter real v_hys    = 30e-3  from (0:inf);
    parameter real k_mean   = 69     from [0:inf);
    parameter real t_mean   = 250e-9 from (0:inf);
    parameter real t_select = 30e-9  from (0:inf);

    // Three-level stage
    parameter real r_low    = 1      from [0:inf);
    parameter real r_mid    = 1      from [0:inf);
    parameter real r_high   = 1      from [0:inf);
    parameter real e_gate   = 1e-10  from [0:inf);
    parameter real e_ctl    = 0      from [0:inf);
    parameter real e_node   = 1e-10  from [0:inf);
    parameter real v_dead   = 0      from [0:inf);
    parameter real c_fly    = 56e-9  from (0:inf);
    parameter real v_bal    = 0.02   from (0:inf);
    parameter real iq_ctl   = 0      from [0:inf);

    // Inductor, pins and load
    parameter real l_out    = 47e-6  from (0:inf);
    parameter real r_dcr    = 1      from [0:inf);
    parameter real r_q      = 36.9e3 from (0:inf);
    parameter real r_pin    = 50e-3  from (0:inf);
    parameter real r_load   = 50     from (0:inf);
    parameter real c_load   = 100e-12 from [0:inf);

    real v_in, v_out, error, i_la, i_sense, i_source, i_sink, i_inductor;
    real u, slope, ripple_slope, direction, level_target;
    real threshold, select_target, v_slope;
    real s, m, occ_low, occ_mid, occ_high, v_mid, v_lx, r_path;
    real deviation, balance, direction_l, charging, abs_il;
    real v_low, v_high, v_drive, ripple, period, f_switch, centred, regulating;
    real rate, p_switch, i_ripple, i_q;
    real eps_rate, t_scale;

    analog begin
        v_in  = V(vin, vss);
        v_out = V(vd, vss);
        i_inductor = V(il);
        abs_il = sqrt(i_inductor * i_inductor + 1e-12);
        eps_rate = 1e3;
        t_scale  = 1e-9;

        // --------------------------------------------------------------
        // Amplifier: dominant pole, output pole, output transconductance
        // --------------------------------------------------------------
        error = V(venv, vss) - v_out;
        I(amp)  <+ V(amp) - a0 * error;
        I(amp)  <+ ddt(a0 / (`M_TWO_PI * f_unity) * V(amp));
        I(gate) <+ V(gate) - V(amp);
        I(gate) <+ ddt(V(gate) / (`M_TWO_PI * f_out));
        i_la = i_max * `TANH(gm_out * (V(gate) - V(vd)) / i_max);

        // Class-AB split: source from VIN, sink to ground
        i_source = 0.5 * (i_la + sqrt(i_la * i_la + 4 * iq_out * iq_out));
        i_sink   = i_source - i_la;
        I(vin, vd) <+ i_source;
        I(vd, vss) <+ i_sink;

        // Replica share of the sourced current, and the static current of
        // every analog block at zero output current
        I(vin, vss) <+ (k_source - 1) * i_source + iq_rest;

        // Output pin and load
        I(vd, vout)  <+ V(vd, vout) / r_pin;
        I(vout, vss) <+ V(vout, vss) / r_load + c_load * ddt(V(vout, vss));

        // --------------------------------------------------------------
        // Sensed current through the loop delay and the mean filter
        // --------------------------------------------------------------
        // The replica reads VOUT against its own drain, so it adds
        // g_sense per volt of VOUT above VIN/2.
        i_sense = i_la + g_sense * (v_out - 0.5 * v_in);
        I(d1) <+ V(d1) - i_sense + ddt(t_loop / 3 * V(d1));
        I(d2) <+ V(d2) - V(d1) + ddt(t_loop / 3 * V(d2));
        I(d3) <+ V(d3) - V(d2) + ddt(t_loop / 3 * V(d3));
        I(im1) <+ V(im1) - i_sense + ddt(t_mean * V(im1));
        I(im2) <+ V(im2) - V(im1) + ddt(t_mean * V(im2));

        // --------------------------------------------------------------
        // Hysteretic control law
        // --------------------------------------------------------------
        // The threshold is +i_th while the load current rises and -i_th
        // while it falls. A load current slower than the inductor's own
        // ripple slope sees the centre of the window, because the ripple
        // crosses both edges in every period. The switcher's own current
        // is left out of the slope, so the law does not oscillate.
        u = (V(d3) - i_off) / i_th;
        I(dslope) <+ V(dslope) - ddt(t_scale * (i_la + i_inductor) / i_th);
        slope = V(dslope) / t_scale;
        ripple_slope = 0.25 * v_in / (l_out * i_th);
        direction = `TANH(slope / ripple_slope);
        level_target = 0.5 + 0.5 * `TANH((u - direction) / width);
        I(lvl) <+ V(lvl) - level_target + ddt(t_edge * V(lvl));

        // Level select: VOUT against VIN/2, moved down by the mean current.
        // Its hysteresis applies by the direction of VOUT, counted from
        // 1 V/us, far below the envelope's slopes.
        threshold = 0.5 * v_in + v_sel - k_mean * V(im2);
        I(dvout) <+ V(dvout) - ddt(t_scale * V(vd, vss));
        v_slope = V(dvout) / t_scale;
        select_target = 0.5 + 0.5 * `TANH((v_out - threshold
                        - 0.5 * v_hys * `TANH(v_slope / 1e6)) / (0.25 * v_hys));
        I(sel) <+ V(sel) - select_target + ddt(t_select * V(sel));

        // --------------------------------------------------------------
        // Three-level stage: mean levels 0, VIN/2 and VIN
        // --------------------------------------------------------------
        s = V(sel);
        m = V(lvl);
        occ_low  = (1 - s) * (1 - m);
        occ_mid  = (1 - s) * m + s * (1 - m);
        occ_high = s * m;

        // The balance comparator picks the phase of a VIN/2 dwell that
        // brings CF back: charge (LX = VIN - VCF) or discharge (LX = VCF).
        // Either way LX sits |VCF - VIN/2| above VIN/2 for positive
        // inductor current.
        deviation = V(cf) - 0.5 * v_in;
        balance   = `TANH(deviation / (v_bal * 0.5 * v_in));
        direction_l = `TANH(i_inductor / 1e-3);
        v_mid  = 0.5 * v_in + deviation * balance * direction_l;
        charging = 0.5 - 0.5 * balance * direction_l;
        v_lx   = occ_mid * v_mid + occ_high * v_in;
        r_path = occ_low * r_low + occ_mid * r_mid + occ_high * r_high;

        // Flying capacitor balance: the inductor current charges or
        // discharges CF during the VIN/2 dwells, against the deviation.
        // The 1 us pull to VIN/2 gives the operating point a single
        // solution while no current flows.
        I(cf) <+ ddt(c_fly * V(cf)) + abs_il * occ_mid * balance
                 + c_fly / 1e-6 * deviation;

        // --------------------------------------------------------------
        // Inductor with DCR and its Q loss
        // --------------------------------------------------------------
        I(il) <+ ddt(l_out * V(il)) - (v_lx - V(vout, vss))
                 + (r_dcr + r_pin + r_path) * V(il);
        i_q = (v_lx - V(vout, vss)) / r_q;
        I(vss, vout) <+ i_inductor + i_q;
        I(vin, vss)  <+ (i_inductor + i_q) * (occ_high + occ_mid * charging);

        // --------------------------------------------------------------
        // Switching rate and losses
        // --------------------------------------------------------------
        // Ripple switching while the loop regulates inside the window:
        // the window plus the overshoot in the loop delay, over the
        // inductor's slopes between the pair's two levels
        v_low   = s * 0.5 * v_in;
        v_high  = v_low + 0.5 * v_in;
        v_drive = V(vout, vss) + (r_dcr + r_pin + r_path) * i_inductor;
        ripple  = 2 * i_th + t_loop * 0.5 * v_in / l_out;
        period  = ripple * l_out * (1 / max(v_high - v_drive, 1e-3)
                                  + 1 / max(v_drive - v_low, 1e-3));
        f_switch = 1 / period;
        centred    = (2 * m - 1) * (2 * m - 1);
        regulating = (1 - direction * direction) * (1 - centred * centred * centred * centred);

        // Level steps a second: the moving level plus the ripple's two
        I(dlvl) <+ V(dlvl) - ddt(t_scale * V(lvl));
        I(dsel) <+ V(dsel) - ddt(t_scale * V(sel));
        rate = sqrt(V(dlvl) * V(dlvl) / (t_scale * t_scale) + eps_rate * eps_rate)
               + sqrt(V(dsel) * V(dsel) / (t_scale * t_scale) + eps_rate * eps_rate)
               - 2 * eps_rate + 2 * f_switch * regulating;
        p_switch = rate * (e_gate + e_node + v_dead * abs(i_inductor));

        // The amplifier sources the ripple's positive half
        i_ripple = regulating * ripple / 8;

        I(vin, vss)   <+ p_switch / v_in + k_source * i_ripple;
        I(vdd18, vss) <+ rate * e_ctl / V(vdd18, vss) + iq_ctl;
    end
endmodule
