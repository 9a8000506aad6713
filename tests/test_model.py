"""Tests of the loop model, its measurements and its characterisation readers."""

import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

LSB = measure.LSB


def ideal_codes(inputs):
    return numpy.floor(numpy.asarray(inputs) / LSB + 0.5).astype(int)


# Transition levels and INL

def test_levels_of_an_ideal_quantizer():
    step = LSB / 64
    inputs = -0.01 + step * numpy.arange(int(0.02 / step) + 1)
    levels = measure.transition_levels(-0.01, step, ideal_codes(inputs))
    for code, level in levels.items():
        assert level == pytest.approx((code - 0.5) * LSB, abs=step)


def test_levels_follow_a_gain_error():
    # Codes of a converter with twice the gain begin at half the input
    step = LSB / 64
    inputs = -0.01 + step * numpy.arange(int(0.02 / step) + 1)
    levels = measure.transition_levels(-0.01, step, ideal_codes(2 * inputs))
    assert levels[10] == pytest.approx(9.5 * LSB / 2, abs=step)


def test_inl_of_one_shifted_transition_has_its_sign():
    levels = {code: (code - 0.5) * LSB for code in range(-50, 51)}
    levels[7] += 0.3 * LSB
    errors = measure.inl(levels)
    assert errors[7] == pytest.approx(0.3, abs=0.01)
    assert abs(errors[6]) < 0.01
    assert measure.worst(errors.values()) == pytest.approx(0.3, abs=0.01)


def test_inl_of_a_bow():
    codes = numpy.arange(-100, 101)
    bow = 0.8 * (1 - (codes / 100.0) ** 2)
    levels = {int(c): (c - 0.5 + b) * LSB for c, b in zip(codes, bow)}
    errors = measure.inl(levels)
    # A least-squares line through 0.8 (1 - x^2) sits at its mean, 0.8 (1 - 1/3)
    assert errors[0] == pytest.approx(0.8 / 3, abs=0.01)
    assert errors[100] == pytest.approx(-0.8 * 2 / 3, abs=0.01)


def test_worst_in_both_orders():
    assert measure.worst([0.2, -0.7]) == 0.7
    assert measure.worst([-0.7, 0.2]) == 0.7
    assert measure.worst([0.5, -0.3]) == 0.5
    assert measure.worst([-0.3, 0.5]) == 0.5


def test_code_error_sign():
    assert list(measure.code_errors([0.5, -0.25], [1025, -513])) == [1.0, -1.0]


def test_noise_in_microvolts():
    draws = numpy.random.default_rng(7).normal(0.0, 1.0, 20000)
    assert measure.noise_rms(draws, 0.9) == pytest.approx(439.45, rel=0.03)
    assert measure.noise_rms(0.5 * draws, 0.9) == pytest.approx(219.7, rel=0.03)


@pytest.mark.parametrize("call", [
    lambda: measure.transition_levels(0.0, LSB, [1, 2]),
    lambda: measure.transition_levels(0.0, 0.0, [0, 1, 2, 3]),
    lambda: measure.transition_levels(0.0, LSB, [5, 5, 5, 6]),
    lambda: measure.inl({1: 0.0, 2: 0.1}),
    lambda: measure.worst([]),
    lambda: measure.worst([0.1, float("nan")]),
    lambda: measure.noise_rms([1.0] * 5, 0.9),
    lambda: measure.noise_rms([1.0] * 20 + [float("nan")], 0.9),
    lambda: measure.code_errors([0.1, 0.2], [1]),
])
def test_bad_inputs_fail(call):
    with pytest.raises(measure.Failure):
        call()


# The model itself

def run_streams(tmp_path, inputs, clocks=256, seed=None):
    source = tmp_path / "inputs.txt"
    source.write_text("".join(f"{u}\n" for u in inputs))
    out = tmp_path / "streams.txt"
    command = [sys.executable, str(ROOT / "model" / "model_bench.py"), "streams",
               "--inputs", str(source), "--clocks", str(clocks), "--out", str(out)]
    if seed is not None:
        command += ["--seed", str(seed)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "=" not in result.stdout
    return [line.split() for line in out.read_text().splitlines()]


def test_streams_known_codes(tmp_path):
    rows = run_streams(tmp_path, ["0.5", "-0.6", "1.2", "0"])
    assert [row[:4] for row in rows] == [
        ["0.5", "16320", "1024", "0"],
        ["-0.6", "-19582", "-1229", "0"],
        ["1.2", "32640", "2047", "1"],
        ["0", "0", "0", "0"],
    ]
    for row in rows:
        bits = [int(bit) for bit in row[4:]]
        assert len(bits) == 256 and bits[0] == 1
        total = sum((255 - k) * (2 * bits[k] - 1) for k in range(255))
        assert total == int(row[1])


def test_streams_192_clocks_and_seed(tmp_path):
    quiet = run_streams(tmp_path, ["0.3"], clocks=192)
    noisy = run_streams(tmp_path, ["0.3"] * 3, clocks=192, seed=4)
    again = run_streams(tmp_path, ["0.3"] * 3, clocks=192, seed=4)
    assert len(quiet[0]) == 4 + 192
    assert noisy == again
    assert len({tuple(row[4:]) for row in noisy}) > 1


@pytest.mark.parametrize("text", ["0.5\nabc\n", "0.5 0.6\n", "", "nan\n"])
def test_streams_reject_garbled_inputs(tmp_path, text):
    source = tmp_path / "inputs.txt"
    source.write_text(text)
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "model_bench.py"), "streams", "--inputs",
         str(source), "--out", str(tmp_path / "out.txt")], capture_output=True, text=True)
    assert result.returncode != 0


def test_streams_missing_inputs_fail(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "model_bench.py"), "streams", "--inputs",
         str(tmp_path / "none.txt"), "--out", str(tmp_path / "out.txt")],
        capture_output=True, text=True)
    assert result.returncode != 0


def test_ideal_estimate_is_exact(tmp_path):
    # In the ideal loop D/C plus the residue of V2 gives the input exactly
    inputs = [0.123456, -0.5, 0.61]
    rows = model_bench.run_model(tmp_path, inputs=inputs)
    for u, row in zip(inputs, rows):
        assert row["estimate"] == pytest.approx(2048 * u, abs=1e-6)


def test_params_move_the_code(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("offset1 0.00439\n")
    rows = model_bench.run_model(tmp_path, inputs=[0.25], params=params)
    assert rows[0]["estimate"] == pytest.approx(2048 * 0.25 + 10, abs=0.05)
    params.write_text("offset1 -0.00439\n")
    rows = model_bench.run_model(tmp_path, inputs=[0.25], params=params)
    assert rows[0]["estimate"] == pytest.approx(2048 * 0.25 - 10, abs=0.05)


def test_finite_gain_leaks(tmp_path):
    # A gain of 10 leaks b/A = 1/30 of V1 every clock, which pulls the estimate down
    params = tmp_path / "params.txt"
    params.write_text("gain1 -1 10\ngain1 1 10\n")
    leaky = model_bench.run_model(tmp_path, inputs=[0.5], params=params)[0]
    assert -1.0 < leaky["estimate"] - 1024 < -0.2


def test_comparator_offset_is_shaped(tmp_path):
    # 20 mV at the comparator, about its 3 sigma, only grows the residue in V2, so D moves
    # by far less than an LSB
    inputs = [-0.6 + 0.03 * i for i in range(41)]
    plain = model_bench.run_model(tmp_path, inputs=inputs)
    params = tmp_path / "params.txt"
    params.write_text("comparator_offset 0.02\n")
    shifted = model_bench.run_model(tmp_path, inputs=inputs, params=params)
    assert any(a["total"] != b["total"] for a, b in zip(plain, shifted))
    for a, b in zip(plain, shifted):
        assert abs(a["total"] - b["total"]) * 2048 / 32640 < 0.2


def test_unknown_parameter_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("offset_one 0.001\n")
    with pytest.raises(model_bench.Failure):
        model_bench.run_model(tmp_path, inputs=[0.25], params=params)


def test_icarus_agrees(tmp_path):
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(image),
                    str(ROOT / "model" / "adc_loop.sv"), str(ROOT / "model" / "model_run.sv")],
                   check=True)
    out = tmp_path / "icarus.txt"
    subprocess.run(["vvp", "-n", str(image), f"+out={out}", "+grid_start=-0.6",
                    "+grid_step=0.3", "+grid_count=5", "+seed=3"], check=True,
                   capture_output=True)
    icarus = [line.split() for line in out.read_text().splitlines()]
    model = model_bench.run_model(tmp_path, grid=(-0.6, 0.3, 5), seed=3)
    assert [(int(row[1]), int(row[2])) for row in icarus] == \
        [(row["total"], row["code"]) for row in model]


# Characterisation readers

def test_netlist_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt sc1 a b\n"
        "X1 tp bp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8\n"
        "X2 vgp outp sky130_fd_pr__cap_mim_m3_1\n+ l=15.8 w=15.8\n"
        ".ends sc1\n")
    found = characterise.netlist_capacitors(netlist)
    assert found["sc1"] == [("tp", "bp", 15.8, 15.8), ("vgp", "outp", 15.8, 15.8)]
    with pytest.raises(characterise.Failure):
        characterise.select(found, "sc1", "tn", "bn")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.Failure):
        characterise.netlist_capacitors(tmp_path / "none.spice")


@pytest.mark.parametrize("text", ["", "a b\n1 2\n3\n", "a b\n1 x\n", "a b\n1 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(characterise.Failure):
        characterise.read_columns(path, ["b"])


def test_gain_table_of_a_known_amplifier(tmp_path):
    # vid = vod / 1000 + 1 mV: gain 1000 everywhere and an offset of 1 mV
    path = tmp_path / "dc.txt"
    vod = numpy.linspace(-1, 1, 21)
    rows = ["v-sweep vod vid cm"] + [f"{v} {v} {v / 1000 + 1e-3} 0" for v in vod]
    path.write_text("\n".join(rows) + "\n")
    table = characterise.gain_table(path)
    assert table["offset"] == pytest.approx(1e-3, rel=1e-6)
    assert numpy.allclose(table["gains"], 1000, rtol=1e-6)


def test_coi_weights_pass_dc_and_stop_the_clock_rate():
    power = characterise.coi_weight_power(numpy.array([1.0, 1e6 / 255 * 10.0]), 256)
    assert power[0] == pytest.approx(1.0, abs=1e-6)
    assert power[1] < 0.01


def test_resistor_noise_check(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    density = (4 * characterise.BOLTZMANN * 300.15 * 1e5) ** 0.5
    path = tmp_path / "noise.txt"
    path.write_text(f"frequency onoise_spectrum\n1000 {density!r}\n")
    assert characterise.check_resistor_noise(path, 1e5) == pytest.approx(1.0)
    with pytest.raises(characterise.Failure):
        characterise.check_resistor_noise(path, 1e6)
    path.write_text("frequency onoise_spectrum\n1000 0\n")
    with pytest.raises(characterise.Failure):
        characterise.check_resistor_noise(path, 1e5)
