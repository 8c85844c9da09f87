# ==============================================================================
# Makefile  Kairel read column build, benches and sign-off
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/kairel.toml

include rtl/rtl.mk

.PHONY: all typ trim test clean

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
# Sign-off, every configuration, then the open items
# ------------------------------------------------------------------------------
test: rtl rtl-test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
