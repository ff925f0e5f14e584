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


# code lines at the end of the search record: done, supply, diode, then ftrim0 to ftrim5, ctrim0 to ctrim2

def code_columns(ftrim, ctrim, vdd=1.8, last=None):
    bits = [(ftrim >> i) & 1 for i in range(6)] + [(ctrim >> i) & 1 for i in range(3)]
    levels = [vdd * bit for bit in bits]
    if last is not None:
        levels[-1] = last
    return [[0.0, vdd]] * 3 + [[0.0, level] for level in levels]


def test_found_code_reads_each_line():
    search = search_module()
    assert search.found_code(None, code_columns(45, 3), 1.8) == (3, 45)
    assert search.found_code(None, code_columns(1, 4), 1.8) == (4, 1)
    assert search.found_code(None, code_columns(32, 0), 1.8) == (0, 32)


def test_found_code_refuses_a_line_between_levels():
    with pytest.raises(measure.MeasureError):
        search_module().found_code(None, code_columns(45, 3, last=0.9), 1.8)


def test_options_hold_the_rows_level_and_refuse_the_range():
    search = search_module()
    options = search.arguments([])
    assert (options.tone_mvpp, options.tone_phase_deg, options.iref_ua) == (200.0, 0.0, 1.0)
    assert search.arguments(["--tone-mvpp", "100"]).tone_mvpp == 100.0
    for wrong in (["--tone-mvpp", "0"], ["--tone-phase-deg", "120"], ["--iref-ua", "5"], ["--tone-mvpp", "x"]):
        with pytest.raises(SystemExit):
            search.arguments(wrong)
