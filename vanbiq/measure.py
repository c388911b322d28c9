# ============================================================================
# measure.py  Waveform and response measurements for the benches
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    """A measurement that the data cannot support."""


def _checked(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    size = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != size:
            raise MeasureError("arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("data holds a value that is not finite")
    if size < 2:
        raise MeasureError("too few points")
    return out


def _complex_checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or len(frequency) < 2:
        raise MeasureError("frequency and response must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("data holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    return frequency, response


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def event_points(columns):
    """A mixed-signal table with one row for each time.

    ngspice writes a row before and after each digital event at the same
    time. The last row at each time is kept, since it holds the values that
    the event left.
    """
    time = np.asarray(columns["time"], dtype=float)
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time falls in the table")
    keep = np.append(step > 0, True)
    if keep.sum() < 2:
        raise MeasureError("too few points")
    return {name: np.asarray(column)[keep] for name, column in columns.items()}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, periods=None):
    """Mean frequency over whole periods between rising crossings after start."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if periods is not None:
        edges = edges[-(periods + 1):]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings of {level} after {start}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peaks(time, value, center):
    """Time and size of the largest excursion from center in each half cycle between crossings."""
    time, value = _checked(time, value)
    edges = np.sort(np.concatenate([crossings(time, value, center), crossings(time, value, center, rising=False)]))
    found = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((time > begin) & (time < end))[0]
        if len(inside) == 0:
            continue
        n = inside[np.argmax(np.abs(value[inside] - center))]
        found.append((time[n], abs(value[n] - center)))
    if not found:
        raise MeasureError("no whole half cycle in the record")
    return np.array(found).T


def growth_time(time, value, start, center, share=0.9):
    """Time from start to the first peak of share of the final amplitude, and that amplitude."""
    times, sizes = peaks(time, value, center)
    keep = times >= start
    times, sizes = times[keep], sizes[keep]
    if len(sizes) < 6:
        raise MeasureError("too few half cycles to judge the final amplitude")
    final = float(np.median(sizes[-4:]))
    if final <= 0:
        raise MeasureError("no oscillation")
    reached = np.nonzero(sizes >= share * final)[0]
    return times[reached[0]] - start, final


def settle_time(time, value, start, tolerance, final=None):
    """Time from start after which value stays within tolerance of its final value."""
    time, value = _checked(time, value)
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise MeasureError("no data after start")
    final = value[-1] if final is None else final
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(value) - 1:
        raise MeasureError("the signal has not settled by the end of the record")
    return time[outside[-1] + 1] - start


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def uniform(time, value, start, stop, points):
    """Value resampled on points uniform steps over [start, stop)."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start}..{stop} lies outside the record {time[0]}..{time[-1]}")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def thd(time, value, fundamental, periods, harmonics=9, points=4096):
    """THD in percent over the last whole periods of the record."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number")
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    start = stop - periods / fundamental
    _, samples = uniform(time, value, start, stop, points)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / points
    bins = periods * np.arange(1, harmonics + 1)
    bins = bins[bins < len(spectrum)]
    if len(bins) < 2:
        raise MeasureError("too few points for the harmonics asked")
    base = spectrum[bins[0]]
    if base <= 0:
        raise MeasureError("no fundamental")
    return 100 * np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) / base


def tones(time, value, frequencies, start, stop):
    """Complex amplitudes of the given tones, fitted together with an offset by least squares."""
    time, value = _checked(time, value)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4 * len(frequencies) + 2:
        raise MeasureError("too few points in the window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the record")
    t, v = time[keep], value[keep]
    columns = [np.ones_like(t)]
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    return np.array([complex(solution[1 + 2 * n], -solution[2 + 2 * n]) for n in range(len(frequencies))])


# ----------------------------------------------------------------------------
# Small-signal responses
# ----------------------------------------------------------------------------

def corner(frequency, response, drop_db=3.0):
    """First frequency at which |response| falls drop_db below its value at the lowest frequency."""
    frequency, response = _complex_checked(frequency, response)
    magnitude = 20 * np.log10(np.abs(response))
    level = magnitude[0] - drop_db
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError(f"the response never falls {drop_db} dB below its low-frequency value")
    n = below[0]
    if n == 0:
        raise MeasureError("the response starts below its own reference")
    f0, f1 = np.log10(frequency[n - 1]), np.log10(frequency[n])
    m0, m1 = magnitude[n - 1], magnitude[n]
    return 10 ** (f0 + (level - m0) * (f1 - f0) / (m1 - m0))


def natural(frequency, response):
    """Natural frequency and Q of a second-order low-pass, from its -90 degree point."""
    frequency, response = _complex_checked(frequency, response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * np.round(phase[0] / 360)
    past = np.nonzero(phase < -90)[0]
    if len(past) == 0 or past[0] == 0:
        raise MeasureError("the phase does not pass -90 degrees inside the sweep")
    n = past[0]
    share = (-90 - phase[n - 1]) / (phase[n] - phase[n - 1])
    f90 = 10 ** (np.log10(frequency[n - 1]) + share * np.log10(frequency[n] / frequency[n - 1]))
    gain = np.exp(np.interp(np.log(f90), np.log(frequency), np.log(np.abs(response))))
    return f90, gain / np.abs(response[0])


def phase_margins(frequency, loop):
    """Margin at every unity crossing of the loop gain, rising or falling, as (frequency, degrees)."""
    frequency, loop = _complex_checked(frequency, loop)
    magnitude = np.log(np.abs(loop))
    sign = magnitude > 0
    found = []
    for n in np.nonzero(sign[:-1] != sign[1:])[0]:
        share = -magnitude[n] / (magnitude[n + 1] - magnitude[n])
        f = np.exp(np.log(frequency[n]) + share * np.log(frequency[n + 1] / frequency[n]))
        value = loop[n] + share * (loop[n + 1] - loop[n])
        found.append((f, 180.0 - abs(np.degrees(np.angle(value)))))
    return found


def phase_margin(frequency, loop):
    """Smallest margin over every unity crossing. The sweep must end with the loop gain below one."""
    frequency, loop = _complex_checked(frequency, loop)
    if abs(loop[-1]) >= 1:
        raise MeasureError("the sweep ends with the loop gain still at or above one")
    found = phase_margins(frequency, loop)
    if not found:
        raise MeasureError("the loop gain never crosses one")
    return min(margin for _, margin in found)


def tian(v_driver, v_load, probe_current):
    """Loop gain from the two runs of a Tian probe (Middlebrook's double injection).

    v_driver and v_load are the node voltages either side of the probe's
    voltage source with it excited, and probe_current is the current from the
    driver side into the load side with the probe's 1 A current source
    excited into the driver side.
    """
    v_driver, v_load, probe_current = (np.asarray(a, dtype=complex) for a in (v_driver, v_load, probe_current))
    if np.any(v_load == 0) or np.any(probe_current == 0):
        raise MeasureError("a probe run returned zero")
    voltage_ratio = -v_driver / v_load
    current_ratio = (1 - probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    frequency, density = _checked(frequency, density)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise MeasureError(f"band {low}..{high} Hz lies outside the sweep {frequency[0]}..{frequency[-1]} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))
