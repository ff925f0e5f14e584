"""Measurements on ngspice results for the sokel-tune benches."""

import math
import re

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """A record that cannot give the figure asked of it."""


def read_columns(path, columns):
    """Read a wrdata file: each row holds (scale, value) pairs, one pair a vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {rows.shape[1]} in {rows.shape[0]} rows")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale = rows[:, 0]
    return scale, [rows[:, 2 * k + 1] for k in range(columns)]


def read_figures(path):
    """Read the 'name = number' lines of a log into a dictionary."""
    figures = {}
    pattern = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError("missing figure: " + ", ".join(missing))
    return [figures[name] for name in names]


def _response(frequency, magnitude):
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.size < 5 or frequency.size != magnitude.size:
        raise MeasureError("too few points for a resonance")
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError("frequency must rise and magnitude be positive")
    return frequency, 20 * np.log10(magnitude)


def peak(frequency, magnitude):
    """Frequency and gain in dB of the largest point, and whether it lies inside the sweep."""
    frequency, db = _response(frequency, magnitude)
    index = int(np.argmax(db))
    return frequency[index], db[index], 0 < index < db.size - 1


def _band(frequency, magnitude):
    """Peak frequency, peak gain in dB and the -3 dB frequencies of a bandpass response."""
    frequency, db = _response(frequency, magnitude)
    peak = int(np.argmax(db))
    if peak == 0 or peak == db.size - 1:
        raise MeasureError("the peak lies at the edge of the sweep")
    logf = np.log10(frequency)
    a, b, c = np.polyfit(logf[peak - 1:peak + 2] - logf[peak], db[peak - 1:peak + 2], 2)
    shift = -b / (2 * a) if a < 0 else 0.0
    f0 = 10 ** (logf[peak] + shift)
    gain = c - b * b / (4 * a) if a < 0 else db[peak]
    level = gain - 3.0103
    below = np.nonzero(db[:peak] < level)[0]
    above = np.nonzero(db[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the -3 dB points lie outside the sweep")
    i = below[-1]
    low = 10 ** np.interp(level, [db[i], db[i + 1]], [logf[i], logf[i + 1]])
    j = peak + above[0]
    high = 10 ** np.interp(level, [db[j], db[j - 1]], [logf[j], logf[j - 1]])
    return f0, gain, low, high


def resonance(frequency, magnitude):
    """Peak frequency, peak gain in dB and -3 dB quality factor of a bandpass response."""
    f0, gain, low, high = _band(frequency, magnitude)
    return f0, gain, f0 / (high - low)


def phase_turn(frequency, magnitude, real, imaginary):
    """Change of phase in degrees from the lower to the upper -3 dB frequency of a resonance.

    A pole pair in the left half plane turns the phase back by about 90 degrees, a pair in the right
    half plane forward by as much, and the magnitude alone cannot tell them apart.
    """
    frequency = np.asarray(frequency, float)
    real = np.asarray(real, float)
    imaginary = np.asarray(imaginary, float)
    if real.shape != frequency.shape or imaginary.shape != frequency.shape:
        raise MeasureError("the phase record does not match the magnitude record")
    if not (np.all(np.isfinite(real)) and np.all(np.isfinite(imaginary))) or np.any(np.hypot(real, imaginary) <= 0):
        raise MeasureError("the phase record holds a zero or a value that is not finite")
    _, _, low, high = _band(frequency, magnitude)
    phase = np.unwrap(np.arctan2(imaginary, real))
    step = np.max(np.abs(np.diff(phase)))
    if step > math.pi / 4:
        raise MeasureError(f"the phase moves by {math.degrees(step):.0f} degrees between two points")
    logf = np.log10(frequency)
    ends = np.interp(np.log10([low, high]), logf, phase)
    return math.degrees(ends[1] - ends[0])


def whole_periods(time, frequency, periods, end=None):
    """Start and end of the last whole periods of a record."""
    time = np.asarray(time, float)
    if end is None:
        end = time[-1]
    start = end - periods / frequency
    if start < time[0] or periods < 1:
        raise MeasureError("the record is shorter than the periods asked for")
    return start, end


def harmonics(time, value, frequency, periods, count=9, end=None):
    """Amplitudes of harmonics 1 to count over the last whole periods."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size != value.size or time.size < 16 or np.any(np.diff(time) < 0):
        raise MeasureError("the record is not a rising time series")

    # wrdata prints time to eight digits, so two points a few ps apart share a stamp
    later = np.append(np.diff(time) > 0, True)
    time, value = time[later], value[later]
    start, end = whole_periods(time, frequency, periods, end)
    points = 64 * count * periods
    grid = start + (end - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / points * 2
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd_db(time, value, frequency, periods, last_harmonic=9, end=None):
    """Total harmonic distortion from harmonics 2 to last_harmonic, in dB."""
    amplitude = harmonics(time, value, frequency, periods, last_harmonic, end)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


def settle_time(time, value, reference, tolerance, start):
    """Time from start until value stays within tolerance of reference.

    A record that ends outside the band gives the whole length after start, a lower bound.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    reference = np.broadcast_to(np.asarray(reference, float), value.shape)
    if start < time[0] or start > time[-1]:
        raise MeasureError("start lies outside the record")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - reference) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return time[-1] - start
    return time[last + 1] - start


def crossing(time, value, level, rising=True, after=None):
    """First time after 'after' at which value crosses level in the given sense."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if after is not None:
        keep = time >= after
        time, value = time[keep], value[keep]
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    if index.size == 0:
        raise MeasureError("no crossing")
    i = index[0]
    return time[i] - value[i] * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def mean_over_periods(time, value, frequency, periods, end=None):
    """Mean of value over the last whole periods, by the trapezoidal rule."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    start, end = whole_periods(time, frequency, periods, end)
    grid = np.linspace(start, end, 200 * periods + 1)
    samples = np.interp(grid, time, value)
    return float(trapezoid(samples, grid) / (end - start))


def integrated_noise(frequency, density, low, high):
    """Root of the integrated noise power density between low and high (V rms)."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError("the noise sweep does not span the band")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    keep = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    return math.sqrt(trapezoid(density[keep] ** 2, frequency[keep]))


def lowest_over_periods(time, values, frequency, periods, end=None):
    """Lowest value of one or more records over the last whole periods."""
    time = np.asarray(time, float)
    records = np.atleast_2d(np.asarray(values, float))
    if records.shape[1] != time.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the record is not a rising time series")
    if not np.all(np.isfinite(records)) or not np.all(np.isfinite(time)):
        raise MeasureError("the record holds a value that is not finite")
    start, end = whole_periods(time, frequency, periods, end)
    inside = (time >= start) & (time <= end)
    edges = [np.interp([start, end], time, record) for record in records]
    return float(min(np.min(records[:, inside]), np.min(edges)))


def tuning_current_gap(at_op, after_done, tolerance=0.01):
    """Relative gap between the tuning current at an operating point and after done.

    Raises when either current is missing, not finite or not positive, or when the gap exceeds tolerance.
    """
    for name, current in (("at the operating point", at_op), ("after done", after_done)):
        if current is None or not math.isfinite(current) or current <= 0:
            raise MeasureError(f"tuning current {name} is {current}, not a positive current")
    gap = abs(at_op / after_done - 1)
    if gap > tolerance:
        raise MeasureError(f"tuning current at the operating point is {at_op:.4g} A, after done "
                           f"{after_done:.4g} A ({100 * gap:.2f} % apart, at most {100 * tolerance:g} %)")
    return gap


def fine_step_pct(f0_found, f0_neighbour, found, neighbour):
    """Step of f0 between a fine code and its neighbour, upper code over lower, in percent."""
    if abs(neighbour - found) != 1:
        raise MeasureError(f"fine codes {found} and {neighbour} are not neighbours")
    for frequency in (f0_found, f0_neighbour):
        if not math.isfinite(frequency) or frequency <= 0:
            raise MeasureError(f"centre frequency {frequency} is not a positive frequency")
    upper, lower = (f0_neighbour, f0_found) if neighbour > found else (f0_found, f0_neighbour)
    return 100 * (upper / lower - 1)
