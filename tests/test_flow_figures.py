import json

import pytest

from flow.figures import (FigureError, layout_violations, limit_violations, main, read_timing,
                          route_violations, worst_slacks)

MARKER = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M2Fil.h/k</name><description>Metal2 coverage ratio [%] = 25.00 .. 75.00</description></category>
 </categories>
 <items>
  {items}
 </items>
</report-database>
"""


def item(category):
    return f"<item><category>'{category}'</category><cell>lw_seq</cell><values/></item>"


def timing(corner, setup=996.9, recovery=797.8, hold=0.356, removal=0.350, limits=None, end=True):
    lines = [f"corner {corner}",
             f"max recovery 41 {recovery}",
             "max max_delay 2 9.69",
             f"max setup 38 {setup}",
             f"min removal 41 {removal}",
             f"min hold 38 {hold}",
             "min output_hold 5 0.598"]
    for name, (count, slack) in (limits or {}).items():
        lines.append(f"limit {name} {count} {slack}")
    for name in ("max_slew", "max_capacitance", "max_fanout"):
        if name not in (limits or {}):
            lines.append(f"limit {name} 0 1.5")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def metrics(tmp_path, markers, antennas):
    return write(tmp_path, "route.json", json.dumps({
        "detailedroute__route__drc_errors": markers,
        "detailedroute__antenna__violating__nets": antennas}))


def test_route_counts_markers_and_antenna_nets(tmp_path):
    report = write(tmp_path, "route.rpt", MARKER * 3)
    assert route_violations(metrics(tmp_path, 3, 1), report) == (3, 1)


def test_route_clean_with_empty_report(tmp_path):
    report = write(tmp_path, "route.rpt", "")
    assert route_violations(metrics(tmp_path, 0, 0), report) == (0, 0)


def test_route_report_disagreeing_with_metrics_fails(tmp_path):
    report = write(tmp_path, "route.rpt", MARKER * 2)
    with pytest.raises(FigureError):
        route_violations(metrics(tmp_path, 3, 0), report)


def test_route_missing_inputs_fail(tmp_path):
    report = write(tmp_path, "route.rpt", "")
    partial = write(tmp_path, "partial.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FigureError):
        route_violations(partial, report)
    with pytest.raises(FigureError):
        route_violations(metrics(tmp_path, 0, 0), str(tmp_path / "absent.rpt"))
    with pytest.raises(FigureError):
        route_violations(write(tmp_path, "bad.json", "{drc"), report)


def test_layout_leaves_density_rules_to_the_chip(tmp_path):
    text = LYRDB.format(items=item("M1.b") * 2 + item("M1.j/k") + item("M2Fil.h/k"))
    counted, waived = layout_violations(write(tmp_path, "drc.lyrdb", text))
    assert counted == 2
    assert waived == {"M1.j/k": 1, "M2Fil.h/k": 1}


def test_layout_unknown_rule_or_garbled_report_fails(tmp_path):
    with pytest.raises(FigureError):
        layout_violations(write(tmp_path, "unknown.lyrdb", LYRDB.format(items=item("V1.a"))))
    with pytest.raises(FigureError):
        layout_violations(write(tmp_path, "cut.lyrdb", LYRDB.format(items=item("M1.b"))[:200]))
    with pytest.raises(FigureError):
        layout_violations(write(tmp_path, "other.lyrdb", "<html><items/></html>"))


def test_worst_over_corners_in_either_order(tmp_path):
    slow = read_timing(write(tmp_path, "slow.txt", timing("slow", setup=5.0, hold=0.40, removal=0.35)))
    fast = read_timing(write(tmp_path, "fast.txt", timing("fast", setup=7.0, hold=0.12, removal=0.11)))
    for results in ([slow, fast], [fast, slow]):
        setup, hold = worst_slacks(results, ["slow", "fast"])
        assert setup == pytest.approx(5.0)
        assert hold == pytest.approx(0.11)


def test_recovery_counts_as_setup_and_removal_as_hold(tmp_path):
    slow = read_timing(write(tmp_path, "slow.txt", timing("slow", recovery=-0.2, removal=-0.05)))
    fast = read_timing(write(tmp_path, "fast.txt", timing("fast")))
    setup, hold = worst_slacks([slow, fast], ["slow", "fast"])
    assert setup == pytest.approx(-0.2)
    assert hold == pytest.approx(-0.05)


def test_missing_corner_or_check_fails(tmp_path):
    slow = read_timing(write(tmp_path, "slow.txt", timing("slow")))
    with pytest.raises(FigureError):
        worst_slacks([slow, slow], ["slow", "fast"])
    without_removal = timing("slow").replace("min removal 41 0.35\n", "")
    with pytest.raises(FigureError):
        read_timing(write(tmp_path, "removal.txt", without_removal))


def test_truncated_or_garbled_timing_fails(tmp_path):
    with pytest.raises(FigureError):
        read_timing(write(tmp_path, "cut.txt", timing("slow", end=False)))
    with pytest.raises(FigureError):
        read_timing(write(tmp_path, "nan.txt", timing("slow").replace("0.356", "nan")))
    with pytest.raises(FigureError):
        read_timing(write(tmp_path, "word.txt", timing("slow").replace("0.356", "met")))
    with pytest.raises(FigureError):
        read_timing(str(tmp_path / "absent.txt"))


def test_limit_violators_are_counted_and_checked(tmp_path):
    result = read_timing(write(tmp_path, "slow.txt", timing("slow", limits={"max_fanout": (2, -1.0)})))
    assert limit_violations([result]) == 2
    with pytest.raises(FigureError):
        read_timing(write(tmp_path, "odd.txt", timing("slow", limits={"max_slew": (3, 0.5)})))
    with pytest.raises(FigureError):
        read_timing(write(tmp_path, "odd.txt", timing("slow", limits={"max_slew": (0, -0.5)})))


def test_main_prints_the_figures(tmp_path, capsys):
    arguments = ["--route-metrics", metrics(tmp_path, 1, 0),
                 "--route-report", write(tmp_path, "route.rpt", MARKER),
                 "--layout-report", write(tmp_path, "drc.lyrdb", LYRDB.format(items=item("M1.j/k"))),
                 "--timing", write(tmp_path, "slow.txt", timing("slow", setup=3.25)),
                 "--timing", write(tmp_path, "fast.txt", timing("fast", hold=-0.125,
                                                                limits={"max_capacitance": (1, -0.01)}))]
    assert main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    assert figures == ["violations = 2", "setup_slack_ns = 3.2500", "hold_slack_ns = -0.1250"]


def test_main_fails_without_a_corner(tmp_path, capsys):
    arguments = ["--route-metrics", metrics(tmp_path, 0, 0),
                 "--route-report", write(tmp_path, "route.rpt", ""),
                 "--layout-report", write(tmp_path, "drc.lyrdb", LYRDB.format(items="")),
                 "--timing", write(tmp_path, "slow.txt", timing("slow"))]
    assert main(arguments) == 1
    assert " = " not in capsys.readouterr().out
