# ==============================================================================
# Makefile  Build, tests and benches of the TALRO channel
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  ?= signoff/talro.toml

.PHONY: all test channel signoff clean

all: cosim

include mk/cosim.mk

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: cosim
	$(PYTHON) -m unittest discover -s tests -t . -v

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The channel bench at the typical corner, with each hit's true and decoded
# TOA and TOT from the decoder's report in the run log.
channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner typical
	@sed -n '/^hit   toa true/,/^bad_hits/p' build/signoff/talro.sim.channel/spec/channel/typical/post.log

signoff: cosim
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
