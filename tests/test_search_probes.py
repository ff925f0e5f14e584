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
