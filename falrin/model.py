"""Falrin wake-up and phase-noise model."""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

from falrin import resonator
from falrin.measure import pushing_ppm_per_v
from falrin.waves import MeasureError

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
HORIZON_S = 100e-6

# sequencer, rtl/falrin_seq.sv: two synchroniser stages, 16 counted cycles, clk_ready one later
SYNC_EDGES = 2
COUNT_EDGES = 16
READY_EDGES = 1
DIVIDE = 4


class ModelError(MeasureError):
    """Block figures from which the model cannot give a wake-up or a noise figure."""


@dataclasses.dataclass
class Resonator:
    """Butterworth-Van Dyke resonator and its two flip-chip bumps."""

    c0: float = resonator.C0
    cm: float = resonator.CM
    lm: float = resonator.LM
    rm: float = resonator.RM
    l_bump: float = resonator.L_BUMP
    r_bump: float = resonator.R_BUMP
    c_bump: float = resonator.C_BUMP

    def series_resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.lm * self.cm))

    def anti_resonance(self):
        return self.series_resonance() * math.sqrt(1 + self.cm / self.c0)


@dataclasses.dataclass
class Core:
    """The feedback divider and current at which the load was measured, and the ones to model.

    c1 counts the Cgs of M1. A change is applied to the measured load at res as a Colpitts core seen
    from its gate, a capacitance c1 c2 / (c1 + c2) beside a conductance -gm c1 c2 / (c1 + c2)^2, with
    gm in proportion to the current (constant gm/ID).
    """

    c1: float = 1.0e-12
    c2: float = 3.4e-12
    current: float = 1.8e-3
    c1_new: float | None = None
    c2_new: float | None = None
    current_new: float | None = None

    def changed(self):
        return any(value is not None for value in (self.c1_new, self.c2_new, self.current_new))

    def _new(self):
        return (self.c1_new or self.c1, self.c2_new or self.c2, self.current_new or self.current)

    def conductance_scale(self):
        """Factor on the core's conductance at res."""
        c1, c2, current = self._new()
        return (current / self.current) * (c1 * c2 / (c1 + c2) ** 2) / (self.c1 * self.c2 / (self.c1 + self.c2) ** 2)

    def capacitance_step(self):
        c1, c2, _ = self._new()
        return c1 * c2 / (c1 + c2) - self.c1 * self.c2 / (self.c1 + self.c2)

    def amplitude_scale(self):
        """The core compresses at an amplitude in proportion to its current."""
        _, _, current = self._new()
        return current / self.current


@dataclasses.dataclass
class Mode:
    """The loop's oscillation at one amplitude."""

    frequency: float
    n: float
    slope: float
    z_rest: complex
    to_res: complex


def motional_impedance(resonator, omega):
    return resonator.rm + 1j * omega * resonator.lm + 1 / (1j * omega * resonator.cm)


def rest_of_loop(resonator, omega, y_load):
    """Impedance that the motional branch sees across C0, and v(res) per volt across C0.

    res_gnd is joined to vss in the macro, so the second bump's capacitance is shorted.
    """
    z_res = 1 / (y_load + 1j * omega * resonator.c_bump)
    z_bumps = 2 * (resonator.r_bump + 1j * omega * resonator.l_bump)
    z_arm = z_bumps + z_res
    z_c0 = 1 / (1j * omega * resonator.c0)
    return z_arm * z_c0 / (z_arm + z_c0), z_res / z_arm


def oscillation(resonator, frequency, y_load):
    """Frequency, margin n and reactance slope where the loop's reactance crosses zero upward.

    n is the negative resistance that the motional branch sees, over Rm. Only a crossing between the
    resonator's series and parallel resonances counts.
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    z_rest, to_res = rest_of_loop(resonator, omega, y_load)
    reactance = (z_rest + motional_impedance(resonator, omega)).imag
    band = (frequency >= resonator.series_resonance()) & (frequency <= resonator.anti_resonance())
    upward = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0) & band[:-1] & band[1:])[0]
    if len(upward) == 0:
        raise ModelError("the loop's reactance does not cross zero between the series and parallel resonances")
    k = upward[0]
    share = -reactance[k] / (reactance[k + 1] - reactance[k])
    at = omega[k] + share * (omega[k + 1] - omega[k])
    rest = z_rest[k] + share * (z_rest[k + 1] - z_rest[k])
    ratio = to_res[k] + share * (to_res[k + 1] - to_res[k])
    slope = (reactance[k + 1] - reactance[k]) / (omega[k + 1] - omega[k])
    return Mode(at / (2 * np.pi), -rest.real / resonator.rm, slope, rest, ratio)


def growth_time_constant(mode, resonator):
    """Envelope time constant of the loop, slope / ((n - 1) Rm), for a reactance slope dX/dw.

    A series loop of total resistance R grows as exp(-R t / (dX/dw)), and dX/dw is 2 Lm for the
    motional branch alone, which gives the familiar 2 Lm / ((n - 1) Rm). It is infinite for n <= 1.
    """
    if mode.n <= 1:
        return math.inf
    return mode.slope / ((mode.n - 1) * resonator.rm)


def thermal_amplitude(resonator, mode, temp_c):
    """Thermal amplitude at res, from equipartition on Lm.

    The motional current has kT / Lm of mean square, and it flows through the rest of the loop, so
    the rms at res is sqrt(kT / Lm) |z_rest| |v(res) / v(C0)|, about sqrt(kT Cm) / (C0 + CL). The
    rms, not the envelope's sqrt(2) larger mean, is taken as the start amplitude, which errs slow.
    """
    kt = BOLTZMANN * (temp_c + CELSIUS)
    return math.sqrt(kt / resonator.lm) * abs(mode.z_rest) * abs(mode.to_res)


class Load:
    """The load at res from the AC run, and its change with amplitude from the drive run.

    reach scales the amplitudes of the drive run, for a load whose core runs at another current than
    the drive run's: the start-up boost's load is measured by AC with the boost on, while the drive
    run holds it off, and the core compresses at an amplitude in proportion to its current.
    """

    def __init__(self, frequency, y_small, drive_amplitude, drive_y, core=None, drive_frequency=None, reach=1.0):
        self.frequency = np.asarray(frequency, float)
        self.y_small = np.asarray(y_small, complex)
        self.core = core or Core()
        if not reach > 0:
            raise ModelError(f"the drive run's amplitude scale {reach} is not positive")
        self.reach = reach
        amplitude = np.asarray(drive_amplitude, float)
        if len(amplitude) < 3 or np.any(np.diff(amplitude) <= 0):
            raise ModelError("the drive run needs three or more rising amplitudes")
        drive_y = np.asarray(drive_y, complex)
        self.amplitude = amplitude
        # A core with no negative conductance cannot start, and its compression is not needed.
        self.scale = drive_y.real / drive_y.real[0] if drive_y.real[0] < 0 else np.ones(len(amplitude))
        drive_frequency = drive_frequency or float(np.median(self.frequency))
        self.capacitance = (drive_y.imag - drive_y.imag[0]) / (2 * np.pi * drive_frequency)
        if np.any(~np.isfinite(self.scale)):
            raise ModelError("the drive run's conductance is not finite")

    def scale_of_amplitude(self):
        """Factor from the drive run's amplitudes to this load's."""
        return self.core.amplitude_scale() * self.reach

    def smallest(self):
        return float(self.amplitude[0]) * self.scale_of_amplitude()

    def largest(self):
        return float(self.amplitude[-1]) * self.scale_of_amplitude()

    def at(self, amplitude):
        """Load admittance over the frequency grid at an amplitude at res."""
        seen = amplitude / self.scale_of_amplitude()
        if seen > self.amplitude[-1] * (1 + 1e-9):
            raise ModelError(f"{amplitude * 1e3:.0f} mV is past the drive run's {self.largest() * 1e3:.0f} mV")
        log_a = np.log(max(seen, self.amplitude[0]))
        scale = np.interp(log_a, np.log(self.amplitude), self.scale)
        capacitance = np.interp(log_a, np.log(self.amplitude), self.capacitance) + self.core.capacitance_step()
        omega = 2 * np.pi * self.frequency
        conductance = self.y_small.real * scale * self.core.conductance_scale()
        return conductance + 1j * (self.y_small.imag + omega * capacitance)


def fundamental(time, value, frequency, stop, span):
    """Complex amplitude at frequency over whole cycles that end at stop and last about span."""
    cycles = math.floor(span * frequency)
    if cycles < 2:
        raise ModelError(f"{span * 1e9:.2f} ns holds fewer than two cycles")
    start = stop - cycles / frequency
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ModelError(f"the waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns at 8 points a cycle")
    t, v = time[inside], value[inside]
    phasor = np.exp(-2j * np.pi * frequency * t)
    return 2 * np.trapezoid((v - np.trapezoid(v, t) / (t[-1] - t[0])) * phasor, t) / (t[-1] - t[0])


def drive_admittance(time, voltage, current, frequency, stops, span):
    """Amplitude at res and the admittance current / voltage at the fundamental, for each drive step."""
    amplitudes, admittances = [], []
    for stop in stops:
        v = fundamental(time, voltage, frequency, stop, span)
        amplitudes.append(abs(v))
        admittances.append(fundamental(time, current, frequency, stop, span) / v)
    return np.array(amplitudes), np.array(admittances)


def envelope(resonator, load, start, stop, points=120):
    """Times at which the envelope at res, growing from start, reaches a geometric series of amplitudes up to stop.

    Each step takes tau(A) dA / A. The times are infinite from the first amplitude at which n <= 1.
    """
    if not 0 < start < stop:
        raise ModelError(f"growth from {start:.3g} V to {stop:.3g} V is not a growth")
    amplitudes = np.geomspace(start, stop, points)
    taus = np.array([growth_time_constant(oscillation(resonator, load.frequency, load.at(a)), resonator) for a in amplitudes])
    steps = 0.5 * (taus[1:] + taus[:-1]) * np.diff(np.log(amplitudes))
    return np.concatenate([[0.0], np.cumsum(steps)]), amplitudes


def growth_time(resonator, load, start, stop, points=120):
    """Time for the envelope at res to grow from start to stop, infinite if the core settles below stop."""
    return float(envelope(resonator, load, start, stop, points)[0][-1])


def steady_amplitude(resonator, load, points=60):
    """Amplitude at res where n falls to 1."""
    amplitudes = np.geomspace(load.smallest(), load.largest(), points)
    margins = np.array([oscillation(resonator, load.frequency, load.at(a)).n for a in amplitudes])
    below = np.nonzero(margins <= 1)[0]
    if margins[0] <= 1:
        raise ModelError(f"n is {margins[0]:.2f} at small amplitude, so the core cannot start")
    if len(below) == 0:
        raise ModelError(f"n is still {margins[-1]:.2f} at {amplitudes[-1] * 1e3:.0f} mV, past the drive run")
    k = below[0]
    share = (margins[k - 1] - 1) / (margins[k - 1] - margins[k])
    return float(np.exp(np.log(amplitudes[k - 1]) + share * np.log(amplitudes[k] / amplitudes[k - 1])))


def sequencer_time(frequency):
    """amp_ok to clk_ready, at the worst phase of clk_div."""
    return (SYNC_EDGES + COUNT_EDGES + READY_EDGES) * DIVIDE / frequency


def flicker_corner(frequency, density):
    """Frequency where a noise density (V/rtHz) has twice the power of its white floor at the top.

    The lowest frequency is returned when the density never rises that far, which errs high.
    """
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if len(frequency) < 3 or np.any(power <= 0) or np.any(~np.isfinite(power)):
        raise ModelError("the low-frequency noise is missing or not positive")
    above = np.nonzero(power > 2 * power[-1])[0]
    if len(above) == 0:
        return float(frequency[0])
    k = above[-1]
    if k + 1 >= len(frequency):
        raise ModelError("the low-frequency noise has no white floor below its last frequency")
    share = np.log(power[k] / (2 * power[-1])) / np.log(power[k] / power[k + 1])
    return float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))


def leeson_dbc(offset, carrier, q, noise_factor, power, temp_c, corner=0.0):
    """Leeson's relation, L = (2 F k T / Ps) (1 + (f0 / (2 Q df))^2) (1 + fc / df), in dBc/Hz."""
    kt = BOLTZMANN * (temp_c + CELSIUS)
    value = 2 * noise_factor * kt / power * (1 + (carrier / (2 * q * offset)) ** 2) * (1 + corner / offset)
    return 10 * math.log10(value)


def loop_noise(resonator, omega, y_load, res_density, temp_c):
    """Noise voltage density (V^2/Hz) in series with the motional branch, Rm's own included.

    The open-circuit noise at res passes the bump capacitance, picks up the bumps' resistance and
    divides against C0, as the rest of the loop's Thevenin source.
    """
    kt = BOLTZMANN * (temp_c + CELSIUS)
    y_res = y_load + 1j * omega * resonator.c_bump
    at_res = res_density ** 2 * abs(y_load / y_res) ** 2
    z_arm = 1 / y_res + 2 * (resonator.r_bump + 1j * omega * resonator.l_bump)
    arm = at_res + 4 * kt * 2 * resonator.r_bump
    z_c0 = 1 / (1j * omega * resonator.c0)
    return arm * abs(z_c0 / (z_arm + z_c0)) ** 2 + 4 * kt * resonator.rm


def phase_noise(resonator, load, amplitude, noise_rf, noise_lf, temp_c, offset=1e6):
    """Leeson estimate at offset, at the steady amplitude, from the small-signal noise."""
    mode = oscillation(resonator, load.frequency, load.at(amplitude))
    omega = 2 * np.pi * mode.frequency
    y_load = complex(np.interp(mode.frequency, load.frequency, load.at(amplitude).real),
                     np.interp(mode.frequency, load.frequency, load.at(amplitude).imag))
    density = float(np.interp(mode.frequency, noise_rf[0], noise_rf[1]))
    total = loop_noise(resonator, omega, y_load, density, temp_c)
    kt = BOLTZMANN * (temp_c + CELSIUS)
    factor = total / (4 * kt * resonator.rm)
    current = amplitude / abs(mode.z_rest * mode.to_res)
    power = current ** 2 * resonator.rm / 2
    q = omega * mode.slope / 2 / resonator.rm
    corner = flicker_corner(*noise_lf)
    return {"pn_1mhz_dbc": leeson_dbc(offset, mode.frequency, q, factor, power, temp_c, corner),
            "noise_factor": factor, "carrier_uw": power * 1e6, "loaded_q": q, "flicker_corner_khz": corner / 1e3}


def pushing(resonator, loads):
    """Pushing in ppm/V and the slope of the capacitance at res in fF/V, at the steady amplitude of each supply.

    loads maps each supply to the load from its own AC and drive runs. The small-signal load alone
    reads several times the push bench, because the core's capacitance at its bias point moves with
    vdd: M1's source follows the gate bias, which hangs from vdd, and its current rises a few
    percent. The drive run's describing function averages that capacitance over the steady swing,
    where it moves three to four times less.
    """
    volts, frequencies, capacitances = [], [], []
    for supply, load in sorted(loads.items()):
        amplitude = steady_amplitude(resonator, load)
        y = load.at(amplitude)
        mode = oscillation(resonator, load.frequency, y)
        volts.append(supply)
        frequencies.append(mode.frequency)
        capacitances.append(np.interp(mode.frequency, load.frequency, y.imag) / (2 * np.pi * mode.frequency))
    worst, _ = pushing_ppm_per_v(volts, frequencies)
    slope = np.max(np.abs(np.diff(capacitances) / np.diff(volts)))
    return worst, float(slope)


def wake_up(figures, resonator, load, start=None, settled=False):
    """Time to clk_ready from pd release, or from a start amplitude with the biases settled.

    figures holds the block times in seconds (t_core, t_enable) and what the detector deck saw. That
    deck drives the detector with this model's own envelope from det_start_v, so det_rise_v, the
    envelope at which amp_ok rose, carries the detector's delay at the core's own growth rate, and
    det_lag_s is any further wait once the envelope had stopped growing. When amp_ok stayed low for
    det_silent_s, the wake-up is at least that much after the envelope passes det_start_v, or never
    if the envelope had settled (det_settled). A core that never wakes is given the model's horizon,
    far past the limit.
    """
    small = oscillation(resonator, load.frequency, load.at(load.smallest()))
    thermal = thermal_amplitude(resonator, small, figures["temp_c"])
    begin = thermal if start is None else start
    rise, silent, threshold = figures["det_rise_v"], figures["det_silent_s"], figures["threshold_v"]
    growth, delay, at_least = math.inf, 0.0, False
    if small.n <= 1:
        rise = silent = None
    if rise is not None:
        split = min(rise, threshold or rise)
        growth = growth_time(resonator, load, begin, split)
        delay = figures["det_lag_s"] + (growth_time(resonator, load, split, rise) if split < rise else 0.0)
    elif silent is None and small.n > 1:
        raise ModelError(f"n = {small.n:.3f} here, but the saved block figures hold no detector run")
    elif silent is not None and not figures["det_settled"]:
        first = figures["det_start_v"]
        growth = (growth_time(resonator, load, begin, first) if begin < first else 0.0) + silent
        at_least = True

    bias = 0.0 if settled else figures["t_core"]
    detector = bias + growth + delay
    if not settled:
        detector = max(detector, figures["t_enable"])
    total = min(detector + sequencer_time(small.frequency), HORIZON_S)
    return {"ready_s": total, "ready_in_horizon": int(total < HORIZON_S), "at_least": int(at_least), "growth_s": growth,
            "det_delay_s": delay, "tau_s": growth_time_constant(small, resonator), "n": small.n, "start_v": begin,
            "thermal_v": thermal, "frequency": small.frequency}


def load_from(fit, core=None):
    """The load at res while the core starts, with the start-up boost on, from one corner's block figures.

    The drive run holds the boost off, so its amplitudes are scaled by the boost's current ratio.
    """
    core = core or Core(current=fit["core_current_a"])
    return Load(fit["frequency"], np.array(fit["y_re"]) + 1j * np.array(fit["y_im"]), fit["drive_amplitude"],
                np.array(fit["drive_y_re"]) + 1j * np.array(fit["drive_y_im"]), core, fit["drive_frequency"],
                reach=fit["core_current_a"] / fit["core_running_a"])


def running_load(fit, core=None):
    """The load at res once amp_ok has removed the start-up boost, for the steady amplitude."""
    core = core or Core(current=fit["core_running_a"])
    return Load(fit["frequency"], np.array(fit["y_run_re"]) + 1j * np.array(fit["y_run_im"]), fit["drive_amplitude"],
                np.array(fit["drive_y_re"]) + 1j * np.array(fit["drive_y_im"]), core, fit["drive_frequency"])


def supply_loads(fit):
    """The running load at res at each supply of the pushing, from its AC and drive runs."""
    loads = {}
    for supply, table in fit["supply_drives"].items():
        y_re, y_im = fit["supplies"][supply]
        loads[float(supply)] = Load(fit["frequency"], np.array(y_re) + 1j * np.array(y_im), table["amplitude"],
                                    np.array(table["y_re"]) + 1j * np.array(table["y_im"]), Core(current=fit["core_running_a"]),
                                    table["frequency"])
    return loads


def evaluate(fit, resonator=None, core=None):
    """Every model figure from one corner's block figures.

    The wake-up grows on the load with the start-up boost on, and the steady amplitude, the phase
    noise and the pushing are taken on the running load, once amp_ok has removed the boost. A core
    changed from the command line scales both loads alike.
    """
    resonator = resonator or Resonator()
    load = load_from(fit, core)
    running = running_load(fit, core and dataclasses.replace(core, current=fit["core_running_a"],
                                                             current_new=core.current_new and core.current_new * fit["core_running_a"] / core.current))
    wake = wake_up(fit, resonator, load)
    figures = {"wake_us": wake["ready_s"] * 1e6, "ready_in_horizon": wake["ready_in_horizon"], "n": wake["n"],
               "tau_ns": wake["tau_s"] * 1e9, "thermal_uv": wake["thermal_v"] * 1e6, "growth_ns": wake["growth_s"] * 1e9,
               "ref_startup_ns": fit["t_unit"] * 1e9, "core_bias_ns": fit["t_core"] * 1e9,
               "enable_delay_ns": fit["t_enable"] * 1e9, "f_small_mhz": wake["frequency"] / 1e6}
    if fit["threshold_v"] is not None:
        figures["threshold_mv"] = fit["threshold_v"] * 1e3
    if fit["det_rise_v"] is not None:
        figures["det_rise_mv"] = fit["det_rise_v"] * 1e3
        figures["det_delay_ns"] = wake["det_delay_s"] * 1e9
    if wake["at_least"]:
        figures["wake_at_least"] = 1
    if not wake["ready_in_horizon"] or wake["at_least"]:
        return figures
    figures["n_running"] = oscillation(resonator, running.frequency, running.at(running.smallest())).n
    amplitude = steady_amplitude(resonator, running)
    figures["steady_mv"] = amplitude * 1e3
    noise = phase_noise(resonator, running, amplitude, (fit["noise_rf_f"], fit["noise_rf_v"]),
                        (fit["noise_lf_f"], fit["noise_lf_v"]), fit["temp_c"])
    figures |= noise
    if not load.core.changed():
        figures["push_ppm_per_v"], capacitance = pushing(resonator, supply_loads(fit))
        figures["res_c_ff_per_v"] = capacitance * 1e15
    return figures


def report(figures):
    """Print the figures as name = number lines."""
    if not figures["ready_in_horizon"]:
        print(f"note: n = {figures['n']:.3f} and amp_ok never rises, so wake_us is the model's {HORIZON_S * 1e6:.0f} us horizon")
    if figures.get("wake_at_least"):
        print("note: amp_ok was still low when the detector deck ended, so wake_us is a lower bound")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"note: {name} is not finite")
    if "pn_1mhz_dbc" in figures:
        print("note: pn_1mhz_dbc is an estimate, small-signal .noise of the core through Leeson's relation")
    if "push_ppm_per_v" in figures:
        print("note: push_ppm_per_v is the model's, from the describing function of the core at each supply; the push bench holds the row")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m falrin.model", description="Rerun the model on saved block figures")
    parser.add_argument("fits", nargs="+", type=pathlib.Path, help="model_fit.json of a model bench run")
    defaults = Resonator()
    for field in dataclasses.fields(Resonator):
        parser.add_argument(f"--{field.name.replace('_', '-')}", type=float, default=getattr(defaults, field.name))
    parser.add_argument("--c1", type=float, help="gate to source, Cgs of M1 included (F)")
    parser.add_argument("--c2", type=float, help="source to vss (F)")
    parser.add_argument("--icore", type=float, help="core current (A)")
    options = parser.parse_args(argv)
    resonator = Resonator(**{f.name: getattr(options, f.name) for f in dataclasses.fields(Resonator)})
    status = 0
    for path in options.fits:
        try:
            fit = json.loads(path.read_text())
            core = Core(current=fit["core_current_a"], c1_new=options.c1, c2_new=options.c2, current_new=options.icore)
            print(f"{path.parent.name}:")
            report(evaluate(fit, resonator, core))
        except (OSError, ValueError, KeyError, MeasureError) as error:
            print(f"Error: {path}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
