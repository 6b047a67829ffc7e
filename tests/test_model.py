"""Model equations against known answers, and inputs that must fail."""

import math

import numpy as np
import pytest

from falrin import model
from falrin.model_bench import DETECTOR_RUN, detector_envelope, figure, read_load
from falrin.waves import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
FREQUENCY = np.linspace(1.9e9, 2.4e9, 2001)


def bare():
    """The nominal resonator without bumps, so the loop has a closed form."""
    return model.Resonator(l_bump=0.0, r_bump=0.0, c_bump=0.0)


def load_for(n, resonator, load_c=1.0e-12, compression=None, reach=1.0):
    """A load of load_c and the conductance that gives margin n, with an optional drive table."""
    omega = 2 * np.pi * 2.15e9
    total = resonator.c0 + load_c
    conductance = -n * resonator.rm * (omega * total) ** 2
    y = conductance + 1j * 2 * np.pi * FREQUENCY * load_c
    amplitude = np.array([0.01, 0.1, 0.3, 1.0])
    scale = np.ones(4) if compression is None else np.asarray(compression)
    drive = conductance * scale + 1j * omega * load_c
    return model.Load(FREQUENCY, y, amplitude, drive, reach=reach)


# loop and margin

def test_margin_and_frequency_of_a_closed_form_loop():
    resonator = bare()
    mode = model.oscillation(resonator, FREQUENCY, load_for(3.0, resonator).at(0.01))
    total = resonator.c0 + 1.0e-12
    assert mode.n == pytest.approx(3.0, rel=0.02)
    # the conductance pulls the frequency by about 130 ppm, a tenth of what a factor 2 in Cm / Ct moves it
    assert mode.frequency == pytest.approx(resonator.series_resonance() * math.sqrt(1 + resonator.cm / total), rel=3e-4)
    assert mode.slope == pytest.approx(2 * resonator.lm, rel=0.03)


def test_positive_conductance_gives_negative_margin():
    resonator = bare()
    y = 2e-3 + 1j * 2 * np.pi * FREQUENCY * 1e-12
    assert model.oscillation(resonator, FREQUENCY, y).n < 0


# growth

def test_growth_time_constant_from_n_and_rm():
    resonator = model.Resonator(rm=1.2)
    mode = model.Mode(2.15e9, 3.3, 2 * resonator.lm, 0j, 1)
    assert model.growth_time_constant(mode, resonator) == pytest.approx(2 * 68.79e-9 / (2.3 * 1.2), rel=1e-12)


@pytest.mark.parametrize("n", [1.0, 0.8, -2.0])
def test_no_growth_at_or_below_one(n):
    assert model.growth_time_constant(model.Mode(2.15e9, n, 1.4e-7, 0j, 1), model.Resonator()) == math.inf


def test_growth_time_is_tau_times_log_of_the_ratio():
    resonator = bare()
    load = load_for(3.0, resonator)
    tau = model.growth_time_constant(model.oscillation(resonator, FREQUENCY, load.at(0.01)), resonator)
    assert model.growth_time(resonator, load, 10e-6, 0.15) == pytest.approx(tau * math.log(0.15 / 10e-6), rel=0.01)


def test_compression_slows_the_growth_and_sets_the_amplitude():
    resonator = bare()
    free = model.growth_time(resonator, load_for(3.0, resonator), 0.01, 0.3)
    squeezed = load_for(3.0, resonator, compression=[1.0, 0.9, 0.6, 0.2])
    assert model.growth_time(resonator, squeezed, 0.01, 0.3) > 1.2 * free
    steady = model.steady_amplitude(resonator, squeezed)
    assert 0.3 < steady < 1.0
    assert model.oscillation(resonator, FREQUENCY, squeezed.at(steady)).n == pytest.approx(1.0, abs=0.03)


# thermal start

def test_reach_scales_the_steady_amplitude():
    resonator = bare()
    squeeze = [1.0, 0.6, 0.25, 0.1]
    steady = model.steady_amplitude(resonator, load_for(3.0, resonator, compression=squeeze))
    boosted = model.steady_amplitude(resonator, load_for(3.0, resonator, compression=squeeze, reach=1.35))
    assert boosted == pytest.approx(1.35 * steady, rel=1e-3)
    assert boosted != pytest.approx(steady / 1.35, rel=0.1)


@pytest.mark.parametrize("reach", [0.0, -1.0, float("nan")])
def test_a_reach_that_is_not_positive_fails(reach):
    with pytest.raises(MeasureError):
        load_for(3.0, bare(), reach=reach)


def test_thermal_amplitude_from_equipartition():
    resonator = model.Resonator()
    omega = 2 * np.pi * 2.15e9
    mode = model.Mode(2.15e9, 3.0, 2 * resonator.lm, 1 / (1j * omega * 2.48e-12), 1)
    expected = math.sqrt(1.380649e-23 * 300.15 / 68.79e-9) / (omega * 2.48e-12)
    assert model.thermal_amplitude(resonator, mode, 27.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(7.3e-6, rel=0.02)
    hot = model.thermal_amplitude(resonator, mode, 2 * 300.15 - 273.15)
    assert hot / expected == pytest.approx(math.sqrt(2), rel=1e-9)


# phase noise

def test_leeson_at_a_textbook_point():
    # F = 1, 1 mW, 1 GHz, Q = 50 and 1 MHz: -170.8 dBc/Hz of floor, 20.0 dB of resonator gain
    value = model.leeson_dbc(1e6, 1e9, 50, 1.0, 1e-3, 27.0)
    assert value == pytest.approx(-150.77, abs=0.02)
    assert model.leeson_dbc(1e6, 1e9, 50, 2.0, 1e-3, 27.0) - value == pytest.approx(3.01, abs=0.01)
    assert model.leeson_dbc(1e6, 1e9, 50, 1.0, 1e-3, 27.0, corner=1e6) - value == pytest.approx(3.01, abs=0.01)


def test_flicker_corner_of_a_known_density():
    frequency = np.geomspace(1e3, 1e8, 51)
    density = np.sqrt(1e-18 * (1 + 1e6 / frequency))
    assert model.flicker_corner(frequency, density) == pytest.approx(1e6, rel=0.05)


def test_flicker_corner_rejects_a_broken_density():
    with pytest.raises(MeasureError):
        model.flicker_corner([1e3, 1e4, 1e5], [1e-9, 0.0, 1e-9])


def test_loop_noise_of_a_quiet_core_is_the_resistors_own():
    resonator = model.Resonator()
    omega = 2 * np.pi * 2.15e9
    kt = 1.380649e-23 * 300.15
    total = model.loop_noise(resonator, omega, 1j * omega * 1e-12, 0.0, 27.0)
    arm = 1 / (1j * omega * (1e-12 + resonator.c_bump)) + 2 * (resonator.r_bump + 1j * omega * resonator.l_bump)
    c0 = 1 / (1j * omega * resonator.c0)
    bumps = 2 * resonator.r_bump * abs(c0 / (arm + c0)) ** 2
    assert total / (4 * kt * resonator.rm) == pytest.approx(1 + bumps / resonator.rm, rel=1e-9)
    assert total / (4 * kt * resonator.rm) > 1.02


# pushing

def supply_load(resonator, small_c, steady_c):
    """A margin-3 load whose capacitance moves from small_c at 10 mV to steady_c from 0.3 V up."""
    omega = 2 * np.pi * 2.15e9
    conductance = -3.0 * resonator.rm * (omega * (resonator.c0 + small_c)) ** 2
    y = conductance + 1j * 2 * np.pi * FREQUENCY * small_c
    amplitude = np.array([0.01, 0.1, 0.3, 1.0])
    offset = np.array([0.0, 0.5, 1.0, 1.0]) * (steady_c - small_c)
    drive = conductance * np.array([1.0, 0.9, 0.5, 0.2]) + 1j * omega * (small_c + offset)
    return model.Load(FREQUENCY, y, amplitude, drive)


@pytest.mark.parametrize("halves", [(5e-15, 2e-15), (2e-15, 5e-15)])
def test_pushing_follows_the_steady_capacitance(halves):
    resonator = bare()
    first, second = halves
    steady = {1.08: 1.0e-12 - 0.12 * first, 1.2: 1.0e-12, 1.32: 1.0e-12 + 0.12 * second}
    # the small-signal capacitance moves six times as much, and must not count
    loads = {v: supply_load(resonator, 1.0e-12 + 6 * (c - 1.0e-12), c) for v, c in steady.items()}
    total = resonator.c0 + 1.0e-12
    per_farad = 0.5 * resonator.cm / total ** 2 / (1 + resonator.cm / total)
    worst, slope = model.pushing(resonator, loads)
    assert slope == pytest.approx(5e-15, rel=0.02)
    assert worst == pytest.approx(per_farad * 5e-15 * 1e6, rel=0.05)


# drive

def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.2 + 0.05 * np.cos(2 * np.pi * 2e9 * time + 0.7)
    phasor = model.fundamental(time, value, 2e9, 10e-9, 4e-9)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_fails_outside_the_wave():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        model.fundamental(time, np.sin(2 * np.pi * 2e9 * time), 2e9, 5e-9, 3e-9)


# sequencer and wake-up

def test_sequencer_counts_nineteen_divided_cycles():
    assert model.sequencer_time(2e9) == pytest.approx(19 * 4 / 2e9)


def detector(rise, threshold=0.15, silent=None, settled=False):
    """Block figures of a corner whose detector deck saw amp_ok rise at rise, or stay low for silent."""
    return {"temp_c": 27.0, "t_core": 0.45e-6, "t_enable": 0.5e-6, "threshold_v": threshold, "det_start_v": 0.01,
            "det_rise_v": rise, "det_lag_s": 0.0, "det_silent_s": silent, "det_settled": settled}


def test_a_core_that_cannot_start_fails_the_row():
    resonator = bare()
    for n in (0.9, 1.0, -1.0):
        wake = model.wake_up(detector(None, None), resonator, load_for(n, resonator))
        assert not wake["ready_in_horizon"]
        assert wake["ready_s"] * 1e6 > 5
    with pytest.raises(MeasureError):
        model.steady_amplitude(resonator, load_for(0.9, resonator))


def test_a_missing_detector_run_fails_where_the_core_could_start():
    resonator = bare()
    assert not model.wake_up(detector(None, None), resonator, load_for(0.9, resonator))["ready_in_horizon"]
    with pytest.raises(MeasureError):
        model.wake_up(detector(None, None), resonator, load_for(3.0, resonator))


def test_a_healthy_core_wakes_in_about_a_microsecond():
    resonator = bare()
    wake = model.wake_up(detector(0.15), resonator, load_for(3.3, resonator))
    assert wake["ready_in_horizon"] and not wake["at_least"]
    assert 0.9e-6 < wake["ready_s"] < 1.3e-6


def test_a_late_rise_is_the_detector_delay():
    resonator = bare()
    load = load_for(3.0, resonator)
    tau = model.growth_time_constant(model.oscillation(resonator, FREQUENCY, load.at(0.01)), resonator)
    late = model.wake_up(detector(0.2), resonator, load, start=0.01, settled=True)
    assert late["growth_s"] == pytest.approx(tau * math.log(15), rel=0.01)
    assert late["det_delay_s"] == pytest.approx(tau * math.log(0.2 / 0.15), rel=0.01)
    assert late["ready_s"] == pytest.approx(tau * math.log(20) + model.sequencer_time(late["frequency"]), rel=0.01)
    # a detector that rises below its ramp threshold has no delay to add
    early = model.wake_up(detector(0.1), resonator, load, start=0.01, settled=True)
    assert early["det_delay_s"] == 0
    assert early["growth_s"] == pytest.approx(tau * math.log(10), rel=0.01)


def test_a_silent_detector_gives_a_lower_bound_or_never():
    resonator = bare()
    load = load_for(3.0, resonator)
    bound = model.wake_up(detector(None, silent=2e-6), resonator, load)
    first = model.growth_time(resonator, load, bound["thermal_v"], 0.01)
    assert bound["at_least"] and bound["ready_in_horizon"]
    assert bound["ready_s"] == pytest.approx(0.45e-6 + first + 2e-6 + model.sequencer_time(bound["frequency"]), rel=1e-6)
    never = model.wake_up(detector(None, silent=2e-6, settled=True), resonator, load)
    assert not never["ready_in_horizon"]


def test_detector_envelope_runs_to_the_steady_amplitude():
    resonator = bare()
    load = load_for(3.0, resonator, compression=[1.0, 0.6, 0.25, 0.1])
    steady = model.steady_amplitude(resonator, load)
    times, amplitudes, settles = detector_envelope(resonator, load)
    assert settles and steady < 0.4 / 0.9
    assert amplitudes[0] == pytest.approx(0.01)
    assert amplitudes[-3] == pytest.approx(0.9 * steady, rel=1e-6)
    assert amplitudes[-1] == amplitudes[-2] == pytest.approx(0.99 * steady, rel=1e-6)
    assert times[-3] == pytest.approx(model.growth_time(resonator, load, 0.01, 0.9 * steady), rel=0.01)


def test_detector_envelope_stops_a_slow_growth():
    resonator = bare()
    load = load_for(1.05, resonator, compression=[1.0, 0.99, 0.9, 0.5])
    times, amplitudes, settles = detector_envelope(resonator, load)
    assert not settles
    assert times[-1] == pytest.approx(DETECTOR_RUN)
    tau = model.growth_time_constant(model.oscillation(resonator, FREQUENCY, load.at(0.01)), resonator)
    assert amplitudes[-1] == pytest.approx(0.01 * math.exp(DETECTOR_RUN / tau), rel=0.05)


# bench inputs

def test_missing_figure_fails():
    log = (CASES / "model_bias_truncated.log").read_text()
    assert figure(log, "t_unit_ns", "bias") == pytest.approx(266.301)
    with pytest.raises(MeasureError):
        figure(log, "t_core_ns", "bias")


def test_unreadable_figure_fails():
    with pytest.raises(MeasureError):
        figure("t_core_ns = nan\n", "t_core_ns", "bias")
    with pytest.raises(MeasureError):
        figure("t_core_ns = \n", "t_core_ns", "bias")


def test_garbled_and_missing_tables_fail():
    with pytest.raises(MeasureError):
        read_load(CASES / "model_ac_garbled")
    with pytest.raises(MeasureError):
        read_load(CASES / "model_ac_missing")
