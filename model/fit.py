"""Parameters of the Verilog-A model from block simulations, and the figures read from the model."""

import math

import numpy as np
from scipy.integrate import trapezoid

from sokel.measure import MeasureError

FINE_BITS = 6
TRIM_BITS = 3


def odd_terms(voltage, current, span=0.1):
    """Linear and cubic coefficients of a transfer curve within +-span, from a fifth-order fit."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.size != current.size or not np.all(np.isfinite(current)) or not np.all(np.isfinite(voltage)):
        raise MeasureError("the transfer curve is garbled")
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 9 or voltage[inside].min() > -0.9 * span or voltage[inside].max() < 0.9 * span:
        raise MeasureError(f"the sweep does not cover +-{span} V with 9 points")
    coefficients = np.polyfit(voltage[inside] / span, current[inside], 5)
    linear = coefficients[4] / span
    cubic = coefficients[2] / span ** 3
    return linear, cubic


def tail_weights(currents):
    """Weight of each fine bit, the tail current at code 2**i over that at code 0, less one."""
    if len(currents) != FINE_BITS + 1 or any(not math.isfinite(c) or c <= 0 for c in currents):
        raise MeasureError(f"need {FINE_BITS + 1} positive tail currents, codes 0 and 1 to 32")
    return [currents[i + 1] / currents[0] - 1 for i in range(FINE_BITS)]


def tail_ratio(weights, code):
    """Tail current over its value at code 0, from the bit weights."""
    if not 0 <= code < 2 ** FINE_BITS:
        raise MeasureError(f"fine code {code} outside 0 to {2 ** FINE_BITS - 1}")
    return 1 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def degeneration(codes, gm_eff, weights):
    """Effective degeneration ra and k = gm*ra at code 0 from gm' at several codes.

    gm' = gm/(1 + gm*ra) with gm proportional to the tail current, so 1/gm' = ra + (ra/k0)/s is a line in 1/s.
    """
    gm_eff = np.asarray(gm_eff, float)
    if len(codes) != gm_eff.size or gm_eff.size < 2:
        raise MeasureError("need gm' at two codes or more")
    if not np.all(np.isfinite(gm_eff)) or np.any(gm_eff <= 0):
        raise MeasureError("gm' must be positive at every code")
    inverse_ratio = np.array([1 / tail_ratio(weights, code) for code in codes])
    if np.ptp(inverse_ratio) <= 0:
        raise MeasureError("the codes give one tail current only")
    slope, ra = np.polyfit(inverse_ratio, 1 / gm_eff, 1)
    if ra <= 0 or slope <= 0:
        raise MeasureError(f"gm' does not follow gm/(1 + gm*ra): ra {ra:.4g}, ra/k0 {slope:.4g}")
    return ra, ra / slope


def effective_gm(ra, k0, ratio):
    k = k0 * ratio
    return k / (1 + k) / ra


def cubic_voltage(ratios, k0, cubics):
    """vn in cubic/linear = -1/(12*vn**2*(1 + k)**3), from every code whose cubic term compresses."""
    values = []
    for ratio, cubic in zip(ratios, cubics):
        if cubic < 0:
            values.append(-1 / (12 * cubic * (1 + k0 * ratio) ** 3))
    if not values:
        raise MeasureError("no code gives a compressing cubic term")
    return math.sqrt(math.exp(np.mean(np.log(values))))


def trim_steps(capacitances):
    """Capacitance at trim 0 and the step of each trim bit, from trims 0, 1, 2 and 4."""
    if len(capacitances) != TRIM_BITS + 1 or any(not math.isfinite(c) or c <= 0 for c in capacitances):
        raise MeasureError(f"need {TRIM_BITS + 1} positive capacitances, trims 0, 1, 2 and 4")
    return capacitances[0], [c - capacitances[0] for c in capacitances[1:]]


def second_half(first, second):
    """Capacitance that a bank's second half adds at its base and with each trim group.

    first holds the node capacitance at trims 0, 1, 2 and 4 in the 100 kHz mode, second at the same trims
    in the 50 kHz mode, where each trim group of the second half is switched with the first's.
    """
    if len(first) != TRIM_BITS + 1 or len(second) != TRIM_BITS + 1:
        raise MeasureError(f"need {TRIM_BITS + 1} capacitances in each mode, trims 0, 1, 2 and 4")
    if any(not math.isfinite(c) or c <= 0 for c in list(first) + list(second)):
        raise MeasureError("every capacitance must be positive")
    added = [high - low for low, high in zip(first, second)]
    base = added[0]
    groups = [value - base for value in added[1:]]
    if base <= 0 or any(group <= 0 for group in groups):
        raise MeasureError(f"the second half adds {base:.4g} F at its base and {groups} with its trim groups")
    return base, groups


def found_code(levels, vdd, select):
    """ctrim and ftrim from the final levels of ftrim0 to ftrim5, ctrim0 to ctrim2, m and u0 to u2.

    m must equal the selected mode (1 for 50 kHz), and u the capacitance bits in the 50 kHz mode and zero
    in the 100 kHz mode.
    """
    if len(levels) != FINE_BITS + 2 * TRIM_BITS + 1:
        raise MeasureError(f"need {FINE_BITS + 2 * TRIM_BITS + 1} line levels, found {len(levels)}")
    if any(not math.isfinite(level) or 0.1 * vdd < level < 0.9 * vdd for level in levels):
        raise MeasureError("a code or mode line sits between the levels after done")
    bits = [int(level > vdd / 2) for level in levels]
    ftrim = sum(bit << index for index, bit in enumerate(bits[:FINE_BITS]))
    trim_bits = bits[FINE_BITS:FINE_BITS + TRIM_BITS]
    ctrim = sum(bit << index for index, bit in enumerate(trim_bits))
    mode, groups = bits[FINE_BITS + TRIM_BITS], bits[FINE_BITS + TRIM_BITS + 1:]
    if mode != select or groups != (trim_bits if select else [0] * TRIM_BITS):
        raise MeasureError(f"m {mode} and u0 to u2 {groups} do not follow mode {select} at ctrim {ctrim}")
    return ctrim, ftrim


def trip_point(levels, decisions):
    """Sense and trip level of a comparator from its decisions over a rising staircase.

    Sense is +1 when a higher input gives a high decision. The trip lies halfway between the two levels
    at which the fewest decisions disagree with a single step.
    """
    levels = np.asarray(levels, float)
    decisions = np.asarray(decisions, int)
    if levels.size != decisions.size or levels.size < 4 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the staircase must rise, one decision a level")
    if np.any((decisions != 0) & (decisions != 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    best = None
    for sense in (1, -1):
        for split in range(1, levels.size):
            want = np.r_[np.zeros(split, int), np.ones(levels.size - split, int)]
            if sense < 0:
                want = 1 - want
            misses = int(np.count_nonzero(want != decisions))
            if best is None or misses < best[0]:
                best = (misses, sense, split)
    misses, sense, split = best
    if misses > levels.size // 4:
        raise MeasureError(f"the decisions follow no single step ({misses} of {levels.size} disagree)")
    if np.all(decisions == decisions[0]):
        raise MeasureError("the trip point lies outside the staircase")
    return sense, 0.5 * (levels[split - 1] + levels[split])


def sampled_noise(frequency, density, gain, interval):
    """Input-referred rms of the difference of two samples taken interval apart, from an output density."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 5 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum is garbled")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("negative or missing noise density")
    if not gain > 0 or not interval > 0:
        raise MeasureError("gain and interval must be positive")
    weight = 4 * np.sin(np.pi * frequency * interval) ** 2
    return math.sqrt(trapezoid(density ** 2 * weight, frequency)) / gain


def level_at_thd(amplitudes, thd_db, limit_db=-40.0):
    """Input amplitude at which the distortion first reaches limit_db, interpolated in log of amplitude."""
    amplitudes = np.asarray(amplitudes, float)
    thd_db = np.asarray(thd_db, float)
    if amplitudes.size != thd_db.size or amplitudes.size < 2 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("the amplitudes must rise, one distortion figure each")
    if not np.all(np.isfinite(thd_db)):
        raise MeasureError("a distortion figure is missing")
    above = np.nonzero(thd_db >= limit_db)[0]
    if above.size == 0:
        raise MeasureError(f"the distortion stays below {limit_db} dB up to the largest amplitude")
    i = above[0]
    if i == 0:
        raise MeasureError(f"the distortion is above {limit_db} dB at the smallest amplitude")
    log_amplitude = np.interp(limit_db, [thd_db[i - 1], thd_db[i]], np.log([amplitudes[i - 1], amplitudes[i]]))
    return float(math.exp(log_amplitude))


def dynamic_range_db(peak, noise_rms):
    """A sine of the given peak over an rms noise, in dB."""
    if not peak > 0 or not noise_rms > 0 or not math.isfinite(peak) or not math.isfinite(noise_rms):
        raise MeasureError(f"signal {peak} and noise {noise_rms} must be positive")
    return 20 * math.log10(peak / math.sqrt(2) / noise_rms)


def error_pct(model, reference):
    """Size of the model's relative error against the reference, in percent."""
    if not model > 0 or not reference > 0:
        raise MeasureError(f"frequencies {model} and {reference} must be positive")
    return 100 * abs(model / reference - 1)
