"""Measure code against signals with a known answer."""

import numpy as np
import pytest

from falrin.measure import crossings, edge_movement, phase_sidebands_dbc, pulses, pushing_ppm_per_v, trapezoidal_frequency
from falrin.waves import MeasureError, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"
F0 = 2.148e9


def modulated_edges(beta, offset=50e6, periods=20, sign=1.0):
    """Rising edges of a clock whose phase is beta sin(2 pi offset t)."""
    period = 1 / F0
    count = np.arange(int(periods / offset / period))
    ideal = count * period
    return ideal + sign * beta / (2 * np.pi * F0) * np.sin(2 * np.pi * offset * ideal)


def trapezoidal_sine(omega, steps):
    """Samples of a resonance integrated by the trapezoidal rule, which turns it by 2 atan(w h / 2) a step."""
    time = np.concatenate(([0.0], np.cumsum(steps)))
    angle = np.concatenate(([0.0], np.cumsum(2 * np.arctan(omega * steps / 2))))
    return time, np.sin(angle)


# sidebands

def test_known_sideband():
    beta = 2 * 10 ** (-45 / 20)
    upper, lower = phase_sidebands_dbc(modulated_edges(beta), 50e6)
    assert upper == pytest.approx(-45, abs=0.1)
    assert lower == pytest.approx(-45, abs=0.1)


def test_sideband_scales_with_ripple():
    small = max(phase_sidebands_dbc(modulated_edges(1e-3), 50e6))
    large = max(phase_sidebands_dbc(modulated_edges(2e-3), 50e6))
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_sign_swapped_ripple():
    plus = phase_sidebands_dbc(modulated_edges(3e-3, sign=1.0), 50e6)
    minus = phase_sidebands_dbc(modulated_edges(3e-3, sign=-1.0), 50e6)
    assert plus == pytest.approx(minus, abs=0.01)
    assert max(plus) == pytest.approx(20 * np.log10(1.5e-3), abs=0.1)


def test_offset_other_than_ripple_reads_low():
    upper, lower = phase_sidebands_dbc(modulated_edges(3e-3, offset=50e6), 37e6)
    assert max(upper, lower) < -70


def test_truncated_waveform_fails():
    edges = modulated_edges(3e-3, periods=20)
    with pytest.raises(MeasureError):
        phase_sidebands_dbc(edges[: len(edges) // 8], 50e6)


def test_edge_movement_known():
    peak = 0.5e-12
    edges = modulated_edges(2 * np.pi * F0 * peak)
    assert edge_movement(edges, 50e6, F0) == pytest.approx(peak, rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_edge_movement_either_sign(sign):
    edges = modulated_edges(2 * np.pi * F0 * 0.2e-12, sign=sign)
    assert edge_movement(edges, 50e6, F0) == pytest.approx(0.2e-12, rel=0.02)


def test_edge_movement_truncated_fails():
    edges = modulated_edges(1e-3)
    with pytest.raises(MeasureError):
        edge_movement(edges[: len(edges) // 8], 50e6, F0)


# frequency correction

def test_correction_on_synthetic_steps():
    omega = 2 * np.pi * F0
    generator = np.random.default_rng(seed=20261222)
    steps = generator.uniform(2e-12, 12e-12, 60000)
    time, value = trapezoidal_sine(omega, steps)
    corrected, raw = trapezoidal_frequency(time, value, 0.0)
    assert corrected == pytest.approx(F0, rel=2e-6)
    assert (raw - F0) / F0 < -500e-6


def test_correction_at_fixed_step_matches_formula():
    omega, step = 2 * np.pi * F0, 12e-12
    time, value = trapezoidal_sine(omega, np.full(40000, step))
    corrected, raw = trapezoidal_frequency(time, value, 0.0)
    assert corrected == pytest.approx(F0, rel=2e-6)
    expected = 2 * np.arctan(omega * step / 2) / step / (2 * np.pi)
    assert raw == pytest.approx(expected, rel=5e-6)


def test_too_few_cycles_fail():
    time, value = trapezoidal_sine(2 * np.pi * F0, np.full(100, 10e-12))
    with pytest.raises(MeasureError):
        trapezoidal_frequency(time, value, 0.0)


# pushing

def test_pushing_known_slope():
    worst, signed = pushing_ppm_per_v([1.08, 1.2, 1.32], [F0 * (1 - 12e-6), F0, F0 * (1 + 12e-6)])
    assert worst == pytest.approx(100, rel=1e-3)
    assert signed > 0


def test_pushing_sign_swapped():
    worst, signed = pushing_ppm_per_v([1.08, 1.2, 1.32], [F0 * (1 + 12e-6), F0, F0 * (1 - 12e-6)])
    assert worst == pytest.approx(100, rel=1e-3)
    assert signed < 0


@pytest.mark.parametrize("low_half,high_half", [(6e-6, 24e-6), (24e-6, 6e-6)])
def test_pushing_picks_worst_half_in_both_orders(low_half, high_half):
    frequencies = [F0 * (1 - low_half), F0, F0 * (1 + high_half)]
    worst, _ = pushing_ppm_per_v([1.08, 1.2, 1.32], frequencies)
    assert worst == pytest.approx(200, rel=1e-3)


def test_pushing_supply_order_does_not_matter():
    forward = pushing_ppm_per_v([1.08, 1.2, 1.32], [F0, F0 * (1 + 6e-6), F0 * (1 + 30e-6)])
    backward = pushing_ppm_per_v([1.32, 1.2, 1.08], [F0 * (1 + 30e-6), F0 * (1 + 6e-6), F0])
    assert forward == pytest.approx(backward)


def test_pushing_needs_two_points():
    with pytest.raises(MeasureError):
        pushing_ppm_per_v([1.2], [F0])


# duty and pulses

def square(duty, periods=30, supply=1.2, points_per_period=400):
    time = np.linspace(0, periods / F0, periods * points_per_period + 1)
    phase = (time * F0) % 1.0
    return time, np.where(phase < duty, supply, 0.0)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_known(duty):
    time, value = square(duty)
    measured, narrowest, period = pulses(time, value, 1.2)
    assert measured == pytest.approx(duty * 100, abs=0.3)
    assert narrowest == pytest.approx(min(duty, 1 - duty) * 100, abs=0.3)
    assert period == pytest.approx(1 / F0, rel=1e-3)


@pytest.mark.parametrize("which", ["high", "low"])
def test_narrow_pulse_found_either_way(which):
    time, value = square(0.5)
    period = 1 / F0
    middle = (time > 10.49 * period) & (time < 10.8 * period) if which == "low" else (time > 10.0 * period) & (time < 10.3 * period)
    value = value.copy()
    value[middle] = 1.2 if which == "low" else 0.0
    _, narrowest, _ = pulses(time, value, 1.2)
    assert narrowest == pytest.approx(20, abs=1.0)


def test_runt_counts_as_zero():
    time, value = square(0.5)
    period = 1 / F0
    runt = (time > 10.6 * period) & (time < 10.7 * period)
    value = value.copy()
    value[runt] = 0.4
    _, narrowest, _ = pulses(time, value, 1.2)
    assert narrowest == 0.0


def test_no_clock_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        pulses(time, np.zeros_like(time), 1.2)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, value, 0.5, True)) == [0.5, 2.5]
    assert list(crossings(time, value, 0.5, False)) == [1.5]


# waveform files

def test_waveform_file_reads():
    data = read_wrdata(CASES / "short_wave.txt", ["v(res)", "v(clk_out)"])
    assert len(data["time"]) == 4
    assert data["v(clk_out)"][-1] == pytest.approx(1.2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(res)"])


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled_wave.txt", ["v(res)", "v(clk_out)"])


def test_wrong_columns_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "short_wave.txt", ["v(res)"])
