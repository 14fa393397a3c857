# ==============================================================================
# model_figures.py  DNL, code reversals, bins and timing split of model sweeps
# ==============================================================================

import math
import re
from collections import defaultdict
from dataclasses import dataclass

from .constants import DESIGN, PHASES, STAGES
from .decoder import StampError, decode_stamp, parse_stamp


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sweep records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    ring:  int
    first: int
    hits:  int
    edge:  int
    stamp: object


@dataclass(frozen=True)
class Sweep:
    periods:   dict
    records:   dict
    crossings: dict


# The tap crossings of transitions 31 to 93 after a ring's start: the second
# and third crossings of every tap, and tap 0's fourth.
CROSSINGS = PHASES + 1

_RING = re.compile(r"^#\s*ring\s+(\d+)\s+period_ps\s+(\S+)\s*$")
_CROSSINGS = re.compile(r"^#\s*ring\s+(\d+)\s+crossings_ps\s+(.*)$")
_META = re.compile(r"#\s*ring\s+(\d+)\s+first\s+(\d+)\s+hits\s+(\d+)\s+edge\s+(-?\d+)\s*$")


def _crossings(words, place):
    if len(words) != CROSSINGS:
        raise ModelError(f"{place}: {len(words)} crossings, expected {CROSSINGS}")
    try:
        times = [float(word) for word in words]
    except ValueError:
        raise ModelError(f"{place}: a crossing is not a number")
    if not all(math.isfinite(time) for time in times):
        raise ModelError(f"{place}: a crossing is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError(f"{place}: crossings must rise")
    return times


def read_sweep(text, source="<sweep>"):
    """Rings' periods, records and tap crossings, in sweep order."""
    periods = {}
    crossings = {}
    records = defaultdict(list)
    for number, line in enumerate(text.splitlines(), start=1):
        place = f"{source}:{number}"
        if not line.strip():
            continue
        ring = _RING.match(line)
        if ring:
            index = int(ring.group(1))
            if index in periods:
                raise ModelError(f"{place}: ring {index} given twice")
            try:
                period = float(ring.group(2))
            except ValueError:
                raise ModelError(f"{place}: period {ring.group(2)!r} is not a number")
            if not period > 0 or not math.isfinite(period):
                raise ModelError(f"{place}: period must be positive")
            periods[index] = period
            continue
        crossing = _CROSSINGS.match(line)
        if crossing:
            index = int(crossing.group(1))
            if index not in periods:
                raise ModelError(f"{place}: ring {index} has no period line")
            if index in crossings:
                raise ModelError(f"{place}: ring {index} has two crossing lines")
            crossings[index] = _crossings(crossing.group(2).split(), place)
            continue
        meta = _META.search(line)
        if meta is None:
            raise ModelError(f"{place}: record without ring, first, hits and edge")
        index, first, hits, edge = (int(value) for value in meta.groups())
        if index not in periods:
            raise ModelError(f"{place}: ring {index} has no period line")
        try:
            stamp = parse_stamp(line, place)
        except StampError as error:
            raise ModelError(str(error))
        ring_records = records[index]
        if ring_records and first != ring_records[-1].first + ring_records[-1].hits:
            raise ModelError(f"{place}: ring {index} skips from hit "
                             f"{ring_records[-1].first + ring_records[-1].hits} to {first}")
        if hits < 1:
            raise ModelError(f"{place}: a record holds at least one hit")
        ring_records.append(Record(index, first, hits, edge, stamp))

    if not periods:
        raise ModelError(f"{source}: no ring")
    missing = sorted(set(periods) - set(records))
    if missing:
        raise ModelError(f"{source}: ring {missing[0]} has no record")
    return Sweep(periods, dict(records), crossings)


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def code_counts(records, design=DESIGN):
    """Hits per (edge, N_A) code, and the hits that do not decode."""
    counts = defaultdict(int)
    bad = 0
    for record in records:
        result = decode_stamp(record.stamp, design)
        if not result.hit_ok:
            bad += record.hits
            continue
        counts[(record.edge, result.n_toa)] += record.hits
    return dict(counts), bad


def code_dnl(counts):
    """DNL in LSB of each code that a sweep spans in full, as (edge, code, dnl).

    Each edge's lowest and highest codes are cut by the sweep's ends or by
    the edge's own limits, so they are left out. A code inside the span that
    no hit reached counts as a missing code, DNL -1.
    """
    by_edge = defaultdict(dict)
    for (edge, code), hits in counts.items():
        by_edge[edge][code] = hits
    inner = []
    for edge in sorted(by_edge):
        codes = by_edge[edge]
        low, high = min(codes), max(codes)
        inner += [(edge, code, codes.get(code, 0)) for code in range(low + 1, high)]
    if len(inner) < PHASES:
        raise ModelError(f"only {len(inner)} full codes, fewer than one ring period")
    mean = sum(hits for _, _, hits in inner) / len(inner)
    return [(edge, code, hits / mean - 1.0) for edge, code, hits in inner]


def dnl(counts):
    """Worst |DNL| in LSB of the codes that a sweep spans in full."""
    return max(abs(value) for _, _, value in code_dnl(counts))


# ------------------------------------------------------------------------------
# Monotonicity
# ------------------------------------------------------------------------------

def reversals(sequence):
    """Steps at which the decoded TOA moves against the hit delay.

    sequence holds (edge, n_toa) in order of rising hit delay, n_toa None for
    a hit that does not decode. A later hit must take the same clock edge
    with no higher code, or a later edge. A hit that does not decode counts
    as one reversal.
    """
    count = 0
    previous = None
    for edge, code in sequence:
        if code is None:
            count += 1
            continue
        key = (edge, -code)
        if previous is not None and key < previous:
            count += 1
        previous = key
    return count


def sweep_sequence(records, design=DESIGN):
    sequence = []
    for record in records:
        result = decode_stamp(record.stamp, design)
        sequence.append((record.edge, result.n_toa if result.hit_ok else None))
    return sequence


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SweepFigures:
    dnl_lsb:        float
    worst_ring:     int
    code_reversals: int
    bad_hits:       int
    mean_bin_ps:    float
    rings:          int


def sweep_figures(periods, records, design=DESIGN):
    worst, worst_ring = -1.0, None
    total_reversals = 0
    total_bad = 0
    for ring in sorted(records):
        counts, bad = code_counts(records[ring], design)
        total_bad += bad
        ring_dnl = dnl(counts)
        if ring_dnl > worst:
            worst, worst_ring = ring_dnl, ring
        total_reversals += reversals(sweep_sequence(records[ring], design))
    mean_bin = sum(periods.values()) / len(periods) / PHASES
    return SweepFigures(worst, worst_ring, total_reversals, total_bad, mean_bin,
                        len(records))


def bin_error_pct(model_bin_ps, ring_bin_ps):
    if not ring_bin_ps > 0 or not model_bin_ps > 0:
        raise ModelError("bins must be positive")
    return abs(model_bin_ps - ring_bin_ps) / ring_bin_ps * 100.0


def q_lsb(span_ps, steps, bin_ps):
    """Hit delay step of a sweep in LSB, the count quantisation of its DNL."""
    if not steps > 0 or not bin_ps > 0 or not span_ps > 0:
        raise ModelError("span, steps and bin must be positive")
    return span_ps / steps / bin_ps


# ------------------------------------------------------------------------------
# Bin classes
# ------------------------------------------------------------------------------

# Bin i of the ring bench lies between tap crossings 31 + i and 32 + i after
# the start. Bins 0 to 30 start on second crossings and 31 to 61 on third
# ones. Within a lap, the bin starting at tap 0 and the one ending there take
# the wrap stage's terms, and the others those of the tap that they end on.
LAPS  = ("second", "third")
KINDS = ("even", "odd", "to_tap0", "from_tap0")
BIN_CLASSES = tuple(f"{lap}_{kind}" for lap in LAPS for kind in KINDS)


def bin_class(index):
    if not 0 <= index < PHASES:
        raise ModelError(f"bin {index} outside 0 to {PHASES - 1}")
    start = index % STAGES
    end = (start + 1) % STAGES
    if start == 0:
        kind = "from_tap0"
    elif end == 0:
        kind = "to_tap0"
    else:
        kind = "odd" if end % 2 else "even"
    return f"{LAPS[index // STAGES]}_{kind}"


def crossing_bins(times):
    """The 62 bins between 63 tap crossings."""
    if len(times) != CROSSINGS:
        raise ModelError(f"{len(times)} crossings, expected {CROSSINGS}")
    bins = [later - earlier for earlier, later in zip(times, times[1:])]
    if not all(value > 0 for value in bins):
        raise ModelError("a bin is not positive")
    return bins


def class_means(rings):
    """Mean bin of each class over one or more rings' 62 bins."""
    sums = defaultdict(float)
    counts = defaultdict(int)
    if not rings:
        raise ModelError("no ring to take class means over")
    for bins in rings:
        if len(bins) != PHASES:
            raise ModelError(f"{len(bins)} bins, expected {PHASES}")
        for index, value in enumerate(bins):
            sums[bin_class(index)] += value
            counts[bin_class(index)] += 1
    return {name: sums[name] / counts[name] for name in BIN_CLASSES}


def class_error(model_rings, ring_bins):
    """Worst |model less ring| class mean, in percent of the ring's mean bin.

    model_rings holds the model's 62 bins of every ring and ring_bins those of
    the ring run. Returns the figure and each class's (model, ring) means.
    """
    model = class_means(model_rings)
    ring = class_means([ring_bins])
    mean_bin = sum(ring_bins) / len(ring_bins)
    if not mean_bin > 0:
        raise ModelError("the ring run's mean bin must be positive")
    worst = max(abs(model[name] - ring[name]) for name in BIN_CLASSES)
    return worst / mean_bin * 100.0, {name: (model[name], ring[name]) for name in BIN_CLASSES}


# ------------------------------------------------------------------------------
# Timing split
# ------------------------------------------------------------------------------

# Means are named QUANTITY_DIRECTION_CLASS, as stage_rise_even, in ps. A
# stage's direction is its node's, a tap's and an aperture's the tap's. A
# rising tap crossing follows a falling node, so a rising bin edge at the
# decision is late by half the falling less rising stage, by the rising less
# falling tap, and early by the rising less falling aperture.
CLASSES    = ("even", "odd", "wrap")
DIRECTIONS = ("rise", "fall")
MEANS = tuple(f"{quantity}_{direction}_{name}" for quantity in ("stage", "tap", "aperture")
              for direction in DIRECTIONS for name in CLASSES)


def _class_skew(m, name):
    return ((m[f"stage_fall_{name}"] - m[f"stage_rise_{name}"]) / 2
            + (m[f"tap_rise_{name}"] - m[f"tap_fall_{name}"])
            - (m[f"aperture_rise_{name}"] - m[f"aperture_fall_{name}"]))


def timing_split(m):
    """Rising less falling, parity and wrap terms of the class means, in ps."""
    missing = [name for name in MEANS if name not in m]
    if missing:
        raise ModelError(f"means missing: {', '.join(missing)}")

    def x(direction, name):
        return m[f"tap_{direction}_{name}"] - m[f"aperture_{direction}_{name}"]

    def stage(direction, name):
        return m[f"stage_{direction}_{name}"]

    split = {}
    split["skew_stage_ps"] = ((stage("fall", "even") + stage("fall", "odd"))
                              - (stage("rise", "even") + stage("rise", "odd"))) / 4
    split["skew_tap_ps"] = ((m["tap_rise_even"] + m["tap_rise_odd"])
                            - (m["tap_fall_even"] + m["tap_fall_odd"])) / 2
    split["skew_aperture_ps"] = -((m["aperture_rise_even"] + m["aperture_rise_odd"])
                                  - (m["aperture_fall_even"] + m["aperture_fall_odd"])) / 2
    split["skew_ps"] = split["skew_stage_ps"] + split["skew_tap_ps"] + split["skew_aperture_ps"]
    split["skew_even_ps"] = _class_skew(m, "even")
    split["skew_odd_ps"] = _class_skew(m, "odd")
    split["parity_ps"] = (((x("rise", "even") + x("fall", "even"))
                           - (x("rise", "odd") + x("fall", "odd"))) / 2
                          + ((stage("rise", "even") + stage("fall", "even"))
                             - (stage("rise", "odd") + stage("fall", "odd"))) / 4)
    split["wrap_tap_ps"] = ((x("rise", "wrap") + x("fall", "wrap"))
                            - (x("rise", "even") + x("fall", "even"))) / 2
    split["wrap_stage_ps"] = ((stage("rise", "wrap") + stage("fall", "wrap"))
                              - (stage("rise", "even") + stage("fall", "even"))) / 2
    split["skew_wrap_ps"] = _class_skew(m, "wrap")
    return split
