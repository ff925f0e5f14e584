import importlib.util
import os

import pytest

from sokel import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def search_module():
    spec = importlib.util.spec_from_file_location("search", os.path.join(ROOT, "benches", "search.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(name):
    return open(os.path.join(CASES, name)).read()


def test_schematic_core_probes():
    probes = search_module().core_probes(read_case("core_schematic.spice"))
    assert probes["diode_current"] == "@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8[id]"
    assert probes["gm1_gm"] == "@m.xdut.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"
    assert probes["gm2p_tail"] == "xdut.xcore.xgm2p.tail"


def test_extracted_core_probes_sum_fingers():
    probes = search_module().core_probes(read_case("core_extracted.spice"))
    assert probes["diode_current"] == ("@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[id] + "
                                       "@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[id]")
    assert probes["diode_saves"].split() == ["@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[id]",
                                             "@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[id]"]
    assert probes["gm1_gm"] == ("@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[gm] + "
                                "@m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8_lvt[gm]")
    assert probes["gm2n_tail"] == "xdut.xcore.xgm2n_tail"


def test_core_without_diode_fails():
    text = read_case("core_extracted.spice").replace("itune itune vss vss", "itune itune vss itune").replace("vss itune itune vss", "vss itune itune itune")
    with pytest.raises(measure.MeasureError):
        search_module().core_probes(text)


def test_missing_core_fails():
    with pytest.raises(measure.MeasureError):
        search_module().core_probes("* no core here\n.subckt ota a b\n.ends ota\n")


# rusage lines of the search record and of the tone record

RUSAGE = """No. of Data Rows : 5077
Accepted timepoints = 63120
Rejected timepoints = 9901
Reset re-loads circuit search from power-up
No. of Data Rows : 1102
Accepted timepoints = 1219
Rejected timepoints = 4
"""


def test_accepted_points_in_order():
    assert search_module().accepted_points(RUSAGE) == [63120, 1219]


def test_accepted_points_need_both_transients():
    search = search_module()
    with pytest.raises(measure.MeasureError):
        search.accepted_points(RUSAGE.split("Reset")[0])
    with pytest.raises(measure.MeasureError):
        search.accepted_points(RUSAGE.replace("= 1219", "= many"))


# code lines at the end of the search record: done, supply, diode, then ftrim0 to ftrim5, ctrim0 to ctrim2,
# then m and u0 to u2

def code_columns(ftrim, ctrim, fsel=0, vdd=1.8, last=None, mode=None):
    bits = [(ftrim >> i) & 1 for i in range(6)] + [(ctrim >> i) & 1 for i in range(3)]
    levels = [vdd * bit for bit in bits]
    if last is not None:
        levels[-1] = last
    mode = mode if mode is not None else [fsel] + [fsel * ((ctrim >> i) & 1) for i in range(3)]
    return [[0.0, vdd]] * 3 + [[0.0, level] for level in levels] + [[0.0, vdd * bit] for bit in mode]


def test_found_code_reads_each_line():
    search = search_module()
    assert search.found_code(None, code_columns(45, 3), 1.8, 0) == (3, 45)
    assert search.found_code(None, code_columns(1, 4), 1.8, 0) == (4, 1)
    assert search.found_code(None, code_columns(32, 0), 1.8, 0) == (0, 32)
    assert search.found_code(None, code_columns(45, 6, fsel=1), 1.8, 1) == (6, 45)


def test_found_code_refuses_a_line_between_levels():
    with pytest.raises(measure.MeasureError):
        search_module().found_code(None, code_columns(45, 3, last=0.9), 1.8, 0)


@pytest.mark.parametrize("fsel, mode", [
    (1, [0, 1, 1, 0]), (0, [1, 0, 0, 0]), (1, [1, 1, 0, 0]), (0, [0, 1, 1, 0])])
def test_found_code_refuses_mode_lines_that_miss_the_mode(fsel, mode):
    with pytest.raises(measure.MeasureError, match="mode lines"):
        search_module().found_code(None, code_columns(45, 3, mode=mode), 1.8, fsel)


def test_options_hold_the_rows_level_and_refuse_the_range():
    search = search_module()
    options = search.arguments([])
    assert (options.tone_mvpp, options.tone_phase_deg, options.iref_ua) == (200.0, 0.0, 1.0)
    assert (options.mode, options.second_tone_khz) == ("100k", 0.0)
    assert search.arguments(["--tone-mvpp", "100"]).tone_mvpp == 100.0
    assert search.arguments(["--mode", "50k"]).mode == "50k"
    for wrong in (["--tone-mvpp", "0"], ["--tone-phase-deg", "120"], ["--iref-ua", "5"], ["--tone-mvpp", "x"],
                  ["--mode", "60k"], ["--second-tone-khz", "-1"]):
        with pytest.raises(SystemExit):
            search.arguments(wrong)


def test_steps_scale_with_the_period():
    search = search_module()
    fast, slow = search.steps(100e3), search.steps(50e3)
    assert fast["search_step"] == pytest.approx(50e-9)
    assert fast["search_stop"] == pytest.approx(1.80e-3)
    assert fast["search_keep"] == pytest.approx(1.55e-3)
    assert fast["tone_stop"] == pytest.approx(110e-6)
    assert (fast["band_start"], fast["band_stop"]) == pytest.approx((10e3, 1e6))
    for name in fast:
        assert slow[name] == pytest.approx(fast[name] * (0.5 if name.startswith("band") else 2))
