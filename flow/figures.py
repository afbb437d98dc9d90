"""Figures of the sequencer's flow run: violations of the final route and the
worst slack of the sign-off timing at each Liberty corner."""

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree

SETUP_ROLES = ("setup", "recovery")
HOLD_ROLES = ("hold", "removal")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")
CHIP_LEVEL_WORDS = ("density", "coverage")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as problem:
        raise FigureError(f"cannot read {path}: {problem.strerror}") from problem


def route_violations(metrics_path, report_path):
    """Markers left by the detailed router and nets that break an antenna
    rule, from the route stage's metrics, checked against the router's own
    report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as problem:
        raise FigureError(f"{metrics_path} is not JSON") from problem
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FigureError(f"{metrics_path} has no count {key}")
        counts.append(value)
    markers, antennas = counts
    listed = sum(1 for line in read_text(report_path).splitlines() if line.startswith("violation type"))
    if listed != markers:
        raise FigureError(f"{report_path} lists {listed} violations, the metrics {markers}")
    return markers, antennas


def layout_violations(lyrdb_path):
    """Markers of the kit's KLayout deck, less its density and coverage rules,
    which the chip's fill settles and a lone block cannot meet."""
    try:
        root = ElementTree.fromstring(read_text(lyrdb_path))
    except ElementTree.ParseError as problem:
        raise FigureError(f"{lyrdb_path} is not a report database") from problem
    if root.tag != "report-database" or root.find("items") is None:
        raise FigureError(f"{lyrdb_path} is not a report database")
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = (category.findtext("description") or "").lower()
    counted = 0
    waived = {}
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FigureError(f"{lyrdb_path} has a marker of unknown rule '{name}'")
        if any(word in descriptions[name] for word in CHIP_LEVEL_WORDS):
            waived[name] = waived.get(name, 0) + 1
        else:
            counted += 1
    return counted, waived


def read_timing(path):
    """One corner's result from sta.tcl: {"corner", "max": {role: (count, ns)},
    "min": {...}, "limit": {name: (violators, slack)}}."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][:1] != ["corner"] or len(lines[0]) != 2 or lines[-1] != ["end"]:
        raise FigureError(f"{path} is not a whole timing result")
    result = {"corner": lines[0][1], "max": {}, "min": {}, "limit": {}}
    for fields in lines[1:-1]:
        unread = FigureError(f"{path}: unread line '{' '.join(fields)}'")
        if len(fields) != 4 or fields[0] not in ("max", "min", "limit"):
            raise unread
        kind, name, count, slack = fields
        try:
            count = int(count)
            slack = float(slack)
        except ValueError as problem:
            raise unread from problem
        if not math.isfinite(slack) or name in result[kind]:
            raise unread
        if kind == "limit" and (count < 0 or (count > 0) != (slack < 0)):
            raise unread
        if kind != "limit" and count < 1:
            raise unread
        result[kind][name] = (count, slack)
    for kind, names in (("max", SETUP_ROLES), ("min", HOLD_ROLES), ("limit", LIMITS)):
        for name in names:
            if name not in result[kind]:
                raise FigureError(f"{path}: no {name} check at corner {result['corner']}")
    return result


def limit_violations(results):
    return sum(count for result in results for count, _ in result["limit"].values())


def worst_slacks(results, corners):
    """Worst setup (recovery and every other late check included) and worst
    hold (removal and every other early check included) over the corners."""
    found = [result["corner"] for result in results]
    if sorted(found) != sorted(corners):
        raise FigureError(f"timing results for corners {found}, expected {list(corners)}")
    setup = min(slack for result in results for _, slack in result["max"].values())
    hold = min(slack for result in results for _, slack in result["min"].values())
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--layout-report", required=True)
    parser.add_argument("--timing", action="append", required=True)
    parser.add_argument("--corners", default="slow,fast")
    options = parser.parse_args(argv)

    try:
        markers, antennas = route_violations(options.route_metrics, options.route_report)
        layout, waived = layout_violations(options.layout_report)
        results = [read_timing(path) for path in options.timing]
        setup, hold = worst_slacks(results, options.corners.split(","))
    except FigureError as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1

    electrical = limit_violations(results)
    print(f"route: {markers} DRC markers, {antennas} antenna nets")
    print(f"klayout: {layout} markers outside the density rules")
    if waived:
        print("klayout: density rules left to the chip's fill: " + ", ".join(sorted(waived)))
    for result in results:
        for delay in ("max", "min"):
            checks = ", ".join(f"{role} {slack:.3f} ns ({count})" for role, (count, slack) in sorted(result[delay].items()))
            print(f"{result['corner']} {delay}: {checks}")
        limits = ", ".join(f"{name} {count}" for name, (count, _) in sorted(result["limit"].items()))
        print(f"{result['corner']} violators: {limits}")

    print(f"violations = {markers + antennas + layout + electrical}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
