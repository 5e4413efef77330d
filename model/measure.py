"""Edges, widths and codes read from ngspice waveforms.

Waveforms come from `wrdata` with wr_singlescale and wr_vecnames set: one header line of
names, then one row a time point with the time first.
"""

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveforms(path):
    """Return a dict of name -> array, with the time under 'time'."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise WaveformError(f"{path}: no header of names")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise WaveformError(f"{path}: time does not rise")
    waves = {name: data[:, i] for i, name in enumerate(header)}
    waves["time"] = data[:, 0]
    return waves


def crossings(time, value, level, rising):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level, start=None, stop=None):
    """(rise, fall) pairs of the positive pulses between start and stop.

    The node must be low at start and at stop. A fall with no rise before it
    (edges swapped) or a rise with no fall after it (a waveform cut short) raises.
    """
    window = np.ones(time.shape, bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    t, v = time[window], value[window]
    if t.size < 2:
        raise WaveformError("no samples in the window")
    if v[0] > level:
        raise WaveformError(f"high at {t[0]:.4g} s, where a pulse may not have begun")
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    if rises.size != falls.size:
        raise WaveformError(f"{rises.size} rising and {falls.size} falling edges: waveform cut short")
    if rises.size and np.any(falls <= rises):
        raise WaveformError("a falling edge comes before its rising edge")
    return np.column_stack([rises, falls]) if rises.size else np.empty((0, 2))


def widths(time, value, level, start=None, stop=None):
    edges = pulses(time, value, level, start, stop)
    return edges[:, 1] - edges[:, 0]


def count_rises(time, value, level, start=None, stop=None):
    window = np.ones(time.shape, bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    return int(crossings(time[window], value[window], level, True).size)


def johnson_cells(bits):
    """Cells passed in the last pass, from the Johnson bits j1 to j8 (lists of 0 and 1)."""
    bits = [int(b) for b in bits]
    if len(bits) != 8 or any(b not in (0, 1) for b in bits):
        raise ValueError(f"not eight Johnson bits: {bits}")
    ones = sum(bits)
    expected = [1] * ones + [0] * (8 - ones) if bits[0] else [0] * (8 - ones) + [1] * ones
    if bits != expected:
        raise ValueError(f"not a Johnson code: {bits}")
    if bits[0]:
        return ones
    return 0 if ones == 0 else 16 - ones


def logic_level(value, vdd):
    """0 or 1 for a settled logic node, and an error for one between the rails."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise ValueError(f"node at {value:.3f} V is not a logic level at {vdd} V")


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])
