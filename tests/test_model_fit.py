import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import envelope as env  # noqa: E402
import model_fit as fit  # noqa: E402

F0 = env.F0


def tone(amplitude, phase, stop=6e-9, points=50):
    time = np.arange(0, stop, 1 / (F0 * points))
    return time, amplitude * np.sin(2 * math.pi * F0 * time + phase)


def test_complex_envelope_gives_amplitude_and_phase():
    for phase in (0.5, -0.5):
        time, wave = tone(0.7, phase)
        _, centre, envelope = fit.complex_envelope(time, wave)
        middle = envelope[len(envelope) // 2]
        assert abs(middle) == pytest.approx(0.7, rel=2e-3)
        assert np.angle(middle) == pytest.approx(phase, abs=5e-3)


def test_complex_envelope_refuses_a_short_record():
    time, wave = tone(1.0, 0.0, stop=0.5e-9)
    with pytest.raises(env.WaveError):
        fit.complex_envelope(time, wave)


def test_control_edges_in_both_directions():
    time = np.linspace(0, 30, 3001)
    signal = np.interp(time, [0, 10, 10.1, 20, 20.1, 30], [1.8, 1.8, 0, 0, 1.8, 1.8])
    start, edges = fit.control_edges(time, signal)
    assert start == 1
    assert [level for _, level in edges] == [0, 1]
    assert edges[0][0] == pytest.approx(10.05, abs=1e-3)
    assert edges[1][0] == pytest.approx(20.05, abs=1e-3)
    assert fit.control_edges(time, np.zeros_like(time)) == (0, [])


def test_section_gains_of_nested_states():
    states = {"s1": 1 + 1j, "s2": 2 + 2j, "s4": 4 + 3j, "s8": 8 + 3j}
    sections = fit.section_gains(states)
    assert sections == {"a": 1 + 1j, "b": 1 + 1j, "c": 2 + 1j, "d": 4 + 0j}
    del states["s4"]
    with pytest.raises(env.WaveError):
        fit.section_gains(states)


def test_group_delay_of_a_pure_delay():
    freq = np.array([2.39e9, 2.40e9, 2.41e9])
    for delay in (0.3e-9, 0.6e-9):
        assert fit.group_delay(freq, np.exp(-2j * math.pi * freq * delay)) == pytest.approx(delay, rel=1e-6)


def test_compression_fit_recovers_its_coefficients():
    levels = np.array([0.1, 0.5, 0.7, 0.9, 1.0, 1.1, 1.26, 1.4, 1.58])
    g0, am3, am5 = 6.5 - 2.5j, -0.03 + 0.004j, -0.002 - 0.001j
    gains = g0 * (1 + am3 * levels**2 + am5 * levels**4)
    found = fit.fit_compression(levels, gains)
    assert found[0] == pytest.approx(g0, rel=1e-9)
    assert found[1] == pytest.approx(am3, rel=1e-6)
    assert found[2] == pytest.approx(am5, rel=1e-6)
    assert found[3] < 1e-9
    with pytest.raises(env.WaveError):
        fit.fit_compression(levels[:3], gains[:3])


def test_second_order_step_overshoot_and_slope():
    damping, omega = 0.5, 2.0
    peak_time = math.pi / (omega * math.sqrt(1 - damping**2))
    value, slope = fit.second_order_step(peak_time, 1.0, -1.0, 0.0, omega, damping)
    assert value - 1.0 == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping**2)), rel=1e-9)
    assert slope == pytest.approx(0.0, abs=1e-12)
    # the slope is the derivative of the level
    early, _ = fit.second_order_step(0.3, 1.0, -1.0, 0.0, omega, damping)
    later, _ = fit.second_order_step(0.3 + 1e-6, 1.0, -1.0, 0.0, omega, damping)
    _, rate = fit.second_order_step(0.3, 1.0, -1.0, 0.0, omega, damping)
    assert (later - early) / 1e-6 == pytest.approx(rate, rel=1e-4)


DYNAMICS = {"delay_on": 2.0, "delay_off": 0.8, "omega_on": 3.0, "omega_off": 6.0,
            "damping_on": 0.8, "damping_off": 0.7}


def half_way(time, values, after):
    mask = time > after
    k = np.nonzero(np.diff(np.sign(values[mask] - 0.5)))[0][0]
    return time[mask][k]


def test_section_enable_delays_each_direction_by_its_own():
    time = np.arange(0, 40, 0.001)
    fast = dict(DYNAMICS, omega_on=400.0, omega_off=400.0)
    values = fit.section_enable(time, 1, [(10.0, 0), (25.0, 1)], fast)
    assert half_way(time, values, 5) == pytest.approx(10.8, abs=0.01)
    assert half_way(time, values, 20) == pytest.approx(27.0, abs=0.01)
    swapped = dict(fast, delay_on=0.8, delay_off=2.0)
    values = fit.section_enable(time, 1, [(10.0, 0), (25.0, 1)], swapped)
    assert half_way(time, values, 5) == pytest.approx(12.0, abs=0.01)
    assert half_way(time, values, 20) == pytest.approx(25.8, abs=0.01)


def test_section_enable_carries_an_unfinished_step():
    time = np.arange(0, 30, 0.001)
    slow = dict(DYNAMICS, omega_off=0.2, damping_off=0.9)
    values = fit.section_enable(time, 1, [(5.0, 0), (11.25, 1)], slow)
    # off for one sample: the section never gets far, and starts its turn-on from there
    lowest = values[(time > 5) & (time < 14)].min()
    assert 0.3 < lowest < 0.9
    assert values[-1] == pytest.approx(1.0, abs=1e-3)


def synthetic_record(dynamics, stop_ns=80.0):
    step = 1 / (F0 * env.POINTS_PER_PERIOD) * 1e9
    grid = np.arange(0, stop_ns, step)
    controls = {"b": (1, [(30.0, 0), (50.0, 1)]), "c": (1, [(20.0, 0), (56.25, 1)]),
                "d": (1, [(10.0, 0), (62.5, 1)])}
    vector = np.array([dynamics[section][name] for section in "bcd" for name in fit.DYNAMIC_NAMES])
    columns = fit.enable_columns(grid, controls, vector)
    weights = np.array([0.08 - 0.03j, 0.08 - 0.03j, 0.16 - 0.05j, 0.31 - 0.1j])
    return grid, columns @ weights, controls


def test_settling_fit_recovers_known_dynamics():
    truth = {"b": dict(DYNAMICS), "c": dict(DYNAMICS, delay_on=1.2, omega_on=2.0),
             "d": dict(DYNAMICS, delay_on=1.6, delay_off=0.5, damping_off=0.9)}
    grid, record, controls = synthetic_record(truth)
    found, misfit = fit.fit_settling(grid, record, controls)
    assert misfit < 1e-3
    for section in "bcd":
        assert found[section]["delay_on"] == pytest.approx(truth[section]["delay_on"], abs=0.05)
        assert found[section]["delay_off"] == pytest.approx(truth[section]["delay_off"], abs=0.05)


def test_settling_fit_needs_every_section_to_switch():
    grid, record, controls = synthetic_record({section: dict(DYNAMICS) for section in "bcd"}, stop_ns=30.0)
    controls["b"] = (1, [])
    with pytest.raises(env.WaveError):
        fit.fit_settling(grid, record, controls)
    with pytest.raises(env.WaveError):
        fit.fit_settling(grid, record[:-5], controls)


def two_tones(lower_dbc, upper_dbc, cubic=0.0, periods=2, step_ns=0.125):
    time = np.arange(0, periods * 200, step_ns)
    omega = 2 * math.pi * 5e6 * time * 1e-9
    signal = 0.5 * (np.exp(-1j * omega) + np.exp(1j * omega))
    signal = signal * (1 + cubic * np.abs(signal) ** 2)
    signal += 0.5 * 10 ** (lower_dbc / 20) * np.exp(-3j * omega) + 0.5 * 10 ** (upper_dbc / 20) * np.exp(3j * omega)
    return time, signal


def test_im3_takes_the_worse_side_in_either_order():
    for lower, upper in ((-30.0, -40.0), (-40.0, -30.0)):
        worst, found_lower, found_upper = fit.im3_dbc(fit.tone_lines(*two_tones(lower, upper), 10e6))
        assert worst == pytest.approx(-30.0, abs=1e-6)
        assert found_lower == pytest.approx(lower, abs=1e-6)
        assert found_upper == pytest.approx(upper, abs=1e-6)


def test_im3_of_a_cubic_characteristic():
    cubic, amplitude = -0.1, 0.5
    time, signal = two_tones(-400, -400, cubic=cubic)
    worst, _, _ = fit.im3_dbc(fit.tone_lines(time, signal, 10e6))
    expected = 20 * math.log10(abs(cubic) * amplitude**3 / abs(amplitude + 3 * cubic * amplitude**3))
    assert worst == pytest.approx(expected, abs=0.01)


def test_two_tone_record_must_hold_whole_periods():
    time, signal = two_tones(-30, -30)
    with pytest.raises(env.WaveError):
        fit.tone_lines(time[:-100], signal[:-100], 10e6)
    uneven = time.copy()
    uneven[10] += 0.05
    with pytest.raises(env.WaveError):
        fit.tone_lines(uneven, signal, 10e6)
    signal[3] = np.nan
    with pytest.raises(env.WaveError):
        fit.tone_lines(time, signal, 10e6)


def test_parameter_lines_name_every_parameter_once():
    gains = dict(zip("abcd", (1 + 1j, 1 + 1j, 2 + 2j, 4 + 4j)))
    dynamics = {section: dict(DYNAMICS) for section in "bcd"}
    lines = fit.parameter_lines(gains, -0.03 + 0j, 0j, 0.33, dynamics)
    names = [line.split()[0] for line in lines]
    assert len(names) == 31 and len(set(names)) == 31
    assert "gain_d_im 4.000000000e+00" in lines
    assert "delay_on_c_ns 2.000000" in lines
