# ==============================================================================
# Makefile  Kairel read column build, benches and sign-off
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/kairel.toml

include rtl/rtl.mk

.PHONY: all typ trim corners mc sweep-cbl crossings script-test test clean

all: rtl

# ------------------------------------------------------------------------------
# Daily benches at typical
# ------------------------------------------------------------------------------
# Each target prints its figures from the bench's ngspice log, and shows the
# whole sign-off output where the simulation gave none.
typ: rtl
	@$(SIGNOFF) sim $(CONFIG) column --corner typ --out build/typ > build/typ.log 2>&1; \
	status=$$?; log=build/typ/spec/column/typ/run.log; \
	grep -E '^(bits read:|(errors|vsig_mv|t_read_ns|code) = )' $$log 2>/dev/null || { cat build/typ.log; exit 1; }; \
	exit $$status

trim: rtl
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
TCLSH   ?= tclsh
RUNNING  = -signoff "$(SIGNOFF)" -jobs $(JOBS)

corners: rtl
	@$(TCLSH) scripts/corners.tcl -config $(CONFIG) $(RUNNING) -out build/corners

mc: rtl
	@$(TCLSH) scripts/mc.tcl -config $(CONFIG) $(RUNNING) -seed $(SEED) -out build/mc

sweep-cbl: rtl
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	@$(TCLSH) scripts/sweep_cbl.tcl -config $(CONFIG) $(RUNNING) -out build/sweep-cbl -plot doc/plots/vsig_cbl.png

# Outside CI: block benches at the supply and passive crossings, into doc/crossings.rst
crossings: rtl
	@$(TCLSH) scripts/crossings.tcl -config scripts/crossings.toml $(RUNNING) -out build/crossings -doc doc/crossings.rst

script-test:
	@$(TCLSH) tests/all.tcl

# ------------------------------------------------------------------------------
# Sign-off, every configuration, then the open items
# ------------------------------------------------------------------------------
test: rtl rtl-test script-test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
