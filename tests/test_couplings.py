"""Tests of layout/couplings.py on a small extracted netlist."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "couplings.py"
CASE = ROOT / "tests" / "cases" / "couplings_mirror.spice"


def run(netlist):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True
    )
    return result.returncode, result.stdout, result.stderr


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    netlist = tmp_path / "case.spice"
    netlist.write_text(text.replace(old, new))
    return netlist


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def sections(stdout):
    """Rows of the two tables as {"a b": (value, mirror, diff)}, in printed order."""
    tables = []
    for line in stdout.splitlines():
        words = line.split()
        if line.startswith(("switching", "other")):
            tables.append({})
        elif len(words) == 7 and words[0] != "coupling":
            tables[-1][f"{words[0]} {words[1]}"] = tuple(float(w) for w in words[2:3] + words[5:7])
    return tables


def test_gated_rows_and_figure():
    status, stdout, _ = run(CASE)
    assert status == 0
    gated, _ = sections(stdout)
    assert gated["vcm vgp"] == pytest.approx((30.0, 12.0, 18.0))
    assert gated["p1 tp"] == pytest.approx((50.0, 45.5, 4.5))
    assert gated["sello bp"] == pytest.approx((7.0, 9.0, -2.0))
    assert gated["rst vgp"] == pytest.approx((25.0, 25.0, 0.0))
    # two capacitors on one pair of nets add up
    assert gated["p2 vinp"] == pytest.approx((3.0, 3.0, 0.0))
    assert list(gated)[0] == "vcm vgp"
    assert figures(stdout)["worst_af"] == 18.0


def test_unmirrored_coupling_is_caught():
    # crpl reaches vgp, and crnl does not reach vgn at all
    status, stdout, _ = run(CASE)
    assert status == 0
    gated, _ = sections(stdout)
    assert gated["crpl vgp"] == pytest.approx((4.0, 0.0, 4.0))


def test_twin_to_twin_coupling_meets_its_mirror():
    # crpl into vgn mirrors crnl into vgp, not crnl into vgn
    status, stdout, _ = run(CASE)
    assert status == 0
    gated, _ = sections(stdout)
    assert gated["crnl vgp"] == pytest.approx((3.0, 15.0, -12.0))


def test_swapped_twin_shows_up(tmp_path):
    # tp and tn exchange their couplings to p1
    netlist = variant(tmp_path, "C2 p1 xsc_tp 50.0a\nC3 xsc_tn p1 0.0455f",
                      "C2 p1 xsc_tn 50.0a\nC3 xsc_tp p1 0.0455f")
    status, stdout, _ = run(netlist)
    assert status == 0
    gated, _ = sections(stdout)
    assert gated["p1 tp"] == pytest.approx((45.5, 50.0, -4.5))


@pytest.mark.parametrize("vgp, vgn, worst", [("30a", "1.2e-17", 18.0), ("12a", "3e-17", 18.0),
                                             ("30a", "52a", 22.0), ("52a", "30a", 22.0)])
def test_worst_in_both_orders(tmp_path, vgp, vgn, worst):
    netlist = variant(tmp_path, "C0 vcm vgp 30a\nC1 vgn vcm 1.2e-17",
                      f"C0 vcm vgp {vgp}\nC1 vgn vcm {vgn}")
    status, stdout, _ = run(netlist)
    assert status == 0
    assert figures(stdout)["worst_af"] == worst


def test_worst_can_be_a_later_row(tmp_path):
    # sello's difference of -20 beats vcm's 18
    netlist = variant(tmp_path, "C7 xsc_bn xsc_sello 9a", "C7 xsc_bn xsc_sello 27a")
    status, stdout, _ = run(netlist)
    assert status == 0
    gated, _ = sections(stdout)
    assert list(gated)[0] == "sello bp"
    assert figures(stdout)["worst_af"] == 20.0


def test_ungated_rows_largest_first():
    status, stdout, _ = run(CASE)
    assert status == 0
    _, other = sections(stdout)
    assert list(other) == ["foldp vdda", "outp vgp"]
    assert other["foldp vdda"] == pytest.approx((500.0, 470.0, 30.0))
    assert other["outp vgp"] == pytest.approx((3000.0, 2990.0, 10.0))
    # vgp-vgn and vdda-vssa are their own mirrors
    assert "vgp vgn" not in other and "vdda vssa" not in other
    assert figures(stdout) == {"ungated_worst_af": 30.0, "worst_af": 18.0}


def test_missing_net_fails(tmp_path):
    netlist = variant(tmp_path, "X16 xota_mirror ib1", "X16 vdda ib1")
    status, stdout, stderr = run(netlist)
    assert status != 0
    assert "worst_af" not in stdout
    assert "mirror" in stderr


def test_ambiguous_name_fails(tmp_path):
    netlist = variant(tmp_path, "C0 vcm vgp 30a", "C0 vcm vgp 30a\nC99 xa_tp xb_tp 1f")
    status, stdout, stderr = run(netlist)
    assert status != 0
    assert "worst_af" not in stdout
    assert "ambiguous" in stderr


def test_net_outside_the_map_fails(tmp_path):
    netlist = variant(tmp_path, "C0 vcm vgp 30a", "C0 vcm vgp 30a\nC99 vgp stray 1f")
    status, stdout, stderr = run(netlist)
    assert status != 0
    assert "worst_af" not in stdout
    assert "stray" in stderr


@pytest.mark.parametrize("line", ["C4 rst vgp twenty", "C4 rst vgp", "L4 rst vgp 1n"])
def test_unparsed_line_fails(tmp_path, line):
    netlist = variant(tmp_path, "C4 rst vgp 25a", line)
    status, stdout, stderr = run(netlist)
    assert status != 0
    assert "worst_af" not in stdout
    assert "4 rst vgp" in stderr


def test_missing_file_fails(tmp_path):
    status, stdout, _ = run(tmp_path / "none.spice")
    assert status != 0
    assert "worst_af" not in stdout
