# ==============================================================================
# Makefile  Kairel read column build, benches and sign-off
# ==============================================================================

SIGNOFF    ?= signoff
CONFIG     := signoff/kairel.toml
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS   := build/core/kairel_preamp.gds
LEAF_GDS   := build/sa/kairel_sa.gds build/pldrv/kairel_pldrv.gds build/dummy/kairel_dummy.gds \
              build/bitline/kairel_bitline.gds
LAYOUTS    := $(CORE_GDS) $(LEAF_GDS)
BLOCKS     := core sa pldrv dummy bitline

include rtl/rtl.mk

.PHONY: all layout blocks typ trim hs-codeld core core-picture corners mc sweep-cbl sweep-code yield vref-step strobe crossings flow
.PHONY: datasheet script-test test clean

all: rtl $(LAYOUTS)

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
# Each block's script writes build/BLOCK/CELL.gds and its LEF. The GDS is kept
# only where Magic's own DRC count is zero.
define draw
	@mkdir -p $(dir $@)
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(dir $@)magic.log 2>&1 </dev/null; \
	grep '^$(basename $(notdir $@)):' $(dir $@)magic.log || { cat $(dir $@)magic.log; rm -f $@; exit 1; }; \
	grep -q 'Magic DRC errors: 0$$' $(dir $@)magic.log || { rm -f $@; exit 1; }
endef

$(CORE_GDS): layout/core.tcl layout/primitives.tcl
	$(draw)
build/sa/kairel_sa.gds: layout/sa.tcl layout/primitives.tcl
	$(draw)
build/pldrv/kairel_pldrv.gds: layout/pldrv.tcl layout/primitives.tcl
	$(draw)
build/dummy/kairel_dummy.gds: layout/dummy.tcl layout/primitives.tcl
	$(draw)
build/bitline/kairel_bitline.gds: layout/bitline.tcl layout/primitives.tcl
	$(draw)

# every block drawn, with its DRC count, size and area
layout: $(LAYOUTS)
	@for gds in $(LAYOUTS); do grep -h "^$$(basename $$gds .gds):" $$(dirname $$gds)/magic.log; done

# each block's own sign-off, one line each
blocks: rtl $(LAYOUTS)
	@status=0; for block in $(BLOCKS); do \
	  $(SIGNOFF) run signoff/$$block.toml > build/$$block/signoff.log 2>&1 || status=1; \
	  printf '%-8s %s\n' $$block "$$(tail -n 1 build/$$block/signoff.log)"; \
	done; exit $$status

# Sign-off of the core, its couplings, then the pattern read through it
core: rtl $(LAYOUTS)
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml kairel_preamp > build/core/extract.log
	$(TCLSH) layout/couplings.tcl build/extracted/kairel_preamp.spice
	@$(MAKE) --no-print-directory typ

# Outside CI: the layout pictures, from KLayout in batch
core-picture: $(LAYOUTS)
	$(PYTHON_EXE) layout/picture.py doc/plots/core_layout.png $(CORE_GDS)
	$(PYTHON_EXE) layout/picture.py doc/plots/blocks_layout.png build/pldrv/kairel_pldrv.gds \
	  build/bitline/kairel_bitline.gds build/dummy/kairel_dummy.gds $(CORE_GDS) build/sa/kairel_sa.gds

# ------------------------------------------------------------------------------
# Daily benches at typical
# ------------------------------------------------------------------------------
# Each target prints its figures from the bench's ngspice log, and shows the
# whole sign-off output where the simulation gave none.
typ: rtl $(LAYOUTS)
	@$(SIGNOFF) sim $(CONFIG) column --corner typ --out build/typ > build/typ.log 2>&1; \
	status=$$?; log=build/typ/spec/column/typ/run.log; \
	grep -E '^(bits read:|(errors|vsig_mv|t_read_ns|code) = )' $$log 2>/dev/null || { cat build/typ.log; exit 1; }; \
	exit $$status

# Outside CI: the HS search at slow_cold against a CODE_LD sweep of the dummy
hs-codeld: rtl $(LAYOUTS)
	@$(SIGNOFF) sim $(CONFIG) codeld_hs --corner slow_cold --samples 0 --out build/hs-codeld > build/hs-codeld.log 2>&1; \
	status=$$?; log=build/hs-codeld/spec/codeld_hs/slow_cold/run.log; \
	grep -E '^(code|crossing_code|nearest_code|crossing_error|code_error|dout_errors|load_errors|dout_ns) = ' $$log 2>/dev/null \
	  || { cat build/hs-codeld.log; exit 1; }; \
	exit $$status

trim: rtl $(LAYOUTS)
	@$(SIGNOFF) sim $(CONFIG) trim --corner typ --samples 0 --out build/trim > build/trim.log 2>&1; \
	status=$$?; log=build/trim/spec/trim/typ/run.log; \
	grep -E '^(code|mid_err_mv|margin_mv) = ' $$log 2>/dev/null || { cat build/trim.log; exit 1; }; \
	exit $$status

# ------------------------------------------------------------------------------
# Corner, mismatch, capacitance and crossing runs
# ------------------------------------------------------------------------------
# Each prints a table of what signoff sim printed, keeps it in build/NAME/report.txt
# and fails where a run failed or signoff sim did.
JOBS    ?= 4
SEED    ?= 7
MODE    ?= standard
TCLSH   ?= tclsh
RUNNING  = -signoff "$(SIGNOFF)" -jobs $(JOBS)

corners: rtl $(LAYOUTS)
	@$(TCLSH) scripts/corners.tcl -config $(CONFIG) $(RUNNING) -out build/corners

mc: rtl $(LAYOUTS)
	@$(TCLSH) scripts/mc.tcl -config $(CONFIG) $(RUNNING) -seed $(SEED) -mode $(MODE) -out $(if $(filter hs,$(MODE)),build/mc-hs,build/mc)

sweep-cbl: rtl $(LAYOUTS)
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	@$(TCLSH) scripts/sweep_cbl.tcl -config $(CONFIG) $(RUNNING) -out build/sweep-cbl -plot doc/plots/vsig_cbl.png

# Model bench at every corner, then the model's dummy level against all 16 codes
sweep-code: rtl $(LAYOUTS)
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	@$(TCLSH) scripts/sweep_code.tcl -config $(CONFIG) $(RUNNING) -out build/sweep-code -plot doc/plots/out_code.png

# Model yield over seeded columns at slow_cold, from the model bench's mismatch set
COLUMNS ?= 10000
yield: rtl $(LAYOUTS)
	@$(TCLSH) scripts/yield.tcl -config $(CONFIG) $(RUNNING) -seed $(SEED) -columns $(COLUMNS) -out build/yield

# Trim midpoint at sf_cold with VREF stepped by 2 mV across one code
vref-step: rtl $(LAYOUTS)
	@$(TCLSH) scripts/vref_step.tcl -config $(CONFIG) $(RUNNING) -out build/vref-step

# Column read with the strobe stepped out to 40 ns at every corner, into doc/strobe.rst
STROBE_OUT = $(if $(filter hs,$(MODE)),build/strobe-hs,build/strobe)
strobe: rtl $(LAYOUTS)
	@$(TCLSH) scripts/strobe.tcl -config $(CONFIG) $(RUNNING) -mode $(MODE) -out $(STROBE_OUT) -doc doc/strobe.rst

# Outside CI: block benches at the supply and passive crossings, into doc/crossings.rst
crossings: rtl $(LAYOUTS)
	@$(TCLSH) scripts/crossings.tcl -config scripts/crossings.toml $(RUNNING) -out build/crossings -doc doc/crossings.rst

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Built from the runs below, each made where it is missing. The sign-off run
# and the schematic corners may end unmet and still give their figures, so
# their exit status is left to the datasheet script, which fails on any
# figure that it cannot read.
SIGNOFF_REPORT   := build/signoff/kairel/report.json
SCHEMATIC_REPORT := build/datasheet/schematic/report.txt
READ_WAVE        := build/datasheet/read/spec/read/typ/read.dat
CODE_SWEEP       := build/sweep-code/out_code.dat
CBL_SWEEP        := build/sweep-cbl/vsig_cbl.dat
STROBE_TABLE     := build/strobe/strobe.tsv
BLOCK_REPORT     := build/datasheet/blocks/report.txt
SCHEMATIC_BENCHES = column trim cbl loop startup preamp noise model
BLOCK_BENCHES     = preamp noise sa pldrv bitline

datasheet: rtl $(LAYOUTS) $(SIGNOFF_REPORT) $(SCHEMATIC_REPORT) $(BLOCK_REPORT) $(READ_WAVE) $(CODE_SWEEP) $(CBL_SWEEP) \
           $(STROBE_TABLE)
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	@$(TCLSH) scripts/datasheet.tcl

$(SIGNOFF_REPORT): | rtl $(LAYOUTS)
	-$(SIGNOFF) run $(CONFIG)

$(SCHEMATIC_REPORT): | rtl $(LAYOUTS)
	-@$(TCLSH) scripts/corners.tcl -config $(CONFIG) $(RUNNING) -schematic 1 \
	  -benches "$(SCHEMATIC_BENCHES)" -out build/datasheet/schematic

# Block benches that no sign-off row uses, so the sign-off run leaves them out
$(BLOCK_REPORT): | rtl $(LAYOUTS)
	-@$(TCLSH) scripts/corners.tcl -config $(CONFIG) $(RUNNING) \
	  -benches "$(BLOCK_BENCHES)" -out build/datasheet/blocks

$(READ_WAVE): | rtl $(LAYOUTS)
	$(SIGNOFF) sim scripts/datasheet.toml read --corner typ --samples 0 -j 1 --out build/datasheet/read

$(CODE_SWEEP): | rtl $(LAYOUTS)
	@$(MAKE) --no-print-directory sweep-code

$(CBL_SWEEP): | rtl $(LAYOUTS)
	@$(MAKE) --no-print-directory sweep-cbl

$(STROBE_TABLE): | rtl $(LAYOUTS)
	-@$(MAKE) --no-print-directory strobe

# Stock OpenROAD flow on the trim logic, slow and fast corners
flow:
	@$(TCLSH) flow/flow.tcl -out build/flow

script-test:
	@$(TCLSH) tests/all.tcl
	@$(TCLSH) tests/couplings.tcl

# ------------------------------------------------------------------------------
# Sign-off, every configuration, then the open items
# ------------------------------------------------------------------------------
# The column's configuration runs on eight cores, and the drawn blocks' own
# configurations run on one beside it while they last, so that CI's wall
# time stays near the CPU time over eight cores. Each configuration's CPU time (user and system,
# its simulations included) is printed after its verdict.
TIMED = /usr/bin/time -f "$$config: CPU %U s user, %S s system, %e s elapsed"

test: rtl rtl-test script-test $(LAYOUTS)
	@status=0; config=$(CONFIG); \
	$(TIMED) $(SIGNOFF) run $$config -j 8 > build/kairel.log 2>&1 & column=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  $(TIMED) $(SIGNOFF) run $$config -j 1 || status=1; \
	done; \
	wait $$column || status=1; cat build/kairel.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
