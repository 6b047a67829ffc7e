"""Figures from the benches' waveforms, printed for sign-off."""

import os
import pathlib
import re
import sys

import numpy as np

from falrin.resonator import natural_mode
from falrin.measure import crossings, edge_movement, phase_sidebands_dbc, pulses, pushing_ppm_per_v, trapezoidal_frequency
from falrin.waves import MeasureError, read_wrdata

F_NOMINAL = 2.148e9
START_CYCLES = 20
OPENING_POINTS = 5
PUSH_WINDOW = 250e-9
SPUR_WINDOW = 200e-9, 400e-9
SETTLED_WINDOW = 800e-9, 1000e-9
PUSH_NAMES = ["v(res)", "v(xcore.src)", "v(clk_int)", "v(vddf)", "v(xcore.gate)"]


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(path)


def start_amplitude(time, res, stated):
    """Amplitude at res at t = 0, which must be within 20 % of the stated start.

    The amplitude of each of the 20 cycles after the kick's half period is fitted with an exponential
    and read back at t = 0, so the core's growth over the window does not count as a start error.
    """
    period = 1 / F_NOMINAL
    starts, cycles = [], []
    for k in range(1, START_CYCLES + 1):
        begin = 0.2e-9 + k * period
        part = res[(time >= begin) & (time < begin + period)]
        if len(part) < 4:
            raise MeasureError(f"cycle {k} of the start has only {len(part)} points")
        starts.append(begin + period / 2)
        cycles.append(np.ptp(part) / 2)
    if min(cycles) <= 0:
        raise MeasureError("the start has a cycle with no swing")
    _, offset = np.polyfit(starts, np.log(cycles), 1)
    amplitude = float(np.exp(offset))
    if abs(amplitude / stated - 1) > 0.2:
        raise MeasureError(f"start amplitude {amplitude * 1e3:.2f} mV is not within 20 % of {stated * 1e3:.2f} mV")
    return amplitude


def clock_figures(wave, start):
    """Corrected frequency and duty of clk_out after start, and the narrowest pulse of the whole run."""
    time, clock = wave["time"], wave["v(clk_out)"]
    supply = float(np.mean(wave["v(xana.vddf)"][time > start]))
    frequency, raw = trapezoidal_frequency(time, clock, supply / 2, start=start)
    duty, _, _ = pulses(time, clock, supply, start=start)
    _, narrowest, _ = pulses(time, clock, supply)
    return frequency, raw, duty, narrowest


def wake():
    names = ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_ready)"]
    wave = read_wrdata(folder() / "wake.txt", names)
    time = wave["time"]
    print(f"start_mv = {start_amplitude(time, wave['v(res)'], 10e-3) * 1e3:.3f}")
    ready = crossings(time, wave["v(clk_ready)"], wave["v(clk_ready)"].max() / 2)
    if len(ready) == 0:
        raise MeasureError("clk_ready never rose")
    frequency, raw, duty, narrowest = clock_figures(wave, ready[0])
    print(f"f_out_mhz = {frequency / 1e6:.4f}")
    print(f"f_out_raw_mhz = {raw / 1e6:.4f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"min_pulse_pct = {narrowest:.2f}")


def logged(name):
    """A figure that the deck itself printed into run.log."""
    path = folder() / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no deck log")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{path}: the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[-1]!r} is no number") from None


def amplitude_slope(time, res, start, stop):
    """Change of the amplitude at res between the first and last 50 ns of a window, in % per 100 ns."""
    first = res[(time >= start) & (time < start + 50e-9)]
    last = res[(time > stop - 50e-9) & (time <= stop)]
    if len(first) < 10 or len(last) < 10:
        raise MeasureError("the amplitude window is not in the waveform")
    early, late = np.ptp(first) / 2, np.ptp(last) / 2
    return (late / early - 1) * 100 / ((stop - start - 50e-9) / 100e-9), late


def push():
    supplies, frequencies, slopes = [], [], []
    for point in (1, 2, 3):
        wave = read_wrdata(folder() / f"push_{point}", PUSH_NAMES)
        time, res = wave["time"], wave["v(res)"]
        supply = logged(f"push_point_{point}")
        stated = logged(f"settled_mv_{point}") * 1e-3
        start_amplitude(time, res, stated)
        slope, amplitude = amplitude_slope(time, res, PUSH_WINDOW, time[-1])
        frequency, _ = trapezoidal_frequency(time, res, float(np.mean(res[time > PUSH_WINDOW])), start=PUSH_WINDOW)
        rail = float(np.mean(wave["v(vddf)"][time > PUSH_WINDOW]))
        duty, _, _ = pulses(time, wave["v(clk_int)"], rail, start=PUSH_WINDOW)
        print(f"f_mhz_{point} = {frequency / 1e6:.5f}")
        print(f"amplitude_mv_{point} = {amplitude * 1e3:.1f}")
        print(f"amp_slope_pct_{point} = {slope:.4f}")
        print(f"duty_steady_pct_{point} = {duty:.2f}")
        supplies.append(supply)
        frequencies.append(frequency)
        slopes.append(abs(slope))
    worst, signed = pushing_ppm_per_v(supplies, frequencies)
    print(f"pushing_ppm_per_v = {worst:.2f}")
    print(f"pushing_signed_ppm_per_v = {signed:.2f}")
    print(f"amp_slope_worst_pct = {max(slopes):.4f}")


def clock_edges(wave, start, stop):
    """Rising crossings of clk_out through half its own local supply, between start and stop."""
    time = wave["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"the waveform does not cover {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    rail = float(np.mean(wave["v(xana.vddf)"][window]))
    return crossings(time[window], wave["v(clk_out)"][window], rail / 2)


def spur_figures(name, stated, window):
    """Amplitude, its drift and the phase sidebands of clk_out's rising edges at 50 MHz over a window."""
    wave = read_wrdata(folder() / name, ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_ready)"])
    time = wave["time"]
    start_amplitude(time, wave["v(res)"], stated)
    start, stop = window
    slope, amplitude = amplitude_slope(time, wave["v(res)"], start, stop)
    print(f"amplitude_mv = {amplitude * 1e3:.1f}")
    print(f"amp_slope_pct = {slope:.3f}")
    upper, lower = phase_sidebands_dbc(clock_edges(wave, start, stop), 50e6)
    print(f"spur_upper_dbc = {upper:.2f}")
    print(f"spur_lower_dbc = {lower:.2f}")
    print(f"spur_dbc = {max(upper, lower):.2f}")


def spur():
    spur_figures("spur.txt", logged("settled_mv") * 1e-3, SPUR_WINDOW)


def spur_settled():
    spur_figures("spur_settled.txt", logged("kick_mv") * 1e-3, SETTLED_WINDOW)


def powerdown():
    wave = read_wrdata(folder() / "powerdown.txt", ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_ready)"])
    time = wave["time"]
    print(f"start_mv = {start_amplitude(time, wave['v(res)'], 0.4) * 1e3:.1f}")
    supply = float(np.mean(wave["v(xana.vddf)"][time < 150e-9]))
    _, narrowest, _ = pulses(time, wave["v(clk_out)"], supply)
    print(f"min_pulse_pct = {narrowest:.2f}")


def narrowest_pulse(time, clock, supply, period, start=None, stop=None):
    """Narrowest pulse between start and stop in % of the given period.

    pulses() divides by the mean spacing of rising edges, which a closed gate stretches, so its figure is scaled back
    to the running period here.
    """
    _, narrowest, spacing = pulses(time, clock, supply, start=start, stop=stop)
    return narrowest * spacing / period


def edge(time, value, level, rising, after, what):
    """First crossing of level after a time."""
    found = crossings(time, value, level, rising)
    found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"no {what} after {after * 1e9:.2f} ns")
    return float(found[0])


def wake_release():
    names = ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_ready)", "v(pdsrc)"]
    wave = read_wrdata(folder() / "wake_release.txt", names)
    time, clock, rail = wave["time"], wave["v(clk_out)"], wave["v(xana.vddf)"]
    supply = wave["v(pdsrc)"][0]
    print(f"start_mv = {start_amplitude(time, wave['v(res)'], 10e-3) * 1e3:.3f}")

    # pd release and the qualified clock
    release = edge(time, wave["v(pdsrc)"], supply / 2, False, 0, "pd release")
    ready = edge(time, wave["v(clk_ready)"], supply / 2, True, release, "clk_ready rise")
    settled = float(np.mean(rail[time > ready]))
    running = crossings(time, clock, settled / 2)
    if np.count_nonzero(running > ready) < 3:
        raise MeasureError(f"clk_out does not run in the {(time[-1] - ready) * 1e9:.1f} ns after clk_ready rose")
    _, _, period = pulses(time, clock, settled, start=ready)
    print(f"min_pulse_pct = {narrowest_pulse(time, clock, settled, period):.2f}")

    # vddf rise, 10 to 90 % of its step from the release
    low = float(np.interp(release, time, rail))
    if settled - low < 0.5 * settled:
        raise MeasureError(f"vddf sat at {low:.3f} V in power-down, too close to its running {settled:.3f} V for a rise time")
    start = edge(time, rail, low + 0.1 * (settled - low), True, release, "vddf 10 % crossing")
    stop = edge(time, rail, low + 0.9 * (settled - low), True, release, "vddf 90 % crossing")
    print(f"t_vddf_ns = {(stop - start) * 1e9:.2f}")


def pd_pulse():
    names = ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_ready)", "v(pdsrc)"]
    wave = read_wrdata(folder() / "pd_pulse.txt", names)
    time, clock = wave["time"], wave["v(clk_out)"]
    supply = float(np.max(wave["v(pdsrc)"]))
    print(f"start_mv = {start_amplitude(time, wave['v(res)'], 0.4) * 1e3:.1f}")

    # running period between the first qualification and the pulse
    ready = edge(time, wave["v(clk_ready)"], supply / 2, True, 0, "clk_ready rise")
    pulse = edge(time, wave["v(pdsrc)"], supply / 2, True, 0, "pd pulse")
    rail = float(np.mean(wave["v(xana.vddf)"][(time > ready) & (time < pulse)]))
    _, _, period = pulses(time, clock, rail, start=ready, stop=pulse)
    print(f"min_pulse_pct = {narrowest_pulse(time, clock, rail, period):.2f}")


def pd_opening():
    names = ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_en)", "v(pdsrc)"]
    wave = read_wrdata(folder() / "pd_opening.txt", names)
    time, clock, rail = wave["time"], wave["v(clk_out)"], wave["v(xana.vddf)"]
    supply = float(np.max(wave["v(pdsrc)"]))
    print(f"start_mv = {start_amplitude(time, wave['v(res)'], 0.4) * 1e3:.1f}")

    # split the run at the pd releases, one point each
    releases = crossings(time, wave["v(pdsrc)"], supply / 2, rising=False)
    bounds = [float(time[0]), *releases, float(time[-1])]
    if len(bounds) != OPENING_POINTS + 1:
        raise MeasureError(f"{len(bounds) - 1} points in the waveform, expected {OPENING_POINTS}")

    # running period, robust to the gaps where the gate is closed
    up = crossings(time, clock, float(np.mean(rail)) / 2)
    if len(up) < 3:
        raise MeasureError(f"only {len(up)} rising clk_out edges in the whole run")
    period = float(np.median(np.diff(up)))

    narrowest = []
    for number, (start, stop) in enumerate(zip(bounds, bounds[1:]), start=1):
        running = rail[(time >= start) & (time <= stop) & (wave["v(clk_en)"] > supply / 2)]
        if len(running) == 0:
            raise MeasureError(f"clk_en never rose at point {number}")
        pulse = narrowest_pulse(time, clock, float(np.mean(running)), period, start=start, stop=stop)
        print(f"min_pulse_pct_{number} = {pulse:.2f}")
        narrowest.append(pulse)
    print(f"min_pulse_pct = {min(narrowest):.2f}")


def envelope(time, value, start, stop):
    """Decay rate and amplitude at t = 0 from the positive peaks of a ringing signal."""
    keep = (time >= start) & (time <= stop)
    time, value = time[keep], value[keep]
    inner = np.nonzero((value[1:-1] > value[:-2]) & (value[1:-1] >= value[2:]) & (value[1:-1] > 0))[0] + 1
    if len(inner) < 50:
        raise MeasureError(f"only {len(inner)} peaks to fit an envelope")
    slope, offset = np.polyfit(time[inner], np.log(value[inner]), 1)
    return -slope, float(np.exp(offset))


def resonator_check():
    stated, load = 0.1, 1.2e-12
    decay_expected, frequency_expected = natural_mode(load)
    worst_ppm, worst_q, worst_kick = 0.0, 0.0, 0.0
    for point in (1, 2, 3):
        wave = read_wrdata(folder() / f"resonator_{point}", ["v(res)"])
        time, res = wave["time"], wave["v(res)"]
        # the kick leaves a DC step at res, which has no DC path in this bench
        level = float(np.mean(res[time > 20e-9]))
        frequency, raw = trapezoidal_frequency(time, res, level, start=20e-9)
        decay, amplitude = envelope(time, res - level, 20e-9, time[-1])
        error_ppm = (frequency / frequency_expected - 1) * 1e6
        quality = 1000 * decay_expected / decay
        kick = (amplitude / stated - 1) * 100
        print(f"f_mhz_{point} = {frequency / 1e6:.6f}")
        print(f"f_raw_error_ppm_{point} = {(raw / frequency_expected - 1) * 1e6:.1f}")
        print(f"f_error_ppm_{point} = {error_ppm:.3f}")
        print(f"q_resonator_{point} = {quality:.1f}")
        print(f"kick_error_pct_{point} = {kick:.2f}")
        worst_ppm, worst_q, worst_kick = max(worst_ppm, abs(error_ppm)), max(worst_q, abs(quality / 1000 - 1) * 100), max(worst_kick, abs(kick))
    print(f"f_expected_mhz = {frequency_expected / 1e6:.6f}")
    print(f"f_error_worst_ppm = {worst_ppm:.3f}")
    print(f"q_error_worst_pct = {worst_q:.3f}")
    print(f"kick_error_worst_pct = {worst_kick:.3f}")


def buf_shake():
    worst_pulse, worst_duty = 100.0, 0.0
    for amplitude in ("0.15", "0.22"):
        wave = read_wrdata(folder() / f"buf_shake_{amplitude}", ["v(clk_out)", "v(vddf)", "v(res)"])
        time, clock = wave["time"], wave["v(clk_out)"]
        window = time >= 50e-9
        rail = float(np.mean(wave["v(vddf)"][window]))
        seen = np.ptp(wave["v(res)"][window]) / 2
        if abs(seen / float(amplitude) - 1) > 0.2:
            raise MeasureError(f"res carries {seen * 1e3:.1f} mV, not within 20 % of {float(amplitude) * 1e3:.0f} mV")
        duty, narrowest, period = pulses(time, clock, rail, start=50e-9)
        cycles = int(np.ptp(time[window]) / period)
        if cycles < 200:
            raise MeasureError(f"only {cycles} cycles in the window, need 200")
        label = amplitude.replace(".", "p")
        print(f"res_mv_{label} = {seen * 1e3:.1f}")
        print(f"duty_pct_{label} = {duty:.2f}")
        print(f"min_pulse_pct_{label} = {narrowest:.2f}")
        worst_pulse = min(worst_pulse, narrowest)
        worst_duty = max(worst_duty, abs(duty - 50))
    print(f"min_pulse_pct = {worst_pulse:.2f}")
    print(f"duty_error_pct = {worst_duty:.2f}")


def chain_ripple():
    ripple, offset = 20e-3, 50e6
    wave = read_wrdata(folder() / "chain_ripple", ["v(clk_out)", "v(vddf)"])
    time = wave["time"]
    window = (time >= 100e-9) & (time <= 200e-9)
    rail = float(np.mean(wave["v(vddf)"][window]))
    edges = crossings(time[window], wave["v(clk_out)"][window], rail / 2)
    movement = edge_movement(edges, offset, F_NOMINAL)
    print(f"path_spur_dbc = {max(phase_sidebands_dbc(edges, offset)):.2f}")
    print(f"edge_movement_ps = {movement * 1e12:.3f}")
    print(f"path_ps_per_v = {movement / ripple * 1e12:.2f}")


def current():
    wave = read_wrdata(folder() / "current.txt", ["v(res)"])
    print(f"start_mv = {start_amplitude(wave['time'], wave['v(res)'], 0.4) * 1e3:.1f}")


def main(argv):
    benches = {
        "wake": wake,
        "push": push,
        "spur": spur,
        "spur_settled": spur_settled,
        "powerdown": powerdown,
        "wake_release": wake_release,
        "pd_pulse": pd_pulse,
        "pd_opening": pd_opening,
        "resonator_check": resonator_check,
        "current": current,
        "buf_shake": buf_shake,
        "chain_ripple": chain_ripple,
    }
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m falrin.post {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
