# ======================================================================
# test_model.py    known answers for the model bench's fits
# ======================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import model, model_records
from measure.model import ModelError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Numbers and files
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("47u", 47e-6), ("2.2meg", 2.2e6), ("50m", 0.05),
                                         ("0.4n", 0.4e-9), ("25", 25.0), ("-1.5e-3", -1.5e-3)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["4x7", "", "1.2.3", "5q"])
def test_garbled_number_fails(text):
    with pytest.raises(ModelError):
        model.spice_number(text)


def test_board_values():
    values = model.board_values(CASES / "model_board.spice")
    assert values["lnom"] == pytest.approx(47e-6)
    assert values["cfesr"] == pytest.approx(0.02)


def test_board_missing_value_fails():
    with pytest.raises(ModelError, match="lnom"):
        model.board_values(CASES / "model_board_short.spice")


def test_board_missing_file_fails():
    with pytest.raises(ModelError):
        model.board_values(CASES / "no_such_board.spice")


def test_garbled_sweep_fails():
    with pytest.raises(ModelError):
        model.read_sweep(CASES / "model_sweep_garbled.dat", "i-sweep")


# ----------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------
def test_supply_fit_known():
    current = np.linspace(-40e-3, 40e-3, 81)
    supply = 2.3e-3 + 1.02 * model.class_ab_source(current, 0.8e-3)
    quiescent, base, gain = model.fit_supply(current, supply)
    assert quiescent == pytest.approx(0.8e-3, rel=0.03)
    assert base == pytest.approx(2.3e-3, rel=0.03)
    assert gain == pytest.approx(1.02, rel=0.01)


def test_supply_fit_sourcing_sign():
    # a supply that grows when the amplifier sinks has its sign swapped
    current = np.linspace(-40e-3, 40e-3, 81)
    supply = 2.3e-3 + model.class_ab_source(-current, 0.8e-3)
    with pytest.raises(ModelError):
        model.fit_supply(current, supply)


def test_supply_fit_needs_both_directions():
    current = np.linspace(0, 40e-3, 41)
    with pytest.raises(ModelError):
        model.fit_supply(current, 2e-3 + current)


def test_output_transconductance_known():
    current = np.linspace(-10e-3, 10e-3, 21)
    gate_n = 0.8 + current / 50e-3
    gate_p = 2.3 + current / 50e-3
    assert model.output_transconductance(current, gate_p, gate_n) == pytest.approx(50e-3, rel=1e-6)


def test_closed_loop_fit_known():
    freq = np.geomspace(1e5, 1e9, 81)
    response = model.closed_loop(freq, 49e-3, 800, 40e6, 300e6, 0.05, 50, 100e-12)
    a0, f_unity, f_out, error = model.fit_closed_loop(freq, response, 49e-3, 0.05, top=2e8)
    # a0 above a few hundred hardly moves the closed loop, so only its
    # order is asked for
    assert a0 > 200
    assert f_unity == pytest.approx(40e6, rel=0.05)
    assert f_out == pytest.approx(300e6, rel=0.3)
    assert error < 0.01


def test_closed_loop_fit_rejects_gain_above_one():
    freq = np.geomspace(1e5, 1e9, 81)
    response = 2 * model.closed_loop(freq, 49e-3, 800, 40e6, 300e6, 0.05, 50, 100e-12)
    with pytest.raises(ModelError):
        model.fit_closed_loop(freq, response, 49e-3, 0.05)


# ----------------------------------------------------------------------
# Comparators
# ----------------------------------------------------------------------
def test_edges_known():
    time = np.linspace(0, 10, 1001)
    logic = np.where((time > 2) & (time < 6), 1.8, 0.0)
    rising, falling = model.edges(time, logic, 0.9)
    assert rising == [pytest.approx(2.005, abs=0.01)]
    assert falling == [pytest.approx(5.995, abs=0.01)]


def hysteretic(time, signal, high, low, delay, start_high):
    """An ideal hysteretic comparator with a delay, on a sampled signal."""
    state = start_high
    decided = np.empty_like(signal)
    for index, value in enumerate(signal):
        if value > high:
            state = True
        elif value < low:
            state = False
        decided[index] = 1.8 if state else 0.0
    return np.interp(time - delay, time, decided, left=decided[0])


def control_record(i_up=4.6e-3, i_down=-3.8e-3, delay=6e-9, g_sense=1e-3, k_mean=80.0, v_half=1.65,
                   v_sel=0.01, v_hys=0.1, tau=300e-9):
    """Waveforms of model_ctrl.spice from ideal blocks with known values."""
    time = np.arange(0, 17.4e-6, 0.2e-9)
    current = np.interp(time, [0, 1e-6, 1.5e-6, 2.5e-6, 3e-6, 3.2e-6, 3.2283e-6, 3.45e-6, 3.5066e-6,
                               3.7e-6, 3.8e-6, 12.4e-6, 12.401e-6, 17.4e-6],
                        [0, 0, -8e-3, 8e-3, 0, 0, -16e-3, -16e-3, 16e-3, 16e-3, 0, 0, 3e-3, 3e-3])
    vout = np.interp(time, [0, 4e-6, 4.2e-6, 8.2e-6, 12.2e-6, 12.4e-6, 13.4e-6, 17.4e-6],
                     [1.0, 1.0, v_half - 0.2, v_half + 0.2, v_half - 0.2, v_half - 0.45, v_half - 0.45,
                      v_half + 0.05])
    sensed = current + g_sense * (vout - v_half)
    h = hysteretic(time, current, i_up, i_down, delay, True)

    # mean filter, two equal poles, and the level select on VOUT
    step = time[1] - time[0]
    first = np.zeros_like(time)
    second = np.zeros_like(time)
    first[0] = second[0] = sensed[0]
    for index in range(1, time.size):
        first[index] = first[index - 1] + step / tau * (sensed[index] - first[index - 1])
        second[index] = second[index - 1] + step / tau * (first[index] - second[index - 1])
    threshold = v_half + v_sel - k_mean * second
    l = hysteretic(time, vout - threshold, v_hys / 2, -v_hys / 2, 0.0, False)
    per_amp = 60.0
    isns = v_half + per_amp * sensed
    imean = v_half + per_amp * second
    return time, current, h, l, vout, imean, isns


def test_comparator_fit_known():
    time, current, h, l, vout, imean, isns = control_record()
    law = model.comparator_fit(time, current, h, l, vout, imean, isns, 1.8, 1.65)
    assert law["g_sense"] == pytest.approx(1e-3, rel=0.02)
    assert law["i_th"] == pytest.approx(4.2e-3, rel=0.03)
    assert law["i_off"] == pytest.approx(0.4e-3 + 1e-3 * (1.0 - 1.65), abs=0.1e-3)
    assert law["t_loop_comparator"] == pytest.approx(6e-9, abs=1e-9)
    assert law["k_mean"] == pytest.approx(80.0, rel=0.15)
    assert law["t_mean"] == pytest.approx(300e-9, rel=0.1)
    assert law["v_hys"] == pytest.approx(0.1, rel=0.2)


def test_comparator_fit_known_at_high_supply():
    time, current, h, l, vout, imean, isns = control_record(v_half=1.8)
    law = model.comparator_fit(time, current, h, l, vout, imean, isns, 1.95, 1.8)
    assert law["i_th"] == pytest.approx(4.2e-3, rel=0.03)
    assert law["k_mean"] == pytest.approx(80.0, rel=0.15)
    assert law["v_sel"] == pytest.approx(0.01, abs=0.01)


def test_comparator_fit_inverted_window_fails():
    time, current, h, l, vout, imean, isns = control_record()
    with pytest.raises(ModelError):
        model.comparator_fit(time, current, 1.8 - h, l, vout, imean, isns, 1.8, 1.65)


def test_comparator_fit_missing_edges_fails():
    time, current, h, l, vout, imean, isns = control_record()
    with pytest.raises(ModelError):
        model.comparator_fit(time, current, np.zeros_like(h), l, vout, imean, isns, 1.8, 1.65)


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------
RON = {"ron_q1_ohm": 1.1, "ron_q2_hi_ohm": 1.2, "ron_q2_mid_ohm": 1.0, "ron_q3_mid_ohm": 0.9,
       "ron_q3_lo_ohm": 0.5, "ron_q4_ohm": 1.05}


def test_path_resistances_known():
    low, mid, high = model.path_resistances(RON, 0.05, 0.02)
    assert low == pytest.approx(0.5 + 1.05 + 0.05)
    assert mid == pytest.approx(0.5 * (1.1 + 0.9 + 1.05 + 1.0) + 0.15 + 0.02)
    assert high == pytest.approx(1.1 + 1.2 + 0.05)


def test_path_resistances_missing_fails():
    with pytest.raises(ModelError):
        model.path_resistances({"ron_q1_ohm": 1.0}, 0.05, 0.02)


def drive_record(e_gate=90e-12, e_node=30e-12, v_dead=2.5e-9, c_fly=56e-9):
    """Powers of model_drive.spice with known energies in each 100 ns state."""
    time = np.arange(0, 1.8e-6, 0.1e-9)
    current = np.where(time < 0.95e-6, 10e-3, 40e-3)
    resistances = model.state_resistances(RON, 0.02)
    state = ((time - 0.1e-6) // 100e-9).astype(int) % 4
    conduction = current**2 * np.array(resistances)[state]
    switching = (e_node + v_dead * current) / 100e-9
    p_lx = 1.65 * current
    waves = {
        "time": time,
        "p_stage": p_lx + conduction + switching,
        "p_lx": p_lx,
        "p_drive": np.full_like(time, e_gate / 100e-9),
        "p_ctl": np.full_like(time, 1e-12 / 100e-9),
        "v_fly": np.full_like(time, 1.65),
    }
    return time, waves


def test_switching_energy_known():
    time, waves = drive_record()
    e_gate, e_ctl, e_node, v_dead = model.switching_energy(
        time, waves, [(0.5e-6, 0.9e-6, 10e-3), (1.3e-6, 1.7e-6, 40e-3)], RON, 0.02, 56e-9)
    assert e_gate == pytest.approx(90e-12, rel=0.01)
    assert e_ctl == pytest.approx(1e-12, rel=0.01)
    assert e_node == pytest.approx(30e-12, rel=0.05)
    assert v_dead == pytest.approx(2.5e-9, rel=0.05)


def test_switching_energy_needs_two_currents():
    time, waves = drive_record()
    with pytest.raises(ModelError):
        model.switching_energy(time, waves, [(0.5e-6, 0.9e-6, 10e-3)], RON, 0.02, 56e-9)


def test_driver_delay_known():
    time = np.arange(0, 1.0e-6, 0.05e-9)
    vdd = 3.3
    sa = np.where(((time >= 0.6e-6) & (time < 0.8e-6)) | ((time >= 0.2e-6) & (time < 0.4e-6)), 1.8, 0.0)
    sb = np.where(((time >= 0.7e-6) & (time < 0.9e-6)) | ((time >= 0.3e-6) & (time < 0.5e-6)), 1.8, 0.0)
    level = (sa > 0.9).astype(float) + (sb > 0.9).astype(float)
    lx = np.interp(time - 5e-9, time, level * vdd / 2, left=0.0)
    assert model.driver_delay(time, sa, sb, lx, 1.8, vdd) == pytest.approx(5e-9, abs=0.2e-9)


def test_driver_delay_without_steps_fails():
    time = np.arange(0, 1.0e-6, 0.05e-9)
    sa = np.where((time >= 0.6e-6) & (time < 0.8e-6), 1.8, 0.0)
    with pytest.raises(ModelError):
        model.driver_delay(time, sa, np.zeros_like(time), np.zeros_like(time), 1.8, 3.3)


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------
def test_corner_garbled_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "three")
    monkeypatch.setenv("SIGNOFF_VDD_CTL", "1.8")
    monkeypatch.setenv("SIGNOFF_LSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CFSCALE", "1")
    with pytest.raises(ModelError):
        model.corner()


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------
def test_multitone_spans_the_envelope_range():
    time, values = model_records.multitone(3)
    after = time >= model.ENVELOPE_START
    assert values[after].min() == pytest.approx(0.6, abs=1e-9)
    assert values[after].max() == pytest.approx(2.4, abs=1e-9)
    assert values[0] == pytest.approx(values[1])


def test_multitone_is_seeded():
    _, first = model_records.multitone(5)
    _, again = model_records.multitone(5)
    _, other = model_records.multitone(6)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_pwl_stimulus_keeps_every_point():
    time = np.arange(0, 20) * 1e-9
    text = model_records.pwl_stimulus(time, np.linspace(0.6, 2.4, 20))
    numbers = [float(field) for field in text.replace("(", " ").replace(")", " ").split()[4:] if field != "+"]
    assert len(numbers) == 40
    assert numbers[-1] == pytest.approx(2.4)


def test_garbled_parameters_fail():
    with pytest.raises(ModelError):
        model_records.load_parameters(CASES / "model_params_garbled.json")


def test_missing_parameters_fail():
    with pytest.raises(ModelError):
        model_records.load_parameters(CASES / "no_such_params.json")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def test_prepare_deck_inlines_root_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("* inner\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "deck.spice").write_text("title\n.include $ROOT/inner.spice\ntran 1n $stop\n.end\n")
    deck = model.prepare_deck(tmp_path / "deck.spice", tmp_path / "run", {"ROOT": str(tmp_path), "stop": "2u"})
    text = deck.read_text()
    assert f'sim_args=["{tmp_path}/x.vvp"]' in text
    assert "tran 1n 2u" in text
    assert text.splitlines()[1:3] == [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]


def test_prepare_deck_missing_include_fails(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.include $ROOT/none.spice\n.end\n")
    with pytest.raises(ModelError):
        model.prepare_deck(tmp_path / "deck.spice", tmp_path / "run", {"ROOT": str(tmp_path)})
