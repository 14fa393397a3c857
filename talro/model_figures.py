# ==============================================================================
# model_figures.py  DNL, code reversals and mean bin of model sweeps
# ==============================================================================

import re
from collections import defaultdict
from dataclasses import dataclass

from .constants import DESIGN, PHASES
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


_RING = re.compile(r"^#\s*ring\s+(\d+)\s+period_ps\s+(\S+)\s*$")
_META = re.compile(r"#\s*ring\s+(\d+)\s+first\s+(\d+)\s+hits\s+(\d+)\s+edge\s+(-?\d+)\s*$")


def read_sweep(text, source="<sweep>"):
    """Rings' periods and records, in sweep order, from the model bench."""
    periods = {}
    records = defaultdict(list)
    for number, line in enumerate(text.splitlines(), start=1):
        place = f"{source}:{number}"
        if not line.strip():
            continue
        ring = _RING.match(line)
        if ring:
            try:
                period = float(ring.group(2))
            except ValueError:
                raise ModelError(f"{place}: period {ring.group(2)!r} is not a number")
            if not period > 0:
                raise ModelError(f"{place}: period must be positive")
            periods[int(ring.group(1))] = period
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
    return periods, dict(records)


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
