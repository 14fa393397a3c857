# ==============================================================================
# layout.mk  Drawn ring and its picture
# ==============================================================================

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RING_SCRIPT  := layout/ring.py
RING_PICTURE := doc/ring_layout.png

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: layout layout-picture

# The script takes seconds, so it always runs: a patched script or kit is never
# hidden behind an older GDS.
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $(RING_SCRIPT)

layout-picture:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -rd picture=$(RING_PICTURE) -r $(RING_SCRIPT)
