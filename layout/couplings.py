"""p/n mirror check of the extracted first integrator's couplings: python3 layout/couplings.py NETLIST"""
import argparse
import os
import re
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# p/n twins, p first
PAIRS = """tp/tn vgp/vgn bp/bn vinp/vinn refp/refn outp/outn crpl/crnl crpr/crnr
    foldp/foldn sourcep/sourcen"""

# Nets that are their own mirror. The reference selector is shared by the two
# sides: selhi and nah1 close bp onto refp and bn onto refn, sello and nal1
# close bp onto refn and bn onto refp, so each of them, the selector's inner
# nodes and d and db, which drive them, acts on one switch of each side.
SELF = """p1 p1b p1d p1db p2 p2b p2d p2db rst rstb d db selhi sello nah1 nal1 sah1 sal1
    vcm vbcm vcmi cmfb vdda vssa ib1 vbpc vbnc mirror tail"""

SWITCHING = """p1 p1b p1d p1db p2 p2b p2d p2db rst rstb d db selhi sello nah1 nal1 sah1 sal1
    vcm vbcm cmfb crpl crnl crpr crnr"""
SENSITIVE = "vinp vinn bp bn tp tn vgp vgn"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def mirror_map():
    mirror = {}
    for pair in PAIRS.split():
        p, n = pair.split("/")
        mirror[p] = n
        mirror[n] = p
    for net in SELF.split():
        mirror[net] = net
    return mirror


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a value: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    """Capacitors as {(net, net): farads} and the set of every net named."""
    lines = []
    with open(path) as netlist:
        for raw in netlist:
            raw = raw.strip()
            if raw.startswith("+"):
                if not lines:
                    raise NetlistError(f"continuation with nothing to continue: {raw}")
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)

    caps = {}
    nets = set()
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            nets.update(w for w in words[2:] if "=" not in w)
            continue
        if head in (".ends", ".end"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if head[0] == "c":
            if len(nodes) < 3:
                raise NetlistError(f"unparsed capacitor: {line}")
            try:
                farads = value(nodes[2])
            except NetlistError:
                raise NetlistError(f"unparsed capacitor: {line}")
            a, b = nodes[0], nodes[1]
            nets.update((a, b))
            if a != b:
                key = tuple(sorted((a, b)))
                caps[key] = caps.get(key, 0.0) + farads
        elif head[0] == "x" and len(nodes) >= 2:
            nets.update(nodes[:-1])
        elif head[0] == "m" and len(nodes) >= 5:
            nets.update(nodes[:4])
        elif head[0] == "r" and len(nodes) >= 3:
            nets.update(nodes[:2])
        else:
            raise NetlistError(f"unparsed line: {line}")
    return caps, nets


def resolve(name, nets):
    """The one net called NAME, bare or under an instance prefix (xsc_NAME)."""
    found = sorted(n for n in nets if n == name or n.endswith("_" + name))
    if name in found:
        return name
    if len(found) != 1:
        raise NetlistError(f"net {name}: " + (f"ambiguous ({' '.join(found)})" if found else "missing"))
    return found[0]


def named(caps, nets, mirror):
    """The capacitors under the map's own names; every net must be in the map."""
    local = {}
    for name in mirror:
        net = resolve(name, nets)
        if net in local:
            raise NetlistError(f"nets {local[net]} and {name} are both {net}")
        local[net] = name
    stray = sorted(nets - set(local))
    if stray:
        raise NetlistError(f"net not in the mirror map: {' '.join(stray)}")
    return {tuple(sorted((local[a], local[b]))): farads for (a, b), farads in caps.items()}


def rows(caps, mirror, couplings):
    """Each coupling with its mirror, once, in aF, largest difference first."""
    seen = set()
    found = []
    for a, b in couplings:
        key = tuple(sorted((a, b)))
        twin = tuple(sorted((mirror[a], mirror[b])))
        if key == twin or key in seen:
            continue
        seen.update((key, twin))
        ours = caps.get(key, 0.0) * 1e18
        theirs = caps.get(twin, 0.0) * 1e18
        if ours == 0.0 and theirs == 0.0:
            continue
        found.append(((a, b), ours, (mirror[a], mirror[b]), theirs))
    found.sort(key=lambda row: (-abs(row[1] - row[3]), row[0]))
    return found


def p_members():
    return {pair.split("/")[0] for pair in PAIRS.split()}


def gated(caps, mirror):
    """Switching net into a sensitive node, the p node first."""
    pairs = []
    for node in SENSITIVE.split():
        if node not in p_members():
            continue
        for net in SWITCHING.split():
            pairs.append((net, node))
    return rows(caps, mirror, pairs)


def printed(caps, mirror):
    """Every other coupling of a p or n member, the p member's side first."""
    skip = {tuple(sorted(c)) for row in gated(caps, mirror) for c in (row[0], row[2])}
    pairs = []
    for a, b in sorted(caps):
        if mirror[a] == a and mirror[b] == b:
            continue
        if (a, b) in skip:
            continue
        if mirror[a] == b:
            continue
        if a in p_members() or b in p_members():
            pairs.append((a, b))
        else:
            pairs.append((mirror[a], mirror[b]))
    return rows(caps, mirror, pairs)


def show(title, found):
    print(title)
    print(f"  {'coupling':18}{'aF':>10}  {'mirror':18}{'aF':>10}{'diff':>10}")
    for (a, b), ours, (ma, mb), theirs in found:
        print(f"  {a + ' ' + b:18}{ours:10.1f}  {ma + ' ' + mb:18}{theirs:10.1f}{ours - theirs:10.1f}")


def worst(found):
    return max((abs(ours - theirs) for _, ours, _, theirs in found), default=0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    args = parser.parse_args(argv)

    mirror = mirror_map()
    try:
        caps, nets = read(args.netlist)
        caps = named(caps, nets, mirror)
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    gate = gated(caps, mirror)
    rest = printed(caps, mirror)
    show("switching nets into sensitive nodes (gated)", gate)
    print()
    show("other couplings of the p/n twins (not gated)", rest)
    print()
    print(f"ungated_worst_af = {worst(rest):.1f}")
    print(f"worst_af = {worst(gate):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
