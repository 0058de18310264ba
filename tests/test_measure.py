# ======================================================================
# test_measure.py    known answers for the bench measurements
# ======================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import quiescent, ripple, track, wake
from measure.waveform import WaveformError, read_wrdata, signal

CASES = Path(__file__).parent / "cases"
FREQ = 5e6


def envelope(time):
    return 1.5 + 0.9 * np.sin(2 * np.pi * FREQ * time)


def sampled(stop=2e-6, step=0.1e-9):
    return np.arange(0, stop, step)


# ----------------------------------------------------------------------
# Tracking error and delay
# ----------------------------------------------------------------------
def test_delay_and_error_known():
    time = sampled()
    error = 0.010 * np.sqrt(2) * np.sin(2 * np.pi * 37e6 * time)
    output = envelope(time - 4e-9) + error
    delay, rms = track.tracking_error(time, envelope(time), output, 1e-6, 1.9e-6)
    assert delay == pytest.approx(4e-9, abs=0.1e-9)
    assert rms == pytest.approx(0.010, rel=0.05)


def test_inverted_output_is_a_large_error():
    time = sampled()
    output = 3.0 - envelope(time - 4e-9)
    _, rms = track.tracking_error(time, envelope(time), output, 1e-6, 1.9e-6)
    assert rms > 0.5


def test_delay_beyond_limit_is_not_removed():
    time = sampled()
    output = envelope(time - 15e-9)
    delay, rms = track.tracking_error(time, envelope(time), output, 1e-6, 1.9e-6)
    assert delay == pytest.approx(15e-9, abs=0.1e-9)
    # the error is taken at the 10 ns limit: 0.9 V * 2 pi f * 5 ns / sqrt 2
    assert rms == pytest.approx(0.9 * 2 * np.pi * FREQ * 5e-9 / np.sqrt(2), rel=0.05)


def test_leading_output_gives_negative_delay():
    time = sampled()
    delay, _ = track.tracking_error(time, envelope(time), envelope(time + 3e-9), 1e-6, 1.9e-6)
    assert delay == pytest.approx(-3e-9, abs=0.1e-9)


# ----------------------------------------------------------------------
# Flying-capacitor balance
# ----------------------------------------------------------------------
@pytest.mark.parametrize("high, low", [(0.08, -0.03), (0.03, -0.08)])
def test_balance_takes_the_worst_side(high, low):
    time = sampled(1e-6)
    vin = np.full_like(time, 3.3)
    deviation = np.where(time < 0.5e-6, high, low)
    cfn = 0.4 * np.sin(2 * np.pi * 2e6 * time)
    cfp = cfn + vin / 2 * (1 + deviation)
    assert track.balance_error_pct(time, cfp, cfn, vin, 0, 0.99e-6) == pytest.approx(8.0, rel=1e-6)


# ----------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------
def test_efficiency_known():
    time = sampled(1e-6)
    vout = envelope(time)
    p_out = np.mean(1.5**2 + 0.9**2 / 2) / 50
    vin = np.full_like(time, 3.3)
    v18 = np.full_like(time, 1.8)
    # 2/3 of the input from VIN, 1/3 from VDD18, 60 % efficient
    i_vin = -(p_out / 0.6 * 2 / 3) / 3.3
    i_18 = -(p_out / 0.6 / 3) / 1.8
    value = track.efficiency_pct(time, vout, 50, [(vin, np.full_like(time, i_vin)),
                                                  (v18, np.full_like(time, i_18))], 0, 0.8e-6)
    assert value == pytest.approx(60.0, rel=1e-3)


def test_efficiency_takes_off_the_stored_energy():
    time = sampled(1e-6)
    vout = np.full_like(time, 1.5)
    p_out = 1.5**2 / 50
    vin = np.full_like(time, 3.3)
    # CF of 47 nF charges from 1.50 to 1.60 V over the window, 7.3 nJ, so the
    # supply's 0.8 us carries that energy on top of a 60 % efficient load
    cf_voltage = 1.5 + 0.1 * time / 0.8e-6
    stored = 0.5 * 47e-9 * (1.6**2 - 1.5**2)
    i_vin = -(p_out / 0.6 + stored / 0.8e-6) / 3.3
    supplies = [(vin, np.full_like(time, i_vin))]
    corrected = track.efficiency_pct(time, vout, 50, supplies, 0, 0.8e-6, capacitors=[(47e-9, cf_voltage)])
    assert corrected == pytest.approx(60.0, rel=2e-3)
    uncorrected = track.efficiency_pct(time, vout, 50, supplies, 0, 0.8e-6)
    assert uncorrected < 57.0


def test_efficiency_energy_given_back_by_the_inductor():
    time = sampled(1e-6)
    vout = np.full_like(time, 1.5)
    p_out = 1.5**2 / 50
    # 47 uH from 40 to 20 mA gives back 28.2 nJ over the window
    current = 40e-3 - 20e-3 * time / 0.8e-6
    released = 0.5 * 47e-6 * (40e-3**2 - 20e-3**2)
    i_vin = -(p_out / 0.6 - released / 0.8e-6) / 3.3
    value = track.efficiency_pct(time, vout, 50, [(np.full_like(time, 3.3), np.full_like(time, i_vin))],
                                 0, 0.8e-6, inductors=[(47e-6, current)])
    assert value == pytest.approx(60.0, rel=2e-3)


def test_mean_current_and_drift():
    time = sampled(3e-6)
    # 30 mA with 5 MHz swing, after a ramp from 20 mA that ends at 1 us
    current = np.minimum(20e-3 + 10e-3 * time / 1e-6, 30e-3) + 18e-3 * np.sin(2 * np.pi * FREQ * time)
    assert track.mean_current(time, current, 2.0e-6, 2.8e-6) == pytest.approx(30e-3, rel=1e-3)
    assert track.drift_pct(time, current, 2.0e-6, 2.8e-6) == pytest.approx(0.0, abs=0.05)
    # 0.6 to 1.0 us averages 28 mA, 1.0 to 1.4 us 30 mA
    early = track.drift_pct(time, current, 0.6e-6, 1.4e-6)
    assert early == pytest.approx((30.0 - 28.0) / 30.0 * 100, rel=0.01)


@pytest.mark.parametrize("inductor, load, expected", [(28.5e-3, 30e-3, 5.0), (31.5e-3, 30e-3, -5.0)])
def test_share_error_sign(inductor, load, expected):
    assert track.share_error_pct(inductor, load) == pytest.approx(expected)


def test_share_error_needs_a_load():
    with pytest.raises(WaveformError):
        track.share_error_pct(10e-3, 0.0)


def test_constant_column_must_be_constant():
    with pytest.raises(WaveformError):
        track.constant({"cf_farad": np.array([47e-9, 48e-9])}, "cf_farad")
    with pytest.raises(WaveformError):
        track.constant({"cf_farad": np.array([0.0, 0.0])}, "cf_farad")
    assert track.constant({"cf_farad": np.array([47e-9, 47e-9])}, "cf_farad") == 47e-9


def test_efficiency_rejects_a_supply_that_delivers_nothing():
    time = sampled(1e-6)
    with pytest.raises(WaveformError):
        track.efficiency_pct(time, envelope(time), 50,
                             [(np.full_like(time, 3.3), np.full_like(time, 0.01))], 0, 0.8e-6)


# ----------------------------------------------------------------------
# Ripple and settling
# ----------------------------------------------------------------------
def test_ripple_known():
    time = sampled(2e-6)
    triangle = 1.65 + 0.005 * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * 2e6 * time))
    assert ripple.ripple_pp(time, triangle, 0.5e-6, 1.5e-6) == pytest.approx(0.010, rel=0.01)


def run_ripple(capsys, data, start, stop):
    status = ripple.main(["--data", str(data), "--start", str(start), "--stop", str(stop)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return status, figures, captured.err


def test_ripple_over_whole_periods(capsys):
    # 2.5 MHz, 12 mV triangle and CF 2 % high, after a start-up with a 50 mV
    # overshoot and CF 9 % low that the window must leave out
    status, figures, _ = run_ripple(capsys, CASES / "ripple_triangle.dat", 0.2e-6, 2.6e-6)
    assert status == 0
    assert figures["loop_periods"] == 5
    assert figures["swap_periods"] == 0
    assert figures["periods"] == 5
    assert figures["fsw_mhz"] == pytest.approx(2.5, rel=1e-3)
    assert figures["window_start_us"] == pytest.approx(0.5, abs=1e-4)
    assert figures["window_stop_us"] == pytest.approx(2.5, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vcf_error_pct"] == pytest.approx(2.0, rel=1e-3)


def test_ripple_three_periods_pass(capsys):
    status, figures, _ = run_ripple(capsys, CASES / "ripple_triangle.dat", 0.2e-6, 1.95e-6)
    assert status == 0
    assert figures["loop_periods"] == 3
    assert figures["periods"] == 3
    assert figures["ripple_mv"] == pytest.approx(12.0, rel=1e-3)


def test_ripple_two_periods_fail(capsys):
    status, figures, _ = run_ripple(capsys, CASES / "ripple_triangle.dat", 0.2e-6, 1.55e-6)
    assert status == 1
    assert figures == {"loop_periods": 2, "swap_periods": 0, "periods": 2}


def test_ripple_without_switching_fails(capsys):
    status, figures, _ = run_ripple(capsys, CASES / "ripple_held.dat", 0.2e-6, 4e-6)
    assert status == 1
    assert figures == {"loop_periods": 0, "swap_periods": 0, "periods": 0}


# ----------------------------------------------------------------------
# Quiescent current
# ----------------------------------------------------------------------
def idle_record(path, cf_slope=0.01, extra_until=0.0, held=False, ready=1.8, drop=None):
    """Idle cycle of 1 us from 0.5 us, 400 ns of it at VIN/2.

    VIN draws 3 mA, and 2 mA more at VIN/2, and VDD18 0.2 mA, so the
    supplies give 4.0 mA over a whole period (3.2 mA where the stage is
    held at 0). CF moves cf_slope V/us from VIN/2, which is 0.28 mA at
    VIN for 0.01 V/us, and VIN draws 0.5 mA more before extra_until (us).
    """
    ns = np.arange(0, 8001)
    time = ns * 1e-9
    lx = np.where((ns >= 500) & ((ns - 500) % 1000 < 400), 1.65, 0.0)
    if held:
        lx = np.zeros_like(time)
    ibat = -(3e-3 + 2e-3 * (lx > 0) + 0.5e-3 * (ns < extra_until * 1e3))
    vcf = 1.65 + cf_slope * ns * 1e-3
    columns = {"time": time, "v(xb.lx_b)": lx, "v(xb.cfp_b)": vcf, "v(xb.cf_bottom)": np.zeros_like(time),
               "v(vbat)": np.full_like(time, 3.3), "v(v18)": np.full_like(time, 1.8), "i(vbat)": ibat,
               "i(v18)": np.full_like(time, -0.2e-3), "v(ready_b)": np.full_like(time, ready),
               "cf_farad": np.full_like(time, 56e-9)}
    if drop:
        del columns[drop]
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12g", header=" ".join(columns), comments="")
    return path


def run_quiescent(capsys, data, start, stop):
    status = quiescent.main(["--data", str(data), "--start", str(start), "--stop", str(stop)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {key: float(value) for key, value in figures.items()}, captured.err


def test_quiescent_known(capsys, tmp_path):
    status, figures, _ = run_quiescent(capsys, idle_record(tmp_path / "q.dat"), 0.2e-6, 8e-6)
    assert status == 0
    assert figures["periods"] == 7
    assert figures["period_us"] == pytest.approx(1.0, rel=1e-6)
    assert figures["window_start_us"] == pytest.approx(0.5, abs=1e-6)
    assert figures["window_stop_us"] == pytest.approx(7.5, abs=1e-6)
    assert figures["isupply_ma"] == pytest.approx(4.0, rel=1e-4)
    # CF at 1.65 V + 0.01 V/us * t: C v dv/dt / VIN, v at the window's middle
    assert figures["icf_ma"] == pytest.approx(56e-9 * 1.69 * 1e4 / 3.3 * 1e3, rel=1e-3)
    assert figures["iq_ma"] == pytest.approx(4.0 - 0.2868, rel=1e-3)


def test_quiescent_gives_back_a_discharging_cf(capsys, tmp_path):
    status, figures, _ = run_quiescent(capsys, idle_record(tmp_path / "q.dat", cf_slope=-0.01), 0.2e-6, 8e-6)
    assert status == 0
    assert figures["icf_ma"] < 0
    assert figures["iq_ma"] == pytest.approx(4.0 + 56e-9 * 1.61 * 1e4 / 3.3 * 1e3, rel=1e-3)


def test_quiescent_half_period_fails(capsys, tmp_path):
    # 0.6 to 1.1 us holds the end of one VIN/2 dwell and part of the 0 that follows
    status, figures, error = run_quiescent(capsys, idle_record(tmp_path / "q.dat"), 0.6e-6, 1.1e-6)
    assert status == 1
    assert "iq_ma" not in figures
    assert "shorter than one period" in error


def test_quiescent_two_periods_fail(capsys, tmp_path):
    status, figures, _ = run_quiescent(capsys, idle_record(tmp_path / "q.dat"), 0.2e-6, 2.6e-6)
    assert status == 1
    assert figures == {"periods": 2}


def test_quiescent_waits_for_the_periods_to_agree(capsys, tmp_path):
    path = idle_record(tmp_path / "q.dat", extra_until=2.0)
    status, figures, error = run_quiescent(capsys, path, 0.2e-6, 8e-6)
    assert status == 1
    assert "not settled" in error
    status, figures, _ = run_quiescent(capsys, path, 2.2e-6, 8e-6)
    assert status == 0
    assert figures["periods"] == 5
    assert figures["isupply_ma"] == pytest.approx(4.0, rel=1e-4)


def test_quiescent_held_stage_is_averaged_over_the_window(capsys, tmp_path):
    status, figures, _ = run_quiescent(capsys, idle_record(tmp_path / "q.dat", cf_slope=0, held=True), 1e-6, 7e-6)
    assert status == 0
    assert figures["periods"] == 0
    assert figures["iq_ma"] == pytest.approx(3.2, rel=1e-6)


def test_quiescent_needs_the_modulator_awake(capsys, tmp_path):
    status, figures, error = run_quiescent(capsys, idle_record(tmp_path / "q.dat", ready=0.0), 0.2e-6, 8e-6)
    assert status == 1
    assert "READY" in error


@pytest.mark.parametrize("drop", ["i(v18)", "cf_farad", "v(xb.lx_b)"])
def test_quiescent_needs_every_signal(capsys, tmp_path, drop):
    status, figures, _ = run_quiescent(capsys, idle_record(tmp_path / "q.dat", drop=drop), 0.2e-6, 8e-6)
    assert status == 1
    assert "iq_ma" not in figures


def test_quiescent_rejects_a_garbled_record():
    assert quiescent.main(["--data", str(CASES / "garbled.dat"), "--start", "0", "--stop", "1e-9"]) == 1


def square(time, period, duty, low, high):
    return np.where((time % period) < duty * period, high, low)


@pytest.mark.parametrize("low, high", [(0.0, 1.65), (1.65, 3.3)])
def test_rising_edges_of_either_band(low, high):
    time = sampled(3e-6, 0.05e-9)
    lx = square(time, 0.5e-6, 0.3, low, high)
    edges = ripple.rising_edges(time, ripple.stage_level(lx, np.full_like(time, 3.3)))
    assert edges == pytest.approx(np.arange(1, 6) * 0.5e-6, abs=0.1e-9)


def test_rising_edges_ignore_ringing():
    time = sampled(3e-6, 0.05e-9)
    lx = square(time, 0.5e-6, 0.3, 1.65, 3.3)
    # 2 ns bursts at every edge that cross both thresholds
    phase = time % 0.5e-6
    ring = (phase > 0.15e-6 + 1e-9) & (phase < 0.15e-6 + 3e-9) | (phase > 5e-9) & (phase < 7e-9)
    lx = np.where(ring, 3.3 - lx + 1.65, lx)
    edges = ripple.rising_edges(time, ripple.stage_level(lx, np.full_like(time, 3.3)))
    assert len(edges) == 5


@pytest.mark.parametrize("low, high, swap", [(1.65, 3.3, 3.3), (0.0, 1.65, 0.0)])
def test_balance_swaps_are_not_periods(low, high, swap):
    time = sampled(3e-6, 0.05e-9)
    lx = square(time, 0.5e-6, 0.5, low, high)
    # a 40 ns visit to the pair's other level 100 ns into each VIN/2 dwell
    phase = time % 0.5e-6
    into = phase - 0.25e-6 if low == 1.65 else phase
    lx = np.where((into > 0.1e-6) & (into < 0.14e-6), swap, lx)
    edges = ripple.rising_edges(time, ripple.stage_level(lx, np.full_like(time, 3.3)))
    assert edges == pytest.approx(np.arange(1, 6) * 0.5e-6, abs=0.1e-9)


def test_period_across_both_bands():
    # 0, VIN/2, VIN, VIN/2 in each 1 us period: two moves up, one period
    time = sampled(5e-6, 0.05e-9)
    phase = time % 1e-6
    lx = np.select([phase < 0.4e-6, phase < 0.6e-6, phase < 0.8e-6], [0.0, 1.65, 3.3], 1.65)
    vin = np.full_like(time, 3.3)
    found = ripple.switching_window(time, lx, vin, 0.2e-6, 4.9e-6)
    assert (found.loop_periods, found.swap_periods) == (4, 0)
    assert found.first == pytest.approx(0.4e-6, abs=0.1e-9)
    assert found.last == pytest.approx(4.4e-6, abs=0.1e-9)


@pytest.mark.parametrize("held, swap", [(1.65, 3.3), (1.65, 0.0)])
def test_swaps_are_the_periods_of_a_held_level(held, swap):
    # a settling dwell at VIN, then VIN/2 held with a 40 ns swap visit every 250 ns
    time = sampled(3e-6, 0.05e-9)
    phase = (time - 1e-6) % 0.25e-6
    lx = np.where((phase > 0.1e-6) & (phase < 0.14e-6), swap, held)
    lx = np.where(time < 1e-6, 3.3, lx)
    vin = np.full_like(time, 3.3)
    found = ripple.switching_window(time, lx, vin, 1.05e-6, 2.95e-6)
    assert (found.loop_moves, found.loop_periods, found.swap_periods) == (0, 0, 7)
    assert found.first == pytest.approx(1.1e-6 if swap > held else 1.14e-6, abs=0.1e-9)
    assert found.last - found.first == pytest.approx(1.75e-6, abs=0.1e-9)

    # the settling move inside the window is the loop's, and closes no period
    found = ripple.switching_window(time, lx, vin, 0.2e-6, 2.95e-6)
    assert (found.loop_moves, found.periods, found.first) == (1, 0, None)


def test_held_level_without_swaps_has_no_period():
    time = sampled(3e-6, 0.05e-9)
    lx = np.where(time < 1e-6, 3.3, 1.65)
    found = ripple.switching_window(time, lx, np.full_like(time, 3.3), 1.05e-6, 2.9e-6)
    assert (found.loop_moves, found.periods) == (0, 0)


# ----------------------------------------------------------------------
# Slow loop among balance swaps
# ----------------------------------------------------------------------
def slow_loop(ns, excursions, swap=3.3):
    """LX holding VIN/2 with a 40 ns swap visit every 250 ns, and 250 ns at VIN from each excursion (ns)."""
    lx = np.where((ns % 250 >= 100) & (ns % 250 < 140), swap, 1.65)
    for move in excursions:
        lx = np.where((ns >= move) & (ns < move + 250), 3.3, lx)
    return lx


def slow_loop_record(path, excursions, vin=3.3):
    # VOUT 4 mV up during every visit to VIN and 10 mV up during the loop's
    # own, CF 2 % high from 1 to 6.5 us and 9 % low elsewhere, and 30 mV
    # spikes at 0.8 and 7.5 us that only a window too wide would take in
    ns = np.arange(0, 9001)
    time = ns * 1e-9
    lx = slow_loop(ns, excursions)
    vout = 1.65 + 0.004 * (lx > 2.5)
    for move in excursions:
        vout = np.where((ns >= move) & (ns < move + 250), 1.66, vout)
    vout = np.where((ns == 800) | (ns == 7500), 1.68, vout)
    vcf = np.where((ns >= 1000) & (ns <= 6500), 1.683, 1.5015)

    columns = [time, np.full_like(time, 1.65), vout, vcf, np.zeros_like(time), np.full_like(time, vin), lx]
    header = "time v(env) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(vbat) v(xb.lx_b)"
    np.savetxt(path, np.column_stack(columns), fmt="%.9g", header=header, comments="")
    return path


def test_one_loop_move_among_swaps_is_not_three_periods(capsys, tmp_path):
    path = slow_loop_record(tmp_path / "ripple.dat", [3200])
    status, figures, error = run_ripple(capsys, path, 0.1e-6, 3.95e-6)
    assert status == 1
    assert figures == {"loop_periods": 0, "swap_periods": 0, "periods": 0}
    assert "closes no whole period" in error


@pytest.mark.parametrize("swap, first_visit", [(3.3, 1600), (0.0, 1640)])
def test_visits_count_only_inside_their_dwell(swap, first_visit):
    # the loop leaves VIN/2 at 1.25 and 6.25 us, each time for 250 ns
    ns = np.arange(0, 9001)
    time = ns * 1e-9
    level = ripple.stage_level(slow_loop(ns, [1250, 6250], swap), np.full_like(time, 3.3))
    dwells = ripple.settled_dwells(time, level)
    assert [dwell[0] for dwell in dwells] == [1, 2, 1, 2, 1]
    held = dwells[2]
    assert (held[1], held[2]) == pytest.approx((1.5e-6, 6.25e-6), abs=0.1e-9)

    visits = ripple.swap_visits(time, level, held)
    assert len(visits) == 19
    assert visits[0][0] == pytest.approx(first_visit * 1e-9, abs=0.1e-9)
    assert visits[-1][0] == pytest.approx((first_visit + 4500) * 1e-9, abs=0.1e-9)


@pytest.mark.parametrize("swap", [3.3, 0.0])
def test_one_loop_period_among_swaps_spans_the_window(swap):
    ns = np.arange(0, 9001)
    time = ns * 1e-9
    lx = slow_loop(ns, [1250, 6250], swap)
    # two 30 ns dips back to VIN/2 in each of the loop's VIN dwells, which are not swaps
    lx = np.where((ns % 5000 >= 1330) & (ns % 5000 < 1360) | (ns % 5000 >= 1400) & (ns % 5000 < 1430), 1.65, lx)
    found = ripple.switching_window(time, lx, np.full_like(time, 3.3), 0.5e-6, 9e-6)
    assert (found.loop_moves, found.loop_periods, found.swap_periods) == (4, 1, 18)
    assert found.first == pytest.approx(1.25e-6, abs=0.1e-9)
    assert found.last == pytest.approx(6.25e-6, abs=0.1e-9)


def test_one_loop_period_among_swaps_passes(capsys, tmp_path):
    path = slow_loop_record(tmp_path / "ripple.dat", [1250, 6250])
    status, figures, _ = run_ripple(capsys, path, 0.5e-6, 9e-6)
    assert status == 0
    assert (figures["loop_periods"], figures["swap_periods"], figures["periods"]) == (1, 18, 19)
    assert figures["fsw_mhz"] == pytest.approx(3.8, rel=1e-3)
    assert figures["window_start_us"] == pytest.approx(1.25, abs=1e-3)
    assert figures["window_stop_us"] == pytest.approx(6.25, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vcf_error_pct"] == pytest.approx(2.0, rel=1e-3)


def test_held_record_counts_the_swaps(capsys, tmp_path):
    path = slow_loop_record(tmp_path / "ripple.dat", [])
    status, figures, _ = run_ripple(capsys, path, 1.2e-6, 6.4e-6)
    assert status == 0
    assert (figures["loop_periods"], figures["swap_periods"], figures["periods"]) == (0, 20, 20)
    assert figures["fsw_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["window_start_us"] == pytest.approx(1.35, abs=1e-3)
    assert figures["window_stop_us"] == pytest.approx(6.35, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(4.0, rel=1e-3)


def test_ripple_rejects_a_record_without_vin(capsys, tmp_path):
    path = slow_loop_record(tmp_path / "ripple.dat", [1250, 6250], vin=0.0)
    status, figures, error = run_ripple(capsys, path, 0.5e-6, 9e-6)
    assert status == 1
    assert figures == {}
    assert "VIN" in error


def test_falling_edges_are_not_periods():
    time = sampled(3e-6, 0.05e-9)
    # down-moves only: VIN, VIN/2, 0 once each
    lx = np.select([time < 1e-6, time < 2e-6], [3.3, 1.65], 0.0)
    edges = ripple.rising_edges(time, ripple.stage_level(lx, np.full_like(time, 3.3)))
    assert len(edges) == 0


def test_ripple_needs_the_switch_node(tmp_path):
    path = tmp_path / "ripple.dat"
    lines = (CASES / "ripple_triangle.dat").read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert ripple.main(["--data", str(path), "--start", "0.2e-6", "--stop", "2.6e-6"]) == 1


def test_ripple_rejects_a_garbled_record():
    assert ripple.main(["--data", str(CASES / "garbled.dat"), "--start", "0", "--stop", "1e-9"]) == 1


@pytest.mark.parametrize("first, second", [(0.8e-6, 1.4e-6), (1.4e-6, 0.8e-6)])
def test_settle_takes_the_later_condition(first, second):
    time = sampled(3e-6)
    start = 0.2e-6
    conditions = [time >= start + first, time >= start + second]
    settle, settled = wake.settle_time(time, start, conditions)
    assert settled
    assert settle == pytest.approx(1.4e-6, abs=0.2e-9)


def test_settle_reports_an_unsettled_record():
    time = sampled(3e-6)
    settle, settled = wake.settle_time(time, 0.2e-6, [time < 2.9e-6])
    assert not settled
    assert settle == pytest.approx(time[-1] - 0.2e-6)


def test_edge_time_is_the_rising_edge():
    time = sampled(1e-6)
    enable = np.where((time > 0.3e-6) & (time < 0.6e-6), 1.8, 0.0)
    assert wake.edge_time(time, enable, 0.9) == pytest.approx(0.3e-6, abs=0.2e-9)


def damped_step(time, start, level, first, peak_pct):
    """A step from first to level at start, ringing once by peak_pct of level."""
    rise = np.clip((time - start) / 50e-9, 0, 1)
    ring = np.where(time > start, np.exp(-(time - start) / 200e-9) * np.sin(np.pi * np.clip((time - start) / 400e-9, 0, 1)), 0)
    return first + (level - first) * rise + np.sign(level - first) * level * peak_pct / 100 * ring / ring.max()


@pytest.mark.parametrize("first, level, peak", [(0.0, 0.8, 12.0), (0.0, 2.4, 3.0), (2.4, 0.8, 7.0)])
def test_overshoot_known(first, level, peak):
    time = sampled(3e-6)
    output = damped_step(time, 0.2e-6, level, first, peak)
    target = np.full_like(time, level)
    assert wake.overshoot_pct(time, 0.2e-6, target, output) == pytest.approx(peak, rel=0.05)


def test_overshoot_ignores_the_side_it_came_from():
    time = sampled(3e-6)
    output = damped_step(time, 0.2e-6, 0.8, 0.0, -9.0)
    target = np.full_like(time, 0.8)
    assert wake.overshoot_pct(time, 0.2e-6, target, output) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_rejects_a_missing_target():
    time = sampled(1e-6)
    with pytest.raises(WaveformError):
        wake.overshoot_pct(time, 0.2e-6, np.zeros_like(time), np.ones_like(time))


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------
def test_reader_round_trip(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v(vout_b)\n0 1.0\n1e-9 1.1\n2e-9 1.2\n")
    waves = read_wrdata(path)
    assert list(waves) == ["time", "v(vout_b)"]
    assert waves["v(vout_b)"][2] == pytest.approx(1.2)


def test_reader_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat"])
def test_reader_garbled(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_missing_signal_is_named():
    with pytest.raises(WaveformError, match="v\\(env\\)"):
        signal({"time": np.zeros(2)}, "v(env)")


def test_window_must_be_covered():
    time = sampled(1e-6)
    with pytest.raises(WaveformError):
        ripple.ripple_pp(time, time, 0.5e-6, 2e-6)


@pytest.mark.parametrize("module, extra", [(track, ["--start", "1e-6", "--stop", "2e-6", "--balance-from", "0"]),
                                           (ripple, ["--start", "1e-6", "--stop", "2e-6"]),
                                           (quiescent, ["--start", "1e-6", "--stop", "2e-6"]),
                                           (wake, [])])
def test_commands_fail_on_a_missing_file(tmp_path, module, extra):
    assert module.main(["--data", str(tmp_path / "absent.dat")] + extra) == 1
