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

# Step transient: clock 0 starts at 16 us (16 reset clocks), V1[k] and V2[k] are read in p1 of clock k, each
# as the mean over a window of p1.
CLOCK_ZERO = 16e-6
STOP = CLOCK_ZERO + 3.5e-6
CLOCK = 1e-6
READ_WINDOW = (0.2e-6, 0.47e-6)
STEP_BITS = (-1, 1, -1)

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

def fill(template, workdir, replacements):
    text = template.read_text()
    for key, value in replacements:
        text = text.replace(key, value)
    deck = workdir / template.name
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


def step_transient(path, gains1, gains2, b, c1):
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

    clocks = range(len(STEP_BITS) + 1)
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

    steps = [v1[k + 1] - v1[k] + leak(v1[k], gains1, b) for k in range(len(STEP_BITS))]
    drives = [u[k] - STEP_BITS[k] * vref for k in range(len(STEP_BITS))]

    # Offset from the +Vref and -Vref steps at zero input, then gain against step size
    offset = vref * (steps[0] + steps[1]) / (steps[0] - steps[1])
    ratios = [steps[k] / (b * (drives[k] + offset)) for k in range(len(STEP_BITS))]
    sizes = [abs(drives[k] + offset) for k in range(len(STEP_BITS))]
    slope, transfer = numpy.polyfit(sizes, ratios, 1)
    residual = max(abs(r - (transfer + slope * s)) for r, s in zip(ratios, sizes))

    # Second integrator: its steps against V1
    second = []
    for k in range(len(STEP_BITS)):
        if abs(v1[k]) > 0.1:
            step = v2[k + 1] - v2[k] + leak(v2[k], gains2, c1)
            second.append(step / (c1 * v1[k]))
    if not second:
        raise Failure(f"{path}: no clock with V1 large enough to read the second integrator")

    return {"v1": v1, "v2": v2, "u": u, "vref": vref, "vdd": vdd, "steps": steps,
            "drives": drives, "offset": offset, "transfer": float(transfer),
            "transfer_slope": float(slope / transfer), "fit_residual": float(residual),
            "transfer2": float(numpy.mean(second)), "cm_worst": max(cm, key=abs)}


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
    deck = fill(STEP_DECK, workdir, common + [("$CLOCK_ZERO", f"{CLOCK_ZERO!r}"),
                                              ("$STOP", f"{STOP!r}"), ("$CMFB_IC", start)])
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
    step = step_transient(workdir / "tran.txt", gains1, gains2, b, c1)

    # In the integrator the summing node carries minus the OTA's input offset
    offset1 = -gains1["offset"]
    offset2 = -gains2["offset"]
    params = {
        "vref": step["vref"],
        "cs1": value["cs1"], "ci1": value["ci1"], "cs2": value["cs2"], "ci2": value["ci2"],
        "a1": value["sum1"] / (value["sum1"] + value["sum2"]),
        "a2": value["sum2"] / (value["sum1"] + value["sum2"]),
        "transfer1": step["transfer"],
        "transfer1_slope": step["transfer_slope"],
        "transfer2": step["transfer2"],
        "offset1": offset1,
        "injection1": step["offset"] - offset1,
        "offset2": offset2,
        "v1_start": step["v1"][0],
        "v2_start": step["v2"][0],
        "temperature": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "ota1_white_rms": noise1["white_rms"],
        "ota1_flicker_rms": noise1["flicker_rms"],
        "ota2_white_rms": noise2["white_rms"],
        "ota2_flicker_rms": noise2["flicker_rms"],
    }
    record = {"capacitors": value, "b": b, "c1": c1, "gains1": gains1, "gains2": gains2,
              "noise1": noise1, "noise2": noise2, "step": step}
    return params, record


def write_params(path, params, record):
    lines = [f"{name} {value!r}\n" for name, value in params.items()]
    for index, table in ((1, record["gains1"]), (2, record["gains2"])):
        lines += [f"gain{index} {volts!r} {gain!r}\n"
                  for volts, gain in zip(table["volts"], table["gains"])]
    pathlib.Path(path).write_text("".join(lines))
