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
typ: rtl
	$(SIGNOFF) sim $(CONFIG) column --corner typ

trim: rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner typ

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
