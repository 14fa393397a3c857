# ==============================================================================
# long_hit.py  Figures of the long-hit bench
# ==============================================================================

# A hit still high when the token re-arms the channel has no TOT stamp of its
# own: bank T still holds the previous hit's stamp. tot_valid must then be low
# when the pixel takes the stamps, so that the decoder marks the TOT missing,
# while the hit's TOA stays good. A hit that falls before re-arm must be read
# in full.

import sys

from .channel import (TOA_LIMIT_LSB, TOT_LIMIT_PS, ChannelError, read_record,
                      run_folder, stamp)
from .constants import DESIGN
from .decoder import decode_stamp

HITS = 3


def evaluate(record, design=DESIGN):
    rows = []
    for index in sorted(record.hits):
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


def main(argv=None):
    try:
        record = read_record(run_folder(argv), "long_hit.txt", hits=HITS, startup=False)
        rows = evaluate(record)
    except (OSError, ChannelError) as error:
        print(f"long_hit: {error}", file=sys.stderr)
        return 1

    print("hit   width ns   falls before re-arm   result")
    for index, width, expect_tot, reasons in rows:
        print(f"{index:>3}  {width:9.2f}   {'yes' if expect_tot else 'no':>19}   "
              f"{' '.join(reasons) or 'ok'}")
    print(f"wrong_hits = {sum(1 for row in rows if row[3])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
