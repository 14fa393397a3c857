# ==============================================================================
# decoder.py  Stamp decoder to calibrated TOA and TOT
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

from talro.constants import (CHAIN_BITS, COUNT_BITS, DESIGN, PHASES, STAGES,
                             TOT_TAPS, Design)

# ------------------------------------------------------------------------------
# Ring patterns
# ------------------------------------------------------------------------------


def stopped_nodes():
    return tuple(1 - index % 2 for index in range(STAGES))


def node_levels(seen):
    nodes = list(stopped_nodes())
    for transition in range(seen % PHASES):
        nodes[transition % STAGES] ^= 1
    return tuple(nodes)


def _phase_nodes(phase):
    return node_levels(phase + 1)


def _xor(first, second):
    return tuple(a ^ b for a, b in zip(first, second))


def _build_table(states, values):
    # A bubble is the state with the following change applied in place of its
    # own, so it decodes to the state between the two it touches. The ring is
    # circular, so the wrap from the last state to the first is a boundary too.
    count = len(states)
    table = {}
    for k in range(count):
        following = states[(k + 1) % count]
        after = states[(k + 2) % count]
        bubble = _xor(states[k], _xor(following, after))
        for pattern, value in ((states[k], values[k]),
                               (bubble, values[(k + 1) % count])):
            if pattern in table:
                raise RuntimeError(f"tap pattern {pattern} is ambiguous")
            table[pattern] = value
    return table


# ------------------------------------------------------------------------------
# Banks A and B
# ------------------------------------------------------------------------------

_FULL_STATES = [tuple(1 - level for level in _phase_nodes(phase))
                for phase in range(PHASES)]
_FULL_TABLE = _build_table(_FULL_STATES, list(range(PHASES)))


def decode_taps(taps):
    taps = tuple(taps)
    if len(taps) != STAGES:
        raise ValueError(f"expected {STAGES} taps, got {len(taps)}")
    return _FULL_TABLE.get(taps)


# ------------------------------------------------------------------------------
# Bank T
# ------------------------------------------------------------------------------


def _tot_pattern(phase):
    return tuple(1 - level for level in _phase_nodes(phase)[0::2])


def _tot_intervals():
    intervals = []
    first = 0
    for phase in range(1, PHASES + 1):
        if phase == PHASES or _tot_pattern(phase) != _tot_pattern(first):
            intervals.append((first, phase - 1, (first + phase) / 2))
            first = phase
    return tuple(intervals)


TOT_INTERVALS = _tot_intervals()
_TOT_TABLE = _build_table([_tot_pattern(first) for first, _, _ in TOT_INTERVALS],
                          [centre for _, _, centre in TOT_INTERVALS])


def decode_tot_taps(taps):
    taps = tuple(taps)
    if len(taps) != TOT_TAPS:
        raise ValueError(f"expected {TOT_TAPS} taps, got {len(taps)}")
    return _TOT_TABLE.get(taps)


# ------------------------------------------------------------------------------
# Cycle counter
# ------------------------------------------------------------------------------


def chain_counts(bits):
    bits = tuple(bits)
    if len(bits) != COUNT_BITS:
        raise ValueError(f"expected {COUNT_BITS} count bits, got {len(bits)}")
    chain_a = sum(bit << index for index, bit in enumerate(bits[:CHAIN_BITS]))
    chain_b = sum(bit << index for index, bit in enumerate(bits[CHAIN_BITS:]))
    return chain_a, chain_b


def circular_distance(phase, step):
    distance = (phase - step) % PHASES
    return min(distance, PHASES - distance)


def farther_chain(phase, design=DESIGN):
    # Ties go to chain A. They fall half way between the two steps, where both
    # chains are settled.
    if circular_distance(phase, design.step_a) >= circular_distance(phase, design.step_b):
        return "a"
    return "b"


def bank_code(phase, bits, design=DESIGN):
    chain_a, chain_b = chain_counts(bits)
    if farther_chain(phase, design) == "a":
        count, step = chain_a, design.step_a
    else:
        count, step = chain_b, design.step_b
    return PHASES * (count - int(phase >= step)) + phase


# ------------------------------------------------------------------------------
# Stamps
# ------------------------------------------------------------------------------

BANKS = {
    "toa": STAGES,
    "cal": STAGES,
    "tot": TOT_TAPS,
}
VALID_FIELDS = ("valid", "tot_valid")


class StampError(ValueError):
    pass


@dataclass(frozen=True)
class Stamp:
    index:     int
    toa_taps:  tuple
    toa_count: tuple
    cal_taps:  tuple
    cal_count: tuple
    tot_taps:  tuple
    tot_count: tuple
    valid:     int = 1
    tot_valid: int = 1


def _bit_text(bits):
    return "".join(str(bit) for bit in bits)


def format_stamp(stamp):
    words = ["hit", str(stamp.index)]
    for bank in BANKS:
        words += [bank,
                  _bit_text(getattr(stamp, f"{bank}_taps")),
                  _bit_text(getattr(stamp, f"{bank}_count"))]
    for field in VALID_FIELDS:
        words += [field, str(getattr(stamp, field))]
    return " ".join(words)


def _parse_bits(word, width, where, part):
    if word is None or word in BANKS or word in VALID_FIELDS:
        raise StampError(f"{where}: {part} missing")
    wrong = sorted(set(word) - {"0", "1"})
    if wrong:
        raise StampError(f"{where}: {part} holds {''.join(wrong)!r}, only 0 and 1 are allowed")
    if len(word) != width:
        raise StampError(f"{where}: {part} has {len(word)} bits, expected {width}")
    return tuple(int(character) for character in word)


def parse_stamp(line, place="line"):
    words = line.split("#", 1)[0].split()
    if not words or words[0] != "hit":
        raise StampError(f"{place}: line does not start with 'hit'")
    if len(words) < 2 or not words[1].isdigit():
        raise StampError(f"{place}: hit index missing or not a number")
    index = int(words[1])

    fields = {}
    position = 2
    while position < len(words):
        keyword = words[position]
        where = f"{place}: hit {index}, field {keyword}"
        if keyword not in BANKS and keyword not in VALID_FIELDS:
            raise StampError(f"{place}: hit {index}: unknown field {keyword!r}")
        if keyword in fields:
            raise StampError(f"{where}: given twice")
        following = words[position + 1:position + 3] + [None, None]
        if keyword in BANKS:
            taps = _parse_bits(following[0], BANKS[keyword], where, "tap bits")
            count = _parse_bits(following[1], COUNT_BITS, where, "count bits")
            fields[keyword] = (taps, count)
            position += 3
        else:
            if following[0] is None:
                raise StampError(f"{where}: value missing")
            if following[0] not in ("0", "1"):
                raise StampError(f"{where}: expected 0 or 1, got {following[0]!r}")
            fields[keyword] = int(following[0])
            position += 2

    for keyword in list(BANKS) + list(VALID_FIELDS):
        if keyword not in fields:
            raise StampError(f"{place}: hit {index}, field {keyword}: missing")

    return Stamp(index=index,
                 toa_taps=fields["toa"][0], toa_count=fields["toa"][1],
                 cal_taps=fields["cal"][0], cal_count=fields["cal"][1],
                 tot_taps=fields["tot"][0], tot_count=fields["tot"][1],
                 valid=fields["valid"], tot_valid=fields["tot_valid"])


def read_stamps(text, source="<text>", hits=None):
    stamps = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.split("#", 1)[0].strip():
            continue
        stamp = parse_stamp(line, f"{source}:{number}")
        expected = len(stamps)
        if stamp.index < expected:
            raise StampError(f"{source}:{number}: hit {stamp.index} given twice")
        if stamp.index > expected:
            raise StampError(f"{source}:{number}: hit {expected} missing, found hit {stamp.index}")
        stamps.append(stamp)

    if not stamps:
        raise StampError(f"{source}: no hits")
    if hits is not None and len(stamps) != hits:
        raise StampError(f"{source}: hit {len(stamps)} missing, expected {hits} hits")
    return stamps


def load_stamps(path, hits=None):
    with open(path, encoding="ascii", errors="replace") as handle:
        return read_stamps(handle.read(), str(path), hits)


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------

HIT_FLAGS = ("toa_pattern", "toa_count", "cal_pattern", "cal_count",
             "cal_order", "no_cal")
TOT_FLAGS = ("tot_pattern", "tot_count", "no_tot")


@dataclass(frozen=True)
class Result:
    index:  int
    n_toa:  object
    n_cal:  object
    n_tot:  object
    bin_ps: object
    toa_ps: object
    tot_ps: object
    flags:  tuple

    @property
    def hit_ok(self):
        return not any(flag in HIT_FLAGS for flag in self.flags)

    @property
    def tot_ok(self):
        return self.hit_ok and not any(flag in TOT_FLAGS for flag in self.flags)


# Bank A can sample before the ring's first transition reaches its tap when
# the hit leads the clock edge by less than the spread of tap delays and
# apertures. It then holds the stopped ring and cleared counts, code -1, a
# TOA half a bin below zero. Any other negative code is a misread count.
EARLIEST = {"toa": -1}


def _bank(name, phase, count, design, flags):
    if phase is None:
        flags.append(f"{name}_pattern")
        return None
    code = bank_code(phase, count, design)
    if code < EARLIEST.get(name, 0) or (code < 0 and any(count)):
        flags.append(f"{name}_count")
    return code


def decode_stamp(stamp, design=DESIGN):
    flags = []

    n_toa = _bank("toa", decode_taps(stamp.toa_taps), stamp.toa_count, design, flags)
    n_cal = None
    if stamp.valid:
        n_cal = _bank("cal", decode_taps(stamp.cal_taps), stamp.cal_count, design, flags)
    else:
        flags.append("no_cal")
    n_tot = None
    if stamp.tot_valid:
        n_tot = _bank("tot", decode_tot_taps(stamp.tot_taps), stamp.tot_count, design, flags)
    else:
        flags.append("no_tot")

    if n_toa is not None and n_cal is not None and n_cal <= n_toa:
        flags.append("cal_order")

    bin_ps = toa_ps = tot_ps = None
    if not any(flag in HIT_FLAGS for flag in flags):
        bin_ps = design.period_ps / (n_cal - n_toa)
        toa_ps = (n_toa + 0.5) * bin_ps
        if not any(flag in TOT_FLAGS for flag in flags):
            tot_ps = (n_tot - design.tot_offset) * bin_ps

    return Result(stamp.index, n_toa, n_cal, n_tot, bin_ps, toa_ps, tot_ps,
                  tuple(flags))


def decode_stamps(stamps, design=DESIGN):
    return [decode_stamp(stamp, design) for stamp in stamps]


def decode_file(path, design=DESIGN, hits=None):
    return decode_stamps(load_stamps(path, hits), design)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def _column(value, width, digits):
    if value is None:
        return f"{'-':>{width}}"
    if isinstance(value, int):
        return f"{value:>{width}d}"
    return f"{value:>{width}.{digits}f}"


def format_result(result):
    return " ".join([
        f"{result.index:>4d}",
        _column(result.n_toa, 6, 1),
        _column(result.n_cal, 6, 1),
        _column(result.n_tot, 7, 1),
        _column(result.bin_ps, 8, 3),
        _column(result.toa_ps, 9, 1),
        _column(result.tot_ps, 9, 1),
        " " + (",".join(result.flags) or "ok"),
    ])


HEADER = "# hit    N_A    N_B     N_T   bin_ps    toa_ps    tot_ps   flags"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talro.decoder",
                                     description="Decode TALRO stamp files.")
    parser.add_argument("file")
    parser.add_argument("--hits", type=int, default=None,
                        help="number of hits the file must hold")
    parser.add_argument("--steps", type=float, nargs=2, metavar=("E_A", "E_B"),
                        default=(DESIGN.step_a, DESIGN.step_b),
                        help="step phases of counter chains A and B")
    parser.add_argument("--tot-offset", type=float, default=DESIGN.tot_offset,
                        help="TOT offset K_T in bins")
    arguments = parser.parse_args(argv)

    try:
        design = Design(DESIGN.period_ps, *arguments.steps, arguments.tot_offset)
        results = decode_file(arguments.file, design, hits=arguments.hits)
    except (StampError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(HEADER)
    for result in results:
        print(format_result(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
