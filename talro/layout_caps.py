# ==============================================================================
# layout_caps.py  Wiring capacitance of the drawn ring's nodes and taps
# ==============================================================================

# The extracted ring holds its wiring as capacitors, device junctions being
# on the devices. A net's capacitance is the sum of every capacitor on it,
# to ground or to another net, so that a unit array shows equal sums.

import os
import re
import sys

from .constants import STAGES

CELL = "ring"
GROUPS = {"node": "n", "tap": "t"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(word):
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise NetlistError(f"'{word}' is no capacitance")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def lines_of(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and line[0] != "*":
            joined.append(line)
    return joined


def net_caps(text, cell=CELL):
    """Capacitance in F on each net of cell's subcircuit."""
    caps, inside, found = {}, False, False
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor line '{line}' is cut short")
            farads = value(words[3].split("=")[-1])
            for net in {words[1].lower(), words[2].lower()}:
                caps[net] = caps.get(net, 0.0) + farads
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return caps


def spread(caps, prefix, count=STAGES):
    """(mean in fF, largest less smallest over the mean in percent)."""
    missing = [f"{prefix}{index}" for index in range(count) if not caps.get(f"{prefix}{index}")]
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing[:4])}")
    values = [caps[f"{prefix}{index}"] * 1e15 for index in range(count)]
    mean = sum(values) / count
    return mean, (max(values) - min(values)) / mean * 100


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        with open(path) as file:
            caps = net_caps(file.read())
        figures = {group: spread(caps, prefix) for group, prefix in GROUPS.items()}
    except (OSError, NetlistError) as error:
        print(f"layout_caps: {path or 'no netlist'}: {error}", file=sys.stderr)
        return 1

    for group, (mean, percent) in figures.items():
        print(f"{group}_mean_ff = {mean:.4f}")
        print(f"{group}_spread_pct = {percent:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
