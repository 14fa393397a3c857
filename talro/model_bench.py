# ==============================================================================
# model_bench.py  Block runs, model sweep and the model's figures
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .constants import DESIGN, STAGES
from .decoder import decode_stamp
from .model_figures import (ModelError, bin_error_pct, code_counts, code_dnl,
                            read_sweep, sweep_figures)

ROOT    = Path(__file__).resolve().parents[1]
DECKS   = ROOT / "benches" / "model"
RING    = ROOT / "benches" / "ring.sp"
MODEL   = ROOT / "build" / "model" / "talro_model_tb"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

RINGS       = 200
STEPS       = 16384
SPAN_PS     = 12500.0

# Delays and apertures outside these bounds mean a failed measure or a stuck
# node, not a slow corner.
DELAY_RANGE_PS    = (1.0, 500.0)
APERTURE_RANGE_PS = (-500.0, 500.0)
RIPPLE_RANGE_PS   = (1.0, 3000.0)


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"{where}: {word!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where}: {word!r} is not finite")
    return value


def _check(value, bounds, where):
    low, high = bounds
    if not low <= value <= high:
        raise ModelError(f"{where}: {value:g} ps lies outside {low:g} to {high:g} ps")
    return value


def _lines(text, keyword, source):
    found = [line.split() for line in text.splitlines() if line.startswith(keyword + " ")]
    if not found:
        raise ModelError(f"{source}: no '{keyword}' line")
    return found


def _mean(values):
    return sum(values) / len(values)


def _sigma(values):
    centre = _mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


@dataclass(frozen=True)
class Spread:
    mean:  float
    sigma: float

    @classmethod
    def of(cls, values):
        if len(values) < 2:
            raise ModelError("a spread needs two values at least")
        return cls(_mean(values), _sigma(values))


def parse_stage(text, units=16, source="stage run"):
    """Mean stage and tap delays of even and odd units, and their sigmas.

    Units in the first half test an even stage and the rest an odd one. A
    sigma pools both halves about their own means.
    """
    names = ("stage_rise", "stage_fall", "tap_rise", "tap_fall")
    values = {name: {} for name in names}
    for words in _lines(text, "unit", source):
        where = f"{source}: unit line {' '.join(words)!r}"
        if len(words) != 2 + 2 * len(names) or tuple(words[2::2]) != names:
            raise ModelError(f"{where}: expected unit K and {', '.join(names)}")
        unit = int(_number(words[1], where))
        for name, word in zip(names, words[3::2]):
            if unit in values[name]:
                raise ModelError(f"{where}: unit {unit} given twice")
            values[name][unit] = _check(_number(word, where), DELAY_RANGE_PS, f"{where}, {name}")
    result = {}
    for name in names:
        if sorted(values[name]) != list(range(units)):
            raise ModelError(f"{source}: expected units 0 to {units - 1}, got {sorted(values[name])}")
        even = [values[name][unit] for unit in range(units // 2)]
        odd = [values[name][unit] for unit in range(units // 2, units)]
        if len(even) < 2 or len(odd) < 2:
            raise ModelError(f"{source}: each parity needs two units at least")
        squares = sum((value - _mean(even)) ** 2 for value in even)
        squares += sum((value - _mean(odd)) ** 2 for value in odd)
        result[f"{name}_even"] = _mean(even)
        result[f"{name}_odd"] = _mean(odd)
        result[f"{name}_sigma"] = math.sqrt(squares / (units - 2))
    return result


def parse_samplers(text, lanes=24, source="sampler run"):
    """Aperture offsets of the lanes with rising and with falling data."""
    rising, falling, seen = [], [], set()
    for words in _lines(text, "lane", source):
        where = f"{source}: lane line {' '.join(words)!r}"
        if len(words) != 8 or (words[2], words[4], words[6]) != ("rising", "aperture", "pinned"):
            raise ModelError(f"{where}: expected lane K rising R aperture A pinned P")
        lane = int(_number(words[1], where))
        if lane in seen:
            raise ModelError(f"{where}: lane {lane} given twice")
        seen.add(lane)
        if _number(words[7], where) != 0:
            raise ModelError(f"{where}: the threshold lies outside the bisection window")
        aperture = _check(_number(words[5], where), APERTURE_RANGE_PS, where)
        (rising if _number(words[3], where) else falling).append(aperture)
    if seen != set(range(lanes)):
        raise ModelError(f"{source}: expected lanes 0 to {lanes - 1}")
    if len(rising) < 2 or len(falling) < 2:
        raise ModelError(f"{source}: both data directions need two lanes at least")
    return {"aperture_rise": Spread.of(rising), "aperture_fall": Spread.of(falling)}


def parse_counter(text, bits=5, source="counter run"):
    """Delay from the counter tap to each bit of chains A and B."""
    ripple_a, ripple_b = {}, {}
    for words in _lines(text, "bit", source):
        where = f"{source}: bit line {' '.join(words)!r}"
        if len(words) != 6 or (words[2], words[4]) != ("ripple_a", "ripple_b"):
            raise ModelError(f"{where}: expected bit K ripple_a A ripple_b B")
        bit = int(_number(words[1], where))
        if bit in ripple_a:
            raise ModelError(f"{where}: bit {bit} given twice")
        ripple_a[bit] = _check(_number(words[3], where), RIPPLE_RANGE_PS, where)
        ripple_b[bit] = _check(_number(words[5], where), RIPPLE_RANGE_PS, where)
    if sorted(ripple_a) != list(range(bits)):
        raise ModelError(f"{source}: expected bits 0 to {bits - 1}")
    return [ripple_a[bit] for bit in range(bits)] + [ripple_b[bit] for bit in range(bits)]


def parse_ring(text, source="ring run"):
    found = re.findall(r"^bin_ps\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{source}: expected one 'bin_ps = X' line, found {len(found)}")
    return _check(_number(found[0], source), DELAY_RANGE_PS, source)


# ------------------------------------------------------------------------------
# One stage of the drawn ring
# ------------------------------------------------------------------------------

# An even and an odd stage in the middle of a row, away from the wrap and the
# row ends. The drawn ring holds bank T's dummy on the odd tap.
STAGES_CUT = (14, 15)

_CAP = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def ring_lines(netlist_text, source="netlist"):
    lines, inside, found = [], False, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ring"
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0].startswith("+"):
                raise ModelError(f"{source}: continued device line in subcircuit ring")
            lines.append(line)
    if not found:
        raise ModelError(f"{source}: no subcircuit ring")
    return lines


def extracted_stage(netlist_text, stage, source="netlist"):
    """Subcircuit model_stageN (a y t vdd vss) cut from the extracted ring.

    It holds every device whose drain or source is the stage's node, its
    stack node, its tap or the tap's load gates, with the capacitors on those
    nets. A capacitor to a net outside the stage goes to ground.
    """
    own = {f"n{stage}": "y", f"xs{stage}_m": "m", f"t{stage}": "t",
           f"l{stage}": "l", f"d{stage}": "d"}
    ports = dict(own, **{f"n{stage - 1}": "a", "vdd": "vdd", "vss": "vss"})
    devices, capacitors = [], []
    for line in ring_lines(netlist_text, source):
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and len(words) >= 6:
            drain, gate, node_source, bulk = words[1:5]
            if drain not in own and node_source not in own:
                continue
            for net in (drain, gate, node_source, bulk):
                if net not in ports:
                    raise ModelError(f"{source}: device {words[0]} of stage {stage} reaches net {net}")
            mapped = [ports[net] for net in (drain, gate, node_source, bulk)]
            devices.append(" ".join([words[0]] + mapped + words[5:]))
        elif name.startswith("c"):
            match = _CAP.match(line)
            if not match:
                raise ModelError(f"{source}: capacitor line {line!r} not understood")
            first, second, value = match.groups()
            if first not in own and second not in own:
                continue
            if f"n{stage + 1}" in (first, second):
                continue
            capacitors.append(f"{words[0]} {ports.get(first, 'vss')} {ports.get(second, 'vss')} {value}")
    kinds = sorted(line.split()[5] for line in devices)
    if kinds.count("sg13_lv_nmos") < 5 or kinds.count("sg13_lv_pmos") < 4:
        raise ModelError(f"{source}: stage {stage} of the ring has {len(devices)} devices, too few")
    if not capacitors:
        raise ModelError(f"{source}: stage {stage} has no wiring capacitance; is the ring extracted?")
    name = f"model_stage{stage}"
    return "\n".join([f"* stage {stage} of the extracted ring", f".subckt {name} a y t vdd vss",
                      *devices, *capacitors, f".ends {name}", ""])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def kit_cells():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise ModelError(f"kit cell netlist {path} not found")
    return path


def compose(deck, header, netlist, stage, params):
    """A block deck behind the corner's header and the configured cells.

    The configured netlist comes first, so its cells (the extracted ring
    among them) win over the schematic copies that the circuit files repeat.
    """
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    includes = [f".include {header}", f".include {netlist}", f".include {kit_cells()}",
                f".include {ROOT / 'circuits' / 'ring.spice'}", f".include {stage}"]
    includes += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join([lines[0]] + includes + [body, ".end", ""])


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{name} run failed with exit code {result.returncode}, see {log}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in output:
            raise ModelError(f"{name} run: '{marker}' in {log}")
    return output


def model_arguments(stage, samplers, ripple):
    arguments = dict(stage)
    for name, spread in samplers.items():
        arguments[name] = spread.mean
        arguments[f"{name}_sigma"] = spread.sigma
    for index, value in enumerate(ripple):
        arguments[f"ripple{index}"] = value
    return [f"+{name}={value:.6f}" for name, value in arguments.items()]


def run_model(arguments, seed, folder, rings=RINGS, steps=STEPS):
    if not MODEL.is_file():
        raise ModelError(f"model binary {MODEL} missing; run make model")
    out = folder / "model.stamps"
    command = [str(MODEL), *arguments, f"+rings={rings}", f"+steps={steps}", f"+span={SPAN_PS}",
               f"+seed={seed}", f"+out={out}"]
    with open(folder / "model.log", "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"model run failed with exit code {result.returncode}")
    return out.read_text()


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def write_curves(folder, records, worst_ring, span_ps=SPAN_PS, steps=STEPS):
    """The worst ring's DNL per code, and ring 0's decoded TOA along the sweep.

    Clock edge n of a hit's frame lies n - 1/2 periods after the frame's start.
    """
    counts, _ = code_counts(records[worst_ring])
    with open(folder / "model_dnl.csv", "w") as handle:
        handle.write("edge,code,dnl_lsb\n")
        for edge, code, value in code_dnl(counts):
            handle.write(f"{edge},{code},{value:.5f}\n")
    with open(folder / "model_toa.csv", "w") as handle:
        handle.write("delay_ps,true_toa_ps,decoded_toa_ps,bin_ps\n")
        for record in records[0]:
            result = decode_stamp(record.stamp)
            if not result.hit_ok:
                continue
            for step in range(record.first, record.first + record.hits):
                delay = span_ps * step / steps
                true_toa = (record.edge - 0.5) * DESIGN.period_ps - delay
                handle.write(f"{delay:.3f},{true_toa:.3f},{result.toa_ps:.3f},{result.bin_ps:.4f}\n")


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the sign-off command runs this bench")
    return value


def main():
    try:
        header = Path(_environment("SIGNOFF_HEADER"))
        netlist = Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        cut = folder / "model_stage.spice"
        cut.write_text("\n".join(extracted_stage(netlist.read_text(), stage, str(netlist))
                                 for stage in STAGES_CUT))

        def run(name, deck, params=None):
            return simulate(name, compose(deck, header, netlist, cut, params or {}), folder)

        stage = parse_stage(run("stage", DECKS / "stage.sp"))
        samplers = parse_samplers(run("samplers", DECKS / "samplers.sp"))
        period = STAGES / 2 * sum(stage[f"stage_{edge}_{parity}"]
                                  for edge in ("rise", "fall") for parity in ("even", "odd"))
        ripple = parse_counter(run("counter", DECKS / "counter.sp", {"tring": f"{period:.3f}p"}))
        ring_bin = parse_ring(run("ring", RING))

        periods, records = read_sweep(run_model(model_arguments(stage, samplers, ripple), seed, folder))
        if len(records) != RINGS:
            raise ModelError(f"the model swept {len(records)} rings, expected {RINGS}")
        figures = sweep_figures(periods, records)
        write_curves(folder, records, figures.worst_ring)
    except (ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in stage.items():
        print(f"{name}_ps = {value:.4f}")
    for name, spread in samplers.items():
        print(f"{name}_ps = {spread.mean:.4f}")
        print(f"{name}_sigma_ps = {spread.sigma:.4f}")
    for index, value in enumerate(ripple):
        chain = "ab"[index // 5]
        print(f"ripple_{chain}{index % 5}_ps = {value:.2f}")
    print(f"ring_bin_ps = {ring_bin:.4f}")
    print(f"model_bin_ps = {figures.mean_bin_ps:.4f}")
    print(f"worst_ring = {figures.worst_ring}")
    print(f"bad_hits = {figures.bad_hits}")
    print(f"dnl_lsb = {figures.dnl_lsb:.4f}")
    print(f"code_reversals = {figures.code_reversals}")
    print(f"bin_error_pct = {bin_error_pct(figures.mean_bin_ps, ring_bin):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
