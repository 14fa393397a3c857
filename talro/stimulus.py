# ==============================================================================
# stimulus.py  Hit stimulus of the channel bench
# ==============================================================================

from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Bench hits
# ------------------------------------------------------------------------------

CLOCK_PERIOD_NS = 6.25
PERIODS_PER_HIT = 5
HIT_DELAYS_NS   = (0.277, 1.325, 2.375, 3.463, 4.526, 5.590)
HIT_WIDTHS_NS   = (5.2, 10.0, 2.0, 8.4, 3.6, 6.8)


@dataclass(frozen=True)
class Hit:
    index:   int
    rise_ns: float
    fall_ns: float
    toa_ns:  float
    tot_ns:  float


def hits(start_ns=0.0, period_ns=CLOCK_PERIOD_NS):
    # Hit delays are taken from a rising clock edge, while TOA runs from the
    # hit to the following rising edge.
    result = []
    for index, (delay, width) in enumerate(zip(HIT_DELAYS_NS, HIT_WIDTHS_NS)):
        rise = start_ns + index * PERIODS_PER_HIT * period_ns + delay
        result.append(Hit(index, rise, rise + width, period_ns - delay, width))
    return result


# ------------------------------------------------------------------------------
# Source waveform
# ------------------------------------------------------------------------------


def hit_points(hit_list, edge_ns, high=1.2):
    if not edge_ns > 0:
        raise ValueError(f"edge time must be positive, got {edge_ns}")
    points = [(0.0, 0.0)]
    for hit in hit_list:
        if hit.rise_ns - edge_ns / 2 <= points[-1][0]:
            raise ValueError(f"hit {hit.index} overlaps the one before it")
        points += [(hit.rise_ns - edge_ns / 2, 0.0),
                   (hit.rise_ns + edge_ns / 2, high),
                   (hit.fall_ns - edge_ns / 2, high),
                   (hit.fall_ns + edge_ns / 2, 0.0)]
    return points


def pwl_text(points):
    return "PWL(" + " ".join(f"{time:.4f}n {level:g}" for time, level in points) + ")"


# ------------------------------------------------------------------------------
# Coverage within a bin
# ------------------------------------------------------------------------------


def largest_circular_gap(positions):
    positions = np.sort(np.mod(np.asarray(positions, dtype=float), 1.0))
    if positions.size == 0:
        raise ValueError("no positions")
    gaps = np.diff(np.append(positions, positions[0] + 1.0))
    return float(gaps.max())


def bin_positions(bin_ps, period_ns=CLOCK_PERIOD_NS):
    if not bin_ps > 0:
        raise ValueError(f"bin must be positive, got {bin_ps}")
    toa_ps = np.array([hit.toa_ns for hit in hits(period_ns=period_ns)]) * 1000
    return np.mod(toa_ps / bin_ps, 1.0)


def largest_gap(bin_ps, period_ns=CLOCK_PERIOD_NS):
    return largest_circular_gap(bin_positions(bin_ps, period_ns))
