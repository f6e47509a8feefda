#!/usr/bin/env python3
"""Model bench of ebeseg: the envelope model fitted and checked at one corner."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import envelope as env  # noqa: E402
import model_fit as fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
CONTROLLER = os.path.join(ROOT, "rtl", "ebeseg_ctrl.sv")

# drive plateaus of model/char.sp in ns, each 3 ns long after its step; the envelope
# settles within a ns of a step
SWEEP_STEPS = (5.0, 8.1, 11.1, 14.1, 17.1, 20.1, 23.1, 26.1, 29.1)
SWEEP_WINDOW = (1.5, 2.5)
FIT_LEAD = 4.0
GUARD = 0.5
MEASURE = 5.0

# the worst fractional latency left by the half-cycle alignment step: a quarter cycle
QUARTER_CYCLE_NS = 6.25 / 4
TONE_SPACING_HZ = 10e6
# tone phase in samples: at 0 the samples hit the envelope peaks and nulls, at 0.5 they straddle them
TONE_OFFSETS = (0.0, 0.5)

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted"
                     r"|Unable to open|no such vector|Undefined parameter", re.M)


class BenchError(Exception):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name, environment=None):
    """Run one tool in the bench folder with its output in a log; returns CPU seconds and the log."""
    before = child_cpu()
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment, stdin=subprocess.DEVNULL)
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {done.returncode}; see {log_path}")
    found = FAILURE.search(text)
    if found:
        raise BenchError(f"{command[0]} reported '{found.group(0).strip()}'; see {log_path}")
    return child_cpu() - before, text


def ngspice(deck, folder, environment):
    shutil.copy(os.path.join(MODEL, f"{deck}.sp"), folder)
    cpu, text = run(["ngspice", "-b", f"{deck}.sp"], folder, f"{deck}.log", environment)
    if "Transient op" in text:
        print(f"note: the {deck} run reached its operating point only through the transient fallback")
    return cpu


def read_record(path):
    waves = env.read_waves(path)
    return {name.lower(): values for name, values in waves.items()}


# transistor runs

def section_controls(waves):
    """Initial level and edges in ns of the controls of sections B, C, D (phi1 to phi3)."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    controls = {}
    for index, section in enumerate(fit.SWITCHED, start=1):
        signal = waves[f"phi{index}"]
        if not (np.min(signal) > -0.05 * vdd and np.max(signal) < 1.05 * vdd):
            raise BenchError(f"phi{index} leaves 0 to {vdd:g} V (SIGNOFF_VDD)")
        controls[section] = fit.control_edges(waves["time"] * 1e9, signal)
    return controls


def state_gains(folder):
    gains, delay = {}, None
    for state in fit.STATES:
        freq, gain = fit.read_gain(os.path.join(folder, f"gain_{state}.txt"))
        gains[state] = fit.carrier_gain(freq, gain)
        if state == "s8":
            delay = fit.group_delay(freq, gain)
    return gains, delay


def characterise(folder):
    waves = read_record(os.path.join(folder, "char.txt"))
    time = waves["time"]
    _, centre, out = fit.complex_envelope(time, waves["out"])
    _, _, drive = fit.complex_envelope(time, waves["vin"])

    controls = section_controls(waves)
    switching = [edges[0][0] for _, edges in controls.values() if edges]
    if not switching:
        raise BenchError("char.txt: no section switches")
    first_edge = min(switching)

    # compression from the sweep, in units of the full-code drive just before the first toggle
    reference = abs(env.window_mean(centre, drive, (first_edge - 3.5) * 1e-9, (first_edge - GUARD) * 1e-9))
    windows = [((step + SWEEP_WINDOW[0]) * 1e-9, (step + SWEEP_WINDOW[1]) * 1e-9) for step in SWEEP_STEPS]
    levels, gains = fit.plateau_gains(centre, out, drive, windows)
    g0, am3, am5, misfit = fit.fit_compression(levels / reference, gains)

    # settling from the toggles, all at full code
    begin = first_edge - FIT_LEAD
    keep = time >= begin * 1e-9
    part = {name: values[keep] for name, values in waves.items()}
    grid, toggle_centre, toggle_out = fit.complex_envelope(part["time"], part["out"])
    part_controls = section_controls(part)
    dynamics, settle_misfit = fit.fit_settling(grid * 1e9, toggle_out, part_controls)
    return {"reference": reference, "levels": levels / reference, "gains": gains, "g0": g0, "am3": am3,
            "am5": am5, "compression_misfit": misfit, "dynamics": dynamics, "settle_misfit": settle_misfit,
            "begin": begin, "controls": part_controls, "grid": grid, "toggle_centre": toggle_centre,
            "toggle_out": toggle_out}


# model runs

def compile_model(folder, top, sources, name):
    command = ["iverilog", "-g2012", "-o", name, "-s", top] + sources
    return run(command, folder, f"{name}.log")[0]


def stimulus_lines(controls, stop_ns, offset_ns=0.0, drive=1.0):
    """Replay stimulus: full-code drive and every control edge, times from offset_ns."""
    states = {section: start for section, (start, _) in controls.items()}
    events = sorted((moment - offset_ns, section, level)
                    for section, (_, edges) in controls.items() for moment, level in edges)
    lines = [f"0 {drive} 0 {states['b']} {states['c']} {states['d']}"]
    for moment, section, level in events:
        if not 0 < moment < stop_ns:
            continue
        states[section] = level
        lines.append(f"{moment:.6f} {drive} 0 {states['b']} {states['c']} {states['d']}")
    return lines


def replay(folder, name, lines, sample_ns, stop_ns):
    stimulus = os.path.join(folder, f"{name}_stimulus.txt")
    record = os.path.join(folder, f"{name}_model.txt")
    with open(stimulus, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run(["vvp", "-n", "replay.vvp", "+ebeseg_params=model.params", f"+stimulus={stimulus}", f"+record={record}",
         f"+sample_ns={float(sample_ns):.9g}", f"+stop_ns={float(stop_ns):.9g}"], folder, f"{name}_model.log")
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{record}: unreadable model record")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def replay_misfit(folder, found):
    """rms envelope difference, model against the toggles of the characterisation record."""
    grid = found["grid"]
    step_ns = (grid[1] - grid[0]) * 1e9
    span_ns = (grid[-1] - grid[0]) * 1e9
    lines = stimulus_lines(found["controls"], span_ns, grid[0] * 1e9)
    time_ns, replayed = replay(folder, "char", lines, step_ns, span_ns)
    offset_ns = (grid - grid[0]) * 1e9
    model = np.abs(env.boxcar(np.interp(offset_ns, time_ns, replayed.real)
                              + 1j * np.interp(offset_ns, time_ns, replayed.imag)))
    record = np.abs(found["toggle_out"])
    # the model starts at rest, so its first ns are left out
    settled = found["toggle_centre"] >= found["toggle_centre"][0] + 1e-9
    return math.sqrt(np.mean((model[settled] - record[settled]) ** 2)) / float(np.max(record))


def check_gain(waves, time_ns, model_out):
    """Settled envelope of model and transistors in each state of the check run, in V."""
    time = waves["time"]
    t_env, level = env.envelope(time, waves["out"])
    edges = sorted(edge for index in (1, 2, 3) for edge, _ in fit.control_edges(time * 1e9, waves[f"phi{index}"])[1])
    if len(edges) != 3:
        raise BenchError(f"check.txt: {len(edges)} control edges where three were sent")
    stops = edges + [time[-1] * 1e9]
    results = []
    for state, stop in zip(("s8", "s4", "s2", "s1"), stops):
        first, last = stop - GUARD - MEASURE, stop - GUARD
        transistor = env.window_mean(t_env, level, first * 1e-9, last * 1e-9)
        model = env.window_mean(time_ns, np.abs(model_out), first, last)
        results.append((state, model, transistor))
    return results


def two_tone(folder, phi_late_ns, offset, label):
    record = os.path.join(folder, f"two_tone_{label}.txt")
    run(["vvp", "-n", "two_tone.vvp", "+ebeseg_params=model.params", f"+record={record}",
         f"+phi_late_ns={phi_late_ns:.6f}", f"+tone_offset={offset:g}"], folder, f"two_tone_{label}.log")
    data = np.loadtxt(record, usecols=(0, 1, 2), ndmin=2)
    lines = fit.tone_lines(data[:, 0], data[:, 1] + 1j * data[:, 2], TONE_SPACING_HZ)
    return fit.im3_dbc(lines)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    environment = dict(os.environ, ROOT=ROOT)

    # transistor runs
    cpu = {deck: ngspice(deck, folder, environment) for deck in ("gain", "char", "check")}
    print("ngspice cpu: " + ", ".join(f"{deck} {seconds:.0f} s" for deck, seconds in cpu.items())
          + f", {sum(cpu.values()) / 60:.2f} min in all")

    # fit
    states, delay = state_gains(folder)
    found = characterise(folder)
    volts_per_code = {section: gain * found["reference"] for section, gain in fit.section_gains(states).items()}
    lines = fit.parameter_lines(volts_per_code, found["am3"], found["am5"], delay * 1e9, found["dynamics"])
    with open(os.path.join(folder, "model.params"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    small = 20 * math.log10(abs(found["g0"]) / abs(states["s8"]))
    print("small-signal gain (ac): " + ", ".join(f"{state} {20 * math.log10(abs(gain)):.3f} dB "
                                                 f"{math.degrees(np.angle(gain)):.2f} deg" for state, gain in
                                                 sorted(states.items(), reverse=True))
          + f"; transient sweep against ac {small:+.3f} dB")
    shape = 1 + found["am3"] + found["am5"]
    print(f"compression: am3 {found['am3']:.5f}, am5 {found['am5']:.5f}, at full code "
          f"{20 * math.log10(abs(shape)):+.3f} dB {math.degrees(np.angle(shape)):+.2f} deg, "
          f"largest misfit {found['compression_misfit']:.3f} dB over {len(found['levels'])} levels "
          f"to {max(found['levels']):.2f} of full code")
    print(f"rf path delay: {delay * 1e9:.3f} ns")
    for section in fit.SWITCHED:
        values = found["dynamics"][section]
        print(f"section {section}: on {values['delay_on']:.3f} ns, {values['omega_on']:.2f} rad/ns, "
              f"damping {values['damping_on']:.2f}; off {values['delay_off']:.3f} ns, "
              f"{values['omega_off']:.2f} rad/ns, damping {values['damping_off']:.2f}")
    print(f"settling fit: rms misfit {100 * found['settle_misfit']:.2f}% of the full-code envelope")

    # model in icarus, against the characterisation record and the check run
    sources = [os.path.join(MODEL, "ebeseg_model.sv")]
    compile_model(folder, "ebeseg_model_replay_tb", sources + [os.path.join(MODEL, "ebeseg_model_replay_tb.sv")],
                  "replay.vvp")
    misfit = replay_misfit(folder, found)
    print(f"model against the characterisation record: rms {100 * misfit:.2f}% of the full-code envelope")

    waves = read_record(os.path.join(folder, "check.txt"))
    check_controls = section_controls(waves)
    stop_ns = waves["time"][-1] * 1e9
    time_ns, model_out = replay(folder, "check", stimulus_lines(check_controls, stop_ns), 0.05, stop_ns)
    for state, model, transistor in check_gain(waves, time_ns, model_out):
        error = abs(20 * math.log10(model / transistor))
        print(f"check {state}: model {env.dbm(model):.3f} dBm, transistors {env.dbm(transistor):.3f} dBm")
        print(f"gain_error_db = {error:.4f}")

    # two tones through the controller
    if not os.path.exists(CONTROLLER):
        raise BenchError(f"no controller at {CONTROLLER}")
    compile_model(folder, "ebeseg_two_tone_tb",
                  sources + [CONTROLLER, os.path.join(MODEL, "ebeseg_two_tone_tb.sv")], "two_tone.vvp")
    for offset in TONE_OFFSETS:
        for label, late in (("late", QUARTER_CYCLE_NS), ("early", -QUARTER_CYCLE_NS)):
            worst, lower, upper = two_tone(folder, late, offset, f"{label}_{offset:g}")
            print(f"two tones at {offset:g} sample, phi {label} by {QUARTER_CYCLE_NS:.4g} ns: "
                  f"lower im3 {lower:.2f} dBc, upper {upper:.2f} dBc")
            print(f"im3_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, env.WaveError, OSError, ValueError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
