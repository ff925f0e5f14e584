import importlib.util
import math
import os

import numpy as np
import pytest

from sokel import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def post(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def response(frequency, f0, q, gain=1.0, right_half_plane=False):
    """Second-order bandpass; the right-half-plane pair has the same magnitude."""
    w, w0 = 2 * np.pi * frequency, 2 * np.pi * f0
    damping = -w * w0 / q if right_half_plane else w * w0 / q
    return gain * 1j * w * w0 / q / (w0 ** 2 - w ** 2 + 1j * damping)


def figures_of(lines):
    return {name: float(value) for name, value in lines}


# bandpass

def tone(amplitudes, frequency=100e3, periods=50, offset=0.9):
    time = np.linspace(0, periods / frequency, 400 * periods + 1)
    value = offset + sum(a * np.sin(2 * np.pi * (n + 1) * frequency * time) for n, a in enumerate(amplitudes))
    return time, value


def test_bandpass_known_answer():
    frequency = np.logspace(4, 6, 401)
    magnitude = np.abs(response(frequency, 98e3, 2.0, 0.95))
    time, out = tone([0.1, 0.002])

    # gm' of 11.31 uS on 18 pF gives 100.0 kHz, and gR of half of it a Q of 2
    lines = post("bandpass_post").figures(frequency, magnitude, time, out, 11.31, 5.655, 18.0)
    figures = figures_of(lines)
    f0_formula = 11.31e-6 / (2 * math.pi * 18e-12)
    assert [name for name, _ in lines] == ["f0_khz", "gain_db", "thd_db", "f0_formula_khz", "q_formula",
                                           "f0_error_pct", "q", "q_error_pct"]
    assert figures["f0_khz"] == pytest.approx(98.0, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.95), abs=0.01)
    assert figures["thd_db"] == pytest.approx(-33.98, abs=0.05)
    assert figures["f0_formula_khz"] == pytest.approx(f0_formula / 1e3, rel=1e-4)
    assert figures["q_formula"] == pytest.approx(2.0, rel=1e-4)
    assert figures["f0_error_pct"] == pytest.approx(100 * (98e3 / f0_formula - 1), abs=0.2)
    assert figures["q"] == pytest.approx(2.0, rel=5e-3)
    assert figures["q_error_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("shape, edge_khz", [("lowpass", 10.0), ("highpass", 1000.0)])
def test_bandpass_without_resonance_gives_no_gain(shape, edge_khz):
    # a monotonic response that sits near 0 dB over the sweep, so its largest point would pass main_gain;
    # f0 is the edge, outside main_f0_typical's window, and no gain is printed for main_gain
    frequency = np.logspace(4, 6, 401)
    corner = frequency / 3e6 if shape == "lowpass" else 3e3 / frequency
    magnitude = 1 / np.sqrt(1 + corner ** 2)
    time, out = tone([0.1])
    lines = post("bandpass_post").figures(frequency, magnitude, time, out, 11.31, 5.655, 18.0)
    assert [name for name, _ in lines] == ["f0_khz", "resonant"]
    assert figures_of(lines) == {"f0_khz": pytest.approx(edge_khz, rel=1e-4), "resonant": 0.0}


def test_bandpass_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("gm_us = 11.31\ngr_us = 5.655\nc_pf = 18.0\n")
    with pytest.raises(measure.MeasureError):
        post("bandpass_post").main(str(tmp_path))


# tuning

def write_tuning(folder, ctrim, ftrim, f0, q, right_half_plane=False):
    frequency = np.logspace(np.log10(20e3), np.log10(500e3), 141)
    value = response(frequency, f0, q, 0.9, right_half_plane)
    columns = [frequency, np.abs(value), frequency, value.real, frequency, value.imag]
    np.savetxt(folder / f"tuning_c{ctrim}_f{ftrim}.txt", np.column_stack(columns))


def test_phase_turn_tells_the_half_planes_apart():
    frequency = np.logspace(4, 6, 201)
    stable = response(frequency, 100e3, 2.0)
    unstable = response(frequency, 100e3, 2.0, right_half_plane=True)
    assert np.allclose(np.abs(stable), np.abs(unstable))
    assert measure.phase_turn(frequency, np.abs(stable), stable.real, stable.imag) == pytest.approx(-90, abs=1)
    assert measure.phase_turn(frequency, np.abs(unstable), unstable.real, unstable.imag) == pytest.approx(90, abs=1)


def test_phase_turn_garbled_fails():
    frequency = np.logspace(4, 6, 201)
    value = response(frequency, 100e3, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_turn(frequency, np.abs(value), value.real[:-1], value.imag[:-1])
    imaginary = value.imag.copy()
    imaginary[50] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.phase_turn(frequency, np.abs(value), value.real, imaginary)

    # ten points a decade cannot follow a Q of 20
    frequency = np.logspace(4, 6, 21)
    value = response(frequency, 100e3, 20.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_turn(frequency, np.abs(value), value.real, value.imag)


def test_tuning_stable_code_passes(tmp_path):
    write_tuning(tmp_path, 0, 0, 100e3, 2.0)
    f0, gain, q, turn = post("tuning_post").read_code(str(tmp_path), 0, 0)
    assert f0 == pytest.approx(100e3, rel=2e-3)
    assert gain == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert q == pytest.approx(2.0, rel=5e-3)
    assert turn == pytest.approx(-90, abs=1)


def test_tuning_right_half_plane_pair_fails(tmp_path):
    write_tuning(tmp_path, 0, 0, 100e3, 2.0, right_half_plane=True)
    with pytest.raises(measure.MeasureError, match="right half plane"):
        post("tuning_post").read_code(str(tmp_path), 0, 0)


def test_tuning_record_without_phase_fails(tmp_path):
    frequency = np.logspace(np.log10(20e3), np.log10(500e3), 141)
    magnitude = np.abs(response(frequency, 100e3, 2.0))
    np.savetxt(tmp_path / "tuning_c0_f0.txt", np.column_stack([frequency, magnitude]))
    with pytest.raises(measure.MeasureError):
        post("tuning_post").read_code(str(tmp_path), 0, 0)


CODES = [(ctrim, ftrim) for ctrim in (0, 4, 7) for ftrim in (0, 63)]


@pytest.mark.parametrize("highest, lowest", [((0, 0), (7, 63)), ((7, 63), (0, 0)), ((0, 63), (7, 0))])
def test_tuning_q_picks_in_both_orders(tmp_path, highest, lowest):
    # ctrim 4 carries the most extreme Q of all, and no extreme-code figure may take it
    f0s = {(0, 0): 90e3, (0, 63): 124e3, (4, 0): 80e3, (4, 63): 108e3, (7, 0): 70e3, (7, 63): 95e3}
    qs = {code: 2.0 for code in CODES}
    qs[4, 0], qs[4, 63] = 1.2, 2.9
    qs[highest], qs[lowest] = 2.4, 1.7
    for ctrim, ftrim in CODES:
        write_tuning(tmp_path, ctrim, ftrim, f0s[ctrim, ftrim], qs[ctrim, ftrim])
    module = post("tuning_post")
    result = {code: module.read_code(str(tmp_path), *code) for code in CODES}
    figures = figures_of(module.figures(result))
    assert figures["q_max"] == pytest.approx(2.4, rel=5e-3)
    assert figures["q_min"] == pytest.approx(1.7, rel=5e-3)
    assert figures["span_ratio"] == pytest.approx(108 / 80, rel=3e-3)
    assert figures["f0_lowest_khz"] == pytest.approx(70.0, rel=2e-3)
    assert figures["f0_highest_khz"] == pytest.approx(124.0, rel=2e-3)
    assert figures["phase_turn_max_deg"] == pytest.approx(-90, abs=1)


def test_tuning_main_refuses_one_unstable_code(tmp_path, capsys):
    for ctrim, ftrim in CODES:
        write_tuning(tmp_path, ctrim, ftrim, 100e3, 2.0, right_half_plane=(ctrim, ftrim) == (7, 0))
    with pytest.raises(measure.MeasureError, match="ctrim 7, ftrim 0"):
        post("tuning_post").main(str(tmp_path))
    assert "q_max" not in capsys.readouterr().out


# startup

def startup_record(power_up_tau, overload_tau, slow_node, to_50k_tau=40e-6, to_100k_tau=5e-6):
    module = post("startup_post")
    time = np.linspace(0, module.RECORD_END, 20001)
    vcm = np.full_like(time, 0.9)

    def decay(start, tau):
        return np.exp(-np.clip(time - start, 0, None) / tau)

    quick = decay(module.RAMP_END, 1e-6)
    burst = (time >= module.BURST_END - 5.25 / 100e3) & (time < module.BURST_END)
    slow = np.where(time < module.BURST_END, 0.9 + 0.3 * decay(module.RAMP_END, power_up_tau),
                    0.9 - 0.3 * decay(module.BURST_END, overload_tau))
    slow[burst] = 1.6
    fast = np.where(time < module.BURST_END, 0.9 - 0.3 * quick, 0.9 + 0.3 * decay(module.BURST_END, overload_tau) ** 4)
    fast[burst] = 0.2

    # the plates' step at the first switch, a small one at the switch back
    slow = slow - np.where(time >= module.TO_50K, 0.4 * decay(module.TO_50K, to_50k_tau), 0)
    fast = fast + np.where(time >= module.TO_100K, 0.1 * decay(module.TO_100K, to_100k_tau), 0)
    z, p = (slow, fast) if slow_node == "z" else (fast, slow)
    bias_current = 1e-6 * (1 - np.exp(-time / 2e-6))
    return module.figures(time, z, p, vcm, bias_current)


# 0.3 exp(-t/tau) falls within 20 mV after tau ln 15
@pytest.mark.parametrize("power_up_tau, overload_tau, slow_node", [
    (20e-6, 10e-6, "z"), (5e-6, 30e-6, "z"), (20e-6, 10e-6, "p"), (5e-6, 30e-6, "p")])
def test_startup_settle_is_the_later_of_both(power_up_tau, overload_tau, slow_node):
    figures = figures_of(startup_record(power_up_tau, overload_tau, slow_node))
    power_up, overload = power_up_tau * math.log(15) * 1e6, overload_tau * math.log(15) * 1e6
    assert figures["settle_power_up_us"] == pytest.approx(power_up, rel=0.01)
    assert figures["settle_overload_us"] == pytest.approx(overload, rel=0.01)
    assert figures["settle_us"] == pytest.approx(max(power_up, overload), rel=0.01)
    assert figures["bias_settle_us"] == pytest.approx(2 * math.log(20), rel=0.01)


# 0.4 exp(-t/tau) falls within 20 mV after tau ln 20, 0.1 exp(-t/tau) after tau ln 5
@pytest.mark.parametrize("to_50k_tau, to_100k_tau", [(40e-6, 5e-6), (5e-6, 60e-6)])
def test_startup_mode_settle_is_the_later_switch(to_50k_tau, to_100k_tau):
    figures = figures_of(startup_record(20e-6, 10e-6, "z", to_50k_tau, to_100k_tau))
    to_50k, to_100k = to_50k_tau * math.log(20) * 1e6, to_100k_tau * math.log(5) * 1e6
    assert figures["mode_to_50k_us"] == pytest.approx(to_50k, rel=0.01)
    assert figures["mode_to_100k_us"] == pytest.approx(to_100k, rel=0.01)
    assert figures["mode_settle_us"] == pytest.approx(max(to_50k, to_100k), rel=0.01)
    assert figures["settle_overload_us"] == pytest.approx(10 * math.log(15), rel=0.01)


def test_startup_switch_unsettled_at_the_end_gives_its_window():
    figures = figures_of(startup_record(20e-6, 10e-6, "p", 5e-6, 1e-3))
    assert figures["mode_to_100k_us"] == pytest.approx(250, rel=0.01)


def test_startup_dead_bias_fails():
    module = post("startup_post")
    time = np.linspace(0, 500e-6, 10001)
    level = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError, match="gm_bias"):
        module.figures(time, level, level, level, np.zeros_like(time))


@pytest.mark.parametrize("end", [200e-6, 900e-6])
def test_startup_short_record_fails(end):
    module = post("startup_post")
    time = np.linspace(0, end, 4001)
    level = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError):
        module.figures(time, level, level, level, np.full_like(time, 1e-6))
