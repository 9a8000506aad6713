"""Clock coupling into the p/n pairs of an extracted netlist: python3 layout/couplings.py NETLIST"""
import argparse
import re
import sys

CLOCKS = "p1 p1b p1d p1db p2 p2b p2d p2db rst rstb"
PAIRS = "tp/tn vgp/vgn"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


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
            if raw.startswith("+") and lines:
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
        if head.startswith("."):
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
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + farads
        elif head[0] == "x":
            nets.update(nodes[:-1])
        elif head[0] == "m":
            nets.update(nodes[:4])
        else:
            nets.update(nodes[:2])
    return caps, nets


def resolve(name, nets):
    """The one net called NAME, bare or under an instance prefix (xsc_NAME)."""
    found = sorted(n for n in nets if n == name or n.endswith("_" + name))
    if name in found:
        return name
    if len(found) != 1:
        raise NetlistError(f"net {name}: " + (f"ambiguous ({' '.join(found)})" if found else "missing"))
    return found[0]


def coupling(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def table(caps, nets, clocks, pairs):
    """Rows of (clock, [(c_p, c_n) per pair]) in aF, with every name resolved."""
    rows = []
    for clock in clocks:
        net = resolve(clock, nets)
        cells = []
        for p, n in pairs:
            cells.append((coupling(caps, net, resolve(p, nets)) * 1e18,
                          coupling(caps, net, resolve(n, nets)) * 1e18))
        rows.append((clock, cells))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--clocks", default=CLOCKS, help=f'default "{CLOCKS}"')
    parser.add_argument("--pairs", default=PAIRS, help=f'default "{PAIRS}"')
    args = parser.parse_args(argv)

    clocks = args.clocks.split()
    pairs = [tuple(pair.split("/")) for pair in args.pairs.split()]
    if not clocks or not pairs or any(len(pair) != 2 for pair in pairs):
        print("couplings: give clocks as names and pairs as P/N", file=sys.stderr)
        return 2

    try:
        caps, nets = read(args.netlist)
        rows = table(caps, nets, clocks, pairs)
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    head = f"{'clock':8}" + "".join(f"{p:>8}{n:>8}{'diff':>8}" for p, n in pairs)
    print(head + "   (aF)")
    worst = {pair: 0.0 for pair in pairs}
    for clock, cells in rows:
        line = f"{clock:8}"
        for pair, (cp, cn) in zip(pairs, cells):
            line += f"{cp:8.1f}{cn:8.1f}{cp - cn:8.1f}"
            worst[pair] = max(worst[pair], abs(cp - cn))
        print(line)

    for (p, n), diff in worst.items():
        print(f"{p}_{n}_af = {diff:.1f}")
    print(f"worst_af = {max(worst.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
