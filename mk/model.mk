# ==============================================================================
# model.mk  Verilator build of the channel model's sweep
# ==============================================================================

MODEL_MAKEFILE := $(lastword $(MAKEFILE_LIST))

MODEL_DIR     ?= build/model
VERILATOR     ?= verilator
MODEL_TOP     := talro_model_tb
MODEL_SOURCES := benches/model/talro_model_tb.sv rtl/talro_model.sv
MODEL_BINARY  := $(MODEL_DIR)/$(MODEL_TOP)

.PHONY: model

model: $(MODEL_BINARY)

# Inherited compiler flags are dropped to keep -march=native and the like
# out of the build.
$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_MAKEFILE)
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	    $(VERILATOR) --binary --timing -O3 -Wno-fatal -Wno-lint \
	    --top-module $(MODEL_TOP) --Mdir $(MODEL_DIR)/obj -o ../$(MODEL_TOP) \
	    $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
	    || { tail -20 $(MODEL_DIR)/verilator.log; exit 1; }
	test -x $@
