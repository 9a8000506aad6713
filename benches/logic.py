#!/usr/bin/env python3
"""Logic bench: adc_digital as RTL and as sky130_fd_sc_hd gates in Icarus, against the model's bit streams."""

import os
import pathlib
import random
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLOCKS = 256
RANDOM_SEED = 4099
RANDOM_COUNT = 64
FULL_RANGE = 0.66
EDGE_INPUTS = [0.0, FULL_RANGE, -FULL_RANGE, 1.0, -1.0, 1.05, -1.05]
RTL = ["rtl/adc_digital.sv", "rtl/adc_seq.sv", "rtl/adc_coi.sv"]
SIM_SECONDS = 900

SUMMARY = re.compile(r"^logic_summary cases (\d+) failures (\d+) unknown (\d+)$")


class BenchError(Exception):
    pass


def bench_inputs():
    generator = random.Random(RANDOM_SEED)
    values = [round(generator.uniform(-FULL_RANGE, FULL_RANGE), 6) for _ in range(RANDOM_COUNT)]
    return values + EDGE_INPUTS


def parse_streams(text, inputs, clocks):
    """Rows (u, D, code, ovr, bits) of the model's streams file, one for each input in order."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != len(inputs):
        raise BenchError(f"model gave {len(lines)} streams for {len(inputs)} inputs")
    rows = []
    for number, (line, wanted) in enumerate(zip(lines, inputs), 1):
        fields = line.split()
        if len(fields) != 4 + clocks:
            raise BenchError(f"stream {number}: {len(fields)} fields, expected {4 + clocks}")
        try:
            u = float(fields[0])
            total, code, ovr = (int(field) for field in fields[1:4])
        except ValueError as error:
            raise BenchError(f"stream {number}: {error}") from error
        bits = fields[4:]
        if abs(u - wanted) > 1e-9:
            raise BenchError(f"stream {number}: input {u}, expected {wanted}")
        if any(bit not in ("0", "1") for bit in bits):
            raise BenchError(f"stream {number}: a bit is not 0 or 1")
        if bits[0] != "1":
            raise BenchError(f"stream {number}: d0 is not forced to 1")
        if not -2048 <= code <= 2047 or ovr not in (0, 1):
            raise BenchError(f"stream {number}: code {code} or ovr {ovr} out of range")
        rows.append((u, total, code, ovr, "".join(bits)))
    return rows


def stimulus(rows):
    """Lines of the testbench's case file: D, code, ovr, then d(N-1)..d0 as one binary word."""
    return "".join(f"{total} {code} {ovr} {bits[::-1]}\n" for _, total, code, ovr, bits in rows)


def parse_summary(text, label):
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{label}: {len(found)} summary lines, expected one")
    return tuple(int(value) for value in found[0].groups())


def combine(results, expected_cases):
    """One set of figures from the RTL's and the netlist's (cases, failures, unknown)."""
    if not results:
        raise BenchError("no simulation results")
    for label, (cases, _, _) in results.items():
        if cases != expected_cases:
            raise BenchError(f"{label} checked {cases} cases of {expected_cases}")
    return {
        "cases": min(cases for cases, _, _ in results.values()),
        "failures": sum(failures for _, failures, _ in results.values()),
        "unknown_after_reset": sum(unknown for _, _, unknown in results.values()),
    }


def run(command, log_path, **options):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                    timeout=SIM_SECONDS, **options)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{command[0]} timed out, see {log_path}") from error
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {log_path}")
    return log_path.read_text()


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    cell_models = [pdk / "verilog" / "primitives.v", pdk / "verilog" / "sky130_fd_sc_hd.v"]

    # Model streams
    inputs = bench_inputs()
    inputs_path = out / "logic_inputs.txt"
    streams_path = out / "logic_streams.txt"
    inputs_path.write_text("".join(f"{value!r}\n" for value in inputs))
    streams_path.unlink(missing_ok=True)
    run([sys.executable, "model/model_bench.py", "streams", "--inputs", str(inputs_path),
         "--clocks", str(CLOCKS), "--out", str(streams_path)], out / "logic_model.log")
    try:
        streams = streams_path.read_text()
    except OSError as error:
        raise BenchError(f"no model streams: {error.strerror}") from error
    cases_path = out / "logic_cases.txt"
    cases_path.write_text(stimulus(parse_streams(streams, inputs, CLOCKS)))

    # Gates
    netlist = out / "adc_digital_gates.v"
    environment = dict(os.environ, LIBERTY=str(pdk / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                       RTL=" ".join(RTL), NETLIST=str(netlist))
    run(["yosys", "-c", "benches/logic_synth.tcl"], out / "logic_synth.log", env=environment)

    # Both simulations
    builds = {
        "rtl": ["iverilog", "-g2012"] + RTL,
        "gates": ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(netlist)]
                 + [str(path) for path in cell_models],
    }
    results = {}
    for label, command in builds.items():
        image = out / f"tb_logic_{label}.vvp"
        run(command + ["-s", "tb_logic", "-o", str(image), "benches/tb_logic.sv"],
            out / f"logic_build_{label}.log")
        text = run(["vvp", "-n", str(image), f"+cases={cases_path}"], out / f"logic_{label}.log")
        results[label] = parse_summary(text, label)

    figures = combine(results, len(inputs))
    for name in ("cases", "failures", "unknown_after_reset"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
