import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)
ReportError = flow_figures.ReportError


def sta_log(setup="1.3504", hold="0.3684", unannotated=4, open_outputs=4, done=True):
    lines = ["OpenSTA 3.1.0", "cells 623", "area 8514.48", f"open outputs {open_outputs}",
             f"Found {unannotated} unannotated drivers.",
             "Found 0 partially unannotated drivers.",
             "Startpoint: in_sc (input port)", "           1.35   slack (MET)",
             f"worst slack max {setup}", f"worst slack min {hold}"]
    if done:
        lines.append("timing done")
    return "\n".join(lines) + "\n"


def router_log(*counts):
    lines = ["[INFO DRT-0165] Start pin access."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  "    Completing 40% with 7 violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    return "\n".join(lines) + "\n"


def lyrdb(categories):
    items = "".join(f"<item><category>'{name}'</category><cell>ssece_ctrl</cell>"
                    "<values><value>box: (0,0;1,1)</value></values></item>"
                    for name in categories)
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?><report-database>"
            f"<categories/><cells/><items>{items}</items></report-database>")


# STATIC TIMING
def test_known_log_gives_setup_then_hold():
    assert flow_figures.worst_slacks(sta_log()) == pytest.approx((1.3504, 0.3684), abs=1e-6)
    assert flow_figures.corner_slack(sta_log()) == pytest.approx(0.3684, abs=1e-6)


@pytest.mark.parametrize("setup, hold, worst", [
    ("0.2100", "0.4500", 0.21),
    ("0.4500", "0.2100", 0.21),
    ("-0.0730", "0.1500", -0.073),
    ("0.1500", "-0.0730", -0.073),
])
def test_corner_takes_the_lower_slack(setup, hold, worst):
    assert flow_figures.corner_slack(sta_log(setup, hold)) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    sta_log(done=False),
    sta_log(setup="INF"),
    sta_log(hold="nan"),
    sta_log(hold="0.3x"),
    sta_log().replace("worst slack min 0.3684\n", ""),
    sta_log() + "worst slack max 0.5000\n",
    "Error: cannot read file /missing.lib.\n" + sta_log(),
])
def test_unreadable_timing_fails(text):
    with pytest.raises(ReportError):
        flow_figures.corner_slack(text)


def test_annotation_counts_only_connected_drivers():
    assert flow_figures.unannotated_drivers(sta_log(unannotated=4, open_outputs=4)) == 0
    assert flow_figures.unannotated_drivers(sta_log(unannotated=9, open_outputs=4)) == 5
    with pytest.raises(ReportError):
        flow_figures.unannotated_drivers("Found 4 unannotated drivers.\n")


def test_cell_size():
    assert flow_figures.cell_size(sta_log()) == (623, pytest.approx(8514.48))
    with pytest.raises(ReportError):
        flow_figures.cell_size("cells 623\n")


# ROUTING AND DRC
def test_router_count_is_the_last_iteration():
    assert flow_figures.router_violations(router_log(160, 1, 0)) == 0
    assert flow_figures.router_violations(router_log(0, 3)) == 3


def test_router_log_without_count_fails():
    with pytest.raises(ReportError):
        flow_figures.router_violations("[INFO DRT-0165] Start pin access.\n")


def test_drc_items_are_counted():
    assert flow_figures.drc_violations(lyrdb([])) == 0
    assert flow_figures.drc_violations(lyrdb(["M1.b", "V1.a", "M1.b"])) == 3


@pytest.mark.parametrize("text", [
    "",
    lyrdb(["M1.b"])[:-20],
    "<report-database><categories/></report-database>",
    "<other><items><item/></items></other>",
])
def test_unreadable_drc_report_fails(text):
    with pytest.raises(ReportError):
        flow_figures.drc_violations(text)


# WHOLE SCRIPT
def test_missing_reports_give_no_figures(tmp_path, monkeypatch, capsys):
    arguments = ["flow_figures.py"]
    for option in ("--results", "--reports", "--logs"):
        arguments += [option, str(tmp_path)]
    for option in ("--sdc", "--slow", "--fast"):
        arguments += [option, str(tmp_path / "missing")]
    monkeypatch.setattr(sys, "argv", arguments)
    assert flow_figures.main() == 1
    assert capsys.readouterr().out == ""
