# ==============================================================================
# channel.py  Channel bench figures from the deck's measurements
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass, field

from .constants import COUNT_BITS, DESIGN, PHASES, STAGES, TOT_TAPS
from .decoder import Stamp, decode_stamp, format_stamp

# The deck's hits 0 to 5 are the six measured hits. Hit 6 is still high when
# the channel re-arms, between hit 5 and hit 7. Hits 8 to 10 fall around bank
# B's done, so the TOT latch alone keeps the ring running for bank T.
HITS          = 6
ALL_HITS      = 11
LONG_HITS     = (5, 6, 7)
LATE_HITS     = (8, 9, 10)
HIT_RATE_HZ   = 1e6
TOA_LIMIT_LSB = 2.0
TOT_LIMIT_PS  = 300.0

# Outputs within this share of the supply from mid-rail count as unresolved.
UNRESOLVED = 0.2


class ChannelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _ports():
    ports = [f"toa_tap{i}" for i in range(STAGES)] + [f"toa_count{i}" for i in range(COUNT_BITS)]
    ports += [f"cal_tap{i}" for i in range(STAGES)] + [f"cal_count{i}" for i in range(COUNT_BITS)]
    ports += [f"tot_tap{i}" for i in range(TOT_TAPS)] + [f"tot_count{i}" for i in range(COUNT_BITS)]
    return ports + ["valid", "tot_valid"]


PORTS = _ports()


@dataclass
class HitRecord:
    index:  int
    rise:   float
    fall:   float
    edge:   float
    take:   float
    energy: float
    start:  float
    end:    float
    levels: dict = field(default_factory=dict)
    rearm:  float = None
    ring:   float = None


@dataclass
class Record:
    half:        float = None
    ramp_end:    float = None
    armed:       float = None
    start_left:  float = None
    idle:        tuple = None
    hits:        dict = field(default_factory=dict)


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ChannelError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ChannelError(f"{where}: {word!r} is not finite")
    return value


def _pairs(words, names, where):
    if len(words) != 2 * len(names) or words[0::2] != list(names):
        raise ChannelError(f"{where}: expected {' '.join(n + ' VALUE' for n in names)}")
    return [_number(word, where) for word in words[1::2]]


def _hit(record, word, where):
    index = int(_number(word, where))
    if index not in record.hits:
        raise ChannelError(f"{where}: hit {index} given before its times")
    return record.hits[index]


def parse(text, source="<text>", hits=ALL_HITS, startup=True):
    record = Record()
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        words = line.split()
        if not words:
            continue
        kind = words[0]

        if kind == "vdd" and len(words) == 2:
            record.half = _number(words[1], where)
        elif kind == "armed":
            record.armed, record.ramp_end, record.start_left = _pairs(
                words[1:], ("at", "ramp", "start"), where)
        elif kind == "idle" and len(words) == 4:
            record.idle = tuple(_number(word, where) for word in words[1:])
        elif kind == "hit" and len(words) == 14:
            index = int(_number(words[1], where))
            values = _pairs(words[2:10], ("rise", "fall", "edge", "take"), where)
            energy = _pairs(words[10:12], ("energy",), where)[0]
            start, end = (_number(word, where) for word in words[12:14])
            if index in record.hits:
                raise ChannelError(f"{where}: hit {index} given twice")
            record.hits[index] = HitRecord(index, *values, energy, start, end)
        elif kind in ("rearm", "ring") and len(words) == 3:
            hit = _hit(record, words[1], where)
            if getattr(hit, kind) is not None:
                raise ChannelError(f"{where}: {kind} of hit {hit.index} given twice")
            setattr(hit, kind, _number(words[2], where))
        elif kind == "level" and len(words) == 4:
            hit = _hit(record, words[1], where)
            if words[2] not in PORTS:
                raise ChannelError(f"{where}: unknown port {words[2]!r}")
            if words[2] in hit.levels:
                raise ChannelError(f"{where}: {words[2]} of hit {hit.index} given twice")
            hit.levels[words[2]] = _number(words[3], where)
        else:
            raise ChannelError(f"{where}: cannot read {line.strip()!r}")

    for name in ("half", "armed", "idle") if startup else ("half",):
        if getattr(record, name) is None:
            raise ChannelError(f"{source}: no '{name}' line")
    if not record.half > 0:
        raise ChannelError(f"{source}: supply not positive")
    if sorted(record.hits) != list(range(hits)):
        raise ChannelError(f"{source}: hits {sorted(record.hits)} found, expected 0 to {hits - 1}")
    for hit in record.hits.values():
        missing = [port for port in PORTS if port not in hit.levels]
        if missing:
            raise ChannelError(f"{source}: hit {hit.index} lacks {missing[0]} and {len(missing) - 1} more ports")
    return record


# ------------------------------------------------------------------------------
# Stamps
# ------------------------------------------------------------------------------

def _bits(levels, names, half):
    bits = []
    unresolved = []
    for name in names:
        level = levels[name]
        bits.append(1 if level > half else 0)
        if abs(level - half) < UNRESOLVED * 2 * half:
            unresolved.append(name)
    return tuple(bits), unresolved


def stamp(hit, half):
    def bank(name, taps):
        tap_bits, left = _bits(hit.levels, [f"{name}_tap{i}" for i in range(taps)], half)
        count_bits, more = _bits(hit.levels, [f"{name}_count{i}" for i in range(COUNT_BITS)], half)
        return tap_bits, count_bits, left + more

    toa_taps, toa_count, unresolved = bank("toa", STAGES)
    cal_taps, cal_count, more = bank("cal", STAGES)
    unresolved += more
    tot_taps, tot_count, more = bank("tot", TOT_TAPS)
    unresolved += more
    flags, more = _bits(hit.levels, ["valid", "tot_valid"], half)
    unresolved += more
    return Stamp(hit.index, toa_taps, toa_count, cal_taps, cal_count, tot_taps,
                 tot_count, flags[0], flags[1]), unresolved


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class HitResult:
    index:      int
    toa_true:   float
    tot_true:   float
    toa:        object
    tot:        object
    bin:        object
    toa_error:  object
    tot_error:  object
    reasons:    list


def evaluate(record, design=DESIGN, indices=range(HITS)):
    results = []
    for index in indices:
        hit = record.hits[index]
        decoded, unresolved = stamp(hit, record.half)
        result = decode_stamp(decoded, design)
        toa_true = (hit.edge - hit.rise) * 1e12
        tot_true = (hit.fall - hit.rise) * 1e12

        reasons = list(result.flags)
        if unresolved:
            reasons.append("unresolved " + ",".join(unresolved))
        toa_error = tot_error = None
        if result.hit_ok:
            toa_error = (result.toa_ps - toa_true) / result.bin_ps
            if abs(toa_error) > TOA_LIMIT_LSB:
                reasons.append("toa_off")
        if result.tot_ok:
            tot_error = result.tot_ps - tot_true
            if abs(tot_error) > TOT_LIMIT_PS:
                reasons.append("tot_off")
        results.append(HitResult(index, toa_true, tot_true, result.toa_ps,
                                 result.tot_ps, result.bin_ps, toa_error,
                                 tot_error, reasons))
    return results


def _rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def figures(record, results):
    toa_errors = [result.toa_error for result in results if result.toa_error is not None]
    tot_errors = [result.tot_error for result in results if result.tot_error is not None]

    start, end, energy = record.idle
    if not end > start:
        raise ChannelError("idle window is empty")
    quiescent_w = energy / (end - start)
    hit_energy = [record.hits[result.index].energy
                  - quiescent_w * (record.hits[result.index].end - record.hits[result.index].start)
                  for result in results]
    power_w = quiescent_w + sum(hit_energy) / len(hit_energy) * HIT_RATE_HZ

    values = {
        "bad_hits":      sum(1 for result in results if result.reasons),
        "armed_ns":      (record.armed - record.ramp_end) * 1e9,
        "power_mw":      power_w * 1e3,
        "quiescent_uw":  quiescent_w * 1e6,
        "hit_energy_pj": sum(hit_energy) / len(hit_energy) * 1e12,
    }
    if toa_errors:
        values["toa_rms_lsb"] = _rms(toa_errors)
        values["toa_mean_lsb"] = sum(toa_errors) / len(toa_errors)
    if tot_errors:
        values["tot_rms_ps"] = _rms(tot_errors)
        values["tot_mean_ps"] = sum(tot_errors) / len(tot_errors)
    if record.start_left > record.half:
        values["bad_hits"] += 1

    # Codes per clock period from the running ring's own period, whose
    # fractional part sets the calibration's rounding error.
    periods = [record.hits[result.index].ring for result in results]
    if None in periods:
        raise ChannelError(f"hit {periods.index(None)} has no ring period")
    if not all(period > 0 for period in periods):
        raise ChannelError("ring period not positive")
    values["codes_per_period"] = sum(PHASES * DESIGN.period_ps * 1e-12 / period
                                     for period in periods) / len(periods)
    return values


def _show(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def report(results):
    lines = ["hit   toa true   toa decoded   error    tot true   tot decoded   error    bin    flags",
             "        ps          ps         LSB        ps          ps          ps      ps"]
    for result in results:
        lines.append(f"{result.index:>3}  {result.toa_true:9.1f}  {_show(result.toa):>11}  "
                     f"{_show(result.toa_error, 2):>7}  {result.tot_true:9.1f}  "
                     f"{_show(result.tot):>11}  {_show(result.tot_error):>7}  "
                     f"{_show(result.bin, 2):>6}    {' '.join(result.reasons) or 'ok'}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Hits around re-arm
# ------------------------------------------------------------------------------

# A hit still high when the token re-arms the channel has no TOT stamp of its
# own, because bank T still holds the previous hit's stamp. tot_valid must then
# be low when the pixel takes the stamps, so that the decoder marks the TOT
# missing, while the hit's TOA stays good. A hit that falls before re-arm must
# be read in full.
def evaluate_long(record, design=DESIGN, indices=None):
    rows = []
    for index in sorted(record.hits) if indices is None else indices:
        hit = record.hits[index]
        if hit.rearm is None:
            raise ChannelError(f"hit {index} has no re-arm time")
        if not hit.rise < hit.rearm < hit.take:
            raise ChannelError(f"hit {index}: re-arm at {hit.rearm:.4g} s lies outside "
                               f"its rise {hit.rise:.4g} s and read-out {hit.take:.4g} s")
        if not hit.fall > hit.rise:
            raise ChannelError(f"hit {index}: fall {hit.fall:.4g} s before rise {hit.rise:.4g} s")

        decoded, unresolved = stamp(hit, record.half)
        result = decode_stamp(decoded, design)
        expect_tot = hit.fall < hit.rearm
        reasons = []
        if unresolved:
            reasons.append("unresolved " + ",".join(unresolved))
        if not result.hit_ok:
            reasons.append("toa " + ",".join(result.flags))
        else:
            toa_error = (result.toa_ps - (hit.edge - hit.rise) * 1e12) / result.bin_ps
            if abs(toa_error) > TOA_LIMIT_LSB:
                reasons.append(f"toa_off {toa_error:.2f} LSB")
        if bool(decoded.tot_valid) != expect_tot:
            reasons.append(f"tot_valid {decoded.tot_valid}, expected {int(expect_tot)}")
        if expect_tot and result.tot_ok:
            tot_error = result.tot_ps - (hit.fall - hit.rise) * 1e12
            if abs(tot_error) > TOT_LIMIT_PS:
                reasons.append(f"tot_off {tot_error:.0f} ps")
        elif expect_tot:
            reasons.append("tot " + ",".join(result.flags))
        elif result.tot_ps is not None:
            reasons.append(f"stale tot {result.tot_ps:.0f} ps decoded")
        rows.append((index, (hit.fall - hit.rise) * 1e9, expect_tot, reasons))
    return rows


def report_long(rows):
    lines = ["hit   width ns   falls before re-arm   result"]
    for index, width, expect_tot, reasons in rows:
        lines.append(f"{index:>3}  {width:9.2f}   {'yes' if expect_tot else 'no':>19}   "
                     f"{' '.join(reasons) or 'ok'}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_folder(argv):
    # The bench's run folder: the first argument, or the one signoff names.
    argv = sys.argv[1:] if argv is None else argv
    return argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")


def read_record(folder, name, **options):
    path = os.path.join(folder, name)
    with open(path, encoding="ascii") as handle:
        return parse(handle.read(), path, **options)


def main(argv=None):
    folder = run_folder(argv)
    try:
        record = read_record(folder, "channel.txt")
        results = evaluate(record)
        late_results = evaluate(record, DESIGN, LATE_HITS)
        long_rows = evaluate_long(record, DESIGN, LONG_HITS)
    except (OSError, ChannelError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "stamps.txt"), "w", encoding="ascii") as handle:
        for index in sorted(record.hits):
            decoded, _ = stamp(record.hits[index], record.half)
            handle.write(format_stamp(decoded) + "\n")

    print(report(results + late_results))
    print()
    print(report_long(long_rows))
    values = figures(record, results)
    values["bad_hits"] += sum(1 for result in late_results if result.reasons)
    values["long_wrong_hits"] = sum(1 for row in long_rows if row[3])
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
