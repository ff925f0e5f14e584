import importlib.util
import os
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def flow_module():
    spec = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "benches", "flow.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(name):
    return open(os.path.join(CASES, name)).read()


def reversed_rows(text):
    lines = text.splitlines()
    return "\n".join(lines[:2] + lines[2:][::-1]) + "\n"


def test_setup_slack_is_the_worst_group():
    flow = flow_module()
    text = read_case("flow_setup_slow.rpt")
    assert flow.worst_slack(text) == 97.139
    assert flow.worst_slack(reversed_rows(text)) == 97.139


def test_negative_hold_slack_keeps_its_sign():
    flow = flow_module()
    text = read_case("flow_hold_fast.rpt")
    assert flow.worst_slack(text) == -0.032
    assert flow.worst_slack(reversed_rows(text)) == -0.032


@pytest.mark.parametrize("text", [
    read_case("flow_hold_garbled.rpt"),
    "",
    "Group                                   Slack\n---------------------------------------------\n",
    "No paths found.\n",
])
def test_unreadable_slack_fails(text):
    with pytest.raises(ValueError):
        flow_module().worst_slack(text)


def test_route_violations_counted():
    flow = flow_module()
    assert flow.route_violations(read_case("flow_route_drc.rpt")) == 3
    assert flow.route_violations("") == 0


@pytest.mark.parametrize("text", [
    "\tsrcs: net:_044_ net:VSS\n",
    "violation type: Short\n\tbbox = (1, 2) on met1\n",
    "violation type: \n",
    "[WARNING DRT-0120] Large net\n",
])
def test_unreadable_route_report_fails(text):
    with pytest.raises(ValueError):
        flow_module().route_violations(text)


def test_antenna_nets_counted():
    assert flow_module().antenna_violations(read_case("flow_report.log")) == 3


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found some net violations.\n",
    read_case("flow_report.log") * 2,
])
def test_missing_antenna_summary_fails(text):
    with pytest.raises(ValueError):
        flow_module().antenna_violations(text)


def test_drc_markers_counted_with_multiplicity():
    assert flow_module().drc_markers(read_case("flow_drc.lyrdb")) == 3


def test_clean_drc_database_counts_zero():
    text = '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <items>\n </items>\n</report-database>\n'
    assert flow_module().drc_markers(text) == 0


def test_truncated_drc_database_fails():
    text = read_case("flow_drc.lyrdb")
    with pytest.raises(ElementTree.ParseError):
        flow_module().drc_markers(text[: len(text) // 2])


def test_drc_database_without_items_fails():
    with pytest.raises(ValueError):
        flow_module().drc_markers("<report-database><categories/></report-database>")
