#!/usr/bin/env python3
"""Datasheet curves: code error and OTA phase margins from spec/values.csv, transfer, INL and noise from spec/model/slow."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "adc.limits.toml"
CONFIG = ROOT / "signoff" / "adc.toml"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_CORNER = "slow"
WIDTH, HEIGHT, DPI = 6.0, 4.0, 100
MAX_BYTES = 60_000

PHASE_MARGINS = [
    ("pm_ota1", "OTA1", "o", "C0"),
    ("cm_pm_ota1", "OTA1 common mode", "s", "C0"),
    ("pm_ota2", "OTA2", "o", "C1"),
    ("cm_pm_ota2", "OTA2 common mode", "s", "C1"),
]


class Failure(Exception):
    pass


def need(path):
    if not path.is_file():
        raise Failure(f"missing input {path}")
    return path


# Locked corners and limits

def read_limits():
    with open(need(LIMITS), "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    vref = {corner["name"]: corner["params"]["vref"] for corner in limits["corner"]}
    specs = {spec["name"]: spec for spec in limits["spec"]}
    return corners, vref, specs


def drawn_cells():
    with open(need(CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    return [cell["name"] for cell in config.get("cell", []) if "layout" in cell]


# values.csv

def split_where(where, corners):
    # A mismatch row carries a suffix after its corner ("tt sample 3", "tt, 3sigma of 20 samples")
    match = re.fullmatch(r"([a-z0-9_]+)(?:,?\s+(.+))?", where.strip())
    if not match or match.group(1) not in corners:
        return None
    return match.group(1), match.group(2) or ""


def read_values(path, corners):
    with open(need(path), newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        found = ",".join(lines[0]) if lines else "nothing"
        raise Failure(f"{path}: header is {found}, expected {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise Failure(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        place = split_where(where, corners)
        if place is None:
            raise Failure(f"{path} line {number}: where '{where}' names none of the corners {', '.join(corners)}")
        try:
            value = float(text)
        except ValueError:
            raise Failure(f"{path} line {number}: value '{text}' of {row} is not a number")
        if not math.isfinite(value):
            raise Failure(f"{path} line {number}: value of {row} is {text}")
        corner, suffix = place
        values.setdefault(row, []).append((corner, suffix, value, unit, netlist))

    if not values:
        raise Failure(f"{path} holds no rows")

    print(f"{path}:")
    for row, entries in values.items():
        places = []
        for corner in corners:
            suffixes = [suffix for place, suffix, *_ in entries if place == corner]
            if suffixes == [""]:
                places.append(corner)
            elif suffixes:
                places.append(f"{corner} x{len(suffixes)}")
        units = sorted({entry[3] for entry in entries})
        netlists = sorted({entry[4] for entry in entries})
        print(f"  {row:20s} {'/'.join(units):8s} {', '.join(places):40s} {'/'.join(netlists)}")
    return values


def per_corner(values, row, corners):
    if row not in values:
        raise Failure(f"values.csv has no {row} row")
    figures = {}
    for corner, suffix, value, unit, netlist in values[row]:
        if suffix:
            raise Failure(f"{row} at {corner} carries '{suffix}', expected one plain value a corner")
        if corner in figures:
            raise Failure(f"{row} appears twice at {corner}")
        figures[corner] = (value, unit, netlist)
    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise Failure(f"{row} is missing at {', '.join(missing)}")
    return figures


def corners_of(spec, corners):
    return spec.get("corners", corners)


def netlist_text(labels, drawn):
    if labels == {"layout"}:
        return "extracted layout"
    if labels == {"schematic"} and drawn:
        return f"transistors, {' and '.join(drawn)} extracted, other blocks schematic"
    return "netlist " + "/".join(sorted(labels))


# Model bench files

def parse_numbers(line):
    try:
        return [float(field) for field in line.split()]
    except ValueError:
        return None


def read_model_file(path, columns):
    with open(need(path)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise Failure(f"{path} is empty")
    if parse_numbers(lines[0]) is not None:
        raise Failure(f"{path} line 1 reads as data, expected a header line")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = parse_numbers(line)
        if fields is None or len(fields) != columns:
            raise Failure(f"{path} line {number} does not parse as {columns} numbers: {line.strip()[:60]}")
        if not all(math.isfinite(field) for field in fields):
            raise Failure(f"{path} line {number} holds a value that is not finite")
        rows.append(fields)

    if len(rows) < 2:
        raise Failure(f"{path} holds {len(rows)} data lines, too few to draw")
    return lines[0].strip(), np.array(rows)


def read_transfer(path):
    header, table = read_model_file(path, 3)
    codes = table[:, 0]
    if not np.all(codes == np.round(codes)):
        raise Failure(f"{path}: the first column holds a code that is not a whole number")
    if not np.all(np.diff(codes) > 0):
        raise Failure(f"{path}: codes do not rise line by line")
    print(f"{path}: header '{header}'")
    print(f"  {len(codes)} codes from {int(codes[0])} to {int(codes[-1])}, "
          f"transition levels {table[0, 1]:+.4f} to {table[-1, 1]:+.4f} Vref, "
          f"largest |INL| {np.max(np.abs(table[:, 2])):.3f} LSB")
    return codes.astype(int), table[:, 1], table[:, 2]


def read_noise(path):
    header, table = read_model_file(path, 1)
    estimates = table[:, 0]
    print(f"{path}: header '{header}'")
    print(f"  {len(estimates)} conversions, mean {estimates.mean():+.3f} LSB, "
          f"sigma {estimates.std(ddof=1):.4f} LSB")
    return estimates


# Drawing

def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        print("matplotlib is missing, installing it with pip")
        subprocess.run([sys.executable, "-m", "pip", "install", "-q", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def new_figure(pyplot, title, footer):
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.96, top=0.91, bottom=0.17)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.tick_params(labelsize=8)
    figure.text(0.01, 0.015, footer, fontsize=6.5, color="0.35")
    return figure, axes


def save(pyplot, figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    size = path.stat().st_size
    print(f"wrote {path} ({size / 1000:.0f} kB)")
    if size > MAX_BYTES:
        raise Failure(f"{path} is {size / 1000:.0f} kB, over {MAX_BYTES / 1000:.0f} kB")


def limit_lines(axes, spec, label):
    for key in ("min", "max"):
        if key in spec:
            axes.axhline(spec[key], color="C3", linestyle="--", linewidth=0.8)
            axes.annotate(f"{label} {spec[key]:g}", (1.0, spec[key]), xycoords=("axes fraction", "data"),
                          xytext=(-3, 3), textcoords="offset points", ha="right", fontsize=7, color="C3")


def draw_code_error(pyplot, values, corners, specs, drawn, run, out):
    spec = specs["code_error"]
    places = corners_of(spec, corners)
    figures = per_corner(values, "code_error", places)
    errors = [figures[corner][0] for corner in places]
    labels = {figures[corner][2] for corner in places}

    figure, axes = new_figure(pyplot, "Code error at +0.5 Vref, 256 clocks",
                              f"{run}. {netlist_text(labels, drawn)}.")
    axes.plot(places, errors, "o-", color="C0")
    for corner, error in zip(places, errors):
        axes.annotate(f"{error:+g}" if error else "0", (corner, error), xytext=(6, 4), textcoords="offset points", fontsize=8)
    limit_lines(axes, spec, "limit")
    span = max(abs(spec.get("min", 0)), abs(spec.get("max", 0)), *map(abs, errors))
    axes.set_ylim(-1.15 * span, 1.15 * span)
    axes.set_ylabel("code minus ideal (LSB)", fontsize=9)
    axes.margins(x=0.08)
    save(pyplot, figure, out / "code_error.png")


def draw_phase_margins(pyplot, values, corners, specs, drawn, run, out):
    series = []
    labels = set()
    for row, name, marker, colour in PHASE_MARGINS:
        places = corners_of(specs[row], corners)
        figures = per_corner(values, row, places)
        series.append((places, [figures[corner][0] for corner in places], name, marker, colour))
        labels |= {figures[corner][2] for corner in places}

    figure, axes = new_figure(pyplot, "Loop phase margins of the two integrators",
                              f"{run}. {netlist_text(labels, drawn)}.")
    for places, margins, name, marker, colour in series:
        style = "-" if marker == "o" else ":"
        axes.plot(places, margins, marker=marker, linestyle=style, color=colour, label=name)
    limit_lines(axes, specs["pm_ota1"], "differential limit")
    limit_lines(axes, specs["cm_pm_ota1"], "common-mode limit")
    lowest = min(min(margins) for _, margins, *_ in series)
    axes.set_ylim(min(specs["cm_pm_ota1"]["min"], lowest) - 5, None)
    axes.set_ylabel("phase margin (deg)", fontsize=9)
    axes.legend(fontsize=7, loc="center left", ncol=2)
    axes.margins(x=0.08)
    save(pyplot, figure, out / "phase_margin.png")


def draw_model(pyplot, model, vref, specs, run, out):
    codes, levels, inl = read_transfer(model / "transfer.txt")
    estimates = read_noise(model / "noise.txt")
    footer = f"{run}. Model at {MODEL_CORNER}."

    figure, axes = new_figure(pyplot, f"Transfer function at {MODEL_CORNER} (model)", footer)
    axes.step(levels, codes, where="post", color="C0", linewidth=0.8)
    axes.set_xlabel("input at the transition (Vref)", fontsize=9)
    axes.set_ylabel("code", fontsize=9)
    save(pyplot, figure, out / "transfer.png")

    spec = specs["inl"]
    figure, axes = new_figure(pyplot, f"INL at {MODEL_CORNER} (model), largest {np.max(np.abs(inl)):.2f} LSB", footer)
    axes.plot(codes, inl, color="C0", linewidth=0.6)
    for level in (-spec["max"], spec["max"]):
        axes.axhline(level, color="C3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code", fontsize=9)
    axes.set_ylabel("INL (LSB)", fontsize=9)
    save(pyplot, figure, out / "inl.png")

    # sigma in uV uses the corner's own Vref, which sets the LSB
    lsb_uv = 2 * vref[MODEL_CORNER] / 4096 * 1e6
    sigma = estimates.std(ddof=1)
    figure, axes = new_figure(pyplot, f"Mid-scale code at {MODEL_CORNER} (model), {len(estimates)} conversions", footer)
    axes.hist(estimates, bins="auto", color="C0", edgecolor="white", linewidth=0.4)
    axes.axvline(estimates.mean(), color="C3", linestyle="--", linewidth=0.8)
    axes.text(0.02, 0.95, f"sigma {sigma:.3f} LSB ({sigma * lsb_uv:.1f} uV)", transform=axes.transAxes,
              va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "0.8"})
    axes.set_xlabel("code before rounding (LSB)", fontsize=9)
    axes.set_ylabel("conversions", fontsize=9)
    save(pyplot, figure, out / "noise.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff/adc", type=Path,
                        help="folder of a signoff run of signoff/adc.toml (default build/signoff/adc)")
    parser.add_argument("--run", help="name of the run, printed on every figure")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--only", choices=["corners", "model"], help="draw one group of curves and say so")
    args = parser.parse_args()

    run = args.run or f"signoff run in {args.build}"
    spec_folder = args.build / "spec"
    try:
        if not args.build.is_dir():
            raise Failure(f"missing run folder {args.build}")
        corners, vref, specs = read_limits()
        pyplot = load_pyplot()
        args.out.mkdir(parents=True, exist_ok=True)

        if args.only != "model":
            values = read_values(spec_folder / "values.csv", corners)
            drawn = drawn_cells()
            draw_code_error(pyplot, values, corners, specs, drawn, run, args.out)
            draw_phase_margins(pyplot, values, corners, specs, drawn, run, args.out)
        else:
            print("corner curves not drawn (--only model)")

        if args.only != "corners":
            draw_model(pyplot, spec_folder / "model" / MODEL_CORNER, vref, specs, run, args.out)
        else:
            print("model curves not drawn (--only corners)")
    except Failure as failure:
        sys.exit(f"plots.py: {failure}")


if __name__ == "__main__":
    main()
