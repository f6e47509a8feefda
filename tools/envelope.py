#!/usr/bin/env python3
"""Envelope reader for the ebeseg benches.

The output envelope is found by I/Q demodulation at the carrier, averaged
over exactly one carrier period, so a steady CW tone gives a flat envelope
equal to its fundamental amplitude.
"""
import argparse
import math
import os
import sys

import numpy as np

F0 = 2.4e9
RLOAD = 100.0
POINTS_PER_PERIOD = 64
GUARD = 0.5e-9


# largest difference, against a column's full scale, of a row that only repeats its time point
REPEAT_TOLERANCE = 1e-8
# the sweep reader's window at the end of each level
SWEEP_MEASURE = 3e-9


class WaveError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise WaveError(f"{path}: no header or no data")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite value")
    # ngspice may write a time point twice when a step lands on the stop time, with values
    # that differ in the last digits; such a row repeats the sample before it and is dropped,
    # while a repeated time with different values still fails below
    scale = np.max(np.abs(data), axis=0) * REPEAT_TOLERANCE + 1e-18
    repeated = np.concatenate(([False], (data[1:, 0] == data[:-1, 0])
                               & np.all(np.abs(data[1:] - data[:-1]) <= scale, axis=1)))
    data = data[~repeated]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise WaveError(f"no vector {name} (have {', '.join(waves)})")


def uniform(time, values, f0=F0):
    step = 1.0 / (f0 * POINTS_PER_PERIOD)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def periodic_samples(time, values, f0=F0):
    """The record on the uniform grid, at least one carrier period long."""
    grid, samples = uniform(time, values, f0)
    if len(grid) < POINTS_PER_PERIOD:
        raise WaveError("record shorter than one carrier period")
    return grid, samples


def boxcar(values):
    """Mean over each run of one carrier period of samples."""
    return np.convolve(values, np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD, mode="valid")


def window_centres(grid, count):
    """Centres of the first count one-period windows on the grid."""
    return grid[:count] + (POINTS_PER_PERIOD - 1) * (grid[1] - grid[0]) / 2


def period_average(time, values, f0=F0):
    """Moving average over one carrier period, placed at the window centre."""
    grid, samples = periodic_samples(time, values, f0)
    average = boxcar(samples)
    return window_centres(grid, len(average)), average


def carrier_components(time, values, f0=F0):
    """Fundamental against the sine carrier, averaged over one carrier period.

    A tone a*sin(2*pi*f0*t + p) gives a*exp(j*p). Returns the uniform grid, the
    window centres and the complex amplitude at those centres.
    """
    grid, samples = periodic_samples(time, values, f0)
    phase = 2 * math.pi * f0 * grid
    sine = 2 * boxcar(samples * np.sin(phase))
    cosine = 2 * boxcar(samples * np.cos(phase))
    return grid, window_centres(grid, len(sine)), sine + 1j * cosine


def envelope(time, values, f0=F0):
    """Fundamental amplitude against time."""
    _, centre, amplitude = carrier_components(time, values, f0)
    return centre, np.abs(amplitude)


def state_window(start, dwell, measure):
    """Measuring window at the end of a held state, clear of the next edge."""
    stop = start + dwell - GUARD
    return stop - measure, stop


def window_mean(time, values, start, stop):
    """Mean of a real or complex record between start and stop."""
    mask = (time >= start) & (time <= stop)
    if not np.any(mask):
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    return np.mean(values[mask]).item()


def final_value(time, values, stop, band, window=2e-9):
    """Settled value at the end of a record, which a slow tail can't hide in.

    Three windows before stop give means m1, m2, m3. A tail that still shrinks
    geometrically from window to window is extrapolated to its limit. Otherwise
    the record has settled at m3 where the last two windows agree within a
    quarter of the band, and is still moving where they don't, so no final
    value can be given.
    """
    m1, m2, m3 = (window_mean(time, values, stop - k * window, stop - (k - 1) * window)
                  for k in (3, 2, 1))
    ratio = (m3 - m2) / (m2 - m1) if m2 != m1 else math.inf
    if 0 < ratio < 0.9:
        return m3 + (m3 - m2) * ratio / (1 - ratio)
    if abs(m3 - m2) <= band / 4:
        return m3
    raise WaveError(f"still moving at {stop:g} s: window means {m1:.6g}, {m2:.6g}, {m3:.6g}")


def settle_time(time, values, edge, stop, band, final=None):
    """Time from edge until values stay within band of their final value.

    The final value is taken by final_value unless given. A signal that never
    leaves the band settles in zero time.
    """
    if final is None:
        final = final_value(time, values, stop, band)
    mask = (time >= edge) & (time <= stop)
    if not np.any(mask):
        raise WaveError(f"no samples between {edge:g} and {stop:g} s")
    outside = np.abs(values[mask] - final) > band
    if not np.any(outside):
        return 0.0
    last = time[mask][np.nonzero(outside)[0][-1]]
    return float(last - edge)


def crossing_time(time, values, edge, stop, level):
    """First time after edge at which values cross level, linearly interpolated."""
    mask = (time >= edge) & (time <= stop)
    t, y = time[mask], values[mask]
    if len(t) < 2:
        raise WaveError(f"no samples between {edge:g} and {stop:g} s")
    side = np.sign(y - level)
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if len(changes) == 0:
        raise WaveError(f"no crossing of {level:g} between {edge:g} and {stop:g} s")
    k = changes[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def control_edge(time, signal, after, before):
    """Crossing of a control pin's mid level between two times."""
    middle = 0.5 * (float(np.max(signal)) + float(np.min(signal)))
    return crossing_time(time, signal, after, before, middle)


def dbm(amplitude, resistance=RLOAD):
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def states_stepping(levels, currents, low_db=4.5, high_db=7.5, current_drop=0.25):
    """Count adjacent state pairs whose output and current both step down enough."""
    if len(levels) != len(currents) or len(levels) < 2:
        raise WaveError("need one output level and one current for each state")
    count = 0
    for upper, lower, i_upper, i_lower in zip(levels, levels[1:], currents, currents[1:]):
        if upper <= 0 or lower <= 0 or i_upper <= 0:
            continue
        fall_db = 20 * math.log10(upper / lower)
        if low_db <= fall_db <= high_db and (i_upper - i_lower) / i_upper >= current_drop:
            count += 1
    return count


def shift_errors(time, codes, starts, dwell, clock, samples):
    """Output samples that differ from the state's input sample shifted left by the state's
    index, 0 for the first state (S8) to 3 for the fourth (S1).

    Each component is read once a clock cycle, in the middle of the cycle, from the
    first clock edge of each state to its last.
    """
    cycles = dwell / clock
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveError(f"dwell {dwell:g} s is not a whole number of {clock:g} s cycles")
    if len(samples) != len(starts):
        raise WaveError(f"{len(samples)} input samples for {len(starts)} states")
    errors = 0
    for places, (start, sample) in enumerate(zip(starts, samples)):
        for cycle in range(round(cycles)):
            moment = start + (cycle + 0.5) * clock
            if not time[0] <= moment <= time[-1]:
                raise WaveError(f"no samples at {moment:g} s")
            for code, value in zip(codes, sample):
                if abs(float(np.interp(moment, time, code)) - (value << places)) > 0.5:
                    errors += 1
    return errors


def code_pair(text):
    """An input sample written I,Q in whole codes."""
    try:
        i, q = (int(word) for word in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not I,Q in whole codes") from error
    return i, q


def interpolate_at(xs, ys, target):
    """Value of ys where xs first reaches target, xs rising."""
    for k in range(1, len(xs)):
        if (xs[k - 1] - target) * (xs[k] - target) <= 0 and xs[k] != xs[k - 1]:
            return ys[k - 1] + (target - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
    raise WaveError(f"{target:g} is outside {min(xs):g} to {max(xs):g}")


def phase_margin(freq, loop):
    """Phase margin in degrees from a complex loop gain against frequency."""
    if abs(np.angle(loop[0])) > math.pi / 2:
        raise WaveError("loop gain at the lowest frequency is not negative feedback")
    magnitude = np.abs(loop)
    above = magnitude >= 1
    if not above[0] or np.all(above):
        raise WaveError("loop gain does not cross unity inside the sweep")
    k = int(np.nonzero(~above)[0][0])
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    crossing = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.unwrap(np.angle(loop))
    angle = np.interp(crossing, np.log10(freq), phase)
    return 180.0 + math.degrees(angle), 10**crossing


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


# bench readers

def differential(waves):
    return column(waves, "time"), column(waves, "out")


def supply_current(waves):
    return column(waves, "isup")


def bench_function(args):
    waves = read_waves(args.waves)
    time, out = differential(waves)
    t_env, env = envelope(time, out)
    current = supply_current(waves)
    levels, currents = [], []
    for state, start in zip(("s8", "s4", "s2", "s1"), args.starts):
        first, last = state_window(start, args.dwell, args.measure)
        level = window_mean(t_env, env, first, last)
        supply = window_mean(time, current, first, last)
        levels.append(level)
        currents.append(supply)
        print(f"out_{state}_dbm = {dbm(level):.3f}")
        print(f"idd_{state}_ma = {supply * 1e3:.4f}")
    print(f"states_stepping = {states_stepping(levels, currents)}")
    if args.samples:
        codes = (column(waves, "icode"), column(waves, "qcode"))
        print(f"shift_errors = {shift_errors(time, codes, args.starts, args.dwell, args.clock, args.samples)}")


def bench_sweep(args):
    if not math.isfinite(args.vdd) or args.vdd <= 0:
        raise WaveError("no supply voltage (--vdd or SIGNOFF_VDD)")
    waves = read_waves(args.waves)
    time, out = differential(waves)
    t_env, env = envelope(time, out)
    t_in, source = envelope(time, column(waves, "vin"))
    current = supply_current(waves)
    gains, powers = [], []
    for start in args.starts:
        first, last = state_window(start, args.dwell, args.measure)
        level = window_mean(t_env, env, first, last)
        gains.append(20 * math.log10(level / window_mean(t_in, source, first, last)))
        powers.append(dbm(level))
    for power, gain in zip(powers, gains):
        print(f"sweep_point = {power:.3f} dBm, gain {gain:.3f} dB")
    small = gains[0]
    gain_at = interpolate_at(powers, gains, args.target_dbm)
    print(f"small_signal_gain_db = {small:.3f}")
    print(f"gain_deviation_db = {abs(gain_at - small):.4f}")
    print(f"expansion_db = {max(0.0, max(gains) - small):.4f}")
    try:
        print(f"p1db_dbm = {p1db(powers, gains):.3f}")
    except WaveError as error:
        print(f"p1db: {error}")
    if args.stress:
        worst = [stress(waves, *state_window(start, args.dwell, args.measure)) for start in args.starts]
        largest = []
        for name in worst[0]:
            values = [w[name] for w in worst]
            at_target = interpolate_at(powers, values, args.target_dbm)
            largest += [at_target, values[args.full]]
            print(f"stress {name}: {at_target:.4f} V at {args.target_dbm:g} dBm, "
                  f"{values[args.full]:.4f} V at full code")
        print(f"stress_v = {max(largest):.4f}")
    first, last = state_window(args.starts[args.full], args.dwell, args.measure)
    supply = window_mean(time, current, first, last)
    print(f"full_code_dbm = {powers[args.full]:.3f}")
    print(f"total_mw = {supply * args.vdd * 1e3:.3f}")


def p1db(powers, gains):
    """Output power where the gain has fallen 1 dB below its small-signal value."""
    drop = [gains[0] - g for g in gains]
    return interpolate_at(drop, powers, 1.0)


def stress(waves, start, stop):
    """Largest terminal voltages of the output-stage devices of both sides in a window.

    Each side names its drain, cascode source (mid) and cs gate as NODE_p and
    NODE_n; vcas and vssp are shared. Gate-drain is taken as a magnitude,
    because the cascode's drain swings above its gate.
    """
    time = column(waves, "time")
    mask = (time >= start) & (time <= stop)
    if not np.any(mask):
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    vssp = column(waves, "vssp")[mask]
    vcas = column(waves, "vcas")[mask]
    worst = dict.fromkeys(("cs_vds", "cs_vgs", "cs_vgd", "cas_vds", "cas_vgs", "cas_vgd"), -math.inf)
    for side in "pn":
        drain = column(waves, f"rfout_{side}")[mask]
        mid = column(waves, f"mid_{side}")[mask]
        gate = column(waves, f"gate_{side}")[mask]
        found = {"cs_vds": mid - vssp, "cs_vgs": gate - vssp, "cs_vgd": np.abs(gate - mid),
                 "cas_vds": drain - mid, "cas_vgs": vcas - mid, "cas_vgd": np.abs(vcas - drain)}
        for name, values in found.items():
            worst[name] = max(worst[name], float(np.max(values)))
    return worst


def kick_response(time, values, kick, early=0.5e-9, late=(2e-9, 3e-9)):
    """Residue of a kicked response: its peak late after the kick over its first peak."""
    first = np.abs(values[(time >= kick) & (time <= kick + early)])
    tail = np.abs(values[(time >= kick + late[0]) & (time <= kick + late[1])])
    if len(first) == 0 or len(tail) == 0:
        raise WaveError(f"record does not cover {kick:g} to {kick + late[1]:g} s")
    if np.max(first) <= 0:
        raise WaveError(f"no response to the kick at {kick:g} s")
    return float(np.max(tail) / np.max(first))


def growth_rate(time, values, kick, span=2e-9, step=0.25e-9):
    """Fitted growth of the peak amplitude after a kick, per ns (negative: decay)."""
    starts = np.arange(kick + step, kick + span, step)
    peaks = [np.max(np.abs(values[(time >= a) & (time < a + step)])) for a in starts]
    if len(peaks) < 3 or min(peaks) <= 0:
        raise WaveError(f"kick at {kick:g} s: response too short or zero")
    slope = np.polyfit(starts * 1e9, np.log(peaks), 1)[0]
    return float(slope)


def bench_stability(args):
    waves = read_waves(args.waves)
    time = column(waves, "time")
    residues = []
    for kick in args.kicks:
        for name in args.nodes:
            values = column(waves, name)
            residue = kick_response(time, values, kick)
            rate = growth_rate(time, values, kick)
            residues.append(residue)
            print(f"kick {kick * 1e9:g} ns, {name}: residue {residue:.4g}, growth {rate:.3f} per ns")
    print(f"cm_residue = {max(residues):.4g}")


def bench_backoff(args):
    waves = read_waves(args.waves)
    time, out = differential(waves)
    t_env, env = envelope(time, out)
    current = supply_current(waves)
    results = []
    for name, start in zip(("all_on", "picked"), args.starts):
        first, last = state_window(start, args.dwell, args.measure)
        level = window_mean(t_env, env, first, last)
        supply = window_mean(time, current, first, last)
        print(f"out_{name}_dbm = {dbm(level):.3f}")
        print(f"idd_{name}_ma = {supply * 1e3:.4f}")
        results.append(supply)
    print(f"current_ratio = {results[1] / results[0]:.4f}")


def unsettled_window(time, values, edge, stop, band, label):
    """Settling time, or the whole window where the record is still moving at its end."""
    try:
        return settle_time(time, values, edge, stop, band)
    except WaveError as error:
        print(f"event {label}: common mode {error}")
        return stop - edge


def bench_toggle(args):
    waves = read_waves(args.waves)
    time, out = differential(waves)
    t_env, env = envelope(time, out)
    commons = {}
    for section in args.sections.split(","):
        plus = column(waves, f"g{section}_p")
        minus = column(waves, f"g{section}_n")
        commons[section] = period_average(time, (plus + minus) / 2)
    vref_time, vref = period_average(time, column(waves, "vref"))

    delays = {"on": {}, "off": {}}
    for event in args.events:
        label, pin, near, stop_time = event.split(":")
        stop = float(stop_time)
        edge = control_edge(time, column(waves, pin), float(near) - 1e-9, stop)
        before = window_mean(t_env, env, edge - 1.5e-9, edge - 0.5e-9)
        settled = window_mean(t_env, env, stop - 2e-9, stop)
        try:
            final = final_value(t_env, env, stop, 0.01 * settled)
            envelope_ns = settle_time(t_env, env, edge, stop, 0.01 * final, final=final) * 1e9
        except WaveError as error:
            # a record still moving at the end of its window has not settled within it
            print(f"event {label}: envelope {error}")
            final, envelope_ns = settled, (stop - edge) * 1e9
        band = 0.01 * window_mean(vref_time, vref, stop - 2e-9, stop)
        cm_ns = max(unsettled_window(t, cm, edge, stop, band, label) for t, cm in commons.values()) * 1e9
        print(f"envelope_settle_ns = {envelope_ns:.3f}")
        print(f"cm_settle_ns = {cm_ns:.3f}")
        print(f"event {label}: envelope {envelope_ns:.3f} ns, common mode {cm_ns:.3f} ns")
        if label in args.successive:
            print(f"successive_settle_ns = {envelope_ns:.3f}")
        section, _, direction = label.partition("_")
        if len(section) == 1 and direction in delays:
            middle = crossing_time(t_env, env, edge, stop, (before + final) / 2)
            delays[direction][section] = (middle - edge) * 1e12
            print(f"delay_{label}_ps = {delays[direction][section]:.1f}")
    spreads = [max(d.values()) - min(d.values()) for d in delays.values() if len(d) > 1]
    if not spreads:
        raise WaveError("no section delays to compare for skew")
    print(f"skew_ps = {max(spreads):.1f}")


def bench_wake(args):
    waves = read_waves(args.waves)
    time, out = differential(waves)
    t_env, env = envelope(time, out)
    edge = control_edge(time, column(waves, "pd"), 0.0, args.stop)
    final = window_mean(t_env, env, args.stop - args.measure, args.stop)
    low, high = final * 10 ** (-1 / 20), final * 10 ** (1 / 20)
    mask = t_env >= edge
    outside = (env[mask] < low) | (env[mask] > high)
    if not np.any(outside):
        wake = 0.0
    else:
        wake = t_env[mask][np.nonzero(outside)[0][-1]] - edge
    print(f"final_dbm = {dbm(final):.3f}")
    print(f"wake_ns = {wake * 1e9:.3f}")


def bench_loop(args):
    for name in args.loops:
        path = os.path.join(args.folder, f"loop_{name}.txt")
        waves = read_waves(path)
        freq = column(waves, "frequency")
        tv = column(waves, "tv_re") + 1j * column(waves, "tv_im")
        ti = column(waves, "ti_re") + 1j * column(waves, "ti_im")
        margin, unity = phase_margin(freq, middlebrook(tv, ti))
        print(f"phase_margin_deg = {margin:.2f}")
        print(f"loop {name}: margin {margin:.2f} deg, unity gain {unity / 1e6:.1f} MHz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="envelope.py")
    sub = parser.add_subparsers(dest="bench", required=True)
    floats = dict(type=float, nargs="+")

    p = sub.add_parser("function")
    p.add_argument("waves")
    p.add_argument("--starts", **floats, required=True)
    p.add_argument("--dwell", type=float, required=True)
    p.add_argument("--measure", type=float, default=5e-9)
    p.add_argument("--samples", type=code_pair, nargs="+", default=[],
                   help="the controller's input sample in each state, I,Q")
    p.add_argument("--clock", type=float, default=6.25e-9)
    p.set_defaults(run=bench_function)

    p = sub.add_parser("sweep")
    p.add_argument("waves")
    p.add_argument("--starts", **floats, required=True)
    p.add_argument("--dwell", type=float, required=True)
    p.add_argument("--measure", type=float, default=SWEEP_MEASURE)
    p.add_argument("--full", type=int, required=True, help="index of the full-code level")
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    p.add_argument("--target-dbm", type=float, default=6.0)
    p.add_argument("--stress", action="store_true", help="also print the output-stage device voltages")
    p.set_defaults(run=bench_sweep)

    p = sub.add_parser("stability")
    p.add_argument("waves")
    p.add_argument("--kicks", **floats, required=True)
    p.add_argument("--nodes", nargs="+", default=["vssp", "vcas", "drain_cm"])
    p.set_defaults(run=bench_stability)

    p = sub.add_parser("backoff")
    p.add_argument("waves")
    p.add_argument("--starts", **floats, required=True)
    p.add_argument("--dwell", type=float, required=True)
    p.add_argument("--measure", type=float, default=5e-9)
    p.set_defaults(run=bench_backoff)

    p = sub.add_parser("toggle")
    p.add_argument("waves")
    p.add_argument("--events", nargs="+", required=True,
                   help="LABEL:PIN:NEAR:STOP, e.g. d_off:phi3:12e-9:24e-9")
    p.add_argument("--sections", default="a,b,c,d")
    p.add_argument("--successive", nargs="*", default=[],
                   help="labels of events that end a run of turn-ons at successive samples")
    p.set_defaults(run=bench_toggle)

    p = sub.add_parser("wake")
    p.add_argument("waves")
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--measure", type=float, default=10e-9)
    p.set_defaults(run=bench_wake)

    p = sub.add_parser("loop")
    p.add_argument("folder")
    p.add_argument("--loops", nargs="+", required=True)
    p.set_defaults(run=bench_loop)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except WaveError as error:
        print(f"envelope.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
