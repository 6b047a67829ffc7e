"""Model bench: block decks at the corner, then the wake-up and phase-noise model."""

import dataclasses
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from falrin import model
from falrin.decks import ROOT, expand, ngspice, print_cpu
from falrin.waves import MeasureError, read_wrdata

DRIVE_STEP = 6e-9
DRIVE_WINDOW = 3e-9
DRIVE_STEPS = 9
DETECTOR_GROWTH_START = 20e-9
DETECTOR_START_V = 0.01
DETECTOR_RUN = 2e-6
ENVELOPE_CAP_V = 0.4
ENVELOPE_POINTS = 80
SETTLE_SHARES = 0.9, 0.99
SETTLE_RAMP = 50e-9
SETTLE_HOLD = 150e-9
NOISE_TOLERANCE = 0.02
SUPPLIES = {1.08: "model_ac_1p08", 1.2: "model_ac_1p20", 1.32: "model_ac_1p32"}


def write_deck(body, folder, name, params=None, extra=()):
    """A deck of the kit header, the cells under test and a bench body, with .param and extra lines after the title."""
    title, rest = expand(ROOT / "benches" / body).split("\n", 1)
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}"]
    if "falrin_" in rest:
        lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    lines += list(extra)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + [rest, ""]))
    return path


def figure(log, name, deck):
    """The last value that a deck printed as name = number."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise MeasureError(f"{deck}: no {name} printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{deck}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{deck}: {name} is not finite")
    return value


def run(folder, body, name, params=None, extra=()):
    log = ngspice(write_deck(body, folder, name, params, extra), folder)
    print(f"{name}: done")
    return log


def resonator_from_environment():
    """The bench's resonator, with any --at override (SIGNOFF_RM and so on) in SI units."""
    values = {}
    for field in dataclasses.fields(model.Resonator):
        text = os.environ.get(f"SIGNOFF_{field.name.upper()}")
        if text is not None:
            values[field.name] = float(text)
    return model.Resonator(**values)


def check_resistor_noise(folder, temp_c):
    """Fail unless rppd, rhigh and rsil give sqrt(4 k T R) in .noise."""
    log = run(folder, "model_resnoise.sp", "resnoise")
    kt = model.BOLTZMANN * (temp_c + model.CELSIUS)
    for kind in ("rppd", "rhigh", "rsil"):
        resistance = figure(log, f"r_{kind}", "resnoise")
        density = figure(log, f"n_{kind}", "resnoise")
        expected = math.sqrt(4 * kt * resistance)
        if abs(density / expected - 1) > NOISE_TOLERANCE:
            raise MeasureError(f"{kind} gives {density:.4g} V/rtHz in .noise against {expected:.4g} from 4kTR")


def read_load(path):
    """Frequency and complex load admittance from a deck's z_re, z_im table."""
    table = read_wrdata(path, ["z_re", "z_im"])
    impedance = table["z_re"] + 1j * table["z_im"]
    if np.any(impedance == 0):
        raise MeasureError(f"{path}: zero impedance at res")
    return table["time"], 1 / impedance


def read_noise(path):
    table = read_wrdata(path, ["noise_v"])
    if np.any(table["noise_v"] <= 0):
        raise MeasureError(f"{path}: noise density not positive")
    return table["time"], table["noise_v"]


def drive(folder, name, supply, frequency):
    """Amplitude at res and the core's admittance at each step of the drive deck, at one supply."""
    run(folder, "model_drive.sp", name, {"supply": supply, "fdrive": frequency})
    wave = read_wrdata(folder / "model_drive", ["v(res)", "i(vsense)"])
    stops = [DRIVE_STEP * (k + 1) for k in range(DRIVE_STEPS)]
    return model.drive_admittance(wave["time"], wave["v(res)"], wave["i(vsense)"], frequency, stops, DRIVE_WINDOW)


def detector_envelope(resonator, load):
    """The model's envelope from 10 mV as PWL points, and whether it reaches the steady amplitude.

    The deck follows the envelope for at most DETECTOR_RUN. An envelope that gets to 0.9 of the steady
    amplitude within that time is then taken to 0.99 of it and held, so a detector that stays low
    there never rises. No points are given for a core that settles below 10 mV.
    """
    steady = model.steady_amplitude(resonator, load)
    top = min(SETTLE_SHARES[0] * steady, ENVELOPE_CAP_V)
    if top <= DETECTOR_START_V:
        return None, [steady], True
    times, amplitudes = model.envelope(resonator, load, DETECTOR_START_V, top, ENVELOPE_POINTS)
    if times[-1] > DETECTOR_RUN:
        keep = times < DETECTOR_RUN
        last = np.exp(np.interp(DETECTOR_RUN, times, np.log(amplitudes)))
        return np.append(times[keep], DETECTOR_RUN), np.append(amplitudes[keep], last), False
    if top < SETTLE_SHARES[0] * steady:
        return times, amplitudes, False
    times = np.append(times, [times[-1] + SETTLE_RAMP, times[-1] + SETTLE_RAMP + SETTLE_HOLD])
    final = SETTLE_SHARES[1] * steady
    return times, np.append(amplitudes, [final, final]), True


def detector_figures(folder, resonator, load, unit_current, frequency):
    """Threshold from a slow ramp, and where amp_ok rises on the model's own envelope."""
    times, amplitudes, settles = detector_envelope(resonator, load)
    if times is None:
        print(f"note: the core settles at {amplitudes[0] * 1e3:.1f} mV, so amp_ok cannot rise and the detector deck is not run")
        return {"threshold_v": None, "det_start_v": DETECTOR_START_V, "det_rise_v": None, "det_lag_s": 0.0,
                "det_silent_s": 0.0, "det_settled": True}
    points = " ".join(f"{DETECTOR_GROWTH_START + t:.6e} {a:.6e}" for t, a in zip(times, amplitudes))
    source = f"venvgrow envgrow 0 pwl(0 0 {DETECTOR_GROWTH_START - 1e-12:.6e} 0 {points})"
    params = {"tgrow": DETECTOR_GROWTH_START, "tstop": DETECTOR_GROWTH_START + times[-1], "iunit": unit_current,
              "fclock": frequency}
    log = run(folder, "model_det.sp", "det", params, [source])
    figures = {"threshold_v": figure(log, "threshold_mv", "det") * 1e-3, "det_start_v": DETECTOR_START_V,
               "det_rise_v": None, "det_lag_s": 0.0, "det_silent_s": None, "det_settled": False}
    if figure(log, "amp_ok_rose", "det"):
        at = figure(log, "t_grow_ns", "det") * 1e-9 - DETECTOR_GROWTH_START
        figures["det_rise_v"] = float(np.interp(at, times, amplitudes))
        figures["det_lag_s"] = max(0.0, at - (times[-2] if settles else times[-1]))
        print(f"det: amp_ok rises at {figures['det_rise_v'] * 1e3:.1f} mV of the model's envelope")
    else:
        figures["det_silent_s"], figures["det_settled"] = float(times[-1]), settles
        print(f"note: amp_ok stayed low on the model's envelope up to {amplitudes[-1] * 1e3:.1f} mV")
    return figures


def block_figures(folder, resonator, temp_c, every_supply=True):
    """Run the block decks and collect what the model needs at this corner.

    every_supply adds the drive runs at the other supplies, which only the pushing needs.
    """
    check_resistor_noise(folder, temp_c)

    bias = run(folder, "model_bias.sp", "bias")
    fit = {"temp_c": temp_c}
    for name in ("t_unit", "t_core", "t_enable"):
        fit[name] = figure(bias, f"{name}_ns", "bias") * 1e-9
    fit["enable_expired"] = figure(bias, "enable_expired", "bias")
    if not fit["enable_expired"]:
        print(f"note: the detector's enable delay outlasts the bias run, so {fit['t_enable'] * 1e6:.0f} us is its least value")
    fit["unit_current_a"] = figure(bias, "unit_current_ua", "bias") * 1e-6
    fit["core_current_a"] = figure(bias, "core_current_ma", "bias") * 1e-3

    core = run(folder, "model_core.sp", "core")
    fit["core_running_a"] = figure(core, "core_running_ma", "core") * 1e-3
    frequency, y_small = read_load(folder / "model_ac_corner")
    fit["frequency"], fit["y_re"], fit["y_im"] = frequency.tolist(), y_small.real.tolist(), y_small.imag.tolist()
    running_frequency, y_running = read_load(folder / "model_ac_running")
    if not np.array_equal(running_frequency, frequency):
        raise MeasureError("model_ac_running: its frequencies differ from model_ac_corner's")
    fit["y_run_re"], fit["y_run_im"] = y_running.real.tolist(), y_running.imag.tolist()
    fit["supplies"] = {}
    for supply, name in SUPPLIES.items():
        _, y = read_load(folder / name)
        fit["supplies"][str(supply)] = [y.real.tolist(), y.imag.tolist()]
    for band in ("rf", "lf"):
        f, v = read_noise(folder / f"model_noise_{band}")
        fit[f"noise_{band}_f"], fit[f"noise_{band}_v"] = f.tolist(), v.tolist()
    small = model.oscillation(resonator, frequency, y_small)
    running = model.oscillation(resonator, frequency, y_running)
    print(f"core: small-signal n = {small.n:.3f} with the start-up boost, {running.n:.3f} without, at {small.frequency / 1e6:.2f} MHz")

    supply = float(os.environ["SIGNOFF_VDD"])
    amplitude, admittance = drive(folder, "drive", supply, running.frequency)
    fit["drive_frequency"] = running.frequency
    fit["drive_amplitude"] = amplitude.tolist()
    fit["drive_y_re"], fit["drive_y_im"] = admittance.real.tolist(), admittance.imag.tolist()
    offset = admittance[0].real / np.interp(running.frequency, frequency, y_running.real) - 1
    print(f"drive: conductance at {amplitude[0] * 1e3:.1f} mV within {offset * 100:+.1f} % of the AC run")

    if small.n <= 1:
        print(f"note: n = {small.n:.3f}, so the core cannot start and the detector deck is not run")
        fit |= {"threshold_v": None, "det_start_v": DETECTOR_START_V, "det_rise_v": None, "det_lag_s": 0.0,
                "det_silent_s": None, "det_settled": False}
        return fit

    load = model.load_from(fit)
    fit |= detector_figures(folder, resonator, load, fit["unit_current_a"], small.frequency)
    if not every_supply:
        return fit

    # drive the core at every supply, for the pushing at the steady amplitude
    fit["supply_drives"] = {}
    for other, name in SUPPLIES.items():
        if abs(other - supply) < 1e-6:
            table = (running.frequency, amplitude, admittance)
        else:
            y = np.array(fit["supplies"][str(other)][0]) + 1j * np.array(fit["supplies"][str(other)][1])
            at = model.oscillation(resonator, frequency, y).frequency
            table = (at, *drive(folder, f"drive_{name.removeprefix('model_ac_')}", other, at))
        fit["supply_drives"][str(other)] = {"frequency": table[0], "amplitude": table[1].tolist(),
                                            "y_re": table[2].real.tolist(), "y_im": table[2].imag.tolist()}
    return fit


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        resonator = resonator_from_environment()
        fit = block_figures(folder, resonator, temp_c)
        (folder / "model_fit.json").write_text(json.dumps(fit))
        model.report(model.evaluate(fit, resonator))
    except (KeyError, ValueError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
