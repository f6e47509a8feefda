import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_fit as fit  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "model", "ebeseg_model.sv")
REPLAY = os.path.join(ROOT, "model", "ebeseg_model_replay_tb.sv")
TWO_TONE = os.path.join(ROOT, "model", "ebeseg_two_tone_tb.sv")
CONTROLLER = os.path.join(ROOT, "rtl", "ebeseg_ctrl.sv")

UNIT = 0.05 - 0.02j
FAST = {"delay_on": 1.0, "delay_off": 1.0, "omega_on": 400.0, "omega_off": 400.0,
        "damping_on": 0.9, "damping_off": 0.9}


def parameters(path, am3=0j, drive_delay=0.0, dynamics=None, skip=None, extra=None):
    gains = dict(zip("abcd", (UNIT, UNIT, 2 * UNIT, 4 * UNIT)))
    dynamics = dynamics or {section: dict(FAST) for section in "bcd"}
    lines = fit.parameter_lines(gains, am3, 0j, drive_delay, dynamics)
    lines = [line for line in lines if not skip or not line.startswith(skip)] + (extra or [])
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay")
    binary = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ebeseg_model_replay_tb", "-o", str(binary), MODEL, REPLAY],
                   check=True, capture_output=True)
    return binary


def run_replay(binary, params, stimulus_lines, folder, stop_ns=40.0, sample_ns=0.01):
    stimulus = folder / "stimulus.txt"
    record = folder / "record.txt"
    stimulus.write_text("\n".join(stimulus_lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), f"+ebeseg_params={params}", f"+stimulus={stimulus}",
                           f"+record={record}", f"+sample_ns={sample_ns}", f"+stop_ns={stop_ns}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        return done, None, None
    data = np.loadtxt(record)
    return done, data[:, 0], data[:, 1] + 1j * data[:, 2]


def level_at(time, out, moment):
    return out[np.argmin(np.abs(time - moment))]


def test_states_step_by_their_own_gains(replay, tmp_path):
    params = parameters(tmp_path / "p.txt")
    lines = ["0 1 0 1 1 1", "10 1 0 1 1 0", "20 1 0 1 0 0", "30 1 0 0 0 0"]
    _, time, out = run_replay(replay, params, lines, tmp_path)
    for moment, units in ((9, 8), (19, 4), (29, 2), (39, 1)):
        assert level_at(time, out, moment) == pytest.approx(units * UNIT, rel=1e-6)


def test_complex_drive_and_gain_multiply(replay, tmp_path):
    params = parameters(tmp_path / "p.txt")
    _, time, out = run_replay(replay, params, ["0 0 0.5 1 1 1"], tmp_path)
    assert level_at(time, out, 20) == pytest.approx(0.5j * 8 * UNIT, rel=1e-6)


def test_compression_at_full_code(replay, tmp_path):
    params = parameters(tmp_path / "p.txt", am3=-0.1 + 0.05j)
    _, time, out = run_replay(replay, params, ["0 0.5 0 1 1 1", "10 1 0 1 1 1"], tmp_path)
    assert level_at(time, out, 9) == pytest.approx(0.5 * (1 + (-0.1 + 0.05j) * 0.25) * 8 * UNIT, rel=1e-6)
    assert level_at(time, out, 19) == pytest.approx((0.9 + 0.05j) * 8 * UNIT, rel=1e-6)


def test_drive_and_section_delays(replay, tmp_path):
    slow_off = {section: dict(FAST, delay_off=2.5) for section in "bcd"}
    params = parameters(tmp_path / "p.txt", drive_delay=0.7, dynamics=slow_off)
    lines = ["0 0.5 0 1 1 1", "10 1 0 1 1 1", "20 1 0 1 1 0", "30 1 0 1 1 1"]
    _, time, out = run_replay(replay, params, lines, tmp_path)
    assert abs(level_at(time, out, 10.65)) == pytest.approx(4 * abs(UNIT), rel=1e-6)
    assert abs(level_at(time, out, 10.75)) == pytest.approx(8 * abs(UNIT), rel=1e-6)
    # D off 2.5 ns late and back on 1 ns late
    assert abs(level_at(time, out, 22.4)) == pytest.approx(8 * abs(UNIT), rel=1e-3)
    assert abs(level_at(time, out, 22.7)) == pytest.approx(4 * abs(UNIT), rel=1e-3)
    assert abs(level_at(time, out, 30.9)) == pytest.approx(4 * abs(UNIT), rel=1e-3)
    assert abs(level_at(time, out, 31.3)) == pytest.approx(8 * abs(UNIT), rel=1e-3)


def test_model_follows_the_fitted_equations(replay, tmp_path):
    dynamics = {"b": dict(DYNAMICS_B), "c": dict(DYNAMICS_B, delay_on=1.4, omega_on=1.5),
                "d": dict(DYNAMICS_B, delay_off=0.5, omega_off=3.0, damping_off=0.5)}
    params = parameters(tmp_path / "p.txt", dynamics=dynamics)
    # an envelope null: S4 two samples, S2 one, S1 one, S2 one, S4 two
    controls = {"b": (1, [(28.75, 0), (35.0, 1)]), "c": (1, [(22.5, 0), (41.25, 1)]),
                "d": (1, [(10.0, 0), (53.75, 1)])}
    lines, state = ["0 1 0 1 1 1"], {"b": 1, "c": 1, "d": 1}
    for moment, section, level in sorted((m, s, v) for s, (_, e) in controls.items() for m, v in e):
        state[section] = level
        lines.append(f"{moment} 1 0 {state['b']} {state['c']} {state['d']}")
    _, time, out = run_replay(replay, params, lines, tmp_path, stop_ns=70.0)
    expected = UNIT * (1 + sum(weight * fit.section_enable(time, *controls[section], dynamics[section])
                               for section, weight in (("b", 1), ("c", 2), ("d", 4))))
    # the model's output is defined once its parameters are read, just after time 0, and
    # its enables move on a 25 ps step
    later = time > 0.1
    error = np.abs(out[later] - expected[later]) / (8 * abs(UNIT))
    assert np.max(error) < 0.03
    assert np.sqrt(np.mean(error**2)) < 0.003


DYNAMICS_B = {"delay_on": 1.0, "delay_off": 0.7, "omega_on": 2.0, "omega_off": 7.0,
              "damping_on": 0.8, "damping_off": 0.9}


def test_comments_and_blank_lines_are_skipped(replay, tmp_path):
    path = parameters(tmp_path / "p.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["# a note", "", "  "] + lines[:5] + ["", "#gain_a_re 9"] + lines[5:]) + "\n")
    _, time, out = run_replay(replay, path, ["0 1 0 1 1 1"], tmp_path)
    assert level_at(time, out, 20) == pytest.approx(8 * UNIT, rel=1e-6)


@pytest.mark.parametrize("fault", ["missing", "garbled", "trailing", "repeated", "damping", "nofile"])
def test_bad_parameters_stop_the_model(replay, tmp_path, fault):
    path = tmp_path / "p.txt"
    if fault == "missing":
        parameters(path, skip="omega_off_c")
    elif fault == "garbled":
        parameters(path, extra=["am3_re"])
    elif fault == "trailing":
        parameters(path, skip="am3_re", extra=["am3_re 0 0"])
    elif fault == "repeated":
        parameters(path, extra=["am3_re 0.1"])
    elif fault == "damping":
        parameters(path, dynamics={section: dict(FAST, damping_on=1.0) for section in "bcd"})
    else:
        path = tmp_path / "absent.txt"
    done, _, _ = run_replay(replay, path, ["0 1 0 1 1 1"], tmp_path)
    assert done.returncode != 0


@pytest.fixture(scope="module")
def two_tone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_tone")
    binary = folder / "two_tone.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ebeseg_two_tone_tb", "-o", str(binary), MODEL, CONTROLLER,
                    TWO_TONE], check=True, capture_output=True)
    return binary


def im3(binary, params, late, folder, offset=0.0):
    record = folder / f"tones_{late}_{offset}.txt"
    subprocess.run(["vvp", "-n", str(binary), f"+ebeseg_params={params}", f"+record={record}",
                    f"+phi_late_ns={late}", f"+tone_offset={offset}"], check=True, capture_output=True)
    data = np.loadtxt(record, usecols=(0, 1, 2))
    return fit.im3_dbc(fit.tone_lines(data[:, 0], data[:, 1] + 1j * data[:, 2], 10e6))[0]


def test_exact_chain_gives_no_im3_and_misalignment_does(two_tone, tmp_path):
    # with no delay anywhere the controller's x2 steps cancel the sections' exactly
    instant = {section: dict(FAST, delay_on=0.0, delay_off=0.0) for section in "bcd"}
    params = parameters(tmp_path / "p.txt", dynamics=instant)
    for offset in (0.0, 0.5):
        assert im3(two_tone, params, 0.0, tmp_path, offset) < -60
    late, early = im3(two_tone, params, 1.5625, tmp_path), im3(two_tone, params, -1.5625, tmp_path)
    assert -45 < late < -20 and -45 < early < -20


def test_two_tone_bench_refuses_a_tone_phase_out_of_range(two_tone, tmp_path):
    params = parameters(tmp_path / "p.txt")
    done = subprocess.run(["vvp", "-n", str(two_tone), f"+ebeseg_params={params}", f"+record={tmp_path / 'r.txt'}",
                           "+phi_late_ns=0", "+tone_offset=0.7"], capture_output=True)
    assert done.returncode != 0


def test_compression_alone_matches_a_cubic_in_the_top_state(two_tone, tmp_path):
    # a tone pair whose peak is full code spends most of its time in S8 and S4
    instant = {section: dict(FAST, delay_on=0.0, delay_off=0.0) for section in "bcd"}
    weak = im3(two_tone, parameters(tmp_path / "weak.txt", am3=-0.01 + 0j, dynamics=instant), 0.0, tmp_path)
    strong = im3(two_tone, parameters(tmp_path / "strong.txt", am3=-0.04 + 0j, dynamics=instant), 0.0, tmp_path)
    assert strong - weak == pytest.approx(20 * math.log10(4), abs=1.0)
