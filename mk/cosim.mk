# ==============================================================================
# cosim.mk  Verilator libraries for ngspice d_cosim
# ==============================================================================

COSIM_MAKEFILE := $(lastword $(MAKEFILE_LIST))
COSIM_DEFAULT  := $(.DEFAULT_GOAL)

COSIM_DIR              ?= build/cosim
NGSPICE                ?= ngspice
COSIM_VERILATOR_FLAGS  ?=

SELFTEST_COSIM_TOP     ?= selftest_cosim
SELFTEST_COSIM_SOURCES ?= benches/selftest_cosim.sv rtl/talro_selftest.sv
SELFTEST_COSIM_LIBRARY := $(COSIM_DIR)/$(SELFTEST_COSIM_TOP).so
SELFTEST_COSIM_WORK    := $(COSIM_DIR)/$(SELFTEST_COSIM_TOP).work

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: cosim cosim-clean

cosim: $(SELFTEST_COSIM_LIBRARY)

cosim-clean:
	rm -rf $(SELFTEST_COSIM_LIBRARY) $(SELFTEST_COSIM_WORK)

# vlnggen names its output after the first argument ending in .v, which leaves
# a hidden ".so" for these sources, so it runs in an empty folder of its own
# and the one library found there is moved. Inherited compiler flags and make
# variables are dropped to keep -march=native and the like out of the build.
# vlnggen exits with 0 even when Verilator fails, so the library is checked.
$(SELFTEST_COSIM_LIBRARY): $(SELFTEST_COSIM_SOURCES) $(COSIM_MAKEFILE)
	rm -rf $(SELFTEST_COSIM_WORK)
	mkdir -p $(SELFTEST_COSIM_WORK)
	cd $(SELFTEST_COSIM_WORK) && \
	env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	    $(NGSPICE) vlnggen -- --top-module $(SELFTEST_COSIM_TOP) \
	    $(COSIM_VERILATOR_FLAGS) $(abspath $(SELFTEST_COSIM_SOURCES)) \
	    > vlnggen.log 2>&1 < /dev/null
	@built=$$(find $(SELFTEST_COSIM_WORK) -maxdepth 1 -name '*.so'); \
	if [ $$(echo "$$built" | grep -c .) -ne 1 ]; then \
	    cat $(SELFTEST_COSIM_WORK)/vlnggen.log; \
	    echo "cosim.mk: no single library in $(SELFTEST_COSIM_WORK)" >&2; \
	    exit 1; \
	fi; \
	mv "$$built" $@

# Included from another makefile, the default goal is left as it was.
ifeq ($(firstword $(MAKEFILE_LIST)),$(COSIM_MAKEFILE))
.DEFAULT_GOAL := cosim
else
.DEFAULT_GOAL := $(COSIM_DEFAULT)
endif
