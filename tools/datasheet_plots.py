#!/usr/bin/env python3
"""Datasheet curves from the outputs of a whole sign-off run.

Reads the run folder that `signoff run signoff/ebeseg.toml` leaves
(build/signoff/ebeseg/spec) and writes small PNG plots into doc/.
"""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import envelope  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "-o", "ss_cold": "--s", "ff_hot": ":^"}
SIZE = (6.4, 3.6)
# each state of the toggle bench is held 40 ns after its control edge
HOLD = 40e-9
DPI = 110


def figures(path):
    """name = number lines of a post log, in order, as (name, value, rest)."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+) = ([-+0-9.eE]+)(.*)", line)
            if match:
                found.append((match.group(1), float(match.group(2)), match.group(3)))
    if not found:
        raise envelope.WaveError(f"{path}: no figures")
    return found


def sweep_points(run, corner):
    points = []
    for name, value, rest in figures(os.path.join(run, "sweep", corner, "post.log")):
        if name == "sweep_point":
            gain = re.search(r"gain ([-+0-9.eE]+) dB", rest)
            if not gain:
                raise envelope.WaveError(f"sweep {corner}: unreadable point '{rest}'")
            points.append((value, float(gain.group(1))))
    if len(points) < 3:
        raise envelope.WaveError(f"sweep {corner}: {len(points)} points")
    return np.array(points)


def sweep_currents(run, corner, starts, dwell):
    waves = envelope.read_waves(os.path.join(run, "sweep", corner, "sweep.txt"))
    time = waves["time"]
    current = envelope.supply_current(waves)
    values = []
    for start in starts:
        first, last = envelope.state_window(start, dwell, envelope.SWEEP_MEASURE)
        values.append(envelope.window_mean(time, current, first, last) * 1e3)
    return np.array(values)


def plot_sweep(run, out, starts, dwell):
    fig, (gain_axis, current_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        points = sweep_points(run, corner)
        currents = sweep_currents(run, corner, starts, dwell)
        if len(currents) != len(points):
            raise envelope.WaveError(f"sweep {corner}: {len(points)} points, {len(currents)} windows")
        gain_axis.plot(points[:, 0], points[:, 1], STYLE[corner], label=corner, markersize=4)
        current_axis.plot(points[:, 0], currents, STYLE[corner], label=corner, markersize=4)
    gain_axis.set_xlabel("output power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    current_axis.set_xlabel("output power (dBm)")
    current_axis.set_ylabel("supply current (mA)")
    for axis in (gain_axis, current_axis):
        axis.grid(True, alpha=0.3)
        axis.axvline(6.0, color="grey", linewidth=0.8)
    gain_axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ebeseg_gain_current.png"))
    plt.close(fig)


def plot_states(run, out):
    fig, (power_axis, current_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    states = ("s8", "s4", "s2", "s1")
    for corner in CORNERS:
        found = {name: value for name, value, _ in figures(os.path.join(run, "function", corner, "post.log"))}
        try:
            power = [found[f"out_{state}_dbm"] for state in states]
            current = [found[f"idd_{state}_ma"] for state in states]
        except KeyError as error:
            raise envelope.WaveError(f"function {corner}: no {error}") from error
        power_axis.plot(range(4), power, STYLE[corner], label=corner, markersize=4)
        current_axis.plot(range(4), current, STYLE[corner], label=corner, markersize=4)
    for axis in (power_axis, current_axis):
        axis.set_xticks(range(4), [state.upper() for state in states])
        axis.grid(True, alpha=0.3)
    power_axis.set_ylabel("output at full code (dBm)")
    current_axis.set_ylabel("supply current (mA)")
    power_axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ebeseg_states.png"))
    plt.close(fig)


def plot_toggle(run, out, corner, events):
    """Envelope after each event against its level at the end of the hold: whole step, and the 1% band."""
    waves = envelope.read_waves(os.path.join(run, "toggle", corner, "toggle.txt"))
    time, differential = envelope.differential(waves)
    t_env, env = envelope.envelope(time, differential)
    fig, (step_axis, band_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for label, edge in events:
        window = (t_env >= edge - 1e-9) & (t_env <= edge + HOLD)
        if not np.any(window):
            raise envelope.WaveError(f"toggle {corner}: nothing near {edge:g} s")
        final = envelope.window_mean(t_env, env, edge + HOLD - 2e-9, edge + HOLD)
        for axis in (step_axis, band_axis):
            axis.plot((t_env[window] - edge) * 1e9, env[window] / final, label=label)
    for axis in (step_axis, band_axis):
        axis.axhspan(0.99, 1.01, color="grey", alpha=0.2)
        axis.axvline(6.0, color="grey", linewidth=0.8)
        axis.set_xlabel("time from the control edge (ns)")
        axis.grid(True, alpha=0.3)
    step_axis.set_xlim(-1.0, 12.0)
    step_axis.set_ylim(0.0, 2.2)
    step_axis.set_ylabel("envelope / level at 40 ns")
    band_axis.set_ylim(0.96, 1.04)
    step_axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ebeseg_toggle.png"))
    plt.close(fig)


def plot_im3(run, out, case, spacing_hz, limit_dbc):
    """Line spectrum of one two-tone record of the model bench at each corner, in dBc."""
    orders = range(-9, 10)
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for shift, corner in zip((-0.6, 0.0, 0.6), CORNERS):
        path = os.path.join(run, "model", corner, f"two_tone_{case}.txt")
        data = np.loadtxt(path, usecols=(0, 1, 2), ndmin=2)
        lines = model_fit.tone_lines(data[:, 0], data[:, 1] + 1j * data[:, 2], spacing_hz, orders)
        tone = max(abs(lines[-1]), abs(lines[1]))
        if tone == 0:
            raise envelope.WaveError(f"{path}: no tones")
        frequency = np.array(orders) * spacing_hz / 2e6 + shift
        level = np.array([20 * np.log10(max(abs(lines[order]), 1e-12 * tone) / tone) for order in orders])
        marker = STYLE[corner][-1]
        axis.vlines(frequency, -100.0, level, color=f"C{CORNERS.index(corner)}", linewidth=1.2)
        axis.plot(frequency, level, marker, color=f"C{CORNERS.index(corner)}", label=corner, markersize=4,
                  linestyle="none")
    # the limit holds the third-order products only
    third = 1.5 * spacing_hz / 1e6
    axis.hlines([limit_dbc, limit_dbc], [-third - 4.0, third - 4.0], [-third + 4.0, third + 4.0], color="grey",
                linewidth=1.0, linestyle="--")
    axis.set_ylim(-80.0, 5.0)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("level against the stronger tone (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ebeseg_im3.png"))
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/ebeseg/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        plot_sweep(args.run, args.out, [14e-9 + 6e-9 * k for k in range(9)], 6e-9)
        plot_states(args.run, args.out)
        plot_toggle(args.run, args.out, "tt", [("D on, S4 to S8", 298e-9), ("D off, S8 to S4", 258e-9),
                                               ("B, C, D off, S8 to S1", 498e-9),
                                               ("B, C, D on after the wake", 214.5e-9)])
        plot_im3(args.run, args.out, "late_0", model_bench.TONE_SPACING_HZ, -28.0)
    except (envelope.WaveError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
