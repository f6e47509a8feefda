"""Parameters of the ebeseg envelope model from transistor runs, and its two-tone spectrum."""
import math

import numpy as np

from envelope import (F0, POINTS_PER_PERIOD, WaveError, boxcar, carrier_components, column, read_waves,
                      window_mean)

SECTIONS = "abcd"
SWITCHED = "bcd"
STATES = ("s1", "s2", "s4", "s8")
DYNAMIC_NAMES = ("delay_on", "delay_off", "omega_on", "omega_off", "damping_on", "damping_off")

# a control edge reaches the envelope within a few ns; 5 ns at most keeps an edge
# delayed by either direction in its order, since edges come at least 6.25 ns apart
START = {"delay_on": 1.5, "delay_off": 0.8, "omega_on": 3.0, "omega_off": 6.0, "damping_on": 0.7, "damping_off": 0.7}
LOWER = {"delay_on": 0.0, "delay_off": 0.0, "omega_on": 0.3, "omega_off": 0.3, "damping_on": 0.2, "damping_off": 0.2}
UPPER = {"delay_on": 5.0, "delay_off": 5.0, "omega_on": 40.0, "omega_off": 40.0, "damping_on": 0.95, "damping_off": 0.95}


# envelopes and edges

def complex_envelope(time, values, f0=F0):
    """The envelope reader's complex envelope, from a record of two carrier periods or more.

    Returns the uniform grid, the window centres and the envelope at those centres.
    """
    grid, centre, average = carrier_components(time, values, f0)
    if len(grid) < 2 * POINTS_PER_PERIOD:
        raise WaveError("record shorter than two carrier periods")
    return grid, centre, average


def control_edges(time, signal):
    """Initial level (0 or 1) and edges (time, level after) of a control source, at mid swing."""
    high, low = float(np.max(signal)), float(np.min(signal))
    above = signal > (high + low) / 2
    if high - low < 0.5:
        return int(signal[0] > 0.5), []
    middle = (high + low) / 2
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        moment = time[k] + (middle - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        edges.append((float(moment), int(above[k + 1])))
    return int(above[0]), edges


# gains

def read_gain(path):
    """Frequencies and complex gain of one state from an ac run."""
    waves = read_waves(path)
    freq = column(waves, "frequency")
    gain = column(waves, "gain_re") + 1j * column(waves, "gain_im")
    if len(freq) < 2 or np.any(np.abs(gain) == 0):
        raise WaveError(f"{path}: needs a gain at two frequencies or more")
    return freq, gain


def carrier_gain(freq, gain, f0=F0):
    k = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[k] - f0) > 1e-6 * f0:
        raise WaveError(f"no gain at {f0:g} Hz")
    return complex(gain[k])


def group_delay(freq, gain):
    """Envelope delay in seconds from the phase slope between the outer frequencies."""
    phase = np.unwrap(np.angle(gain))
    return float(-(phase[-1] - phase[0]) / (2 * math.pi * (freq[-1] - freq[0])))


def section_gains(state_gains):
    """Each section's contribution from the gains of the nested states S1, S2, S4, S8."""
    missing = [state for state in STATES if state not in state_gains]
    if missing:
        raise WaveError(f"no gain for {', '.join(missing)}")
    ordered = [state_gains[state] for state in STATES]
    return dict(zip(SECTIONS, [ordered[0]] + [upper - lower for lower, upper in zip(ordered, ordered[1:])]))


# compression

def plateau_gains(centre, out, drive, windows):
    """Complex gain and drive amplitude over each (start, stop) window."""
    levels, gains = [], []
    for start, stop in windows:
        level_in = window_mean(centre, drive, start, stop)
        level_out = window_mean(centre, out, start, stop)
        if abs(level_in) == 0:
            raise WaveError(f"no drive between {start:g} and {stop:g} s")
        levels.append(abs(level_in))
        gains.append(level_out / level_in)
    return np.array(levels), np.array(gains)


def fit_compression(levels, gains):
    """Complex gain against drive amplitude as g0 (1 + am3 r^2 + am5 r^4).

    levels are in units of full code. Returns g0, am3, am5 and the largest
    misfit in dB.
    """
    levels, gains = np.asarray(levels, float), np.asarray(gains, complex)
    if len(levels) < 4 or len(set(np.round(levels, 6))) < 4:
        raise WaveError("a compression fit needs four drive levels or more")
    basis = np.array([np.ones_like(levels), levels**2, levels**4]).T.astype(complex)
    coefficients, *_ = np.linalg.lstsq(basis, gains, rcond=None)
    g0, am3, am5 = coefficients[0], coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]
    misfit = np.max(np.abs(20 * np.log10(np.abs(basis @ coefficients) / np.abs(gains))))
    return complex(g0), complex(am3), complex(am5), float(misfit)


# section settling

def second_order_step(elapsed, target, deviation, slope, omega, damping):
    """Level and slope, elapsed after a start at target + deviation with the given slope.

    The enable obeys e'' + 2 zeta w e' + w^2 (e - u) = 0 with zeta below 1.
    """
    sigma = damping * omega
    natural = omega * math.sqrt(1 - damping**2)
    decay = np.exp(-sigma * elapsed)
    cos, sin = np.cos(natural * elapsed), np.sin(natural * elapsed)
    value = decay * (deviation * cos + (slope + sigma * deviation) / natural * sin)
    rate = decay * (slope * cos - (sigma * slope + omega**2 * deviation) / natural * sin)
    return target + value, rate


def settle(elapsed, level, value, slope, dynamics):
    direction = "on" if level else "off"
    return second_order_step(elapsed, level, value - level, slope,
                             dynamics[f"omega_{direction}"], dynamics[f"damping_{direction}"])


def section_enable(time_ns, start, edges_ns, dynamics):
    """Enable of one section against time.

    Each control edge, delayed by its direction's own delay, starts a
    second-order step towards the new level from wherever the last one had
    got to. dynamics holds delay_on and delay_off (ns), omega_on and
    omega_off (rad/ns), damping_on and damping_off.
    """
    events = [(edge + dynamics["delay_on" if level else "delay_off"], level) for edge, level in edges_ns]
    result = np.full(len(time_ns), float(start))
    level, value, slope, since = start, float(start), 0.0, None
    for k, (moment, new_level) in enumerate(events):
        if since is not None:
            value, slope = (float(part) for part in settle(moment - since, level, value, slope, dynamics))
        level, since = new_level, moment
        stop = events[k + 1][0] if k + 1 < len(events) else math.inf
        mask = (time_ns >= moment) & (time_ns < stop)
        result[mask] = settle(time_ns[mask] - since, level, value, slope, dynamics)[0]
    return result


def enable_columns(grid_ns, controls, vector):
    """Boxcar-averaged enables of sections A to D for one parameter vector."""
    columns = [np.ones(len(grid_ns))]
    for index, section in enumerate(SWITCHED):
        dynamics = dict(zip(DYNAMIC_NAMES, vector[index * 6:(index + 1) * 6]))
        start, edges = controls[section]
        columns.append(section_enable(grid_ns, start, edges, dynamics))
    return np.array([boxcar(values) for values in columns]).T


def fit_settling(grid_ns, envelope, controls, iterations=80):
    """Delays and step responses of sections B, C and D fitted to a record of state changes.

    envelope is the complex envelope that complex_envelope gives for the
    uniform grid grid_ns, and controls holds each section's (start, edges)
    in ns. The sections' complex contributions enter linearly and are solved
    at every step, so only the dynamics are fitted. Returns the dynamics of
    each section and the rms misfit against the largest envelope.
    """
    if len(envelope) != len(grid_ns) - POINTS_PER_PERIOD + 1:
        raise WaveError("envelope and grid do not match")
    for section in SWITCHED:
        if section not in controls or not controls[section][1]:
            raise WaveError(f"section {section} never switches in the record")

    def residual(vector):
        columns = enable_columns(grid_ns, controls, vector)
        weights, *_ = np.linalg.lstsq(columns, envelope, rcond=None)
        error = columns @ weights - envelope
        return np.concatenate([error.real, error.imag])

    start = np.array([START[name] for name in DYNAMIC_NAMES] * len(SWITCHED))
    lower = np.array([LOWER[name] for name in DYNAMIC_NAMES] * len(SWITCHED))
    upper = np.array([UPPER[name] for name in DYNAMIC_NAMES] * len(SWITCHED))
    vector = levenberg_marquardt(residual, start, lower, upper, iterations)
    misfit = math.sqrt(2 * np.mean(residual(vector) ** 2)) / float(np.max(np.abs(envelope)))
    fitted = {section: dict(zip(DYNAMIC_NAMES, map(float, vector[index * 6:(index + 1) * 6])))
              for index, section in enumerate(SWITCHED)}
    return fitted, misfit


def levenberg_marquardt(residual, start, lower, upper, iterations):
    vector = np.clip(np.asarray(start, float), lower, upper)
    error = residual(vector)
    cost = float(error @ error)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(vector)))
        for k in range(len(vector)):
            step = 1e-4 * max(1.0, abs(vector[k]))
            trial = vector.copy()
            trial[k] += step
            jacobian[:, k] = (residual(trial) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        scale = np.diag(np.diag(normal)) + 1e-12 * np.eye(len(vector))
        improved = False
        while damping < 1e10:
            trial = np.clip(vector + np.linalg.solve(normal + damping * scale, -gradient), lower, upper)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                improved = cost - trial_cost > 1e-9 * cost
                vector, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return vector


# parameter file

def parameter_lines(gains, am3, am5, drive_delay_ns, dynamics):
    """Lines of the model's parameter file, in the order that the model lists them."""
    lines = []
    for section in SECTIONS:
        lines += [f"gain_{section}_re {gains[section].real:.9e}", f"gain_{section}_im {gains[section].imag:.9e}"]
    lines += [f"am3_re {am3.real:.9e}", f"am3_im {am3.imag:.9e}", f"am5_re {am5.real:.9e}", f"am5_im {am5.imag:.9e}"]
    lines.append(f"drive_delay_ns {drive_delay_ns:.6f}")
    for section in SWITCHED:
        values = dynamics[section]
        lines += [f"delay_on_{section}_ns {values['delay_on']:.6f}", f"delay_off_{section}_ns {values['delay_off']:.6f}",
                  f"omega_on_{section}_rad_per_ns {values['omega_on']:.6f}",
                  f"omega_off_{section}_rad_per_ns {values['omega_off']:.6f}",
                  f"damping_on_{section} {values['damping_on']:.6f}", f"damping_off_{section} {values['damping_off']:.6f}"]
    return lines


# two-tone spectrum

def tone_lines(time_ns, values, spacing_hz, orders=(-3, -1, 1, 3)):
    """Complex amplitudes at multiples of half the tone spacing of a complex record.

    The record must be uniformly sampled over a whole number of periods of
    the tone pattern, so that every line falls on a bin of its own.
    """
    time_ns, values = np.asarray(time_ns, float), np.asarray(values, complex)
    if len(time_ns) < 16 or not np.all(np.isfinite(values)):
        raise WaveError("two-tone record is too short or holds a non-finite value")
    step = (time_ns[-1] - time_ns[0]) / (len(time_ns) - 1)
    if np.max(np.abs(np.diff(time_ns) - step)) > 1e-3 * step:
        raise WaveError("two-tone record is not uniformly sampled")
    span = step * len(time_ns) * 1e-9
    periods = span * spacing_hz / 2
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise WaveError(f"record of {span * 1e9:g} ns is not a whole number of tone periods")
    spectrum = np.fft.fft(values) / len(values)
    return {order: complex(spectrum[order * int(round(periods)) % len(values)]) for order in orders}


def im3_dbc(lines):
    """Worse of the lower and upper third-order products against the tone beside each."""
    for order in (-3, -1, 1, 3):
        if order not in lines:
            raise WaveError(f"no line at order {order}")
    if abs(lines[-1]) == 0 or abs(lines[1]) == 0:
        raise WaveError("a tone is missing from the record")
    lower = 20 * math.log10(max(abs(lines[-3]), 1e-300) / abs(lines[-1]))
    upper = 20 * math.log10(max(abs(lines[3]), 1e-300) / abs(lines[1]))
    return max(lower, upper), lower, upper
