"""Block characterisation of the loop at one corner, for the real-number model."""

import math
import os
import pathlib
import re
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
OTA_DECK = ROOT / "benches" / "characterise_ota.sp"
STEP_DECK = ROOT / "benches" / "characterise_step.sp"
MIM = "sky130_fd_pr__cap_mim_m3_1"
BOLTZMANN = 1.380649e-23

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Step transients: two runs from the same 12 reset clocks, clock 0 at CLOCK_ZERO. V1[k] and
# V2[k] are read in p1 of clock k as the mean over a window of p1. The first step of each run
# is +Vref or -Vref at zero input from reset, and d holds its clock-0 value through the reset,
# so neither sees a d change. Each run then walks V1 through +-0.3 and +-0.6 V and back to
# zero, and the minus run ends with a +1.66 Vref step.
CLOCK_ZERO = 12e-6
CLOCK = 1e-6
READ_WINDOW = (0.2e-6, 0.47e-6)
STEP_RUNS = (
    {"name": "plus", "bits": (-1, -1, 1, 1), "inputs": (0, 0, 0, 0)},
    {"name": "minus", "bits": (1, 1, -1, -1, 1, -1), "inputs": (0, 0, 0, 0, 0, 0.66)},
)

# Largest step error that the fitted V1 term may leave, input-referred. At the default
# tolerances a single step strays by up to 130 uV (one step of the schematics at tt, which
# moves to another step with the time step limit), so the fit is refused only beyond that.
# With reltol = 1e-4 the same fit leaves 0.3 uV at fast, for more than twice the CPU time.
V1_FIT_LIMIT = 150e-6

# The input moves in p2 of the clock before it is sampled, and its edge couples into that
# clock's step by up to 130 uV at the input, so no fit uses that step. In a conversion the
# input holds still.


def stop_time(run):
    return CLOCK_ZERO + (len(run["bits"]) + 0.5) * CLOCK


def schedule_lines(run):
    """rst_l, d and the input of one step run as PWL sources."""
    def level(high):
        return "{vdd}" if high else "0"

    # d of clock k changes 3 ns after its strobe
    d_points = [(0.0, run["bits"][0])]
    for clock, bit in enumerate(run["bits"]):
        if bit != d_points[-1][1]:
            moment = CLOCK_ZERO + clock * CLOCK + 503e-9
            d_points += [(moment, d_points[-1][1]), (moment + 1e-9, bit)]

    # the input for clock k moves in p2 of clock k - 1
    u_points = [(0.0, 0.0)]
    for clock, value in enumerate(run["inputs"]):
        if value != u_points[-1][1]:
            moment = CLOCK_ZERO + (clock - 1) * CLOCK + 0.7e-6
            u_points += [(moment, u_points[-1][1]), (moment + 10e-9, value)]

    # rst_l falls just after clock 0 begins, so rst follows at the start of its p1
    rst_points = [(0.0, True), (CLOCK_ZERO + 3e-9, True), (CLOCK_ZERO + 4e-9, False)]

    def pwl(name, nodes, points, value):
        pairs = " ".join(f"{moment:.9g} {value(level_value)}" for moment, level_value in points)
        return f"{name} {nodes} pwl({pairs})"

    return "\n".join([
        pwl("Vrstl", "rst_l 0", rst_points, level),
        pwl("Vdn", "dn 0", d_points, lambda bit: level(bit < 0)),
        pwl("Vdbn", "dbn 0", d_points, lambda bit: level(bit > 0)),
        pwl("Vinp", "inp_s 0", u_points, lambda u: f"{{0.9 + {u / 2!r}*vref}}"),
        pwl("Vinn", "inn_s 0", u_points, lambda u: f"{{0.9 - {u / 2!r}*vref}}"),
    ]) + "\n"


# Settled common mode: every read within this of vdd/2, and still by this much at the end
CM_TOLERANCE = 10e-3

# Differential output range that a gain table must cover: V2 reaches about 0.82 V
MIN_SWING = 0.85
CM_DRIFT = 2e-3


class Failure(Exception):
    pass


# Capacitors of the netlist

def netlist_capacitors(path):
    """MIM capacitors of each subcircuit as (node, node, w, l) tuples."""
    blocks = {}
    current = None
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read the netlist {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1]
            blocks[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and MIM in fields:
            index = fields.index(MIM)
            nodes = fields[1:index]
            values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", " ".join(fields[index + 1:])))
            if len(nodes) != 2 or "w" not in values or "l" not in values:
                raise Failure(f"unreadable capacitor line: {line}")
            blocks[current].append((nodes[0], nodes[1], float(values["w"]), float(values["l"])))
    return blocks


def select(capacitors, block, first, second):
    """Sizes of the units between two nodes, in either order."""
    found = [(w, l) for a, b, w, l in capacitors.get(block, [])
             if {a, b} == {first, second}]
    if not found:
        raise Failure(f"no capacitor between {first} and {second} in {block}")
    return found


def capacitor_groups(path):
    capacitors = netlist_capacitors(path)
    groups = {
        "cs1": select(capacitors, "sc1", "tp", "bp"),
        "ci1": select(capacitors, "sc1", "vgp", "outp"),
        "cc1": select(capacitors, "sc1", "outp", "cmfb"),
        "cs2": select(capacitors, "sc2", "tp", "bp"),
        "ci2": select(capacitors, "sc2", "vgp", "outp"),
        "cc2": select(capacitors, "sc2", "outp", "cmfb"),
        "sum1": select(capacitors, "summer", "o1pl", "yp"),
        "sum2": select(capacitors, "summer", "o2pl", "yp"),
    }
    for name, twin in (("cs1", ("sc1", "tn", "bn")), ("ci1", ("sc1", "vgn", "outn")),
                       ("cs2", ("sc2", "tn", "bn")), ("ci2", ("sc2", "vgn", "outn"))):
        if sorted(select(capacitors, *twin)) != sorted(groups[name]):
            raise Failure(f"{name} differs between its two sides")
    return groups


def unit_lines(sizes):
    """One unit of each size on its own AC source, and the analysis that reads them."""
    units = []
    analysis = ["ac lin 1 1meg 1meg"]
    names = []
    for index, (w, l) in enumerate(sizes):
        units.append(f"Vunit{index} unit{index} 0 dc 0 ac 1")
        units.append(f"Xunit{index} unit{index} 0 {MIM} w={w:g} l={l:g}")
        analysis.append(f"let cunit{index} = abs(imag(i(vunit{index})))/(2*pi*1e6)")
        names.append(f"cunit{index}")
    analysis.append("wrdata units.txt " + " ".join(names))
    return "\n".join(units), "\n".join(analysis)


def network_lines(groups):
    """The p2 feedback network of each OTA, from the netlist's units."""
    lines = []
    for index, (cs, ci, cc) in enumerate((("cs1", "ci1", "cc1"), ("cs2", "ci2", "cc2")), start=1):
        lines.append(f".subckt network{index} sp sn op on")
        count = 0
        for name, pairs in ((ci, (("op", "sn"), ("on", "sp"))), (cs, (("sp", "0"), ("sn", "0"))),
                            (cc, (("op", "0"), ("on", "0")))):
            for top, bottom in pairs:
                for w, l in groups[name]:
                    count += 1
                    lines.append(f"X{count} {top} {bottom} {MIM} w={w:g} l={l:g}")
        lines.append(f".ends network{index}")
    return "\n".join(lines) + "\n"


# Running the deck

def fill(template, workdir, replacements, name=None):
    text = template.read_text()
    for key, value in replacements:
        text = text.replace(key, value)
    deck = workdir / (name or template.name)
    deck.write_text(text)
    return deck


def run_ngspice(workdir, deck, timeout):
    (workdir / ".spiceinit").write_text(SPICEINIT)
    log = workdir / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Failure(f"{deck.name}: ngspice ran out of time after {timeout} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise Failure(f"{deck.name}: ngspice exited with {result.returncode}; see {log}")
    bad = [line for line in result.stdout.splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small|aborted", line, re.I)
           and "gmin stepping failed" not in line]
    if bad:
        raise Failure(f"{deck.name}: ngspice reported: {bad[0].strip()}; see {log}")
    if "characterise: done" not in result.stdout:
        raise Failure(f"{deck.name} did not finish; see {log}")


def read_columns(path, names):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise Failure(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = numpy.array([[float(value) for value in line.split()] for line in lines[1:]
                            if line.strip()])
    except ValueError:
        raise Failure(f"{path}: unreadable number")
    if data.ndim != 2 or data.shape[1] != len(header) or not numpy.all(numpy.isfinite(data)):
        raise Failure(f"{path}: garbled table")
    columns = {}
    for name in names:
        if name not in header:
            raise Failure(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    columns["scale"] = data[:, 0]
    return columns


# Figures from the deck's output

def gain_table(path):
    """Secant gain against differential output, and the offset at zero output."""
    table = read_columns(path, ["vod", "vid", "cm"])
    vod, vid, cm = table["vod"], table["vid"], table["cm"]

    # Keep the stretch around zero output where the fixture holds the common mode, which
    # must cover the loop's swings
    held = numpy.abs(cm) <= CM_TOLERANCE
    centre = int(numpy.argmin(numpy.abs(vod)))
    if not held[centre]:
        raise Failure(f"{path}: output common mode off by {1e3 * cm[centre]:.1f} mV at zero output")
    low = centre
    while low > 0 and held[low - 1]:
        low -= 1
    high = centre
    while high < len(vod) - 1 and held[high + 1]:
        high += 1
    vod, vid = vod[low:high + 1], vid[low:high + 1]
    if min(-vod[0], vod[-1]) < MIN_SWING:
        raise Failure(f"{path}: common mode held only from {vod[0]:.2f} to {vod[-1]:.2f} V")
    if numpy.any(numpy.diff(vod) <= 0) or numpy.any(numpy.diff(vid) <= 0):
        raise Failure(f"{path}: output or input not monotonic in the sweep")
    offset = float(numpy.interp(0.0, vod, vid))
    slope = numpy.gradient(vid, vod)
    volts = []
    gains = []
    for out, held, local in zip(vod, vid, slope):
        error = held - offset
        if abs(out) < 0.05:
            gain = 1.0 / float(numpy.interp(0.0, vod, slope))
        else:
            gain = out / error
        if not gain > 0:
            raise Failure(f"{path}: gain not positive at {out:.3f} V")
        volts.append(float(out))
        gains.append(float(gain))
    incremental = 1.0 / slope
    return {"offset": offset, "volts": volts, "gains": gains,
            "incremental": [float(value) for value in incremental],
            "swing": float(min(-vod[0], vod[-1]))}


def check_resistor_noise(path, resistance):
    """The kit's poly resistor must show its 4kTR in .noise."""
    table = read_columns(path, ["onoise_spectrum"])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    expected = 4 * BOLTZMANN * kelvin * resistance
    ratio = float(table["onoise_spectrum"][0]) ** 2 / expected
    if not 0.5 < ratio < 2.0:
        raise Failure(f"{path}: a poly resistor gives {ratio:.3g} of its 4kTR in .noise")
    return ratio


def coi_weight_power(frequencies, clocks, uniform=False):
    """|W(f)|^2 of the CoI's weights on a constant per clock, normalised to 1 at DC."""
    k = numpy.arange(clocks - 1)
    weights = numpy.ones(clocks - 1) if uniform else (clocks - 1 - k).astype(float)
    weights /= weights.sum()
    phase = numpy.exp(-2j * numpy.pi * numpy.outer(frequencies, k) * CLOCK)
    return numpy.abs(phase @ weights) ** 2


def integrate(frequencies, density):
    return float(numpy.trapezoid(density, frequencies))


def ota_noise(input_path, sum_path, clocks, uniform):
    """White rms per sample at the summing node and flicker rms per conversion."""
    source = read_columns(input_path, ["inoise_spectrum", "onoise_spectrum"])
    node = read_columns(sum_path, ["onoise_spectrum"])
    frequency = source["scale"]
    if len(frequency) != len(node["scale"]) or numpy.any(frequency != node["scale"]):
        raise Failure(f"{input_path} and {sum_path} differ in frequency")
    density = source["inoise_spectrum"] ** 2
    summing = node["onoise_spectrum"] ** 2
    if not numpy.all(density > 0) or not numpy.all(summing > 0):
        raise Failure(f"{input_path}: noise density not positive")

    # White floor over 1 to 10 MHz, inside the loop's bandwidth and above the flicker corner
    band = (frequency >= 1e6) & (frequency <= 1e7)
    if numpy.count_nonzero(band) < 3:
        raise Failure(f"{input_path}: too few points from 1 to 10 MHz")
    white = float(numpy.median(density[band]))

    # Noise bandwidth seen at the summing node
    bandwidth = integrate(frequency, summing / density)
    white_rms = math.sqrt(white * bandwidth)

    # Flicker in excess of the floor, through the CoI weights, as one draw a conversion
    excess = numpy.clip(density - white, 0.0, None) * numpy.minimum(summing / density, 1.0)
    low = frequency <= 1e6
    weighted = excess[low] * coi_weight_power(frequency[low], clocks, uniform)
    flicker_rms = math.sqrt(integrate(frequency[low], weighted))

    def at(target):
        return float(math.sqrt(numpy.interp(math.log(target), numpy.log(frequency), density)))

    return {"white_density": math.sqrt(white), "bandwidth": bandwidth, "white_rms": white_rms,
            "flicker_rms": flicker_rms, "density_1k": at(1e3), "density_100k": at(1e5)}


def same_state_offset(plus, minus):
    """vos,1 + qinj,1 from a positive and a negative step, (drive, step) each, from one state.

    Both steps are b t (drive + offset), so the offset is where the line through them crosses
    zero step. Also returns the step per volt of drive.
    """
    (drive_plus, step_plus), (drive_minus, step_minus) = plus, minus
    if not (drive_plus > 0 > drive_minus and step_plus > 0 > step_minus):
        raise Failure("the same-state steps are not one positive and one negative step")
    offset = (step_minus * drive_plus - step_plus * drive_minus) / (step_plus - step_minus)
    scale = (step_plus - step_minus) / (drive_plus - drive_minus)
    return offset, scale


def fit_v1_term(starts, ends, drives, steps, offset):
    """The first integrator's step error against V1, from steps at zero input.

    Each step is s (drive + offset + a V1 + c V1^2) + h (V1'^3 - V1^3), with V1 and V1' at its
    start and end. The first part adds up over a conversion. The second is a compression of V1
    as read at the output, which cancels from one step to the next, but a fit without it puts
    its share on a and c. The offset comes from the same-state steps, so a constant error
    cannot reach the other terms.
    """
    starts = numpy.asarray(starts, dtype=float)
    ends = numpy.asarray(ends, dtype=float)
    drives = numpy.asarray(drives, dtype=float)
    steps = numpy.asarray(steps, dtype=float)
    if len(starts) < 6 or numpy.ptp(starts) < 0.9:
        raise Failure("too few steps, or too narrow a V1 range, for the V1 term")
    design = numpy.column_stack([drives + offset, starts, starts ** 2, ends ** 3 - starts ** 3])
    coefficients, *_ = numpy.linalg.lstsq(design, steps, rcond=None)
    scale = coefficients[0]
    residual = float(numpy.max(numpy.abs(steps - design @ coefficients)) / scale)
    if not residual <= V1_FIT_LIMIT:
        raise Failure(f"the V1 term leaves {1e6 * residual:.1f} uV, more than "
                      f"{1e6 * V1_FIT_LIMIT:.0f} uV")
    return {"scale": float(scale), "linear": float(coefficients[1] / scale),
            "square": float(coefficients[2] / scale), "cube": float(coefficients[3]),
            "residual": residual, "v1": [float(value) for value in starts],
            "v1_end": [float(value) for value in ends],
            "errors": [float(value) for value in steps / scale - drives - offset]}


def v1_term(term, start, end):
    """The fitted V1 term of one step, in volts of V1."""
    added = term["scale"] * (term["linear"] * start + term["square"] * start ** 2)
    return added + term["cube"] * (end ** 3 - start ** 3)


def read_step_run(path, run, gains1, gains2, b, c1):
    """V1, V2 and the input in p1 of every clock of one step run, and its steps."""
    columns = ["v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(rst)", "v(vdd)", "v(vinp)", "v(vinn)",
               "v(refp)", "v(refn)"]
    table = read_columns(path, columns)
    time = table["scale"]

    def at(name, moment):
        if moment < time[0] or moment > time[-1]:
            raise Failure(f"{path}: {moment * 1e6:.2f} us lies outside the transient")
        return float(numpy.interp(moment, time, table[name]))

    def mean(name, clock):
        start = CLOCK_ZERO + clock * CLOCK + READ_WINDOW[0]
        end = CLOCK_ZERO + clock * CLOCK + READ_WINDOW[1]
        if start < time[0] or end > time[-1]:
            raise Failure(f"{path}: clock {clock} lies outside the transient")
        inside = (time >= start) & (time <= end)
        if numpy.count_nonzero(inside) < 4:
            raise Failure(f"{path}: too few time points in p1 of clock {clock}")
        return float(numpy.trapezoid(table[name][inside], time[inside])
                     / (time[inside][-1] - time[inside][0]))

    clocks = range(len(run["bits"]) + 1)
    moments = [CLOCK_ZERO + k * CLOCK + READ_WINDOW[1] for k in clocks]
    vdd = at("v(vdd)", moments[0])
    if at("v(rst)", CLOCK_ZERO - 0.1e-6) < vdd / 2:
        raise Failure(f"{path}: rst low before clock 0")
    released = (time >= CLOCK_ZERO + READ_WINDOW[0]) & (time <= moments[-1])
    if numpy.max(table["v(rst)"][released]) > vdd / 2:
        raise Failure(f"{path}: rst rose again after clock 0 began")

    # The common mode must have settled in reset before any step counts: no drift over the
    # last two reset clocks, and within bounds through the steps, where it moves a little
    # with the differential swing
    pairs = (("v(o1p)", "v(o1n)"), ("v(o2p)", "v(o2n)"))

    def common_mode(moment):
        return [(at(p, moment) + at(n, moment)) / 2 - vdd / 2 for p, n in pairs]

    early = common_mode(CLOCK_ZERO - 2.65e-6)
    late = common_mode(CLOCK_ZERO - 0.65e-6)
    drift = max(abs(a - b) for a, b in zip(early, late))
    if drift > CM_DRIFT:
        raise Failure(f"{path}: output common mode still moving by {1e3 * drift:.2f} mV in reset")
    cm = late + [value for moment in moments for value in common_mode(moment)]
    if max(abs(value) for value in cm) > CM_TOLERANCE:
        raise Failure(f"{path}: output common mode {1e3 * max(cm, key=abs):.1f} mV off vdd/2")

    v1 = [mean("v(o1p)", k) - mean("v(o1n)", k) for k in clocks]
    v2 = [mean("v(o2p)", k) - mean("v(o2n)", k) for k in clocks]
    u = [mean("v(vinp)", k) - mean("v(vinn)", k) for k in clocks]
    vref = mean("v(refp)", 0) - mean("v(refn)", 0)

    # Steps less the leakage that the model adds itself
    def leak(volts, table, coefficient):
        return coefficient * volts / float(numpy.interp(volts, table["volts"], table["gains"]))

    steps = []
    for k, (bit, nominal) in enumerate(zip(run["bits"], run["inputs"])):
        moves = k + 1 < len(run["inputs"]) and run["inputs"][k + 1] != nominal
        steps.append({
            "run": run["name"], "clock": k, "bit": bit, "nominal_input": nominal,
            "input_moves": moves,
            "v1": v1[k], "v1_end": v1[k + 1], "v2": v2[k], "drive": u[k] - bit * vref,
            "step": v1[k + 1] - v1[k] + leak(v1[k], gains1, b),
            "step2": v2[k + 1] - v2[k] + leak(v2[k], gains2, c1),
        })
    return {"v1": v1, "v2": v2, "u": u, "vref": vref, "vdd": vdd, "steps": steps,
            "cm_worst": max(cm, key=abs)}


def step_figures(runs, b, c1):
    """Offset, V1 term and transfer gains from the step runs."""
    steps = [step for run in runs for step in run["steps"] if not step["input_moves"]]

    # Offset from the first step of each run, both from the same reset state
    firsts = [run["steps"][0] for run in runs]
    plus = [step for step in firsts if step["drive"] > 0]
    minus = [step for step in firsts if step["drive"] < 0]
    if len(plus) != 1 or len(minus) != 1:
        raise Failure("the step runs do not begin with one step each way")
    offset, scale = same_state_offset((plus[0]["drive"], plus[0]["step"]),
                                      (minus[0]["drive"], minus[0]["step"]))

    # V1 term from the steps at zero input
    unit = [step for step in steps if step["nominal_input"] == 0]
    term = fit_v1_term([step["v1"] for step in unit], [step["v1_end"] for step in unit],
                       [step["drive"] for step in unit], [step["step"] for step in unit], offset)

    # Gain against step size, once the V1 term is out of every step
    ratios = [(step["step"] - v1_term(term, step["v1"], step["v1_end"]))
              / (b * (step["drive"] + offset))
              for step in steps]
    sizes = [abs(step["drive"] + offset) for step in steps]
    if max(sizes) - min(sizes) < 0.1:
        raise Failure("the step runs hold no step of another size")
    slope, transfer = numpy.polyfit(sizes, ratios, 1)
    residual = max(abs(r - (transfer + slope * size)) for r, size in zip(ratios, sizes))

    # Second integrator: its steps against V1
    second = [step["step2"] / (c1 * step["v1"]) for step in steps if abs(step["v1"]) > 0.1]
    if not second:
        raise Failure("no clock with V1 large enough to read the second integrator")

    return {"offset": offset, "scale": scale, "v1_term": term, "transfer": float(transfer),
            "transfer_slope": float(slope / transfer), "fit_residual": float(residual),
            "transfer2": float(numpy.mean(second))}


def characterise(workdir, header, netlist, clocks=256, timeout=600):
    workdir = pathlib.Path(workdir)
    groups = capacitor_groups(netlist)
    sizes = sorted({size for pairs in groups.values() for size in pairs})
    units, analysis = unit_lines(sizes)
    networks = workdir / "networks.inc"
    networks.write_text(network_lines(groups))
    common = [("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", str(ROOT))]
    deck = fill(OTA_DECK, workdir, common + [("$NETWORKS", str(networks)), ("$UNITS", units),
                                             ("$UNIT_AC", analysis)])
    run_ngspice(workdir, deck, timeout)

    cmfb = read_columns(workdir / "cmfb_op.txt", ["v(f1cm)", "v(f2cm)", "v(polyout)"])
    check_resistor_noise(workdir / "noise_poly.txt", float(cmfb["v(polyout)"][0]) / 1e-9)
    start = f".ic v(xint1.cmfb)={float(cmfb['v(f1cm)'][0])!r} v(xint2.cmfb)={float(cmfb['v(f2cm)'][0])!r}"
    for run in STEP_RUNS:
        deck = fill(STEP_DECK, workdir, common + [
            ("$STOP", f"{stop_time(run)!r}"), ("$CMFB_IC", start), ("$SCHEDULE", schedule_lines(run)),
            ("$OUTPUT", f"tran_{run['name']}.txt")], name=f"characterise_step_{run['name']}.sp")
        run_ngspice(workdir, deck, timeout)

    units = read_columns(workdir / "units.txt", [f"cunit{i}" for i in range(len(sizes))])
    unit_value = {size: float(units[f"cunit{i}"][0]) for i, size in enumerate(sizes)}
    value = {name: sum(unit_value[size] for size in pairs) for name, pairs in groups.items()}
    b = value["cs1"] / value["ci1"]
    c1 = value["cs2"] / value["ci2"]

    gains1 = gain_table(workdir / "dc_ota1.txt")
    gains2 = gain_table(workdir / "dc_ota2.txt")
    noise1 = ota_noise(workdir / "noise_ota1_input.txt", workdir / "noise_ota1_sum.txt", clocks,
                       uniform=False)
    noise2 = ota_noise(workdir / "noise_ota2_input.txt", workdir / "noise_ota2_sum.txt", clocks,
                       uniform=True)
    runs = [read_step_run(workdir / f"tran_{run['name']}.txt", run, gains1, gains2, b, c1)
            for run in STEP_RUNS]
    step = step_figures(runs, b, c1)
    reset_run = next(run for spec, run in zip(STEP_RUNS, runs) if spec["bits"][0] > 0)

    # In the integrator the summing node carries minus the OTA's input offset
    offset1 = -gains1["offset"]
    offset2 = -gains2["offset"]
    params = {
        "vref": runs[0]["vref"],
        "cs1": value["cs1"], "ci1": value["ci1"], "cs2": value["cs2"], "ci2": value["ci2"],
        "a1": value["sum1"] / (value["sum1"] + value["sum2"]),
        "a2": value["sum2"] / (value["sum1"] + value["sum2"]),
        "transfer1": step["transfer"],
        "transfer1_slope": step["transfer_slope"],
        "transfer2": step["transfer2"],
        "offset1": offset1,
        "injection1": step["offset"] - offset1,
        "offset2": offset2,
        "v1_square": step["v1_term"]["square"],
        "v1_linear": step["v1_term"]["linear"],
        "v1_cube": step["v1_term"]["cube"],
        "v1_start": reset_run["v1"][0],
        "v2_start": reset_run["v2"][0],
        "temperature": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "ota1_white_rms": noise1["white_rms"],
        "ota1_flicker_rms": noise1["flicker_rms"],
        "ota2_white_rms": noise2["white_rms"],
        "ota2_flicker_rms": noise2["flicker_rms"],
    }
    record = {"capacitors": value, "b": b, "c1": c1, "gains1": gains1, "gains2": gains2,
              "noise1": noise1, "noise2": noise2, "step": step,
              "step_runs": runs}
    return params, record


def write_params(path, params, record):
    lines = [f"{name} {value!r}\n" for name, value in params.items()]
    for index, table in ((1, record["gains1"]), (2, record["gains2"])):
        lines += [f"gain{index} {volts!r} {gain!r}\n"
                  for volts, gain in zip(table["volts"], table["gains"])]
    pathlib.Path(path).write_text("".join(lines))
