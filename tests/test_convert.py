"""Tests of the deck assembly and log reading of benches/convert.py."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import convert  # noqa: E402

TEMPLATE = """title line
.param vicm = 0.9
.param uin = 0.5
Vinp inp 0 {vicm + uin*vref/2}
.end
"""


def test_defaults_give_way_to_the_corner(tmp_path):
    deck = convert.corner_deck(TEMPLATE, "/h.spice", "/n.spice", {"uin"}, tmp_path)
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".param vicm = 0.9" in lines
    assert not any("uin =" in line for line in lines)


def test_defaults_stay_without_a_corner_value(tmp_path):
    deck = convert.corner_deck(TEMPLATE, "/h.spice", "/n.spice", set(), tmp_path)
    assert ".param uin = 0.5" in deck.splitlines()


def test_project_include_is_written_out(tmp_path):
    text = convert.project_text(".include $ROOT/benches/drivers.inc", tmp_path)
    assert "$ROOT" not in text
    assert ".subckt" in text.lower()


def test_logic_image_is_linked(tmp_path):
    line = '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_cosim.vvp"]'
    text = convert.project_text(line, tmp_path)
    assert 'sim_args=["./cosim"]' in text
    assert (tmp_path / "cosim").resolve() == ROOT / "build" / "adc_cosim.vvp"


def test_unplaced_root_fails(tmp_path):
    with pytest.raises(convert.Failure):
        convert.project_text("R1 a b $ROOT", tmp_path)


def test_deck_default():
    assert float(convert.deck_default(TEMPLATE, "uin")) == 0.5
    with pytest.raises(convert.Failure):
        convert.deck_default(TEMPLATE, "vref")
    with pytest.raises(convert.Failure):
        convert.deck_default(TEMPLATE + ".param uin = 0.3\n", "uin")


def test_echoed_value():
    log = "power_mw = 0.296229\nidd = -1.6e-4\n"
    assert convert.echoed(log, "power_mw") == pytest.approx(0.296229)


@pytest.mark.parametrize(
    "log",
    ["", "power_mw = 0.2\npower_mw = 0.3\n", "power_mw = nan\n", "power_mw = 1.2.3\n"],
)
def test_echoed_value_must_be_one_number(log):
    with pytest.raises(convert.Failure):
        convert.echoed(log, "power_mw")


@pytest.mark.parametrize(
    "line",
    ["Error: no such vector v1", "doAnalyses: TRAN:  Timestep too small", "meas tran t1 when v(a)=1 failed!"],
)
def test_trouble_in_the_log(line):
    assert convert.TROUBLE.search(f"Circuit: convert\n{line}\nrun done\n")


def test_clean_log():
    assert not convert.TROUBLE.search("Warning: Dynamic gmin stepping failed\npower_mw = 0.29\n")


def test_integration_sets_method_and_step_limit():
    deck = convert.integration("title\n.tran 2n 279.6u 0 50n\n.end\n", "gear", "20n")
    lines = deck.splitlines()
    assert lines[1:3] == [".options method=gear", ".tran 2n 279.6u 0 20n"]


def test_integration_refuses_two_tran_lines():
    with pytest.raises(convert.Failure):
        convert.integration("t\n.tran 2n 1u 0 5n\n.tran 2n 1u 0 5n\n", "trap", "50n")


def test_integration_refuses_a_tran_line_without_step_limit():
    with pytest.raises(convert.Failure):
        convert.integration("t\n.tran 2n 1u\n", "trap", "50n")


def test_integration_replaces_the_decks_own_method():
    deck = convert.integration("t\n.options method=gear\n.tran 2n 1u 0 50n\n", "trap", None)
    assert deck.splitlines()[1:] == [".options method=trap", ".tran 2n 1u 0 50n"]


def test_integration_sets_trapezoidal_damping():
    deck = convert.integration("t\n.tran 2n 1u 0 50n\n", "trap", None, [("xmu", "0.4")])
    assert deck.splitlines()[1:] == [".options method=trap", ".options xmu=0.4", ".tran 2n 1u 0 50n"]


def test_integration_sets_truncation_tolerance():
    deck = convert.integration("t\n.options trtol=9\n.tran 2n 1u 0 50n\n", None, None, [("trtol", "14")])
    assert deck.splitlines()[1:] == [".options trtol=14", ".tran 2n 1u 0 50n"]
