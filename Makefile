# ------------------------------------------------------------------------------
# Makefile    Baoread build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/baoread.toml
TYPICAL := tt_027C_1v80
BLOCK   := benches/blocks/run_block.sh

.PHONY: all netlists decks pattern test unit signoff bench reference-codes kickback \
        block-benches clean

all: netlists decks

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) netlist/generate.py

decks:
	$(PYTHON) -m baoread.decks

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

pattern: all
	signoff sim $(CONFIG) pattern --corner $(TYPICAL)

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: unit signoff

# One bench at one corner while designing: make bench BENCH=access CORNER=ss_n40C_1v62
BENCH  ?= pattern
CORNER ?= $(TYPICAL)
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Recorded block runs
# ------------------------------------------------------------------------------

REFERENCE_CORNERS := "tt 27 1.80" "ss -40 1.62" "sf -40 1.62" "tt 27 1.5" "ff 85 1.98" "fs 85 1.98"

reference-codes:
	@for corner in $(REFERENCE_CORNERS); do \
	  echo "== reference_codes $$corner"; \
	  $(BLOCK) benches/blocks/reference_codes.sp $$corner || exit 1; \
	done

KICKBACK_CORNERS := "ff 85 1.98" "tt 27 1.80"

kickback:
	@for corner in $(KICKBACK_CORNERS); do \
	  for code in 0 8 15; do echo "== macro_kickback $$corner code $$code"; \
	  $(BLOCK) benches/blocks/macro_kickback.sp $$corner code=$$code || exit 1; done; \
	done

clean:
	rm -rf build tests/cases/out
