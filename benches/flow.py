"""Flow bench: the search logic through the stock OpenROAD flow on sky130hd."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join("sky130hd", "sokel_search", "base")
CORNERS = ("slow", "fast")

SLACK_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)
DRC_DETAIL = re.compile(r"^\t(srcs: .*|comment: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")


def worst_slack(text):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ValueError("not a slack_only report")
    slacks = []
    for line in lines[2:]:
        match = SLACK_ROW.match(line)
        if not match:
            raise ValueError(f"unreadable slack line: {line!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def route_violations(text):
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type: ") and line[16:].strip():
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise ValueError(f"unreadable routing report line: {line!r}")
    return count


def antenna_violations(text):
    found = ANTENNA_NETS.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} antenna summary lines, not one")
    return int(found[0])


def drc_markers(text):
    root = ElementTree.fromstring(text)
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError("not a KLayout report database")
    return sum(int(item.findtext("multiplicity", "1")) for item in items.iter("item"))


def read(path):
    with open(path) as handle:
        return handle.read()


def main():
    work = os.path.join(ROOT, "build", "flow")
    result = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("flow: make flow failed")
    reports = os.path.join(work, "reports", DESIGN)

    unconstrained = read(os.path.join(reports, "check_setup.rpt"))
    if unconstrained.strip():
        sys.stderr.write(unconstrained)
        raise SystemExit("flow: check_setup found unconstrained paths")

    setup = {corner: worst_slack(read(os.path.join(reports, f"setup_{corner}.rpt"))) for corner in CORNERS}
    hold = {corner: worst_slack(read(os.path.join(reports, f"hold_{corner}.rpt"))) for corner in CORNERS}
    routing = route_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    antenna = antenna_violations(read(os.path.join(work, "report.log")))
    markers = drc_markers(read(os.path.join(reports, "6_drc.lyrdb")))
    metrics = json.loads(read(os.path.join(work, "logs", DESIGN, "6_report.json")))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_markers = {markers}")
    print(f"cells = {metrics['finish__design__instance__count__stdcell']}")
    print(f"cell_area_um2 = {metrics['finish__design__instance__area__stdcell']:.1f}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    print(f"violations = {routing + antenna + markers}")


if __name__ == "__main__":
    main()
