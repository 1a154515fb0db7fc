# ----------------------------------------------------------------------------
# Makefile    NEESO build, tests, sign-off and demonstration run
# ----------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic test signoff ci demo clean

all: logic

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic: build/logic/neeso_cal.vvp

build/logic/neeso_cal.vvp: rtl/neeso_cal.sv scripts/logic_build.tcl
	$(TCLSH) scripts/logic_build.tcl build/logic

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic
	$(TCLSH) tests/run.tcl
	$(TCLSH) scripts/logic_tests.tcl build/logic

signoff: logic
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

ci: test signoff

# ----------------------------------------------------------------------------
# Demonstration: the calibration transient at tt and its plot
# ----------------------------------------------------------------------------

demo: logic
	$(SIGNOFF) sim signoff/neeso.toml calibration --corner tt
	$(TCLSH) scripts/plot_calibration.tcl \
	    build/signoff/neeso.sim.calibration/spec/calibration/tt/calibration.raw \
	    doc/calibration_tt.png

clean:
	rm -rf build
