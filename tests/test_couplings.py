"""Tests of layout/couplings.py on a small extracted netlist."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "couplings.py"
CASE = ROOT / "tests" / "cases" / "couplings_integ1.spice"
CLOCKS = ["--clocks", "p1 p1b p2 rst"]


def run(*args):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True
    )
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def table(stdout):
    rows = {}
    for line in stdout.splitlines()[1:]:
        words = line.split()
        if " = " not in line:
            rows[words[0]] = [float(w) for w in words[1:]]
    return rows


def test_sums_each_pair_in_af():
    status, stdout, _ = run(CASE, *CLOCKS)
    assert status == 0
    rows = table(stdout)
    # tp, tn, diff, vgp, vgn, diff
    assert rows["p1"] == pytest.approx([50.0, 40.0, 10.0, 0.0, 0.0, 0.0])
    assert rows["p1b"] == pytest.approx([5.0, 3.5, 1.5, 9.5, 10.7, -1.2])
    assert rows["p2"] == pytest.approx([0.0, 0.0, 0.0, 44.3, 43.9, 0.4])
    assert rows["rst"] == pytest.approx([0.0, 0.0, 0.0, 25.0, 0.0, 25.0])


def test_figures_are_the_largest_differences():
    status, stdout, _ = run(CASE, *CLOCKS)
    assert status == 0
    assert figures(stdout) == {"tp_tn_af": 10.0, "vgp_vgn_af": 25.0, "worst_af": 25.0}


def test_pairs_from_the_command_line():
    status, stdout, _ = run(CASE, "--clocks", "p1b", "--pairs", "vgn/vgp")
    assert status == 0
    assert figures(stdout) == {"vgn_vgp_af": 1.2, "worst_af": 1.2}


def test_missing_clock_fails():
    # p2b is not in the netlist at all, so the check cannot run
    status, stdout, stderr = run(CASE, "--clocks", "p1 p2b")
    assert status != 0
    assert "worst_af" not in stdout
    assert "p2b" in stderr


def test_missing_pair_member_fails(tmp_path):
    netlist = tmp_path / "no_tn.spice"
    netlist.write_text(CASE.read_text().replace("xsc_tn", "xsc_tq"))
    status, stdout, stderr = run(netlist, *CLOCKS)
    assert status != 0
    assert "worst_af" not in stdout
    assert "tn" in stderr


def test_unparsed_capacitor_fails(tmp_path):
    netlist = tmp_path / "bad_value.spice"
    netlist.write_text(CASE.read_text().replace("C9 rst vgp 25a", "C9 rst vgp twenty"))
    status, stdout, stderr = run(netlist, *CLOCKS)
    assert status != 0
    assert "worst_af" not in stdout
    assert "C9" in stderr


def test_capacitor_without_value_fails(tmp_path):
    netlist = tmp_path / "short_line.spice"
    netlist.write_text(CASE.read_text().replace("C9 rst vgp 25a", "C9 rst vgp"))
    status, _, stderr = run(netlist, *CLOCKS)
    assert status != 0
    assert "C9" in stderr


def test_ambiguous_prefix_fails(tmp_path):
    netlist = tmp_path / "two_tp.spice"
    netlist.write_text(CASE.read_text() + ".subckt other a\nC0 xa_tp xb_tp 1f\n.ends other\n")
    status, _, stderr = run(netlist, *CLOCKS)
    assert status != 0
    assert "ambiguous" in stderr


def test_missing_file_fails(tmp_path):
    status, stdout, _ = run(tmp_path / "none.spice")
    assert status != 0
    assert "worst_af" not in stdout
