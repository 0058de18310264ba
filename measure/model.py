# ======================================================================
# model.py    averaged model against the transistors on efficiency
# ======================================================================
"""Block runs, parameter fits, the averaged model and the whole circuit."""

import argparse
import json
import os
import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.track import efficiency_pct
from measure.waveform import WaveformError, read_wrdata, signal

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "etm_avg.osdi"

# Envelope and efficiency window shared by the model and the transistors:
# three envelope periods from 2.0 us, 0.4 us after the envelope starts.
ENVELOPE_START = 1.6e-6
WINDOW = (2.0e-6, 2.6e-6)
LOAD_OHM = 50.0

# Parameters that are design choices of the model, not fitted
FIXED = {
    "width": 0.25,       # proportional width of the law, in units of i_th
    "t_edge": 2e-9,      # LX edge in the law
    "t_select": 30e-9,   # level select taken at a 50 MHz clock edge
    "v_bal": 0.02,       # balance swap threshold, share of VIN/2
    "i_max": 100e-3,     # amplifier current limit
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    """A block run, a fit or a model run failed."""


# ----------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with an optional scale suffix, such as 47u or 2.2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    if suffix:
        raise ModelError(f"unknown scale suffix in {text!r}")
    return value


def board_values(path=ROOT / "benches" / "board.spice"):
    """The top-level .param values of the board model."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no board model")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = spice_number(match.group(2))
    needed = ("lnom", "ldcr", "lq", "cfnom", "cfesr", "cfesl", "lpin", "rpin")
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError(f"{path}: no .param for {', '.join(missing)}")
    return values


def prepare_deck(source, run_dir, substitutions, cells=True):
    """Copy a deck into run_dir with $ROOT includes inlined and names substituted.

    ngspice expands environment names in .include paths but not inside the
    d_cosim arguments, so every $ROOT file is inlined with its path filled in.
    A plain bench deck, which signoff would give its corner and cells, gets
    the includes of $SIGNOFF_HEADER and $SIGNOFF_NETLIST after its title,
    unless cells is false.
    """
    root = substitutions["ROOT"]

    def expand(path, depth):
        if depth > 8:
            raise ModelError(f"{path}: includes nest too deep")
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such deck")
        lines = []
        for line in Path(path).read_text().splitlines():
            match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
            if match:
                lines.append(f"* from {match.group(1)}")
                lines.extend(expand(Path(root) / match.group(1), depth + 1))
            else:
                lines.append(line)
        return lines

    lines = expand(source, 0)
    if cells and not any(re.match(r"\s*\.include\s+\$SIGNOFF_NETLIST", line, re.IGNORECASE) for line in lines):
        lines[1:1] = [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    text = "\n".join(lines) + "\n"
    text = string.Template(text).safe_substitute(substitutions)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / Path(source).name
    deck.write_text(text)
    return deck


KIT_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# The compatibility mode that the kit needs (ngbehavior=hsa) set a length
# scale of 1e-6 on instance and model parameters in the model's run, which
# the compiled model's parameters must not see.
MODEL_INIT = "set num_threads=1\nset numdgt=10\n"


def run_deck(source, run_dir, substitutions=None, outputs=(), init=KIT_INIT, cells=True):
    """Run one deck in its own folder and return its 'name = number' lines."""
    run_dir = Path(run_dir)
    values = {"ROOT": str(ROOT)}
    values.update(substitutions or {})
    deck = prepare_deck(source, run_dir, values, cells)
    (run_dir / ".spiceinit").write_text(init)
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)

    environment = dict(os.environ, ROOT=str(ROOT))
    log = run_dir / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"^\s*Error|aborted|Timestep too small|no simulations run", line)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise ModelError(f"{deck.name}: {detail.strip()} (log {log})")
    for name in outputs:
        if not (run_dir / name).is_file():
            raise ModelError(f"{deck.name}: wrote no {name} (log {log})")
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)
            if re.fullmatch(r"[-+0-9.eE]+", match.group(2))}


def read_lower(path):
    """A wrdata file with its column names in lower case, as ngspice prints them."""
    return {name.lower(): values for name, values in read_wrdata(path).items()}


def read_sweep(path, scale):
    """A wrdata file whose first column is a sweep (scale), not time."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split()[0] != scale:
        raise ModelError(f"{path}: first line is not a header starting with {scale!r}")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: rows do not match the header or are not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise ModelError(f"no column {name} ({', '.join(waves)})")
    return waves[name]


def write_board_params(run_dir, board):
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [f".param {name} = {value:.6g}" for name, value in sorted(board.items())]
    (run_dir / "board_params.spice").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Amplifier fits
# ----------------------------------------------------------------------
def class_ab_source(current, quiescent):
    """Current of the sourcing device for a class-AB output carrying current."""
    return 0.5 * (current + np.sqrt(current**2 + 4 * quiescent**2))


def fit_supply(current, supply):
    """Fit supply = base + gain * class_ab_source(current, quiescent).

    Returns (quiescent, base, gain), the quiescent current of the output
    devices, the rest of the supply current, and the share of the sourced
    current drawn from the supply (above 1 by the replica's share).
    """
    current, supply = np.asarray(current, float), np.asarray(supply, float)
    if current.size < 5 or current.size != supply.size:
        raise ModelError("too few points for the supply fit")
    if current.min() > -5e-3 or current.max() < 5e-3:
        raise ModelError("the sweep must source and sink at least 5 mA")
    best = None
    for quiescent in np.geomspace(1e-5, 2e-2, 400):
        basis = np.column_stack([np.ones_like(current), class_ab_source(current, quiescent)])
        solution, *_ = np.linalg.lstsq(basis, supply, rcond=None)
        residual = float(np.sum((basis @ solution - supply) ** 2))
        if best is None or residual < best[0]:
            best = (residual, quiescent, solution)
    residual, quiescent, (base, gain) = best
    scale = float(np.sqrt(residual / current.size))
    if scale > 0.05 * (supply.max() - supply.min()) or base < 0 or gain <= 0:
        raise ModelError(f"supply fit failed (rms {scale:.3g} A, base {base:.3g} A, gain {gain:.3g})")
    return float(quiescent), float(base), float(gain)


def output_transconductance(current, gate_p, gate_n):
    """Slope of the output current against the mean of the two gates at zero current."""
    current = np.asarray(current, float)
    gate = 0.5 * (np.asarray(gate_p, float) + np.asarray(gate_n, float))
    order = np.argsort(current)
    current, gate = current[order], gate[order]
    if not (current[0] < -2e-3 and current[-1] > 2e-3):
        raise ModelError("the sweep does not cross zero current")
    near = np.abs(current) <= 2e-3
    if np.count_nonzero(near) < 3:
        raise ModelError("too few points near zero current")
    slope = np.polyfit(gate[near], current[near], 1)[0]
    return float(abs(slope))


def closed_loop(freq, gm_out, a0, f_unity, f_out, r_pin, r_load, c_load):
    """VOUT over VENV of the model's amplifier into its load."""
    s = 2j * np.pi * np.asarray(freq, float)
    amplifier = a0 / (1 + s * a0 / (2 * np.pi * f_unity)) / (1 + s / (2 * np.pi * f_out))
    load = r_load / (1 + s * r_load * c_load)
    stage = gm_out * (r_pin + load) / (1 + gm_out * (r_pin + load))
    die = stage * amplifier / (1 + stage * amplifier)
    return die * load / (r_pin + load)


def fit_closed_loop(freq, response, gm_out, r_pin, r_load=LOAD_OHM, c_load=100e-12, top=10e6):
    """Fit a0, f_unity and f_out to the measured VOUT over VENV.

    The error is taken on the log of the complex ratio, so gain and phase
    weigh alike, up to top, the band that the envelope and its first
    harmonics occupy.
    """
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 10 or freq.size != response.size or not np.all(np.isfinite(response)):
        raise ModelError("closed-loop response is missing or not finite")
    if np.any(np.abs(response) == 0):
        raise ModelError("closed-loop response is zero")
    order = np.argsort(freq)
    freq, response = freq[order], response[order]
    low = abs(response[0])
    if freq[0] > 1e6 or not 0.5 < low < 1:
        raise ModelError(f"low-frequency gain {low:.4g} at {freq[0]:.3g} Hz is not below 1 or is missing")
    band = freq <= top
    if np.count_nonzero(band) < 8:
        raise ModelError("too few points of the closed-loop response in the band")
    freq, target = freq[band], np.log(response[band])

    def cost(a0, f_unity, f_out):
        model = closed_loop(freq, gm_out, a0, f_unity, f_out, r_pin, r_load, c_load)
        return float(np.mean(np.abs(np.log(model) - target) ** 2))

    best = min((cost(a, u, o), a, u, o) for a in np.geomspace(30, 1e5, 16)
               for u in np.geomspace(2e6, 1e9, 36) for o in np.geomspace(5e6, 1e10, 36))
    for _ in range(4):
        _, a0, f_unity, f_out = best
        best = min([best] + [(cost(a, u, o), a, u, o)
                             for a in a0 * np.geomspace(0.8, 1.25, 7)
                             for u in f_unity * np.geomspace(0.9, 1.11, 9)
                             for o in f_out * np.geomspace(0.9, 1.11, 9)])
    error, a0, f_unity, f_out = best
    if np.sqrt(error) > 0.1:
        raise ModelError(f"closed-loop fit failed (rms log error {np.sqrt(error):.3g})")
    return a0, float(f_unity), float(f_out), float(np.sqrt(error))


# ----------------------------------------------------------------------
# Comparator fits
# ----------------------------------------------------------------------
def edges(time, logic, threshold):
    """Times at which logic crosses threshold upward and downward."""
    above = np.asarray(logic) > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    rising, falling = [], []
    for index in change:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = logic[index], logic[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (rising if above[index + 1] else falling).append(float(crossing))
    return rising, falling


def first_in(times, start, stop, what):
    inside = [t for t in times if start <= t <= stop]
    if not inside:
        raise ModelError(f"no {what} between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return inside[0]


def crossing_time(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values crosses level in the given direction."""
    up, down = edges(time, values, level)
    return first_in(up if rising else down, start, stop, f"crossing of {level:.4g}")


def comparator_fit(time, current, h, l, vout, imean, isns, vdd_ctl, v_half):
    """Window, delays, sense error, level-select threshold, hysteresis and shift.

    The windows follow benches/model_ctrl.spice: a slow sweep of the output
    current from 1.0 to 3.0 us, fast steps at 3.2 and 3.45 us, VENV swept
    up across VIN/2 from 4.2 to 8.2 us and down to 12.2 us, a 3 mA step at
    12.4 us and a sweep up from 13.4 to 17.4 us with that current sourced.
    The sensed current is taken as i_la + g_sense * (VOUT - VIN/2), and the
    comparator's thresholds are given in it.
    """
    half = vdd_ctl / 2
    h_up, h_down = edges(time, h, half)
    l_up, l_down = edges(time, l, half)

    # sense: ISNS against the output current, then against VOUT
    per_amp = (np.interp(1.5e-6, time, isns) - np.interp(2.5e-6, time, isns)) / (
        np.interp(1.5e-6, time, current) - np.interp(2.5e-6, time, current))
    per_volt = (np.interp(8.2e-6, time, isns) - np.interp(4.2e-6, time, isns)
                - per_amp * (np.interp(8.2e-6, time, current) - np.interp(4.2e-6, time, current))) / (
        np.interp(8.2e-6, time, vout) - np.interp(4.2e-6, time, vout))
    if not per_amp > 0:
        raise ModelError(f"ISNS does not rise with the amplifier's current ({per_amp:.3g} V/A)")
    g_sense = per_volt / per_amp
    v_sweep = float(np.interp(1.0e-6, time, vout))

    # slow sweep first falls, then rises through the window; fast steps
    # give the delay from the current's crossing of the slow thresholds
    slow_down = first_in(h_down, 1.0e-6, 2.0e-6, "H fall on the slow sweep")
    slow_up = first_in(h_up, 1.5e-6, 3.0e-6, "H rise on the slow sweep")
    fast_down = first_in(h_down, 3.2e-6, 3.45e-6, "H fall on the fast step")
    fast_up = first_in(h_up, 3.45e-6, 3.7e-6, "H rise on the fast step")

    # The slow sweep moves 16 mA/us, so its crossing is late by the delay
    # times that slope; a few passes take it out.
    delay = 0.0
    for _ in range(3):
        threshold_up = float(np.interp(slow_up - delay, time, current))
        threshold_down = float(np.interp(slow_down - delay, time, current))
        delay_up = fast_up - crossing_time(time, current, threshold_up, 3.45e-6, 3.7e-6, True)
        delay_down = fast_down - crossing_time(time, current, threshold_down, 3.2e-6, 3.45e-6, False)
        delay = 0.5 * (delay_up + delay_down)
    if threshold_up <= threshold_down:
        raise ModelError(f"H window is inverted ({threshold_up:.3g} A up, {threshold_down:.3g} A down)")
    if not 0 < delay < 100e-9:
        raise ModelError(f"comparator delay {delay:.3g} s out of range")
    offset = g_sense * (v_sweep - v_half)

    # level select with no current, then with 3 mA sourced
    up_zero = float(np.interp(first_in(l_up, 4.2e-6, 8.2e-6, "L rise"), time, vout))
    down_zero = float(np.interp(first_in(l_down, 8.2e-6, 12.2e-6, "L fall"), time, vout))
    up_sourced = float(np.interp(first_in(l_up, 13.4e-6, 17.4e-6, "L rise with 3 mA"), time, vout))
    sourced = float(np.interp(13.35e-6, time, current))
    if sourced < 1e-3:
        raise ModelError(f"the amplifier sources {sourced:.3g} A, not the 3 mA step")
    shift = up_zero - up_sourced
    k_mean = shift / (sourced - g_sense * shift)
    rise = up_zero + k_mean * g_sense * (up_zero - v_half)
    fall = down_zero + k_mean * g_sense * (down_zero - v_half)
    if rise <= fall:
        raise ModelError("level select has no hysteresis")

    # mean-current filter: two equal poles reach half their step at 1.678 tau
    base = float(np.interp(12.39e-6, time, imean))
    final = float(np.interp(13.39e-6, time, isns))
    if abs(final - base) < 1e-2:
        raise ModelError("mean-current filter did not move on the 3 mA step")
    t_half = crossing_time(time, imean, 0.5 * (base + final), 12.4e-6, 13.4e-6, final > base) - 12.4e-6
    return {
        "g_sense": g_sense,
        "i_th": 0.5 * (threshold_up - threshold_down),
        "i_off": 0.5 * (threshold_up + threshold_down) + offset,
        "t_loop_comparator": delay,
        "v_sel": 0.5 * (rise + fall) - v_half,
        "v_hys": rise - fall,
        "k_mean": k_mean,
        "t_mean": t_half / 1.678,
    }


# ----------------------------------------------------------------------
# Stage fits
# ----------------------------------------------------------------------
def path_resistances(ron, rpin, cfesr):
    """Resistance of each level's conducting path, pins and CF's ESR included.

    The LX pin is left out, because the model adds it in series with the
    inductor.
    """
    needed = ("ron_q1_ohm", "ron_q2_hi_ohm", "ron_q2_mid_ohm", "ron_q3_mid_ohm", "ron_q3_lo_ohm", "ron_q4_ohm")
    missing = [name for name in needed if name not in ron]
    if missing:
        raise ModelError(f"on-resistance run printed no {', '.join(missing)}")
    if any(not 0 < ron[name] < 100 for name in needed):
        raise ModelError("on-resistance out of range")
    low = ron["ron_q3_lo_ohm"] + ron["ron_q4_ohm"] + rpin
    charge = ron["ron_q1_ohm"] + ron["ron_q3_mid_ohm"]
    discharge = ron["ron_q4_ohm"] + ron["ron_q2_mid_ohm"]
    mid = 0.5 * (charge + discharge) + 3 * rpin + cfesr
    high = ron["ron_q1_ohm"] + ron["ron_q2_hi_ohm"] + rpin
    return low, mid, high


def state_resistances(ron, cfesr):
    """Die resistance of the states 00, 10, 11 and 01 of model_drive.spice."""
    return (ron["ron_q3_lo_ohm"] + ron["ron_q4_ohm"],
            ron["ron_q1_ohm"] + ron["ron_q3_mid_ohm"] + cfesr,
            ron["ron_q1_ohm"] + ron["ron_q2_hi_ohm"],
            ron["ron_q4_ohm"] + ron["ron_q2_mid_ohm"] + cfesr)


def switching_energy(time, waves, cycles, ron, cfesr, c_fly, dwell=100e-9):
    """Energy per level step: gate drive, controller supply and stage loss.

    cycles is a list of (start, stop, current): whole cycles of four
    100 ns states, each ended by one level step. The stage loss is its
    input energy less the energy delivered at LX, the change of CF's
    stored energy and the conduction loss of each state.
    """
    resistances = state_resistances(ron, cfesr)
    results = []
    for start, stop, current in cycles:
        if not (time[0] <= start and time[-1] >= stop * (1 - 1e-9)):
            raise ModelError(f"drive record does not cover {start:.3g} to {stop:.3g} s")
        grid = np.linspace(start, stop, 40001)

        def energy(name):
            return float(np.trapezoid(np.interp(grid, time, signal(waves, name)), grid))

        steps = round((stop - start) / dwell)
        fly = signal(waves, "v_fly")
        stored = 0.5 * c_fly * (np.interp(stop, time, fly) ** 2 - np.interp(start, time, fly) ** 2)
        conduction = current**2 * dwell * sum(resistances) * steps / 4
        loss = energy("p_stage") - energy("p_lx") - stored - conduction
        results.append((current, energy("p_drive") / steps, energy("p_ctl") / steps, loss / steps))
    currents = np.array([row[0] for row in results])
    if len(set(currents)) < 2:
        raise ModelError("switching energy needs two inductor currents")
    losses = np.array([row[3] for row in results])
    v_dead, e_node = np.polyfit(currents, losses, 1)
    e_gate = float(np.mean([row[1] for row in results]))
    e_ctl = float(np.mean([row[2] for row in results]))
    if e_gate <= 0:
        raise ModelError(f"gate drive energy {e_gate:.3g} J is not positive")
    return e_gate, max(e_ctl, 0.0), float(max(e_node, 0.0)), float(max(v_dead, 0.0))


# ----------------------------------------------------------------------
# Block step
# ----------------------------------------------------------------------
def corner():
    """Supply, controller supply and passive scales of the corner."""
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]),
                "vdd_ctl": float(os.environ["SIGNOFF_VDD_CTL"]),
                "lscale": float(os.environ["SIGNOFF_LSCALE"]),
                "cfscale": float(os.environ["SIGNOFF_CFSCALE"]),
                "name": os.environ.get("SIGNOFF_CORNER", "")}
    except (KeyError, ValueError) as error:
        raise ModelError(f"corner variable missing or garbled: {error}") from None


def fit_blocks(run_dir, conditions, board):
    """Run the block decks and fit every parameter of the model."""
    vdd = conditions["vdd"]
    write_board_params(run_dir, board)
    params = dict(FIXED)

    # amplifier
    run_deck(ROOT / "benches" / "model_amp.spice", run_dir, outputs=("model_amp_dc.dat", "model_amp_ac.dat"))
    dc = read_sweep(run_dir / "model_amp_dc.dat", "i-sweep")
    current = column(dc, "i_la")
    supply = column(dc, "i_vin")
    plates = (column(dc, "i_plates") * vdd + column(dc, "i_bottom") * vdd / 2) / vdd
    quiescent, base, gain = fit_supply(current, supply + plates)
    params.update(iq_out=quiescent, iq_rest=base, k_source=gain,
                  iq_ctl=max(float(np.interp(0.0, *sorted_pair(current, column(dc, "i_ctl")))), 0.0))
    params["gm_out"] = output_transconductance(current, column(dc, "v(gp)"), column(dc, "v(gn)"))
    ac = read_sweep(run_dir / "model_amp_ac.dat", "frequency")
    response = column(ac, "h_real") + 1j * column(ac, "h_imag")
    a0, f_unity, f_out, fit_error = fit_closed_loop(column(ac, "frequency"), response, params["gm_out"], board["rpin"])
    params.update(a0=a0, f_unity=f_unity, f_out=f_out)

    # comparators
    run_deck(ROOT / "benches" / "model_ctrl.spice", run_dir, outputs=("model_ctrl.dat",))
    ctrl = read_lower(run_dir / "model_ctrl.dat")
    law = comparator_fit(signal(ctrl, "time"), signal(ctrl, "i(vmout)"), signal(ctrl, "v(h)"),
                         signal(ctrl, "v(l)"), signal(ctrl, "v(vout)"), signal(ctrl, "v(xhc.imean)"),
                         signal(ctrl, "v(isns)"), conditions["vdd_ctl"], vdd / 2)
    params.update(law)

    # stage and drivers
    ron = run_deck(ROOT / "benches" / "pstage_ron.spice", run_dir / "ron")
    params["r_low"], params["r_mid"], params["r_high"] = path_resistances(ron, board["rpin"], board["cfesr"])
    run_deck(ROOT / "benches" / "model_drive.spice", run_dir, outputs=("model_drive.dat",))
    drive = read_lower(run_dir / "model_drive.dat")
    c_fly = board["cfnom"] * conditions["cfscale"]
    e_gate, e_ctl, e_node, v_dead = switching_energy(
        signal(drive, "time"), drive, [(0.5e-6, 0.9e-6, 10e-3), (1.3e-6, 1.7e-6, 40e-3)],
        ron, board["cfesr"], c_fly)
    params.update(e_gate=e_gate, e_ctl=e_ctl, e_node=e_node, v_dead=v_dead)

    # loop delay: comparator, then shifter, driver and dead time to LX
    params["t_drive"] = driver_delay(signal(drive, "time"), signal(drive, "v(sa)"), signal(drive, "v(sb)"),
                                     signal(drive, "v(lx)"), conditions["vdd_ctl"], vdd)
    params["t_loop"] = params.pop("t_loop_comparator") + params["t_drive"]

    # passives of the corner
    inductance = board["lnom"] * conditions["lscale"]
    params.update(l_out=inductance, r_dcr=board["ldcr"], r_q=board["lq"] * 2 * np.pi * 5e6 * inductance,
                  r_pin=board["rpin"], c_fly=c_fly, r_load=LOAD_OHM, c_load=100e-12)
    params["fit_error_closed_loop"] = fit_error
    return params


def driver_delay(time, sa, sb, lx, vdd_ctl, vdd, start=0.5e-6, stop=0.9e-6):
    """Mean delay from a controller output edge to LX crossing the middle of its step.

    In each 100 ns state of model_drive.spice one of SA and SB changes and
    LX steps by VIN/2: up at the first two edges of a cycle, down at the
    next two.
    """
    delays = []
    for signal_values in (sa, sb):
        up, down = edges(time, signal_values, vdd_ctl / 2)
        for edge in [t for t in up + down if start < t < stop]:
            level = float(np.interp(edge - 5e-9, time, lx))
            target = float(np.interp(edge + 60e-9, time, lx))
            if abs(target - level) < vdd / 4:
                raise ModelError(f"LX did not step after the edge at {edge * 1e9:.1f} ns")
            crossing = crossing_time(time, lx, 0.5 * (level + target), edge, edge + 60e-9, target > level)
            delays.append(crossing - edge)
    if len(delays) != 4:
        raise ModelError(f"expected four switching edges in a cycle, found {len(delays)}")
    return float(np.mean(delays))


def sorted_pair(x, y):
    order = np.argsort(x)
    return np.asarray(x)[order], np.asarray(y)[order]


# ----------------------------------------------------------------------
# Model and transistor runs
# ----------------------------------------------------------------------
MODEL_PARAMETERS = (
    "gm_out", "a0", "f_unity", "f_out", "iq_out", "iq_rest", "k_source", "i_max",
    "g_sense", "i_th", "i_off", "t_loop", "t_edge", "width", "v_sel", "v_hys", "k_mean", "t_mean", "t_select",
    "r_low", "r_mid", "r_high", "e_gate", "e_ctl", "e_node", "v_dead", "c_fly", "v_bal", "iq_ctl",
    "l_out", "r_dcr", "r_q", "r_pin", "r_load", "c_load",
)


def sine_stimulus(mean=1.5, amplitude=0.9, freq=5e6, start=ENVELOPE_START):
    return f"venv_dc env_dc 0 {mean:.6g}\nvenv_ac env env_dc sin(0 {amplitude:.6g} {freq:.6g} {start:.6g})\n"


def run_model(params, conditions, run_dir, stimulus, stop):
    """Run the averaged model on a stimulus and return its waveforms."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: compiled model missing (make all)")
    missing = [name for name in MODEL_PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"no value for model parameter {', '.join(missing)}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    card = " ".join(f"{name}={params[name]:.6g}" for name in MODEL_PARAMETERS)
    (run_dir / "model_params.spice").write_text(
        f".param vdd = {conditions['vdd']:.6g}\n.param vdd_ctl = {conditions['vdd_ctl']:.6g}\n"
        f".model etm_fitted etm_avg {card}\n")
    (run_dir / "model_stimulus.spice").write_text(stimulus)
    run_deck(ROOT / "benches" / "model_avg.spice", run_dir, {"stop": f"{stop:.6g}"},
             outputs=("model_avg.dat",), init=MODEL_INIT, cells=False)
    waves = read_wrdata(run_dir / "model_avg.dat")
    if signal(waves, "time")[-1] < stop * (1 - 1e-6):
        raise ModelError(f"model run stopped at {signal(waves, 'time')[-1]:.3g} s")
    return waves


def model_efficiency(waves, params, start, stop):
    """Efficiency of a model run over [start, stop], corrected for stored energy."""
    time = signal(waves, "time")
    vout = signal(waves, "v(vout_b)")
    return efficiency_pct(time, vout, params["r_load"],
                          [(signal(waves, "v(vbat)"), signal(waves, "i(vbat)")),
                           (signal(waves, "v(v18)"), signal(waves, "i(v18)"))],
                          start, stop,
                          capacitors=[(params["c_fly"], signal(waves, "n1#cf")), (params["c_load"], vout)],
                          inductors=[(params["l_out"], signal(waves, "n1#il"))])


def transistor_efficiency(run_dir, start, stop):
    """Whole modulator on the envelope, efficiency over [start, stop]."""
    run_dir = Path(run_dir)
    printed = run_deck(ROOT / "benches" / "model_track.spice", run_dir, outputs=("model_track.dat",))
    if printed.get("end_us", 0) < stop * 1e6 * (1 - 1e-6):
        raise ModelError(f"whole-circuit run ended at {printed.get('end_us', 0)} us")
    waves = read_wrdata(run_dir / "model_track.dat")
    time = signal(waves, "time")
    vout = signal(waves, "v(vout_b)")
    constant = {name: float(signal(waves, name)[0]) for name in ("cf_farad", "l_henry", "cload_farad", "dcr_ohm")}
    cf_voltage = signal(waves, "v(xb.cfp_b)") - signal(waves, "v(xb.cf_bottom)")
    inductor = (signal(waves, "v(xb.lout_n)") - vout) / constant["dcr_ohm"]
    return efficiency_pct(time, vout, LOAD_OHM,
                          [(signal(waves, "v(vbat)"), signal(waves, "i(vbat)")),
                           (signal(waves, "v(v18)"), signal(waves, "i(v18)"))],
                          start, stop,
                          capacitors=[(constant["cf_farad"], cf_voltage), (constant["cload_farad"], vout)],
                          inductors=[(constant["l_henry"], inductor)])


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------
FIGURES = (
    ("gm_out_ms", "gm_out", 1e3), ("a0", "a0", 1), ("f_unity_mhz", "f_unity", 1e-6),
    ("f_out_mhz", "f_out", 1e-6), ("iq_out_ma", "iq_out", 1e3), ("iq_rest_ma", "iq_rest", 1e3),
    ("k_source", "k_source", 1), ("g_sense_ma_per_v", "g_sense", 1e3), ("i_th_ma", "i_th", 1e3), ("i_off_ma", "i_off", 1e3),
    ("t_drive_ns", "t_drive", 1e9), ("t_loop_ns", "t_loop", 1e9), ("v_sel_mv", "v_sel", 1e3),
    ("v_hys_mv", "v_hys", 1e3), ("k_mean_mv_per_ma", "k_mean", 1), ("t_mean_ns", "t_mean", 1e9),
    ("r_low_ohm", "r_low", 1), ("r_mid_ohm", "r_mid", 1), ("r_high_ohm", "r_high", 1),
    ("e_gate_pj", "e_gate", 1e12), ("e_ctl_pj", "e_ctl", 1e12), ("e_node_pj", "e_node", 1e12),
    ("v_dead_mv", "v_dead", 1e3 / 1e-9),
)


def print_parameters(params):
    for figure, name, scale in FIGURES:
        print(f"{figure} = {params[name] * scale:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="fit the parameters and stop, without the model or the whole circuit")
    args = parser.parse_args(argv)

    # The records outside CI need the fits alone; signoff runs the command
    # as configured, so the environment can ask for that too.
    blocks_only = args.blocks_only or os.environ.get("MODEL_BLOCKS_ONLY") == "1"
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_run"))
    try:
        conditions = corner()
        board = board_values()
        params = fit_blocks(run_dir / "blocks", conditions, board)
        print_parameters(params)
        record = {"corner": conditions, "parameters": params}
        (run_dir / "params.json").write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
        if blocks_only:
            return 0

        stop = WINDOW[1]
        waves = run_model(params, conditions, run_dir / "model", sine_stimulus(), stop)
        model = model_efficiency(waves, params, *WINDOW)
        transistors = transistor_efficiency(run_dir / "track", *WINDOW)
    except (ModelError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_efficiency_pct = {model:.3f}")
    print(f"transistor_efficiency_pct = {transistors:.3f}")
    print(f"efficiency_difference_pp = {model - transistors:.3f}")
    print(f"efficiency_error_pp = {abs(model - transistors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
