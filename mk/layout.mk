# ==============================================================================
# layout.mk  Drawn ring
# ==============================================================================

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RING_SCRIPT  := layout/ring.py

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: layout

# The script takes seconds, so it always runs: a patched script or kit is never
# hidden behind an older GDS.
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $(RING_SCRIPT)
