import math

import numpy as np
import pytest

from model import fit
from sokel.measure import MeasureError


def test_odd_terms_known_answer():
    voltage = np.linspace(-0.1, 0.1, 21)
    current = 2e-6 + 11e-6 * voltage + 3e-6 * voltage ** 2 - 4e-5 * voltage ** 3
    linear, cubic = fit.odd_terms(voltage, current)
    assert linear == pytest.approx(11e-6, rel=1e-6)
    assert cubic == pytest.approx(-4e-5, rel=1e-6)


def test_odd_terms_short_sweep_fails():
    voltage = np.linspace(-0.05, 0.05, 21)
    with pytest.raises(MeasureError):
        fit.odd_terms(voltage, 1e-5 * voltage)


def test_odd_terms_garbled_fails():
    voltage = np.linspace(-0.1, 0.1, 21)
    current = 1e-5 * voltage
    current[4] = np.nan
    with pytest.raises(MeasureError):
        fit.odd_terms(voltage, current)


def test_tail_weights_and_ratio():
    currents = [1.0, 1.05, 1.1, 1.2, 1.4, 1.8, 2.6]
    weights = fit.tail_weights(currents)
    assert weights == pytest.approx([0.05, 0.1, 0.2, 0.4, 0.8, 1.6])
    assert fit.tail_ratio(weights, 0) == 1
    assert fit.tail_ratio(weights, 33) == pytest.approx(1 + 0.05 + 1.6)
    assert fit.tail_ratio(weights, 63) == pytest.approx(4.15)


def test_tail_weights_missing_fails():
    with pytest.raises(MeasureError):
        fit.tail_weights([1.0, 1.1, 1.2])
    with pytest.raises(MeasureError):
        fit.tail_ratio([0.1] * 6, 64)


def test_degeneration_known_answer():
    weights = [0.05, 0.1, 0.2, 0.4, 0.8, 1.6]
    codes = (0, 32, 63)
    gm_eff = [fit.effective_gm(74e3, 1.8, fit.tail_ratio(weights, code)) for code in codes]
    ra, k0 = fit.degeneration(codes, gm_eff, weights)
    assert ra == pytest.approx(74e3, rel=1e-9)
    assert k0 == pytest.approx(1.8, rel=1e-9)


def test_degeneration_tells_ra_from_k():
    weights = [0.05, 0.1, 0.2, 0.4, 0.8, 1.6]
    codes = (0, 63)
    low = fit.degeneration(codes, [fit.effective_gm(50e3, 3.0, fit.tail_ratio(weights, c)) for c in codes], weights)
    high = fit.degeneration(codes, [fit.effective_gm(100e3, 1.5, fit.tail_ratio(weights, c)) for c in codes], weights)
    assert low == pytest.approx((50e3, 3.0))
    assert high == pytest.approx((100e3, 1.5))


def test_degeneration_rising_inverse_fails():
    weights = [0.05, 0.1, 0.2, 0.4, 0.8, 1.6]
    with pytest.raises(MeasureError):
        fit.degeneration((0, 63), [12e-6, 10e-6], weights)
    with pytest.raises(MeasureError):
        fit.degeneration((0, 63), [10e-6, -12e-6], weights)


def test_cubic_voltage_known_answer():
    ratios = [1.0, 2.6, 4.15]
    cubics = [-1 / (12 * 0.032 ** 2 * (1 + 1.8 * ratio) ** 3) for ratio in ratios]
    assert fit.cubic_voltage(ratios, 1.8, cubics) == pytest.approx(0.032, rel=1e-9)


def test_cubic_voltage_without_compression_fails():
    with pytest.raises(MeasureError):
        fit.cubic_voltage([1.0, 2.0], 1.8, [0.5, 0.1])


def test_trim_steps():
    base, steps = fit.trim_steps([15e-12, 16.2e-12, 17.4e-12, 19.8e-12])
    assert base == 15e-12
    assert steps == pytest.approx([1.2e-12, 2.4e-12, 4.8e-12])
    with pytest.raises(MeasureError):
        fit.trim_steps([15e-12, 16e-12, -1.0, 18e-12])


def test_second_half_known_answer():
    first = [14.0e-12, 15.1e-12, 16.3e-12, 18.5e-12]
    second = [27.7e-12, 29.85e-12, 32.2e-12, 36.6e-12]
    base, groups = fit.second_half(first, second)
    assert base == pytest.approx(13.7e-12, rel=1e-9)
    assert groups == pytest.approx([1.05e-12, 2.2e-12, 4.4e-12], rel=1e-9)


def test_second_half_swapped_modes_fail():
    first = [14.0e-12, 15.1e-12, 16.3e-12, 18.5e-12]
    second = [27.7e-12, 29.9e-12, 32.3e-12, 36.7e-12]
    with pytest.raises(MeasureError):
        fit.second_half(second, first)


def test_second_half_group_left_open_fails():
    first = [14.0e-12, 15.1e-12, 16.3e-12, 18.5e-12]
    with pytest.raises(MeasureError):
        fit.second_half(first, [27.7e-12, 28.8e-12, 32.3e-12, 36.7e-12])


def test_second_half_garbled_fails():
    first = [14.0e-12, 15.1e-12, 16.3e-12, 18.5e-12]
    with pytest.raises(MeasureError):
        fit.second_half(first, [27.7e-12, 29.9e-12, 32.3e-12])
    with pytest.raises(MeasureError):
        fit.second_half(first, [27.7e-12, math.nan, 32.3e-12, 36.7e-12])


def lines(ftrim, ctrim, mode, groups, vdd=1.8):
    """Final levels of ftrim0 to ftrim5, ctrim0 to ctrim2, m and u0 to u2."""
    bits = [ftrim >> bit & 1 for bit in range(6)] + [ctrim >> bit & 1 for bit in range(3)]
    bits += [mode] + [groups >> bit & 1 for bit in range(3)]
    return [vdd * bit for bit in bits]


def test_found_code_in_both_modes():
    assert fit.found_code(lines(29, 3, 0, 0), 1.8, 0) == (3, 29)
    assert fit.found_code(lines(28, 6, 1, 6), 1.8, 1) == (6, 28)
    assert fit.found_code(lines(1, 4, 1, 4), 1.8, 1) == (4, 1)


def test_found_code_refuses_mode_lines_off_the_mode():
    with pytest.raises(MeasureError):
        fit.found_code(lines(28, 6, 0, 0), 1.8, 1)
    with pytest.raises(MeasureError):
        fit.found_code(lines(28, 6, 1, 0), 1.8, 1)
    with pytest.raises(MeasureError):
        fit.found_code(lines(28, 6, 1, 3), 1.8, 1)
    with pytest.raises(MeasureError):
        fit.found_code(lines(28, 6, 0, 6), 1.8, 0)


def test_found_code_garbled_fails():
    levels = lines(28, 6, 1, 6)
    with pytest.raises(MeasureError):
        fit.found_code(levels[:-1], 1.8, 1)
    levels[3] = 0.9
    with pytest.raises(MeasureError):
        fit.found_code(levels, 1.8, 1)


def test_trip_point_rising_sense():
    levels = np.arange(-6.0, 6.01, 0.5)
    decisions = (levels > 1.2).astype(int)
    sense, trip = fit.trip_point(levels, decisions)
    assert sense == 1
    assert trip == pytest.approx(1.25)


def test_trip_point_falling_sense():
    levels = np.arange(-6.0, 6.01, 0.5)
    decisions = (levels < -2.1).astype(int)
    sense, trip = fit.trip_point(levels, decisions)
    assert sense == -1
    assert trip == pytest.approx(-2.25)


def test_trip_point_outside_staircase_fails():
    levels = np.arange(-6.0, 6.01, 0.5)
    with pytest.raises(MeasureError):
        fit.trip_point(levels, np.ones(levels.size, int))


def test_trip_point_garbled_fails():
    levels = np.arange(-6.0, 6.01, 0.5)
    with pytest.raises(MeasureError):
        fit.trip_point(levels, np.arange(levels.size) % 2)
    with pytest.raises(MeasureError):
        fit.trip_point(levels, np.full(levels.size, 2))


def test_sampled_noise_white_known_answer():
    frequency = np.linspace(1.0, 20e6, 400001)
    density = np.full(frequency.size, 1e-6)
    sigma = fit.sampled_noise(frequency, density, 10.0, 5e-6)
    assert sigma == pytest.approx(math.sqrt(2 * 1e-12 * 20e6) / 10, rel=1e-3)


def test_sampled_noise_cancels_slow_noise():
    frequency = np.linspace(1.0, 1e3, 1001)
    density = np.full(frequency.size, 1e-6)
    slow = fit.sampled_noise(frequency, density, 1.0, 5e-6)
    assert slow < 0.05 * math.sqrt(1e-12 * 1e3)


def test_sampled_noise_garbled_fails():
    frequency = np.linspace(1.0, 1e6, 11)
    with pytest.raises(MeasureError):
        fit.sampled_noise(frequency, -np.ones(11), 1.0, 5e-6)
    with pytest.raises(MeasureError):
        fit.sampled_noise(frequency, np.ones(11), 0.0, 5e-6)


def test_level_at_thd_known_answer():
    amplitudes = np.array([0.1, 0.2, 0.4, 0.8, 1.6])
    thd = -40 + 40 * np.log10(amplitudes / 0.5)
    assert fit.level_at_thd(amplitudes, thd) == pytest.approx(0.5, rel=1e-9)


def test_level_at_thd_takes_first_crossing():
    amplitudes = np.array([0.1, 0.2, 0.4, 0.8])
    assert fit.level_at_thd(amplitudes, [-60, -40, -50, -30]) == pytest.approx(0.2)


def test_level_at_thd_never_reached_fails():
    with pytest.raises(MeasureError):
        fit.level_at_thd([0.1, 0.2, 0.4], [-70, -60, -50])
    with pytest.raises(MeasureError):
        fit.level_at_thd([0.1, 0.2, 0.4], [-30, -20, -10])
    with pytest.raises(MeasureError):
        fit.level_at_thd([0.2, 0.1, 0.4], [-70, -60, -30])


def test_dynamic_range_known_answer():
    assert fit.dynamic_range_db(math.sqrt(2) * 0.1, 100e-6) == pytest.approx(60.0)
    with pytest.raises(MeasureError):
        fit.dynamic_range_db(0.1, 0.0)


def test_error_pct_is_a_size_in_both_orders():
    assert fit.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert fit.error_pct(99.0, 100.0) == pytest.approx(1.0)
    assert fit.error_pct(100.0, 98.0) == pytest.approx(100 * (100 / 98 - 1))
    with pytest.raises(MeasureError):
        fit.error_pct(0.0, 100.0)


def test_record_searches_and_spread():
    from model import record

    figures = {"search_code": 237, "search_f0_khz": 100.01, "record_code_1": 236, "record_f0_khz_1": 99.7,
               "record_code_2": 173, "record_f0_khz_2": 103.2}
    codes, frequencies = record.searches(figures)
    assert codes == [237, 236, 173]
    row = record.spread(codes, frequencies, 97.0, 103.0)
    assert row["searches"] == 3
    assert row["ctrim"] == "2: 1, 3: 2"
    assert row["ftrim"] == "2: 45 to 45, 3: 44 to 45"
    assert row["outside"] == 1


def test_record_searches_in_the_50k_mode():
    from model import record

    figures = {"search_code": 237, "search_f0_khz": 100.01, "record_code_1": 236, "record_f0_khz_1": 99.7,
               "search_50k_code": 219, "search_50k_f0_khz": 50.02, "record_50k_code_1": 220,
               "record_50k_f0_khz_1": 51.6, "record_50k_code_2": 156, "record_50k_f0_khz_2": 48.4}
    codes, frequencies = record.searches(figures, "_50k")
    assert codes == [219, 220, 156]
    assert frequencies == [50.02, 51.6, 48.4]
    assert record.spread(codes, frequencies, 48.5, 51.5)["outside"] == 2
    assert record.spread(codes, frequencies, 97.0, 103.0)["outside"] == 3
    assert record.searches(figures)[0] == [237, 236]


def test_record_50k_search_without_f0_fails():
    from model import record

    with pytest.raises(MeasureError):
        record.searches({"search_code": 237, "search_f0_khz": 100.01, "search_50k_code": 219}, "_50k")


def test_record_search_without_f0_fails():
    from model import record

    with pytest.raises(MeasureError):
        record.searches({"search_code": 237, "record_code_1": 236, "record_f0_khz_1": 99.7})
