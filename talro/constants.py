# ==============================================================================
# constants.py  Design constants of the TALRO channel
# ==============================================================================

from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Ring and counter
# ------------------------------------------------------------------------------

STAGES     = 31
PHASES     = 2 * STAGES
TOT_TAPS   = (STAGES + 1) // 2
CHAIN_BITS = 5
COUNT_BITS = 2 * CHAIN_BITS

# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------

# Design constants of the circuit. E_A and E_B are the centres of the counter
# chains' ripple windows, from the counter probe at typical with a ring-like
# clock (schematic). K_T is the mean of N_T - TOT / b over the six hits of the
# channel bench at typical (schematic).
T_PS = 6250
E_A  = 17
E_B  = 50
K_T  = -1.33


@dataclass(frozen=True)
class Design:
    period_ps:  float = T_PS
    step_a:     float = E_A
    step_b:     float = E_B
    tot_offset: float = K_T

    def __post_init__(self):
        if not self.period_ps > 0:
            raise ValueError(f"clock period must be positive, got {self.period_ps}")
        for name in ("step_a", "step_b"):
            value = getattr(self, name)
            if not 0 <= value < PHASES:
                raise ValueError(f"{name} must lie in [0, {PHASES}), got {value}")


DESIGN = Design()
