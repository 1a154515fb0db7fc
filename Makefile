# ----------------------------------------------------------------------------
# Makefile    NEESO build, tests, sign-off and demonstration run
# ----------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic layout test signoff ci demo crossings mismatch dac_linearity drift spread \
        spectrum datasheet clean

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

# Every layout/CELL.tcl but common.tcl and the gds_*.tcl helpers draws one cell.
LAYOUT_CELLS := $(filter-out common gds_%,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUT_GDS)
	@echo "layout: $(LAYOUT_CELLS) in build/layout"

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@test -f $(MAGICRC) || { echo "layout: no Magic start-up file $(MAGICRC)"; exit 1; }
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

# Magic writes rhigh without its nSD and EXTBlock, which gds_markers.tcl adds.
RHIGH_CELLS := vdta r1
RHIGH_GDS   := $(filter $(RHIGH_CELLS:%=build/layout/%.gds),$(LAYOUT_GDS))

$(RHIGH_GDS): build/layout/%.gds: layout/%.tcl layout/common.tcl layout/gds_markers.tcl
	@test -f $(MAGICRC) || { echo "layout: no Magic start-up file $(MAGICRC)"; exit 1; }
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }
	$(TCLSH) layout/gds_markers.tcl $@ || { rm -f $@; exit 1; }

# layout pictures, drawn by KLayout
doc/%.png: build/layout/%.gds layout/gds_plot.tcl
	$(TCLSH) layout/gds_plot.tcl $< $@ 1200

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic layout
	$(TCLSH) tests/run.tcl
	$(TCLSH) scripts/rules.tcl $(LAYOUT_GDS)

# Every configuration runs side by side. The whole circuit runs eight jobs,
# because its whole-circuit decks set the wall time, and each block
# configuration runs one; the machine is oversubscribed only until the block
# configurations end.
SIGNOFF_JOBS       ?= 1
SIGNOFF_JOBS_neeso ?= 8
SIGNOFF_LOGS       := build/signoff_logs
signoff_name        = $(basename $(notdir $(1)))
signoff_jobs        = $(or $(SIGNOFF_JOBS_$(call signoff_name,$(1))),$(SIGNOFF_JOBS))

signoff: logic layout
	@mkdir -p $(SIGNOFF_LOGS)
	@pids=""; \
	$(foreach config,$(CONFIGS), \
	    echo "== $(SIGNOFF) run -j $(call signoff_jobs,$(config)) $(config)"; \
	    $(SIGNOFF) run -j $(call signoff_jobs,$(config)) $(config) \
	        > $(SIGNOFF_LOGS)/$(call signoff_name,$(config)).log 2>&1 & \
	    pids="$$pids $$!";) \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF_LOGS)/$$(basename $$config .toml).log"; \
	    cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	echo "== verdicts"; \
	for config in $(CONFIGS); do \
	    verdict=$$(grep '^SIGNOFF ' $(SIGNOFF_LOGS)/$$(basename $$config .toml).log | tail -n 1); \
	    printf '%-24s %s\n' "$$config" "$${verdict:-no verdict}"; \
	done; \
	exit $$status

# The tests run beside the sign-off, which they would otherwise hold back by
# about two minutes, and their log is printed after it.
ci: logic layout
	@mkdir -p build
	@status=0; \
	$(MAKE) --no-print-directory test > build/test.log 2>&1 & test_pid=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$test_pid || { status=1; echo "== make test failed"; }; \
	echo "== build/test.log"; \
	cat build/test.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Demonstration: the calibration transient at tt and its plot
# ----------------------------------------------------------------------------

demo: logic layout
	@echo "demo: logic and layout are built, the calibration run follows"
	@mkdir -p build/demo
	$(TCLSH) scripts/demo.tcl "$(SIGNOFF)" build/demo/calibration_tt.png

# ----------------------------------------------------------------------------
# Runs outside CI, with their tables committed in doc/
# ----------------------------------------------------------------------------

# each block's shortest bench at the corner crossings and two full
# calibrations, three runs at a time
crossings: layout
	$(TCLSH) scripts/crossings.tcl build/crossings doc/crossings.rst

# the startup bench with 20 mismatch samples at ss_cold and ff_hot, codes 0
# and 63, with the drawn cells extracted, on six cores
mismatch: layout
	$(TCLSH) scripts/mismatch.tcl build/mismatch doc/mismatch.rst

# DAC DNL and INL from an operating point at every code, at each corner
dac_linearity:
	$(TCLSH) scripts/dac_linearity.tcl build/dac_linearity doc/dac_linearity.rst

# drift from 0 to 70 C at the code nearest 50 kHz at 27 C, each corner, three cores
drift: layout
	$(TCLSH) scripts/drift.tcl build/drift doc/drift.rst

# frequency at code 32 at each corner and over 100 mismatch samples at tt, three cores
spread: layout
	$(TCLSH) scripts/spread.tcl build/spread doc/spread.rst 100

# 64 settled cycles at the calibrated code at tt, harmonics and plot
spectrum: layout
	$(TCLSH) scripts/spectrum.tcl build/spectrum doc/spectrum.rst

# ----------------------------------------------------------------------------
# Datasheet tables and plots from a CI run
# ----------------------------------------------------------------------------

# RUN names the run in the captions, e.g. make datasheet RUN="the CI run of
# commit 0123abc"; SIGNOFF_RUN is that run's sign-off folder.
SIGNOFF_RUN ?= build/signoff/neeso
RUN         ?= the sign-off run in $(SIGNOFF_RUN)

datasheet:
	$(TCLSH) scripts/datasheet_results.tcl $(SIGNOFF_RUN)/spec/values.csv "$(RUN)" \
	    doc/results.rst signoff/neeso.limits.toml signoff/neeso.toml
	$(TCLSH) scripts/plot_frequency.tcl $(SIGNOFF_RUN)/spec/model doc/frequency_code.png
	$(TCLSH) scripts/plot_calibration.tcl \
	    $(SIGNOFF_RUN)/spec/calibration/tt/calibration.raw doc/calibration_tt.png

clean:
	rm -rf build
