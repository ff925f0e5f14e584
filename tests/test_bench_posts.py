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


@pytest.mark.parametrize("shape", ["lowpass", "highpass"])
def test_bandpass_without_resonance_fails(shape):
    # a monotonic response that sits near 0 dB over the sweep, so its largest point would pass main_gain
    frequency = np.logspace(4, 6, 401)
    corner = frequency / 3e6 if shape == "lowpass" else 3e3 / frequency
    magnitude = 1 / np.sqrt(1 + corner ** 2)
    time, out = tone([0.1])
    with pytest.raises(measure.MeasureError, match="no resonance inside the sweep"):
        post("bandpass_post").figures(frequency, magnitude, time, out, 11.31, 5.655, 18.0)


def test_bandpass_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("gm_us = 11.31\ngr_us = 5.655\nc_pf = 18.0\n")
    with pytest.raises(measure.MeasureError):
        post("bandpass_post").main(str(tmp_path))
