"""Tests of the logic bench's own parsing and bookkeeping (benches/logic.py), without simulation."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CLOCKS = 8


def stream_line(u, total, code, ovr, bits):
    return f"{u} {total} {code} {ovr} " + " ".join(bits) + "\n"


# Inputs

def test_inputs_are_fixed_and_cover_the_range():
    first = logic.bench_inputs()
    assert first == logic.bench_inputs()
    assert len(first) == 64 + 7
    assert all(-0.66 <= value <= 0.66 for value in first[:64])
    assert {0.0, 0.66, -0.66, 1.0, -1.0, 1.05, -1.05} <= set(first)


# Model streams

def test_streams_known_answer():
    text = stream_line("0.5", 14, 919, 0, "11010110") + stream_line("-1.05", -16, -1170, 1, "10000000")
    rows = logic.parse_streams(text, [0.5, -1.05], CLOCKS)
    assert rows == [(0.5, 14, 919, 0, "11010110"), (-1.05, -16, -1170, 1, "10000000")]


def test_stimulus_puts_d0_last():
    rows = [(0.5, 14, 919, 0, "11010110")]
    assert logic.stimulus(rows) == "14 919 0 01101011\n"


def test_short_stream_fails():
    with pytest.raises(logic.BenchError, match="fields"):
        logic.parse_streams(stream_line("0.5", 14, 919, 0, "1101011"), [0.5], CLOCKS)


def test_missing_stream_fails():
    with pytest.raises(logic.BenchError, match="1 streams for 2 inputs"):
        logic.parse_streams(stream_line("0.5", 14, 919, 0, "11010110"), [0.5, 0.25], CLOCKS)


def test_stream_for_another_input_fails():
    with pytest.raises(logic.BenchError, match="expected"):
        logic.parse_streams(stream_line("0.25", 14, 919, 0, "11010110"), [0.5], CLOCKS)


def test_unforced_first_bit_fails():
    with pytest.raises(logic.BenchError, match="d0"):
        logic.parse_streams(stream_line("0.5", 14, 919, 0, "01010110"), [0.5], CLOCKS)


def test_garbled_bit_fails():
    with pytest.raises(logic.BenchError, match="bit"):
        logic.parse_streams(stream_line("0.5", 14, 919, 0, "1101x110"), [0.5], CLOCKS)


def test_garbled_code_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_streams(stream_line("0.5", 14, "9l9", 0, "11010110"), [0.5], CLOCKS)


# Simulation summaries

def test_summary_known_answer():
    text = "case 3: no done\nlogic_summary cases 71 failures 1 unknown 0\n"
    assert logic.parse_summary(text, "rtl") == (71, 1, 0)


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError, match="0 summary lines"):
        logic.parse_summary("tb_logic: can't open cases.txt\n", "gates")


def test_two_summaries_fail():
    line = "logic_summary cases 71 failures 0 unknown 0\n"
    with pytest.raises(logic.BenchError):
        logic.parse_summary(line + line, "gates")


@pytest.mark.parametrize("order", [("rtl", "gates"), ("gates", "rtl")])
def test_combined_figures_in_both_orders(order):
    results = dict(zip(order, [(71, 2, 0), (71, 0, 3)]))
    assert logic.combine(results, 71) == {"cases": 71, "failures": 2, "unknown_after_reset": 3}


def test_cases_short_of_the_inputs_fail():
    with pytest.raises(logic.BenchError, match="gates checked 70 cases of 71"):
        logic.combine({"rtl": (71, 0, 0), "gates": (70, 0, 0)}, 71)


def test_no_results_fail():
    with pytest.raises(logic.BenchError):
        logic.combine({}, 71)
