import math
import os

import numpy as np
import pytest

from sokel import measure


def bandpass(frequency, f0, q, gain=1.0):
    x = frequency / f0 - f0 / frequency
    return gain / np.sqrt(1 + (q * x) ** 2)


def test_resonance_known_answer():
    frequency = np.logspace(4, 6, 401)
    f0, gain, q = measure.resonance(frequency, bandpass(frequency, 101.3e3, 2.0, 0.9))
    assert f0 == pytest.approx(101.3e3, rel=2e-3)
    assert gain == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert q == pytest.approx(2.0, rel=5e-3)


def test_resonance_tells_q_apart():
    frequency = np.logspace(4, 6, 401)
    _, _, low = measure.resonance(frequency, bandpass(frequency, 100e3, 1.0))
    _, _, high = measure.resonance(frequency, bandpass(frequency, 100e3, 4.0))
    assert low == pytest.approx(1.0, rel=5e-3)
    assert high == pytest.approx(4.0, rel=5e-3)


def test_resonance_peak_at_edge_fails():
    frequency = np.logspace(4, 5, 101)
    with pytest.raises(measure.MeasureError):
        measure.resonance(frequency, bandpass(frequency, 300e3, 2.0))


def test_resonance_garbled_fails():
    frequency = np.logspace(4, 6, 401)
    magnitude = bandpass(frequency, 100e3, 2.0)
    magnitude[10] = -1
    with pytest.raises(measure.MeasureError):
        measure.resonance(frequency, magnitude)


def sine_record(amplitudes, frequency=100e3, periods=20, points=4000, offset=0.9):
    time = np.linspace(0, periods / frequency, points * periods // 10 + 1)
    value = offset + sum(a * np.sin(2 * np.pi * (n + 1) * frequency * time + 0.3 * n)
                         for n, a in enumerate(amplitudes))
    return time, value


def test_thd_known_answer():
    time, value = sine_record([0.1, 0.001, 0.0005])
    expected = 20 * math.log10(math.hypot(0.001, 0.0005) / 0.1)
    assert measure.thd_db(time, value, 100e3, 10) == pytest.approx(expected, abs=0.05)


def test_thd_counts_up_to_ninth_harmonic_only():
    ninth = [0.1] + [0] * 7 + [0.001]
    tenth = [0.1] + [0] * 8 + [0.001]
    time, value = sine_record(ninth)
    assert measure.thd_db(time, value, 100e3, 10) == pytest.approx(-40, abs=0.1)
    time, value = sine_record(tenth)
    assert measure.thd_db(time, value, 100e3, 10) < -80


def test_thd_shared_time_stamp_and_backward_step():
    time, value = sine_record([0.1, 0.001])
    time[1000] = time[999]
    assert measure.thd_db(time, value, 100e3, 10) == pytest.approx(-40, abs=0.05)
    time[1000] = time[998]
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, 100e3, 10)


def test_thd_short_record_fails():
    time, value = sine_record([0.1], periods=5)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, 100e3, 10)


def test_settle_time_known_answer():
    time = np.linspace(0, 100e-6, 10001)
    value = 0.9 + 0.2 * np.exp(-time / 10e-6)
    # 0.2 exp(-t/tau) = 0.02 at t = tau ln 10
    assert measure.settle_time(time, value, 0.9, 0.02, 0.0) == pytest.approx(10e-6 * math.log(10), rel=1e-3)
    assert measure.settle_time(time, value, 0.9, 0.02, 5e-6) == pytest.approx(10e-6 * math.log(10) - 5e-6, rel=1e-3)


def test_settle_time_either_sign_and_unsettled():
    time = np.linspace(0, 100e-6, 10001)
    below = 0.9 - 0.2 * np.exp(-time / 10e-6)
    assert measure.settle_time(time, below, 0.9, 0.02, 0.0) == pytest.approx(23.03e-6, rel=1e-3)
    stuck = np.full_like(time, 1.5)
    assert measure.settle_time(time, stuck, 0.9, 0.02, 20e-6) == pytest.approx(80e-6)


def test_crossing_edges():
    time = np.linspace(0, 20e-6, 2001)
    value = np.where((time > 5e-6) & (time < 12e-6), 1.8, 0.0)
    assert measure.crossing(time, value, 0.9, rising=True) == pytest.approx(5e-6, abs=2e-8)
    assert measure.crossing(time, value, 0.9, rising=False) == pytest.approx(12e-6, abs=2e-8)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 0.9, rising=True, after=13e-6)


def test_mean_over_periods():
    time = np.linspace(0, 200e-6, 20001)
    value = 20e-6 + 5e-6 * np.sin(2 * np.pi * 100e3 * time)
    value[time < 50e-6] = 1.0
    assert measure.mean_over_periods(time, value, 100e3, 10) == pytest.approx(20e-6, rel=1e-4)


def test_integrated_noise_white():
    frequency = np.logspace(4, 6, 201)
    density = np.full_like(frequency, 100e-9)
    # 100 nV/rtHz over 990 kHz
    assert measure.integrated_noise(frequency, density, 10e3, 1e6) == pytest.approx(100e-9 * math.sqrt(990e3), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency[10:], density[10:], 10e3, 1e6)


def test_read_columns_and_figures(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2 1 3\n2 4 2 5\n")
    scale, (first, second) = measure.read_columns(str(good), 2)
    assert list(scale) == [1, 2] and list(first) == [2, 4] and list(second) == [3, 5]
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 1\n2 x 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(bad), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "missing.txt"), 1)
    log = tmp_path / "run.log"
    log.write_text("gm_us = 9.87\nnoise = nan\ntext line\n")
    figures = measure.read_figures(str(log))
    assert measure.need(figures, "gm_us") == [9.87]
    with pytest.raises(measure.MeasureError):
        measure.need(figures, "noise")
    with pytest.raises(measure.MeasureError):
        measure.need(figures, "gr_us")


def test_peak_reports_edge():
    frequency = np.logspace(4, 6, 201)
    lowpass = 1 / np.sqrt(1 + (frequency / 50e3) ** 2)
    f, gain, inside = measure.peak(frequency, lowpass)
    assert f == pytest.approx(10e3) and not inside
    assert gain == pytest.approx(20 * math.log10(lowpass[0]))
    f, _, inside = measure.peak(frequency, bandpass(frequency, 100e3, 2.0))
    assert inside and f == pytest.approx(100e3, rel=0.03)


@pytest.mark.parametrize("ratio", [1.02, 0.98])
def test_tuning_current_two_percent_apart_fails(ratio):
    with pytest.raises(measure.MeasureError):
        measure.tuning_current_gap(1.2e-6 * ratio, 1.2e-6)


@pytest.mark.parametrize("ratio", [1.005, 0.995])
def test_tuning_current_half_percent_apart_passes(ratio):
    assert measure.tuning_current_gap(1.2e-6 * ratio, 1.2e-6) == pytest.approx(0.005, rel=1e-6)


@pytest.mark.parametrize("at_op, after_done", [
    (None, 1.2e-6), (1.2e-6, None),
    (0.0, 1.2e-6), (1.2e-6, 0.0),
    (-1.2e-6, 1.2e-6), (-1.2e-6, -1.2e-6),
    (float("nan"), 1.2e-6), (1.2e-6, float("nan")),
])
def test_tuning_current_unusable_value_fails(at_op, after_done):
    with pytest.raises(measure.MeasureError):
        measure.tuning_current_gap(at_op, after_done)


def test_fine_step_known_answer():
    assert measure.fine_step_pct(100e3, 101.5e3, 20, 21) == pytest.approx(1.5, rel=1e-9)
    # at ftrim 63 the neighbour lies below, and the step is still upper over lower
    assert measure.fine_step_pct(101.5e3, 100e3, 63, 62) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("f0_found, f0_neighbour, found, neighbour", [
    (100e3, 101.5e3, 20, 22),
    (100e3, 101.5e3, 20, 20),
    (100e3, float("nan"), 20, 21),
    (0.0, 101.5e3, 20, 21),
    (100e3, -101.5e3, 20, 21),
])
def test_fine_step_garbled_fails(f0_found, f0_neighbour, found, neighbour):
    with pytest.raises(measure.MeasureError):
        measure.fine_step_pct(f0_found, f0_neighbour, found, neighbour)


def tail_records(periods=20):
    time = np.linspace(0, periods / 100e3, 400 * periods + 1)
    # the second record dips lowest, but only before the last ten periods
    first = 0.40 + 0.05 * np.sin(2 * np.pi * 100e3 * time)
    second = 0.42 + 0.02 * np.sin(2 * np.pi * 200e3 * time)
    second[time < 10 / 100e3] = 0.1
    return time, [first, second]


def test_lowest_over_periods_known_answer():
    time, records = tail_records()
    assert measure.lowest_over_periods(time, records, 100e3, 10) == pytest.approx(0.35, abs=1e-4)
    assert measure.lowest_over_periods(time, records[1], 100e3, 10) == pytest.approx(0.40, abs=1e-4)
    assert measure.lowest_over_periods(time, records[1], 100e3, 15) == pytest.approx(0.1)


def test_lowest_over_periods_either_record():
    time, (first, second) = tail_records()
    assert measure.lowest_over_periods(time, [second, first], 100e3, 10) == pytest.approx(0.35, abs=1e-4)

    # the lowest in the second record, then in the first
    deeper = second - 0.1
    assert measure.lowest_over_periods(time, [first, deeper], 100e3, 10) == pytest.approx(0.30, abs=1e-4)
    assert measure.lowest_over_periods(time, [deeper, first], 100e3, 10) == pytest.approx(0.30, abs=1e-4)


def test_lowest_over_periods_garbled_fails():
    time, records = tail_records()
    records[0][-5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.lowest_over_periods(time, records, 100e3, 10)
    time, records = tail_records(periods=8)
    with pytest.raises(measure.MeasureError):
        measure.lowest_over_periods(time, records, 100e3, 10)
    time, records = tail_records()
    with pytest.raises(measure.MeasureError):
        measure.lowest_over_periods(time[:-1], records, 100e3, 10)
