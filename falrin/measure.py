"""Clock and resonator measures."""

import numpy as np
from scipy.optimize import brentq

from falrin.waves import MeasureError


def crossings(time, value, level, rising=True):
    """Times where value crosses level, by linear interpolation."""
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _window(time, start, stop):
    """The step sizes between start and stop, with the partial steps at both ends."""
    inside = time[(time > start) & (time < stop)]
    points = np.concatenate(([start], inside, [stop]))
    return np.diff(points)


def trapezoidal_frequency(time, value, level, start=None, stop=None, min_cycles=5):
    """Frequency of a resonance simulated with the trapezoidal rule, from its accepted time points.

    The rule advances a resonance at w by 2 atan(w h / 2) per step h, so the true w solves
    sum 2 atan(w h_i / 2) = 2 pi N over N whole cycles.
    """
    edges = crossings(time, value, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise MeasureError(f"only {cycles} whole cycles in the window, need {min_cycles}")
    steps = _window(time, edges[0], edges[-1])
    raw = 2 * np.pi * cycles / (edges[-1] - edges[0])

    def excess(omega):
        return np.sum(2 * np.arctan(omega * steps / 2)) - 2 * np.pi * cycles

    omega = brentq(excess, raw * 0.999, raw * 1.2, xtol=raw * 1e-12)
    return omega / (2 * np.pi), raw / (2 * np.pi)


def pushing_ppm_per_v(supplies, frequencies):
    """Largest |df/f|/dV over neighbouring supply points, in ppm/V, and the signed slope of that pair."""
    supplies, frequencies = np.asarray(supplies, float), np.asarray(frequencies, float)
    if len(supplies) < 2 or len(supplies) != len(frequencies):
        raise MeasureError("pushing needs at least two supply points with a frequency each")
    order = np.argsort(supplies)
    supplies, frequencies = supplies[order], frequencies[order]
    if np.any(np.diff(supplies) <= 0):
        raise MeasureError("supply points repeat")
    centre = np.median(frequencies)
    slopes = np.diff(frequencies) / centre / np.diff(supplies) * 1e6
    worst = int(np.argmax(np.abs(slopes)))
    return float(abs(slopes[worst])), float(slopes[worst])


def phase_sidebands_dbc(edges, offset_hz, min_periods=4):
    """Phase-modulation sidebands at +offset and -offset of a clock's edge times, in dBc.

    The edges give a phase sequence after the mean period is removed, and exp(j phase) is fitted with a
    carrier and the two sidebands by least squares, so uneven edge spacing costs nothing.
    """
    edges = np.asarray(edges, float)
    span = edges[-1] - edges[0] if len(edges) > 1 else 0.0
    if span * offset_hz < min_periods:
        raise MeasureError(f"{span * 1e9:.1f} ns of edges hold {span * offset_hz:.2f} periods of the offset, need {min_periods}")
    count = np.arange(len(edges))
    period, start = np.polyfit(count, edges, 1)
    phase = 2 * np.pi * (edges - (start + period * count)) / period
    wm = 2 * np.pi * offset_hz * (edges - edges[0])
    basis = np.column_stack([np.ones_like(wm), np.exp(1j * wm), np.exp(-1j * wm)])
    coefficients, *_ = np.linalg.lstsq(basis, np.exp(1j * phase), rcond=None)
    carrier, upper, lower = np.abs(coefficients)
    return 20 * np.log10(upper / carrier), 20 * np.log10(lower / carrier)


def edge_movement(edges, offset_hz, carrier_hz):
    """Peak edge displacement in seconds of a clock phase-modulated at offset_hz.

    A small phase modulation of peak beta puts each sideband at beta / 2 of the carrier, and beta
    is 2 pi carrier_hz times the peak displacement. The larger sideband is taken.
    """
    beta = 2 * 10 ** (max(phase_sidebands_dbc(edges, offset_hz)) / 20)
    return beta / (2 * np.pi * carrier_hz)


def pulses(time, value, supply, start=None, stop=None):
    """Duty in percent and the narrowest high or low pulse in percent of the mean period.

    A swing that passes 20 % of the way to the other rail without crossing the middle is a runt and counts as
    a pulse of zero width.
    """
    if start is not None or stop is not None:
        keep = (time >= (start or time[0])) & (time <= (stop if stop is not None else time[-1]))
        time, value = time[keep], value[keep]
    middle = supply / 2
    up, down = crossings(time, value, middle, True), crossings(time, value, middle, False)
    if len(up) < 3 or len(down) < 3:
        raise MeasureError(f"only {len(up)} rising and {len(down)} falling edges")
    period = float(np.mean(np.diff(up)))
    events = sorted([(t, 1) for t in up] + [(t, 0) for t in down])
    widths, highs = [], []
    for (t0, kind0), (t1, kind1) in zip(events, events[1:]):
        if kind0 == kind1:
            raise MeasureError(f"two {'rising' if kind0 else 'falling'} edges in a row at {t0 * 1e9:.3f} ns")
        widths.append(t1 - t0)
        if kind0 == 1:
            highs.append(t1 - t0)
    runts = _runts(value, supply)
    narrowest = 0.0 if runts else min(widths) / period * 100
    duty = float(np.mean(highs[1:-1] if len(highs) > 2 else highs)) / period * 100
    return duty, narrowest, period


def _runts(value, supply):
    """Count swings that leave a rail by 20 % of the supply and return to it without crossing the middle."""
    low, high, middle = 0.2 * supply, 0.8 * supply, 0.5 * supply
    found, rail, left, passed = 0, None, False, False
    for sample in value:
        if sample < low or sample > high:
            side = "low" if sample < low else "high"
            found += side == rail and left and not passed
            rail, left, passed = side, False, False
        else:
            left = True
            passed = passed or (rail == "low" and sample > middle) or (rail == "high" and sample < middle)
    return int(found)
