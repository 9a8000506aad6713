"""Tests of flow/figures.py on short reports in OpenSTA's and the detailed router's formats."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

SLOW_LIBERTY = "liberty: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIBERTY = "liberty: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"


def path(group, path_type, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: d (input port clocked by clk)
Endpoint: coi.acc2[15]$_DFFE_PN0P_
          (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: {path_type}

    Delay      Time   Description
-------------------------------------------------------------
          1000.1689   data required time
          -201.0524   data arrival time
-------------------------------------------------------------
   {slack:12.4f}   slack ({status})

"""


def report(liberty, paths):
    return "OpenROAD 26Q2\n[INFO ORD-0030] Using 2 thread(s).\n" + liberty + "\n" + "".join(paths)


ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n" \
            "[INFO DRT-0198] Complete detail routing.\n"


# Slacks

def test_known_answer():
    text = report(SLOW_LIBERTY, [path("asynchronous", "max", 799.1166), path("clk", "max", 388.6007),
                                 path("asynchronous", "min", 0.8787), path("clk", "min", 0.7625)])
    assert figures.corner_slacks(text, "slow") == (388.6007, 0.7625)


@pytest.mark.parametrize("order", [(5.25, 0.5), (0.5, 5.25)])
def test_worst_of_unequal_groups_in_both_orders(order):
    paths = [path("clk", "max", 300.0)] + [path(group, "min", slack)
                                           for group, slack in zip(("clk", "asynchronous"), order)]
    assert figures.corner_slacks(report(FAST_LIBERTY, paths), "fast") == (300.0, 0.5)


def test_negative_slack_is_kept():
    paths = [path("clk", "max", 12.0), path("clk", "min", -0.031), path("asynchronous", "min", 0.2)]
    assert figures.corner_slacks(report(FAST_LIBERTY, paths), "fast") == (12.0, -0.031)


def test_missing_hold_section_fails():
    with pytest.raises(figures.ReportError, match="no hold path"):
        figures.corner_slacks(report(SLOW_LIBERTY, [path("clk", "max", 388.6)]), "slow")


def test_no_paths_fails():
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(report(SLOW_LIBERTY, ["No paths found.\n"]), "slow")


def test_garbled_slack_line_fails():
    text = report(SLOW_LIBERTY, [path("clk", "max", 388.6), path("clk", "min", 0.76)])
    with pytest.raises(figures.ReportError, match="not understood"):
        figures.corner_slacks(text.replace("0.7600   slack", "0.76x   slack"), "slow")


def test_slack_marked_against_its_sign_fails():
    text = report(SLOW_LIBERTY, [path("clk", "max", 388.6), path("clk", "min", 0.76)])
    with pytest.raises(figures.ReportError, match="marked"):
        figures.corner_slacks(text.replace("0.7600   slack (MET)", "0.7600   slack (VIOLATED)"), "slow")


def test_path_without_slack_fails():
    text = report(SLOW_LIBERTY, [path("clk", "max", 388.6), path("clk", "min", 0.76)])
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(text.rsplit("slack", 1)[0], "slow")


def test_other_corner_liberty_fails():
    paths = [path("clk", "max", 388.6), path("clk", "min", 0.76)]
    with pytest.raises(figures.ReportError, match="ss_100C_1v60"):
        figures.corner_slacks(report(FAST_LIBERTY, paths), "slow")


def test_two_liberties_in_one_report_fail():
    paths = [path("clk", "max", 388.6), path("clk", "min", 0.76)]
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(report(SLOW_LIBERTY + "\n" + FAST_LIBERTY, paths), "slow")


def test_worst_of_nothing_fails():
    with pytest.raises(figures.ReportError):
        figures.worst([])


# Router violations

def test_clean_route():
    assert figures.drc_violations("", ROUTE_LOG) == 0


def test_violations_are_counted():
    listing = "violation type: Short\n\tsrcs: _01_ _02_\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n" * 2
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    assert figures.drc_violations(listing, log) == 2


def test_unfinished_route_fails():
    with pytest.raises(figures.ReportError, match="did not finish"):
        figures.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_report_and_log_that_disagree_fail():
    with pytest.raises(figures.ReportError, match="log"):
        figures.drc_violations("violation type: Short\n", ROUTE_LOG)


# Whole script

def test_missing_report_prints_no_figure(tmp_path, capsys):
    slow = tmp_path / "slow.log"
    slow.write_text(report(SLOW_LIBERTY, [path("clk", "max", 1.0), path("clk", "min", 1.0)]))
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    route_log = tmp_path / "route.log"
    route_log.write_text(ROUTE_LOG)
    status = figures.main(["--slow", str(slow), "--fast", str(tmp_path / "absent.log"),
                           "--drc", str(drc), "--route-log", str(route_log)])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_figures_printed(tmp_path, capsys):
    slow = tmp_path / "slow.log"
    slow.write_text(report(SLOW_LIBERTY, [path("clk", "max", 388.6007), path("clk", "min", 0.863)]))
    fast = tmp_path / "fast.log"
    fast.write_text(report(FAST_LIBERTY, [path("clk", "max", 396.468), path("clk", "min", 0.2509)]))
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    route_log = tmp_path / "route.log"
    route_log.write_text(ROUTE_LOG)
    assert figures.main(["--slow", str(slow), "--fast", str(fast), "--drc", str(drc),
                         "--route-log", str(route_log)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 388.6007",
        "setup_slack_fast_ns = 396.4680",
        "hold_slack_slow_ns = 0.8630",
        "hold_slack_fast_ns = 0.2509",
        "drc_violations = 0",
    ]
