# ----------------------------------------------------------------------------
# Makefile    NEESO build, tests, sign-off and demonstration run
# ----------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
PYTHON  ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic layout test signoff ci demo clean

all: logic

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic: build/logic/neeso_cal.vvp

build/logic/neeso_cal.vvp: rtl/neeso_cal.sv scripts/logic_build.tcl
	$(TCLSH) scripts/logic_build.tcl build/logic

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Every layout/CELL.tcl but common.tcl draws one cell.
LAYOUT_CELLS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUT_GDS)
	@echo "layout: $(LAYOUT_CELLS) in build/layout"

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@test -f $(MAGICRC) || { echo "layout: no Magic start-up file $(MAGICRC)"; exit 1; }
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

doc/%.png: build/layout/%.gds layout/gds_post.py
	$(PYTHON) layout/gds_post.py png $< $@ 600

# Magic writes rhigh without its nSD and EXTBlock, which gds_post.py adds.
build/layout/vdta.gds: layout/vdta.tcl layout/common.tcl layout/gds_post.py
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vdta.tcl
	$(PYTHON) layout/gds_post.py markers $@ || { rm -f $@; exit 1; }

doc/vdta.png: build/layout/vdta.gds layout/gds_post.py
	$(PYTHON) layout/gds_post.py png $< $@ 1200

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic layout
	$(TCLSH) tests/run.tcl
	$(TCLSH) scripts/logic_tests.tcl build/logic
	$(TCLSH) scripts/rules.tcl $(LAYOUT_GDS)

signoff: logic layout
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
