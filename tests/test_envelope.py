import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import envelope as env  # noqa: E402

F0 = env.F0
STEP = 1 / (F0 * 50)


def carrier(amplitude, stop):
    time = np.arange(0, stop, STEP)
    return time, amplitude(time) * np.sin(2 * math.pi * F0 * time + 0.3)


def settling_step(start, final, edge, tau):
    def amplitude(time):
        decay = final + (start - final) * np.exp(-(time - edge) / tau)
        return np.where(time < edge, start, decay)
    return amplitude


def write_waves(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_cw_envelope_is_the_amplitude():
    time, wave = carrier(lambda t: 0.7 + 0 * t, 10e-9)
    t_env, amp = env.envelope(time, wave)
    assert env.window_mean(t_env, amp, 2e-9, 9e-9) == pytest.approx(0.7, rel=2e-3)


def test_settling_of_a_known_step():
    tau, edge = 1e-9, 5e-9
    time, wave = carrier(settling_step(1.0, 0.5, edge, tau), 25e-9)
    t_env, amp = env.envelope(time, wave)
    settled = env.settle_time(t_env, amp, edge, 25e-9, 0.01 * 0.5)
    expected = tau * math.log(0.5 / 0.005)
    assert settled == pytest.approx(expected, abs=0.25e-9)


def test_settling_scales_with_tau():
    edge = 5e-9
    results = []
    for tau in (0.5e-9, 1e-9):
        time, wave = carrier(settling_step(0.2, 1.0, edge, tau), 25e-9)
        t_env, amp = env.envelope(time, wave)
        results.append(env.settle_time(t_env, amp, edge, 25e-9, 0.01))
    assert results[1] / results[0] == pytest.approx(2.0, rel=0.1)


def test_crossing_follows_the_edge_direction():
    edge = 5e-9
    for start, final in ((1.0, 0.5), (0.5, 1.0)):
        time, wave = carrier(settling_step(start, final, edge, 0.5e-9), 20e-9)
        t_env, amp = env.envelope(time, wave)
        middle = env.crossing_time(t_env, amp, edge, 20e-9, (start + final) / 2)
        assert middle - edge == pytest.approx(0.5e-9 * math.log(2), abs=0.1e-9)


def test_crossing_missing_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(env.WaveError):
        env.crossing_time(time, np.ones_like(time), 0, 1e-9, 2.0)


def test_states_stepping_counts_each_pair():
    levels = [1.0, 0.5, 0.25, 0.125]
    currents = [20e-3, 10e-3, 5e-3, 3e-3]
    assert env.states_stepping(levels, currents) == 3
    # a pair that rises instead of falling is not a step, in either order
    assert env.states_stepping([0.5, 1.0, 0.5, 0.25], [10e-3, 20e-3, 10e-3, 5e-3]) == 2
    assert env.states_stepping([1.0, 0.5, 1.0, 0.5], [20e-3, 10e-3, 20e-3, 10e-3]) == 2
    # 3 dB and 10 dB falls are outside 4.5 to 7.5 dB
    assert env.states_stepping([1.0, 0.708, 0.224], [20e-3, 10e-3, 5e-3]) == 0
    # current that falls only 10% does not count
    assert env.states_stepping([1.0, 0.5], [20e-3, 18e-3]) == 0


def test_skew_takes_the_worse_direction(tmp_path):
    delays = {"on": {"b": 100.0, "c": 180.0}, "off": {"b": 120.0, "c": 130.0}}
    spreads = [max(d.values()) - min(d.values()) for d in delays.values()]
    assert max(spreads) == pytest.approx(80.0)
    delays = {"on": {"b": 120.0, "c": 130.0}, "off": {"b": 180.0, "c": 100.0}}
    spreads = [max(d.values()) - min(d.values()) for d in delays.values()]
    assert max(spreads) == pytest.approx(80.0)


def test_dbm_of_full_code():
    amplitude = math.sqrt(2 * 100 * 10 ** (3 / 10) * 1e-3)
    assert env.dbm(amplitude) == pytest.approx(3.0, abs=1e-9)
    assert env.dbm(2 * amplitude) == pytest.approx(3.0 + 20 * math.log10(2), abs=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(5, 10, 2001)
    s = 2j * math.pi * freq
    p1, p2, gain = 2 * math.pi * 1e6, 2 * math.pi * 300e6, 120.0
    loop = gain / ((1 + s / p1) * (1 + s / p2))
    margin, unity = env.phase_margin(freq, loop)
    w = 2 * math.pi * unity
    expected = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < margin < 80


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(5, 10, 501)
    s = 2j * math.pi * freq
    loop = -120.0 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 300e6)))
    with pytest.raises(env.WaveError):
        env.phase_margin(freq, loop)


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(5, 9, 100)
    with pytest.raises(env.WaveError):
        env.phase_margin(freq, 0.5 * np.ones_like(freq, dtype=complex))


def test_middlebrook_removes_the_loading():
    loop = np.array([10 + 2j, 0.3 - 0.4j, -1.5 + 0.1j])
    for ratio in (0.1, 3.0):
        tv = loop * (1 + ratio) + ratio
        ti = loop * (1 + 1 / ratio) + 1 / ratio
        assert np.allclose(env.middlebrook(tv, ti), loop)
    # either ratio alone is wrong by the loading
    assert not np.allclose(tv, loop)


def test_interpolate_finds_the_target():
    assert env.interpolate_at([0, 2, 4], [10, 20, 40], 3) == pytest.approx(30)
    with pytest.raises(env.WaveError):
        env.interpolate_at([0, 2, 4], [10, 20, 40], 5)


def test_wave_file_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    write_waves(path, ["time", "v(load_p)"], [[0, 1e-12, 2e-12], [0.1, 0.2, 0.3]])
    waves = env.read_waves(str(path))
    assert list(waves) == ["time", "v(load_p)"]
    assert waves["v(load_p)"][2] == pytest.approx(0.3)


def test_repeated_last_point_is_dropped(tmp_path):
    # ngspice's repeated stop point, equal but for the last digits
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1e-12 0.5\n2e-12 0.25\n2e-12 0.2500000000001\n")
    waves = env.read_waves(str(path))
    assert list(waves["time"]) == [0, 1e-12, 2e-12]
    assert waves["v(a)"][-1] == pytest.approx(0.25)


def test_missing_file_fails(tmp_path):
    with pytest.raises(env.WaveError):
        env.read_waves(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("body", [
    "time v(a)\n0 1\n1e-12 x\n",
    "time v(a)\n0 1 2\n",
    "time v(a)\n",
    "time v(a)\n1e-12 1\n0 2\n",
    "time v(a)\n0 nan\n1e-12 1\n",
    "time v(a)\n0 1\n1e-12 1\n1e-12 0.9\n",
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(env.WaveError):
        env.read_waves(str(path))


def test_function_bench_end_to_end(tmp_path, capsys):
    dwell = 10e-9
    levels = [1.0, 0.5, 0.25, 0.125]
    currents = [22e-3, 11.7e-3, 6.4e-3, 3.7e-3]
    time = np.arange(0, 4 * dwell, STEP)
    state = np.minimum((time // dwell).astype(int), 3)
    amplitude = np.array(levels)[state]
    wave = amplitude * np.sin(2 * math.pi * F0 * time)
    path = tmp_path / "function.txt"
    write_waves(path, ["time", "out", "isup"], [time, wave, np.array(currents)[state]])
    code = env.main(["function", str(path), "--starts", "0", "1e-8", "2e-8", "3e-8",
                     "--dwell", "1e-8", "--measure", "4e-9"])
    assert code == 0
    out = capsys.readouterr().out
    assert "states_stepping = 3" in out
    figures = dict(line.split(" = ") for line in out.splitlines())
    # linear interpolation of 50 points a period loses about 0.01 dB
    assert float(figures["out_s8_dbm"]) == pytest.approx(env.dbm(1.0), abs=0.02)
    assert float(figures["out_s1_dbm"]) == pytest.approx(env.dbm(0.125), abs=0.02)
    assert float(figures["idd_s4_ma"]) == pytest.approx(11.7, abs=1e-3)


def controller_codes(time, starts, samples, wrong=()):
    """Output codes of a controller that shifts state k's sample by k places, from each start."""
    codes = np.zeros((2, len(time)))
    for places, (start, sample) in enumerate(zip(starts, samples)):
        for component, value in enumerate(sample):
            codes[component, time >= start] = value << places
    for moment, component, value in wrong:
        codes[component, (time >= moment) & (time < moment + 6.25e-9)] = value
    return codes


def test_shift_errors_of_a_correct_controller():
    starts = [40e-9, 58.75e-9, 77.5e-9, 96.25e-9]
    samples = [(1128, -1504), (564, -752), (282, -376), (141, -188)]
    time = np.arange(0, 115e-9, 0.1e-9)
    codes = controller_codes(time, starts, samples)
    assert env.shift_errors(time, codes, starts, 18.75e-9, 6.25e-9, samples) == 0


def test_shift_errors_counts_each_wrong_sample():
    starts = [40e-9, 58.75e-9, 77.5e-9, 96.25e-9]
    samples = [(1128, -1504), (564, -752), (282, -376), (141, -188)]
    time = np.arange(0, 115e-9, 0.1e-9)
    # S1 shifted two places, for one cycle in I and the whole state in Q
    wrong = [(102.5e-9, 0, 564)] + [(96.25e-9 + k * 6.25e-9, 1, -752) for k in range(3)]
    codes = controller_codes(time, starts, samples, wrong)
    assert env.shift_errors(time, codes, starts, 18.75e-9, 6.25e-9, samples) == 4


def test_shift_errors_needs_whole_cycles_and_a_sample_each():
    time = np.arange(0, 60e-9, 0.1e-9)
    codes = np.zeros((2, len(time)))
    with pytest.raises(env.WaveError):
        env.shift_errors(time, codes, [0, 20e-9], 20e-9, 6.25e-9, [(8, 0), (4, 0)])
    with pytest.raises(env.WaveError):
        env.shift_errors(time, codes, [0, 18.75e-9], 18.75e-9, 6.25e-9, [(8, 0)])
    with pytest.raises(env.WaveError):
        env.shift_errors(time, codes, [0, 50e-9], 18.75e-9, 6.25e-9, [(8, 0), (4, 0)])


def test_function_reader_with_the_controller(tmp_path, capsys):
    dwell, starts = 18.75e-9, [40e-9, 58.75e-9, 77.5e-9, 96.25e-9]
    samples = [(1128, -1504), (564, -752), (282, -376), (141, -188)]
    time = np.arange(0, 115e-9, STEP)
    state = np.clip(((time - starts[0]) // dwell).astype(int), 0, 3)
    wave = np.array([1.0, 0.5, 0.25, 0.125])[state] * np.sin(2 * math.pi * F0 * time)
    current = np.array([22e-3, 11.7e-3, 6.4e-3, 3.7e-3])[state]
    icode, qcode = controller_codes(time, starts, samples)
    path = tmp_path / "function.txt"
    write_waves(path, ["time", "out", "isup", "icode", "qcode"], [time, wave, current, icode, qcode])
    code = env.main(["function", str(path), "--starts", *(f"{start:g}" for start in starts),
                     "--dwell", "18.75e-9", "--samples", *(f"{i},{q}" for i, q in samples)])
    assert code == 0
    out = capsys.readouterr().out
    assert "states_stepping = 3" in out
    assert "shift_errors = 0" in out


def test_cli_fails_on_missing_input(tmp_path):
    assert env.main(["wake", str(tmp_path / "none.txt"), "--stop", "1e-8"]) == 1


def toggle_file(path, delays):
    """Two sections switching with known envelope delays, and known common modes."""
    time = np.arange(0, 40e-9, STEP)
    edges = {"b": 10e-9, "c": 25e-9}
    amplitude = np.ones_like(time)
    for section, edge in edges.items():
        tau = delays[section] / math.log(2)
        fall = np.exp(-(time - edge) / tau)
        amplitude = np.where(time >= edge, amplitude * (0.5 + 0.5 * fall), amplitude)
    wave = amplitude * np.sin(2 * math.pi * F0 * time)
    controls = {s: np.where(time >= e, 0.0, 1.8) for s, e in edges.items()}
    vref = np.full_like(time, 0.87)
    common = 0.87 + 0.2 * np.exp(-np.maximum(time - 10e-9, 0) / 1e-9) * (time >= 10e-9)
    carrier = 0.1 * np.sin(2 * math.pi * F0 * time)
    names = ["time", "out", "phi1", "phi2", "vref", "gb_p", "gb_n", "gc_p", "gc_n"]
    columns = [time, wave, controls["b"], controls["c"], vref,
               common + carrier, common - carrier, vref + carrier, vref - carrier]
    write_waves(path, names, columns)


def toggle_figures(path, capsys):
    code = env.main(["toggle", str(path), "--sections", "b,c", "--events",
                     "b_off:phi1:10e-9:24e-9", "c_off:phi2:25e-9:39e-9", "--successive", "c_off"])
    assert code == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(value)
    return figures


def test_toggle_reader_settling_and_skew(tmp_path, capsys):
    path = tmp_path / "toggle.txt"
    toggle_file(path, {"b": 0.3e-9, "c": 0.6e-9})
    figures = toggle_figures(path, capsys)
    # the b step halves the envelope, the c step halves it again
    tau_b = 0.3e-9 / math.log(2)
    expected_b = tau_b * math.log(0.5 / 0.005) * 1e9
    assert float(figures["envelope_settle_ns"][0]) == pytest.approx(expected_b, abs=0.25)
    # common mode 0.2 V off with tau 1 ns settles to 1% of vref in ln(0.2/0.0087) ns
    assert float(figures["cm_settle_ns"][0]) == pytest.approx(math.log(0.2 / 0.0087), abs=0.25)
    # one-period averaging moves each 50% point by up to about 25 ps
    assert float(figures["delay_b_off_ps"][0]) == pytest.approx(300, abs=30)
    assert float(figures["delay_c_off_ps"][0]) == pytest.approx(600, abs=30)
    assert float(figures["skew_ps"][0]) == pytest.approx(300, abs=50)
    assert figures["successive_settle_ns"] == figures["envelope_settle_ns"][1:]


def test_toggle_skew_in_the_other_order(tmp_path, capsys):
    path = tmp_path / "toggle.txt"
    toggle_file(path, {"b": 0.6e-9, "c": 0.3e-9})
    figures = toggle_figures(path, capsys)
    assert float(figures["skew_ps"][0]) == pytest.approx(300, abs=50)


def test_wake_reader(tmp_path, capsys):
    time = np.arange(0, 100e-9, STEP)
    release = 20e-9
    # envelope reaches 1 dB below final 40 ns after release
    amplitude = np.where(time < release + 40e-9, 0.5 * (time > release), 1.0)
    pd = np.where(time < release, 1.8, 0.0)
    path = tmp_path / "wake.txt"
    write_waves(path, ["time", "out", "pd"], [time, amplitude * np.sin(2 * math.pi * F0 * time), pd])
    assert env.main(["wake", str(path), "--stop", "95e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wake_ns"]) == pytest.approx(40, abs=0.5)


def test_loop_reader(tmp_path, capsys):
    freq = np.logspace(6, 10, 401)
    s = 2j * math.pi * freq
    loop = 100 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 500e6)))
    ratio = 0.5
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    write_waves(tmp_path / "loop_a.txt", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"],
                [freq, tv.real, tv.imag, ti.real, ti.imag])
    assert env.main(["loop", str(tmp_path), "--loops", "a"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    margin, unity = env.phase_margin(freq, loop)
    assert float(figures["phase_margin_deg"]) == pytest.approx(margin, abs=0.05)
    assert unity == pytest.approx(100e6 * math.sqrt(1 - (100e6 / 500e6) ** 2), rel=0.05)


def test_final_value_sees_through_a_slow_tail():
    # a 5 ns tail at the end of a 12 ns window: the last 2 ns alone would call it
    # settled more than 2% short
    time = np.arange(0, 12e-9, 1e-12)
    tail = 1.0 - 0.2 * np.exp(-time / 5e-9)
    final = env.final_value(time, tail, 12e-9, 0.01)
    assert final == pytest.approx(1.0, abs=0.002)
    assert env.window_mean(time, tail, 10e-9, 12e-9) < 0.98
    settled = env.settle_time(time, tail, 0.0, 12e-9, 0.01)
    # never within 1% inside the window: the whole window counts
    assert settled == pytest.approx(12e-9, abs=0.01e-9)


def test_final_value_of_a_settled_record():
    time = np.arange(0, 12e-9, 1e-12)
    flat = 0.5 + 0.3 * np.exp(-time / 0.3e-9)
    assert env.final_value(time, flat, 12e-9, 0.005) == pytest.approx(0.5, abs=1e-6)


def test_final_value_refuses_a_moving_record():
    time = np.arange(0, 12e-9, 1e-12)
    for ramp in (0.5 + 0.05 * time / 1e-9, 0.5 + 0.02 * np.sin(2 * math.pi * time / 5e-9)):
        with pytest.raises(env.WaveError):
            env.final_value(time, ramp, 12e-9, 0.005)


def test_settling_against_a_slow_tail_in_the_toggle_window():
    # a fast step most of the way, then a 6 ns tail of 2% of the final value: settling to 1%
    # ends on the tail
    edge = 2e-9
    time = np.arange(0, 14e-9, 1e-12)
    after = np.maximum(time - edge, 0)
    values = np.where(time < edge, 1.0, 0.5 + 0.5 * 0.02 * np.exp(-after / 6e-9) + 0.49 * np.exp(-after / 0.2e-9))
    settled = env.settle_time(time, values, edge, 14e-9, 0.005)
    expected = 6e-9 * math.log(0.01 / 0.005)
    assert settled == pytest.approx(expected, abs=0.3e-9)


def test_p1db_of_a_known_compression():
    powers = [-15.0, 3.0, 5.0, 7.0, 9.0]
    gains = [16.0, 15.8, 15.5, 14.9, 14.0]
    # 0.5 dB down at 5 dBm and 1.1 dB down at 7 dBm
    assert env.p1db(powers, gains) == pytest.approx(5 + 2 * 0.5 / 0.6, abs=0.01)
    with pytest.raises(env.WaveError):
        env.p1db(powers[:3], gains[:3])


def stress_waves(swap=False):
    time = np.arange(0, 2e-9, 1e-12)
    swing = np.sin(2 * math.pi * F0 * time)
    sides = {"p": (1.8 + 0.8 * swing, 0.6 + 0.1 * swing, 0.9 + 0.1 * swing),
             "n": (1.8 - 0.7 * swing, 0.6 - 0.1 * swing, 0.9 - 0.1 * swing)}
    if swap:
        sides = {"p": sides["n"], "n": sides["p"]}
    waves = {"time": time, "vcas": np.full_like(time, 1.8), "vssp": np.zeros_like(time)}
    for side, (drain, mid, gate) in sides.items():
        waves.update({f"rfout_{side}": drain, f"mid_{side}": mid, f"gate_{side}": gate})
    return waves


def test_stress_takes_the_worse_side_in_either_order():
    for swap in (False, True):
        worst = env.stress(stress_waves(swap), 0, 2e-9)
        # drain peaks at 2.6 V while its source is at 0.7 V: 1.9 V across the cascode
        assert worst["cas_vds"] == pytest.approx(1.9, abs=0.01)
        assert worst["cas_vgd"] == pytest.approx(0.8, abs=0.01)
        assert worst["cs_vds"] == pytest.approx(0.7, abs=0.01)
        assert worst["cs_vgs"] == pytest.approx(1.0, abs=0.01)
        assert worst["cas_vgs"] == pytest.approx(1.3, abs=0.01)


def test_stress_needs_every_node():
    waves = stress_waves()
    del waves["mid_n"]
    with pytest.raises(env.WaveError):
        env.stress(waves, 0, 2e-9)


def ringing(kick, rate_per_ns, stop=6e-9):
    time = np.arange(0, stop, 1e-12)
    after = time - kick
    return time, np.where(after >= 0, np.exp(rate_per_ns * after / 1e-9) * np.sin(2 * math.pi * 20e9 * after), 0.0)


def test_kick_residue_and_growth_of_a_known_mode():
    time, decaying = ringing(1e-9, -2.0)
    # peak 2 to 3 ns after the kick against the first peak: exp(-2 * 2)
    assert env.kick_response(time, decaying, 1e-9) == pytest.approx(math.exp(-4), rel=0.05)
    assert env.growth_rate(time, decaying, 1e-9) == pytest.approx(-2.0, abs=0.1)
    time, growing = ringing(1e-9, 0.5)
    assert env.kick_response(time, growing, 1e-9) > 2
    assert env.growth_rate(time, growing, 1e-9) == pytest.approx(0.5, abs=0.1)


def test_kick_outside_the_record_fails():
    time, decaying = ringing(1e-9, -2.0, stop=3e-9)
    with pytest.raises(env.WaveError):
        env.kick_response(time, decaying, 1e-9)
    with pytest.raises(env.WaveError):
        env.kick_response(time, np.zeros_like(time), 0.2e-9)


def test_stability_reader_takes_the_worst_node(tmp_path, capsys):
    time, slow = ringing(1e-9, -1.0, stop=8e-9)
    _, fast = ringing(1e-9, -3.0, stop=8e-9)
    for order in ((slow, fast), (fast, slow)):
        path = tmp_path / "stability.txt"
        write_waves(path, ["time", "vssp", "vcas"], [time, *order])
        assert env.main(["stability", str(path), "--kicks", "1e-9", "--nodes", "vssp", "vcas"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["cm_residue"]) == pytest.approx(math.exp(-2), rel=0.05)


def test_toggle_event_still_moving_counts_its_whole_window(tmp_path, capsys):
    path = tmp_path / "toggle.txt"
    toggle_file(path, {"b": 0.3e-9, "c": 20e-9})
    figures = toggle_figures(path, capsys)
    # c's 20 ns step is still moving 14 ns after its edge: the whole window counts
    assert float(figures["envelope_settle_ns"][1]) == pytest.approx(14, abs=0.1)
    assert float(figures["envelope_settle_ns"][0]) < 3
