#!/usr/bin/env python3
"""Real-number model of the converter's loop: characterisation, figures and single runs."""

import argparse
import fcntl
import json
import math
import os
import pathlib
import resource
import subprocess
import sys
import tempfile

# numpy's BLAS would start a thread a core
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import characterise  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_run"


class Failure(Exception):
    pass


# Sweeps of the figures
SPAN = 0.66
STEP = measure.LSB / 64
NOISE_INPUT = 0.0
NOISE_CONVERSIONS = 2000
NOISE_SEED = 1
CLOCKS = 256
SHORT_CLOCKS = 192
V1_TERM_VOLTS = 0.6


# Model runs

def build_model():
    lock_path = ROOT / "build" / "model.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(
            ["make", "-s", "-C", str(ROOT), "model"], stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not BINARY.exists():
        sys.stderr.write(result.stdout)
        raise Failure("the model did not build")


def parse_conversions(path, expected, clocks, with_bits):
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    if len(lines) != expected:
        raise Failure(f"{path}: {len(lines)} conversions, expected {expected}")
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 5 + (clocks if with_bits else 0):
            raise Failure(f"{path}:{number}: {len(fields)} fields")
        try:
            row = {
                "u": float(fields[0]),
                "total": int(fields[1]),
                "code": int(fields[2]),
                "ovr": int(fields[3]),
                "estimate": float(fields[4]),
            }
            if with_bits:
                row["bits"] = [int(bit) for bit in fields[5:]]
        except ValueError:
            raise Failure(f"{path}:{number}: unreadable conversion")
        rows.append(row)
    return rows


def run_model(workdir, inputs=None, grid=None, clocks=256, params=None, seed=None,
              repeats=1, with_bits=False):
    """Conversions of a list of inputs or of a grid (start, step, count), in units of Vref."""
    build_model()
    workdir = pathlib.Path(workdir)
    handle, out_name = tempfile.mkstemp(prefix="model_", suffix=".txt", dir=workdir)
    os.close(handle)
    out_path = pathlib.Path(out_name)
    command = [str(BINARY), f"+out={out_path}", f"+clocks={clocks}", f"+repeats={repeats}"]
    in_path = None
    if grid is not None:
        start, step, count = grid
        command += [f"+grid_start={start!r}", f"+grid_step={step!r}", f"+grid_count={count}"]
        expected = count * repeats
    else:
        handle, in_name = tempfile.mkstemp(prefix="inputs_", suffix=".txt", dir=workdir)
        os.close(handle)
        in_path = pathlib.Path(in_name)
        in_path.write_text("".join(f"{value!r}\n" for value in inputs))
        command.append(f"+inputs={in_path}")
        expected = len(inputs) * repeats
    if params is not None:
        command.append(f"+params={params}")
    if seed is not None:
        command.append(f"+seed={seed}")
    if with_bits:
        command.append("+bits")
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
        if result.returncode != 0 or "%Error" in result.stdout or "FATAL" in result.stdout:
            sys.stderr.write(result.stdout)
            raise Failure("the model run failed")
        return parse_conversions(out_path, expected, clocks, with_bits)
    finally:
        out_path.unlink(missing_ok=True)
        if in_path is not None:
            in_path.unlink(missing_ok=True)


# Characterisation at the corner of the run

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not pathlib.Path(folder).is_dir():
        raise Failure("SIGNOFF_DIR is not set to a folder")
    return pathlib.Path(folder)


def characterised_params(workdir):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise Failure("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        params, record = characterise.characterise(workdir, header, netlist)
    except characterise.Failure as error:
        raise Failure(str(error))
    path = workdir / "params.txt"
    characterise.write_params(path, params, record)
    (workdir / "characterisation.json").write_text(json.dumps(record, indent=1))
    return path, params


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def grid(span, step):
    count = int(math.floor(2 * span / step + 1e-9)) + 1
    return (-span, step, count)


def figures(workdir, params_path, vref):
    """inl_lsb, noise_uv and err192_lsb of the model, with transfer.txt and noise.txt."""
    sweep = grid(SPAN, STEP)
    rows = run_model(workdir, grid=sweep, clocks=CLOCKS, params=params_path)
    levels = measure.transition_levels(sweep[0], sweep[1], [row["code"] for row in rows])
    errors = measure.inl(levels)
    with open(workdir / "transfer.txt", "w") as handle:
        handle.write("code level_vref inl_lsb\n")
        for code in sorted(levels):
            handle.write(f"{code} {levels[code]:.9f} {errors[code]:.4f}\n")

    rows = run_model(workdir, inputs=[NOISE_INPUT], clocks=CLOCKS, params=params_path,
                     seed=NOISE_SEED, repeats=NOISE_CONVERSIONS)
    estimates = [row["estimate"] for row in rows]
    with open(workdir / "noise.txt", "w") as handle:
        handle.write(f"estimate_lsb at u = {NOISE_INPUT} Vref, seed {NOISE_SEED}\n")
        for value in estimates:
            handle.write(f"{value:.6f}\n")

    rows = run_model(workdir, grid=sweep, clocks=SHORT_CLOCKS, params=params_path)
    short = measure.code_errors([row["u"] for row in rows], [row["code"] for row in rows])

    return {
        "inl_lsb": measure.worst(errors.values()),
        "noise_uv": measure.noise_rms(estimates, vref),
        "err192_lsb": measure.worst(short),
    }


def v1_term_uv(params):
    """The part of the step error that adds up, at V1 = +-0.6 V, input-referred, the larger end."""
    ends = [params["v1_linear"] * volts + params["v1_square"] * volts ** 2
            for volts in (-V1_TERM_VOLTS, V1_TERM_VOLTS)]
    return 1e6 * max(ends, key=abs)


# Entry points

def command_figures(arguments):
    workdir = run_folder()
    params_path, params = characterised_params(workdir)
    try:
        results = figures(workdir, params_path, params["vref"])
    except measure.Failure as error:
        raise Failure(str(error))
    (workdir / "model_cpu.txt").write_text(f"cpu_seconds {cpu_seconds():.1f}\n")
    # the first integrator's systematic offset, vos,1 + qinj,1, input-referred
    results["offset_uv"] = 1e6 * (params["offset1"] + params["injection1"])
    results["v1_term_uv"] = v1_term_uv(params)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


def command_code(arguments):
    workdir = run_folder()
    params_path, _ = characterised_params(workdir)
    rows = run_model(workdir, inputs=[arguments.input], clocks=CLOCKS, params=params_path)
    pathlib.Path(arguments.out).write_text(f"{rows[0]['code']}\n")
    (workdir / "model_code_cpu.txt").write_text(f"cpu_seconds {cpu_seconds():.1f}\n")


def read_inputs(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    tokens = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1:
            raise Failure(f"{path}:{number}: one input a line")
        try:
            value = float(fields[0])
        except ValueError:
            raise Failure(f"{path}:{number}: not a number: {fields[0]}")
        if value != value or abs(value) == float("inf"):
            raise Failure(f"{path}:{number}: not a finite number: {fields[0]}")
        tokens.append((fields[0], value))
    if not tokens:
        raise Failure(f"{path}: no inputs")
    return tokens


def command_streams(arguments):
    if arguments.clocks < 2:
        raise Failure("clocks must be at least 2")
    tokens = read_inputs(arguments.inputs)
    with tempfile.TemporaryDirectory() as workdir:
        rows = run_model(workdir, inputs=[value for _, value in tokens], clocks=arguments.clocks,
                         seed=arguments.seed, with_bits=True)
    lines = []
    for (token, _), row in zip(tokens, rows):
        bits = " ".join(str(bit) for bit in row["bits"])
        lines.append(f"{token} {row['total']} {row['code']} {row['ovr']} {bits}\n")
    pathlib.Path(arguments.out).write_text("".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    streams = commands.add_parser("streams", help="ideal model, bit streams of given inputs")
    streams.add_argument("--inputs", required=True)
    streams.add_argument("--clocks", type=int, default=256)
    streams.add_argument("--out", required=True)
    streams.add_argument("--seed", type=int)
    streams.set_defaults(run=command_streams)

    figures_command = commands.add_parser("figures", help="characterise, then the model's figures")
    figures_command.set_defaults(run=command_figures)

    code = commands.add_parser("code", help="characterise, then one conversion")
    code.add_argument("--input", type=float, required=True)
    code.add_argument("--out", required=True)
    code.set_defaults(run=command_code)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except Failure as error:
        sys.stderr.write(f"model_bench: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
