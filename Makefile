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

# Each target writes its record under doc/records, failures too. A run that
# fails is marked before the filter, so the filter can't hide it.
# $(call record,TARGET,DECK,RUNS,FILTER,FILE): one block bench over its runs
define record
	@mkdir -p doc/records
	@{ echo "# Written by make $(1) ($(2)), schematic"; \
	  for run in $(3); do \
	    echo "== $(basename $(notdir $(2))) $$run"; \
	    { $(BLOCK) $(2) $$run || echo "run failed"; } | $(4); \
	  done; } | tee doc/records/$(5)
endef

REFERENCE_RUNS := "tt 27 1.80" "ss -40 1.62" "sf -40 1.62" "tt 27 1.5" "ff 85 1.98" "fs 85 1.98"

reference-codes:
	$(call record,reference-codes,benches/blocks/reference_codes.sp,$(REFERENCE_RUNS),grep -v '_code[0-9]* = ',reference_codes.txt)

KICKBACK_RUNS := "ff 85 1.98 code=0" "ff 85 1.98 code=8" "ff 85 1.98 code=15" \
                 "tt 27 1.80 code=0" "tt 27 1.80 code=8" "tt 27 1.80 code=15"

kickback:
	$(call record,kickback,benches/blocks/macro_kickback.sp,$(KICKBACK_RUNS),cat,kickback.txt)

CONTROL_RUNS := "ss -40 1.62" "tt 27 1.80" "ff 85 1.98"

control-timing:
	$(call record,control-timing,benches/blocks/control_timing.sp,$(CONTROL_RUNS),grep -E '_ns = |errors|false|_ok|energy|wall|run failed',control_timing.txt)

clean:
	rm -rf build tests/cases/out
