"""Measurements made on bench output: figures from logs, tuning span, HD3, edges."""

import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(?:at=.*)?$")


class MeasureError(RuntimeError):
    pass


def read_figures(text):
    """Every 'name = number' line of an ngspice log, last value wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def tune_figures(f0_by_code):
    """Span ratios and the largest step from f0 at every (n3, n4) in 4..8."""
    codes = [(n3, n4) for n3 in range(4, 9) for n4 in range(4, 9)]
    missing = [code for code in codes if code not in f0_by_code]
    if missing:
        raise MeasureError(f"no f0 for unit counts {missing}")
    values = np.array([f0_by_code[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("f0 must be positive at every code")

    nominal = f0_by_code[(6, 6)]
    ordered = np.sort(values)
    steps = ordered[1:] / ordered[:-1] - 1.0
    return {
        "span_low_ratio": f0_by_code[(4, 4)] / nominal,
        "span_high_ratio": f0_by_code[(8, 8)] / nominal,
        "step_max_pct": 100.0 * float(np.max(steps)),
    }


def history_pct(first, again):
    """Change of one code's f0 between its first and a later analysis, in percent."""
    if not (np.isfinite(first) and np.isfinite(again)) or first <= 0 or again <= 0:
        raise MeasureError("both frequencies must be positive")
    return 100.0 * abs(again - first) / first


def tune_codes_from_figures(figures):
    pattern = re.compile(r"^f0_([4-8])_([4-8])_hz$")
    table = {}
    for name, value in figures.items():
        match = pattern.match(name)
        if match:
            table[(int(match.group(1)), int(match.group(2)))] = value
    return table


def harmonics(time, value, frequency, periods, orders=(1, 2, 3)):
    """Amplitudes of the given harmonics over the last whole periods, by least squares."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 16 or time.size != value.size:
        raise MeasureError("waveform too short or garbled")
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasureError("waveform shorter than the periods asked for")

    # uniform grid over whole periods, so the harmonics stay orthogonal
    points = int(periods * 64)
    grid = start + np.arange(points) * (periods / frequency) / points
    sampled = np.interp(grid, time, value)
    columns = [np.ones_like(grid)]
    for order in orders:
        phase = 2 * math.pi * order * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return {order: math.hypot(solution[1 + 2 * k], solution[2 + 2 * k]) for k, order in enumerate(orders)}


def hd3_dbc(time, value, frequency, periods):
    amplitude = harmonics(time, value, frequency, periods)
    if amplitude[1] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(amplitude[3], 1e-30) / amplitude[1])


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("waveform too short or garbled")
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settled_toggle_time(edges, t_enable, tolerance=0.05, run=8):
    """Time after t_enable of the first edge from which `run` periods stay within
    tolerance of the final period, taken from the last `run` periods."""
    edges = np.asarray([e for e in edges if e >= t_enable], dtype=float)
    if edges.size < 2 * run + 1:
        raise MeasureError(f"only {edges.size} comparator edges after enable")
    periods = np.diff(edges)
    final = float(np.median(periods[-run:]))
    good = np.abs(periods / final - 1.0) <= tolerance
    for k in range(periods.size - run + 1):
        if np.all(good[k:k + run]):
            return edges[k] - t_enable, 1.0 / final
    raise MeasureError("comparator never settled to a steady period")


def follows(comparator_hz, node_edges, tolerance=0.05, run=8):
    """True when node 1's own crossings repeat at the comparator's frequency."""
    node_edges = np.asarray(node_edges, dtype=float)
    if node_edges.size < run + 1:
        return False
    node_hz = 1.0 / float(np.median(np.diff(node_edges[-(run + 1):])))
    return abs(node_hz / comparator_hz - 1.0) <= tolerance


def peak_amplitude(time, value, start, stop):
    """Half the peak-to-peak of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasureError("no samples in the amplitude window")
    return 0.5 * (np.max(value[window]) - np.min(value[window]))


def read_columns(path, columns):
    """wrdata output: time and value pairs, one pair a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data
