# ------------------------------------------------------------------------------
# Makefile    Baoread build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/baoread.toml
TYPICAL := tt_027C_1v80
BLOCK   := benches/blocks/run_block.sh

.PHONY: all netlists decks pattern test unit signoff bench reference-codes kickback \
        control-timing clean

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

# Six runs side by side: each ngspice run of the macro holds about 3.1 GB of
# the kit's models, and eight of them overrun a 24 GB machine.
JOBS ?= 6
signoff: all
	signoff run -j $(JOBS) $(CONFIG)

test: unit signoff

# One bench at one corner while designing: make bench BENCH=access CORNER=ss_n40C_1v62
BENCH  ?= pattern
CORNER ?= $(TYPICAL)
bench: all
	signoff sim -j $(JOBS) $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Recorded block runs
# ------------------------------------------------------------------------------

# Each target writes its record under doc/records, failures too.
REFERENCE_CORNERS := "tt 27 1.80" "ss -40 1.62" "sf -40 1.62" "tt 27 1.5" "ff 85 1.98" "fs 85 1.98"

reference-codes:
	@mkdir -p doc/records
	@{ echo "# Written by make reference-codes (benches/blocks/reference_codes.sp), schematic"; \
	  for corner in $(REFERENCE_CORNERS); do \
	    echo "== reference_codes $$corner"; \
	    $(BLOCK) benches/blocks/reference_codes.sp $$corner | grep -v '_code[0-9]* = ' || echo "run failed"; \
	  done; } | tee doc/records/reference_codes.txt

KICKBACK_CORNERS := "ff 85 1.98" "tt 27 1.80"

kickback:
	@mkdir -p doc/records
	@{ echo "# Written by make kickback (benches/blocks/macro_kickback.sp), schematic"; \
	  for corner in $(KICKBACK_CORNERS); do \
	    for code in 0 8 15; do \
	      echo "== macro_kickback $$corner code $$code"; \
	      $(BLOCK) benches/blocks/macro_kickback.sp $$corner code=$$code || echo "run failed"; \
	    done; \
	  done; } | tee doc/records/kickback.txt

CONTROL_CORNERS := "ss -40 1.62" "tt 27 1.80" "ff 85 1.98"

control-timing:
	@mkdir -p doc/records
	@{ echo "# Written by make control-timing (benches/blocks/control_timing.sp), schematic"; \
	  for corner in $(CONTROL_CORNERS); do \
	    echo "== control_timing $$corner"; \
	    $(BLOCK) benches/blocks/control_timing.sp $$corner | grep -E '_ns = |errors|false|_ok|energy|wall' || echo "run failed"; \
	  done; } | tee doc/records/control_timing.txt

clean:
	rm -rf build tests/cases/out
