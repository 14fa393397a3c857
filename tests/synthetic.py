# ==============================================================================
# synthetic.py  Ideal ring model that writes stamps for tests
# ==============================================================================

import math

import numpy as np

from talro.constants import CHAIN_BITS, DESIGN, PHASES, STAGES
from talro.decoder import Stamp

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------


class SyntheticRing:
    # Transition j happens at j bins after the hit. Each chain step ripples
    # from the LSB up over ripple_bins, centred on its step phase. With garble
    # set, a chain read inside that window returns random bits instead.

    def __init__(self, bin_ps, design=DESIGN, ripple_bins=0.0, garble=False, seed=1):
        self.bin_ps = bin_ps
        self.design = design
        self.ripple_bins = ripple_bins
        self.garble = garble
        self.random = np.random.default_rng(seed)

    def seen(self, time_ps):
        if time_ps < 0:
            return 0
        return math.floor(time_ps / self.bin_ps) + 1

    def nodes(self, time_ps):
        levels = [1 if index % 2 == 0 else 0 for index in range(STAGES)]
        for transition in range(self.seen(time_ps) % PHASES):
            node = transition % STAGES
            levels[node] = 1 - levels[node]
        return levels

    def taps(self, time_ps):
        return tuple(1 - level for level in self.nodes(time_ps))

    def tot_taps(self, time_ps):
        return tuple(1 - level for level in self.nodes(time_ps)[0::2])

    # --------------------------------------------------------------------------
    # Counter
    # --------------------------------------------------------------------------

    def _bit_time(self, step, period, bit):
        spread = self.ripple_bins / (CHAIN_BITS - 1)
        phase = PHASES * period + step + (bit - (CHAIN_BITS - 1) / 2) * spread
        return phase * self.bin_ps

    def chain(self, time_ps, step):
        half = self.ripple_bins / 2 * self.bin_ps
        value = 0
        for period in range(64):
            centre = (PHASES * period + step) * self.bin_ps
            if centre - half > time_ps:
                break
            if self.garble and centre - half <= time_ps <= centre + half:
                return tuple(int(bit) for bit in self.random.integers(0, 2, CHAIN_BITS))
            changed = (value ^ (value + 1)) & (2 ** CHAIN_BITS - 1)
            for bit in range(CHAIN_BITS):
                if changed >> bit & 1 and self._bit_time(step, period, bit) <= time_ps:
                    value ^= 1 << bit
        else:
            raise ValueError(f"time {time_ps} ps is beyond the model range")
        return tuple(value >> bit & 1 for bit in range(CHAIN_BITS))

    def count(self, time_ps):
        return self.chain(time_ps, self.design.step_a) + self.chain(time_ps, self.design.step_b)

    # --------------------------------------------------------------------------
    # Stamps
    # --------------------------------------------------------------------------

    def stamp(self, index, toa_ps, width_ps, valid=1, tot_valid=1):
        cal_ps = toa_ps + self.design.period_ps
        tot_ps = width_ps + self.design.tot_offset * self.bin_ps
        return Stamp(index=index,
                     toa_taps=self.taps(toa_ps), toa_count=self.count(toa_ps),
                     cal_taps=self.taps(cal_ps), cal_count=self.count(cal_ps),
                     tot_taps=self.tot_taps(tot_ps), tot_count=self.count(tot_ps),
                     valid=valid, tot_valid=tot_valid)


# ------------------------------------------------------------------------------
# Tap crossings
# ------------------------------------------------------------------------------


def ring_crossings(stage_ps, tap_ps, first=STAGES, last=3 * STAGES):
    """Tap crossing times of transitions first to last of a ring without
    mismatch, counted from transition 0.

    stage_ps(stage, rises) and tap_ps(tap, rises) give the delay of a stage
    or tap whose output rises or falls. Stopped, node i rests at 1 - i % 2,
    and transition j toggles node j % 31; its tap moves the other way.
    """
    nodes = [1 - index % 2 for index in range(STAGES)]
    time_ps = 0.0
    crossings = []
    for transition in range(last + 1):
        node = transition % STAGES
        nodes[node] ^= 1
        if transition > 0:
            time_ps += stage_ps(node, nodes[node] == 1)
        if transition >= first:
            crossings.append(time_ps + tap_ps(node, nodes[node] == 0))
    return crossings
