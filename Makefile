# ==============================================================================
# Makefile             benches, tests and sign-off of limenrx
# ==============================================================================

CONFIG  ?= signoff/limenrx.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)

BENCHES = chain lo_sweep prescaler prescaler_range ifamp_ac ifamp_noise ifamp_offset \
          envdet_step slicer_op rf_noise rf_stb g_loop rf_input mixer_conv startup sens logic

.PHONY: all check test signoff pending $(BENCHES)

all: check

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending
