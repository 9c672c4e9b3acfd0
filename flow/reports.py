#!/usr/bin/env python3
"""Figures of the routed calibration logic from the flow's and OpenSTA's reports."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+\.\d+"
ENDPOINT = re.compile(rf"^(\S+) \(([^)]+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
PATH_GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group \S.*$")
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
TABLE_LINES = [re.compile(r"^\s+Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"), re.compile(r"^-+$")]
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")

# OpenSTA rounds each column to four digits, so a recomputed slack may differ by two counts
ROUNDING = 2e-4
CORNERS = {"ss": "slow", "ff": "fast", "tt": "typical"}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def sections(text, source):
    """The report's '== title' sections as {first word of title: (title, lines)}."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            found[title.split()[0].rstrip(",")] = (title, [])
        elif title is None:
            if line.strip():
                raise ReportError(f"{source}: text ahead of the first section: {line.strip()}")
        else:
            found[title.split()[0].rstrip(",")][1].append(line)
    for name in ["library", "checks", "setup", "hold"]:
        if name not in found:
            raise ReportError(f"{source}: no '{name}' section")
    return found


def corner_of(title, source):
    """The corner and supply of the library a report names."""
    match = re.match(r"library sky130_fd_sc_hd__(ss|ff|tt)_n?\d+C_(\d)v(\d\d)\.lib$", title)
    if not match:
        raise ReportError(f"{source}: no sky130_fd_sc_hd library named in '{title}'")
    return CORNERS[match.group(1)], float(f"{match.group(2)}.{match.group(3)}")


def worst_of(check, lines, source):
    """Worst slack of one check, each endpoint recomputed from its required and actual delay."""
    delay = "max" if check == "setup" else "min"
    slacks = []
    reported = None
    for line in lines:
        if not line.strip() or any(pattern.match(line) for pattern in TABLE_LINES):
            continue
        group = PATH_GROUP.match(line)
        if group:
            if group.groups() != (delay, check):
                raise ReportError(f"{source}: a {group.group(2)} group under {check}")
            continue
        worst = WORST.match(line)
        if worst:
            if worst.group(1) != delay:
                raise ReportError(f"{source}: worst {worst.group(1)} slack under {check}")
            reported = float(worst.group(2))
            continue
        endpoint = ENDPOINT.match(line)
        if not endpoint:
            raise ReportError(f"{source}: unreadable line under {check}: {line.strip()}")
        required, actual, slack = (float(value) for value in endpoint.group(3, 4, 5))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > ROUNDING:
            raise ReportError(f"{source}: {endpoint.group(1)} has slack {slack} where its delays give {expected:.4f}")
        if (slack >= 0) != (endpoint.group(6) == "MET"):
            raise ReportError(f"{source}: {endpoint.group(1)} is marked {endpoint.group(6)} at slack {slack}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{source}: no {check} endpoint")
    if reported is None:
        raise ReportError(f"{source}: no worst {delay} slack for {check}")
    if abs(reported - min(slacks)) > ROUNDING / 2:
        raise ReportError(f"{source}: worst {check} slack {reported} is not the worst endpoint's {min(slacks)}")
    return min(slacks)


def timing(path):
    """{'corner', 'setup', 'hold'} of one OpenSTA report."""
    found = sections(read(path), path)
    checks = [line.strip() for line in found["checks"][1] if line.strip()]
    if checks:
        raise ReportError(f"{path}: timing checks are not clean: {checks[0]}")
    return {"corner": corner_of(found["library"][0], path)[0],
            "setup": worst_of("setup", found["setup"][1], path),
            "hold": worst_of("hold", found["hold"][1], path)}


def worst_slack(reports):
    """Worst setup or hold slack over a slow and a fast report, with per-corner figures."""
    figures = {}
    for report in reports:
        if report["corner"] not in ("slow", "fast"):
            raise ReportError(f"a {report['corner']} report where slow and fast are timed")
        for check in ("setup", "hold"):
            figures[f"{check}_{report['corner']}_ns"] = report[check]
    if len(figures) != 4:
        raise ReportError("the slow and fast corners each need one report")
    figures["worst_slack_ns"] = min(figures.values())
    return figures


def power(path):
    """Corner, supply and total power in watts from the report's power section."""
    found = sections(read(path), path)
    if "power" not in found:
        raise ReportError(f"{path}: no power section")
    totals = [POWER_TOTAL.match(line) for line in found["power"][1]]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{path}: {len(totals)} total power lines")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise ReportError(f"{path}: unreadable total power: {totals[0].group(0)}")
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-4 * total:
        raise ReportError(f"{path}: total power {total} W is not the sum of its parts")
    return (*corner_of(found["library"][0], path), total)


def route_drc(report_path, log_path):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    markers = len(re.findall(r"(?m)^violation type: ", read(report_path)))
    counts = re.findall(r"Number of violations = (\d+)\.", read(log_path))
    if not counts:
        raise ReportError(f"{log_path}: the router gave no violation count")
    if int(counts[-1]) != markers:
        raise ReportError(f"{report_path} lists {markers} violations where the router's last count is {counts[-1]}")
    return markers


def routed(path):
    """Antenna violations, cells and area from the check of the routed block."""
    text = read(path)
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations\.", text)
    cells = re.findall(r"(?m)^logic cells (\d+)$", text)
    area = re.findall(rf"(?m)^logic area ({NUMBER}) um2$", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"{path}: no single antenna result")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise ReportError(f"{path}: {nets[0]} net and {pins[0]} pin antenna violations")
    if len(cells) != 1 or len(area) != 1 or int(cells[0]) == 0:
        raise ReportError(f"{path}: no cell count or area")
    return int(nets[0]), int(cells[0]), float(area[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--routed", required=True)
    parser.add_argument("--timing", nargs=2, required=True)
    parser.add_argument("--power", required=True)
    args = parser.parse_args()
    try:
        drc = route_drc(args.drc, args.route_log)
        antennas, cells, area = routed(args.routed)
        slacks = worst_slack([timing(path) for path in args.timing])
        corner, supply, watts = power(args.power)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"violations = {drc + antennas}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    # the logic runs on VIN, so its current is the power over the library's supply
    print(f"# power at {corner}, {supply} V: {watts:.4e} W")
    print(f"current_ua = {watts / supply * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
