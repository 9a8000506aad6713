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


# Step runs of the first integrator

FLAT_GAIN = {"volts": [-1.0, 1.0], "gains": [1e12, 1e12]}
STEP_COLUMNS = ["v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(rst)", "v(vdd)", "v(vinp)", "v(vinn)",
                "v(refp)", "v(refn)"]


def synthetic_run(path, run, offset=0.0, square=0.0, linear=0.0, cube=0.0, gain=1.0, b=1 / 3,
                  c1=0.5, vref=0.9, drop=None):
    """A step run's transient with V1 and V2 held flat in every clock, by the loop equations."""
    charge = 0.0
    v1 = [0.0]
    v2 = [0.0]
    for bit, u in zip(run["bits"], run["inputs"]):
        error = linear * v1[-1] + square * v1[-1] ** 2
        v2.append(v2[-1] + c1 * v1[-1])
        charge += gain * b * (u * vref + offset + error - bit * vref)
        v1.append(charge + cube * charge ** 3)
    stop = characterise.stop_time(run)
    time = numpy.arange(0.0, stop + 1e-12, 10e-9)
    clock = numpy.floor((time - characterise.CLOCK_ZERO) / characterise.CLOCK).astype(int)
    index = numpy.clip(clock, 0, len(v1) - 1)
    first = numpy.array(v1)[index]
    second = numpy.array(v2)[index]
    inputs = numpy.array((0.0,) + tuple(run["inputs"]) + (run["inputs"][-1],))[
        numpy.clip(clock + 1, 0, len(run["inputs"]))]
    rst = numpy.where(time < characterise.CLOCK_ZERO + 10e-9, 1.8, 0.0)
    columns = {
        "v(o1p)": 0.9 + first / 2, "v(o1n)": 0.9 - first / 2,
        "v(o2p)": 0.9 + second / 2, "v(o2n)": 0.9 - second / 2,
        "v(rst)": rst, "v(vdd)": numpy.full_like(time, 1.8),
        "v(vinp)": 0.9 + inputs * vref / 2, "v(vinn)": 0.9 - inputs * vref / 2,
        "v(refp)": numpy.full_like(time, 0.9 + vref / 2),
        "v(refn)": numpy.full_like(time, 0.9 - vref / 2),
    }
    names = [name for name in STEP_COLUMNS if name != drop]
    rows = ["time " + " ".join(names)]
    for i, moment in enumerate(time):
        rows.append(f"{float(moment)!r} " + " ".join(f"{float(columns[name][i])!r}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def synthetic_figures(tmp_path, **errors):
    runs = []
    for run in characterise.STEP_RUNS:
        path = tmp_path / f"tran_{run['name']}.txt"
        synthetic_run(path, run, **errors)
        runs.append(characterise.read_step_run(path, run, FLAT_GAIN, FLAT_GAIN, 1 / 3, 0.5))
    return characterise.step_figures(runs, 1 / 3, 0.5)


def test_same_state_offset_of_known_steps():
    offset, scale = characterise.same_state_offset((0.9, 0.3 * 1.001 + 20e-6),
                                                   (-0.9, -0.3 * 1.001 + 20e-6))
    assert offset == pytest.approx(20e-6 / (0.3 * 1.001 / 0.9), rel=1e-6)
    assert scale == pytest.approx(0.3 * 1.001 / 0.9, rel=1e-9)
    offset, _ = characterise.same_state_offset((0.9, 0.3 - 20e-6), (-0.9, -0.3 - 20e-6))
    assert offset == pytest.approx(-60e-6, rel=1e-6)
    with pytest.raises(characterise.Failure):
        characterise.same_state_offset((-0.9, -0.3), (0.9, 0.3))


def test_offset_does_not_leak_into_the_v1_term(tmp_path):
    figures = synthetic_figures(tmp_path, offset=60e-6)
    assert figures["offset"] == pytest.approx(60e-6, abs=0.5e-6)
    assert abs(figures["v1_term"]["square"]) < 2e-6
    assert abs(figures["v1_term"]["linear"]) < 1e-6
    assert figures["transfer"] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("square", [500e-6, -500e-6])
def test_v1_term_of_a_pure_square(tmp_path, square):
    # 500 uV/V^2 is 180 uV at 0.6 V; the same-state steps start from zero, so no offset
    figures = synthetic_figures(tmp_path, square=square)
    assert figures["offset"] == pytest.approx(0.0, abs=0.5e-6)
    assert figures["v1_term"]["square"] == pytest.approx(square, rel=0.02)
    assert abs(figures["v1_term"]["linear"]) < 2e-6
    assert figures["v1_term"]["residual"] < 2e-6


def test_v1_term_keeps_odd_and_even_apart(tmp_path):
    figures = synthetic_figures(tmp_path, offset=-30e-6, square=300e-6, linear=-100e-6)
    assert figures["offset"] == pytest.approx(-30e-6, abs=0.5e-6)
    assert figures["v1_term"]["square"] == pytest.approx(300e-6, rel=0.02)
    assert figures["v1_term"]["linear"] == pytest.approx(-100e-6, rel=0.02)


def test_v1_term_of_a_compression_stays_out_of_the_sum(tmp_path):
    # A V1 read 1000 uV/V^3 low at the output only moves where each step seems to end
    figures = synthetic_figures(tmp_path, offset=20e-6, cube=-1000e-6)
    assert figures["v1_term"]["cube"] == pytest.approx(-1000e-6, rel=0.02)
    assert abs(figures["v1_term"]["square"]) < 2e-6
    assert abs(figures["v1_term"]["linear"]) < 2e-6
    assert figures["offset"] == pytest.approx(20e-6, abs=0.5e-6)


def test_v1_fit_with_a_large_residual_is_refused():
    starts = [0.0, 0.3, 0.6, 0.3, 0.0, -0.3, -0.6, -0.3]
    ends = [0.3, 0.6, 0.3, 0.0, -0.3, -0.6, -0.3, 0.0]
    drives = [0.9, 0.9, -0.9, -0.9, -0.9, -0.9, 0.9, 0.9]
    scatter = [0, 600e-6, -600e-6, 600e-6, 0, -600e-6, 600e-6, -600e-6]
    steps = [(drive + error) / 3 for drive, error in zip(drives, scatter)]
    with pytest.raises(characterise.Failure):
        characterise.fit_v1_term(starts, ends, drives, steps, 0.0)
    quiet = [drive / 3 for drive in drives]
    term = characterise.fit_v1_term(starts, ends, drives, quiet, 0.0)
    assert abs(term["square"]) < 1e-9
    assert term["scale"] == pytest.approx(1 / 3, rel=1e-9)
    with pytest.raises(characterise.Failure):
        characterise.fit_v1_term(starts[:4], ends[:4], drives[:4], quiet[:4], 0.0)


@pytest.mark.parametrize("drop", ["v(o1n)", "v(rst)", "v(vinp)"])
def test_step_run_without_a_column_fails(tmp_path, drop):
    run = characterise.STEP_RUNS[0]
    path = tmp_path / "tran.txt"
    synthetic_run(path, run, drop=drop)
    with pytest.raises(characterise.Failure):
        characterise.read_step_run(path, run, FLAT_GAIN, FLAT_GAIN, 1 / 3, 0.5)


def test_garbled_step_run_fails(tmp_path):
    run = characterise.STEP_RUNS[0]
    path = tmp_path / "tran.txt"
    synthetic_run(path, run)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1) if "e" in lines[500] else lines[500] + " 1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.Failure):
        characterise.read_step_run(path, run, FLAT_GAIN, FLAT_GAIN, 1 / 3, 0.5)
    with pytest.raises(characterise.Failure):
        characterise.read_step_run(tmp_path / "none.txt", run, FLAT_GAIN, FLAT_GAIN, 1 / 3, 0.5)


def test_step_runs_that_start_the_same_way_fail(tmp_path):
    run = characterise.STEP_RUNS[0]
    path = tmp_path / "tran.txt"
    synthetic_run(path, run)
    read = characterise.read_step_run(path, run, FLAT_GAIN, FLAT_GAIN, 1 / 3, 0.5)
    with pytest.raises(characterise.Failure):
        characterise.step_figures([read, read], 1 / 3, 0.5)


def test_schedule_follows_the_run(monkeypatch):
    monkeypatch.setattr(characterise, "CLOCK_ZERO", 16e-6)
    run = {"name": "test", "bits": (1, -1, -1), "inputs": (0, 0, 0.5)}
    lines = characterise.schedule_lines(run).splitlines()
    sources = {line.split()[0]: line for line in lines}
    # d is +1 through reset and clock 0 (dn low), then -1 from 3 ns after the strobe of clock 1
    assert sources["Vdn"].startswith("Vdn dn 0 pwl(0 0 1.7503e-05 0 1.7504e-05 {vdd})")
    assert sources["Vdbn"].startswith("Vdbn dbn 0 pwl(0 {vdd} 1.7503e-05 {vdd} 1.7504e-05 0)")
    # the input moves in p2 of clock 1, ahead of the clock that samples it
    assert "1.77e-05 {0.9 + 0.0*vref} 1.771e-05 {0.9 + 0.25*vref}" in sources["Vinp"]
    assert "{0.9 - 0.25*vref}" in sources["Vinn"]
    assert sources["Vrstl"] == "Vrstl rst_l 0 pwl(0 {vdd} 1.6003e-05 {vdd} 1.6004e-05 0)"


# The V1 term in the model

@pytest.mark.parametrize("start", [0.6, -0.6])
def test_v1_term_moves_v1_by_its_equation(tmp_path, start):
    # Two clocks from V1[0] = start: V2[2] = c1 (2 V1[0] + b x[0]), with the term inside x[0],
    # so the estimate moves by 2048 e(V1[0]) / Vref
    params = tmp_path / "params.txt"
    params.write_text(f"v1_start {start}\n")
    plain = model_bench.run_model(tmp_path, inputs=[0.1], clocks=2, params=params)[0]
    params.write_text(f"v1_start {start}\nv1_square 1e-3\nv1_linear 2e-4\n")
    moved = model_bench.run_model(tmp_path, inputs=[0.1], clocks=2, params=params)[0]
    error = 1e-3 * start ** 2 + 2e-4 * start
    assert moved["estimate"] - plain["estimate"] == pytest.approx(2048 * error / 0.9, rel=1e-6)


def test_v1_compression_moves_only_the_read_value(tmp_path):
    # From V1[0] = 0.6 V as read, the charge starts 0.216 h lower, and V1[1] is read h q^3
    # above its charge q; V2[2] holds both
    cube = 1e-3
    params = tmp_path / "params.txt"
    params.write_text("v1_start 0.6\n")
    plain = model_bench.run_model(tmp_path, inputs=[0.1], clocks=2, params=params)[0]
    params.write_text(f"v1_start 0.6\nv1_cube {cube}\n")
    moved = model_bench.run_model(tmp_path, inputs=[0.1], clocks=2, params=params)[0]
    charge = 0.6 - cube * 0.216 + (0.1 - 1.0) * 0.9 / 3
    shift = charge + cube * charge ** 3 - (0.6 + (0.1 - 1.0) * 0.9 / 3)
    assert moved["estimate"] - plain["estimate"] == pytest.approx(2048 * shift / 0.3, rel=1e-6)


def test_v1_square_acts_on_a_conversion(tmp_path):
    # An even term only adds, so it pulls every code the same way as a positive offset
    inputs = [-0.5, 0.0, 0.5]
    plain = model_bench.run_model(tmp_path, inputs=inputs)
    params = tmp_path / "params.txt"
    params.write_text("v1_square 2e-3\n")
    moved = model_bench.run_model(tmp_path, inputs=inputs, params=params)
    for a, b in zip(plain, moved):
        assert 0.05 < b["estimate"] - a["estimate"] < 2.0


@pytest.mark.parametrize("linear, expected", [(1e-4, 1e-4 * 0.6 + 1e-4 * 0.36),
                                              (-3e-4, -3e-4 * -0.6 + 1e-4 * 0.36)])
def test_v1_term_figure_takes_the_larger_end(linear, expected):
    # e(+0.6) and e(-0.6) differ by the odd part; the figure is the one of larger size
    params = {"v1_linear": linear, "v1_square": 1e-4}
    assert model_bench.v1_term_uv(params) == pytest.approx(1e6 * expected)
