#!/usr/bin/env python3
"""The convert bench as a command: one transistor conversion, then the model at the same corner."""

import argparse
import math
import os
import resource
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import resets  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "convert.sp"

# What signoff's own deck runs set, so that the code matches the deck bench
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RECORDS = ["power_mw", "v1_start_mv", "v2_start_mv", "time_points"]

# start over the 21 us edge, two reset clocks, the sequencer raises rst_l again at 279 us
RESET = (20.3e-6, 2, 279e-6)


class Failure(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"{name} is not set; run this bench through signoff")
    return value


def project_text(text, folder, depth=0):
    """Project includes written out in place, with $ROOT filled in.

    ngspice lowers the case of a path in sim_args, and Icarus then finds no file, so
    the logic's image is linked into the run folder.
    """
    if depth > 4:
        raise Failure("project includes nest too deep")
    out = []
    for line in text.splitlines():
        include = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if include:
            path = ROOT / include.group(1)
            out.append(f"* {include.group(1)}")
            out.append(project_text(path.read_text(), folder, depth + 1))
            continue
        image = re.search(r'sim_args\s*=\s*\["\$ROOT/([^"]+)"\]', line)
        if image:
            link = folder / "cosim"
            link.unlink(missing_ok=True)
            link.symlink_to(ROOT / image.group(1))
            line = line.replace(image.group(0), 'sim_args=["./cosim"]')
        if "$ROOT" in line:
            raise Failure(f"cannot place $ROOT in: {line.strip()}")
        out.append(line)
    return "\n".join(out)


def corner_deck(template, header, netlist, overrides, folder):
    """The deck with signoff's header and cells before it.

    A .param default of the deck gives way to a corner or --at value of the same name,
    as it does when signoff runs the deck itself.
    """
    lines = template.splitlines()
    if not lines:
        raise Failure(f"{DECK} is empty")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if match and match.group(1).lower() in overrides:
            continue
        body.append(line)
    text = project_text("\n".join(body), folder)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", text]) + "\n"


def integration(text, method, step, settings=()):
    """The deck with its integration method, .tran step limit and other .options set.

    settings holds (NAME, VALUE) pairs such as ("xmu", "0.4"), each replacing the deck's own.

    The deck's own .tran line must be the plain form TSTEP TSTOP TSTART TMAX.
    """
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if re.match(r"\s*\.tran\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise Failure(f"the deck has {len(found)} .tran lines, expected one")
    fields = lines[found[0]].split()
    if len(fields) != 5:
        raise Failure(f"cannot set the step limit in: {lines[found[0]].strip()}")
    if step:
        fields[4] = step
    lines[found[0]] = " ".join(fields)
    if method:
        lines = [line for line in lines if not re.match(r"\s*\.options\s+method\s*=", line, re.IGNORECASE)]
        lines.insert(lines.index(" ".join(fields)), f".options method={method}")
    for name, value in settings:
        lines = [line for line in lines if not re.match(rf"\s*\.options\s+{name}\s*=", line, re.IGNORECASE)]
        lines.insert(lines.index(" ".join(fields)), f".options {name}={value}")
    return "\n".join(lines) + "\n"


# Lines of an ngspice log that make its results worthless
TROUBLE = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|aborted|undefined parameter|"
    r"unable to open|failed!|no such vector",
    re.IGNORECASE | re.MULTILINE,
)


def deck_default(template, name):
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", template, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise Failure(f"{DECK} sets {name} {len(found)} times, expected once")
    return found[0]


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise Failure(f"the conversion printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise Failure(f"the conversion printed {name} = {found[0]}")
    if not math.isfinite(value):
        raise Failure(f"the conversion printed {name} = {found[0]}")
    return value


def run(command, log_path, folder):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Failure(f"{' '.join(command)} exited with {result.returncode}; see {log_path}")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--method", choices=["trap", "gear"],
                        help="integration method in place of the deck's own")
    parser.add_argument("--step", help="the .tran step limit in place of the deck's own, such as 20n")
    parser.add_argument("--option", action="append", default=[], metavar="NAME=VALUE",
                        help="an ngspice option in place of the deck's own, such as xmu=0.4")
    parser.add_argument("--transistors-only", action="store_true",
                        help="skip the model, for comparing integration settings")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        overrides = {
            key[len("SIGNOFF_"):].lower() for key in os.environ if key.startswith("SIGNOFF_")
        }

        # transistors
        (folder / ".spiceinit").write_text(SPICEINIT)
        template = DECK.read_text()
        target = float(os.environ.get("SIGNOFF_UIN") or deck_default(template, "uin"))
        deck = corner_deck(template, header, netlist, overrides, folder)
        settings = []
        for option in options.option:
            name, _, value = option.partition("=")
            if not re.fullmatch(r"[a-z]\w*", name) or not value:
                raise Failure(f"--option takes NAME=VALUE, not {option}")
            settings.append((name, value))
        if options.method or options.step or settings:
            deck = integration(deck, options.method, options.step, settings)
        (folder / "convert.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run(["stdbuf", "-oL", "ngspice", "-b", "convert.sp"], folder / "convert.log", folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        log = (folder / "convert.log").read_text()
        trouble = TROUBLE.search(log)
        if trouble:
            line = log[log.rfind("\n", 0, trouble.start()) + 1:log.find("\n", trouble.end())]
            raise Failure(f"ngspice: {line.strip()[:160]}; see {folder / 'convert.log'}")
        records = {name: echoed(log, name) for name in RECORDS}
        found = codes.conversions(str(folder / "codes.txt"))
        if not found:
            raise Failure("the conversion gave no code")
        transistor_code = found[0]
        reset = resets.figures(resets.measure(resets.read_waveforms(str(folder / "rst.txt")), [RESET]))

        # model at the same corner, from its own characterisation
        model_code = None
        if not options.transistors_only:
            model_file = folder / "model_code.txt"
            run(
                [sys.executable, str(ROOT / "model" / "model_bench.py"), "code",
                 "--input", repr(target), "--out", str(model_file)],
                folder / "model.log", folder,
            )
            try:
                model_code = int(model_file.read_text().split()[0])
            except (OSError, IndexError, ValueError):
                raise Failure(f"{model_file} holds no code")
    except (Failure, codes.Failure, resets.Failure, OSError, ValueError) as failure:
        print(f"convert.py: {failure}", file=sys.stderr)
        return 1

    print(f"code = {transistor_code}")
    print(f"err_lsb = {codes.number(transistor_code - 2048 * target)}")
    if model_code is not None:
        print(f"model_code = {model_code}")
        print(f"model_diff_lsb = {model_code - transistor_code}")
    print(f"cpu_s = {cpu:.1f}")
    for name in RECORDS:
        print(f"{name} = {codes.number(records[name])}")
    for name, value in reset.items():
        print(f"{name} = {codes.number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
