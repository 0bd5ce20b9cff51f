# ------------------------------------------------------------------------------
# Makefile    Baoread build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/baoread.toml
TYPICAL := tt_027C_1v80
BLOCK   := benches/blocks/run_block.sh

.PHONY: all netlists decks layout layout-figure pattern test unit signoff run-times print-jobs bench reference-codes kickback \
        kick-budget control-timing senseamp-offset read-timing crossings access-step clock-times fsm flow \
        model-mismatch model-supply plots clean

all: netlists decks layout

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) netlist/generate.py

decks:
	$(PYTHON) -m baoread.decks

# ------------------------------------------------------------------------------
# Column slice layout
# ------------------------------------------------------------------------------

# The klayout module comes with the kit's tool Python, not with the venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout:
	$(KLAYOUT_PYTHON) layout/baoread_column.py build/layout/baoread_column.gds

# Picture of the slice for the documents
layout-figure: layout
	$(KLAYOUT_PYTHON) layout/plot_column.py build/layout/baoread_column.gds doc/figures/column_layout.png

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

pattern: all
	signoff sim $(CONFIG) pattern --corner $(TYPICAL)

unit:
	$(PYTHON) -m pytest -q tests

# Runs side by side: one a core, and no more than free memory holds at the
# peak resident memory of one calibrated run of the macro with the FSM, because
# every such run holds the kit's models for each of its devices. A run at tt
# with the extracted slice peaked at 4.46 GB (ps); the divisor keeps room for
# the slow corners.
MACRO_RUN_KB := 4600000
JOBS ?= $(shell awk -v cores=$$(nproc) -v run=$(MACRO_RUN_KB) '/^MemAvailable:/ { jobs = int($$2 / run); \
          if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)
print-jobs:
	@echo $(JOBS)

signoff: all
	signoff run -j $(JOBS) signoff/column.toml
	signoff run -j $(JOBS) $(CONFIG)

test: unit signoff

# Start and end of each run of the last sign-off of the macro, in minutes after
# the first start, from the times of the files in its run folders
RUNS ?= build/signoff/baoread/spec
run-times:
	@[ -d $(RUNS) ] || { echo "no sign-off run under $(RUNS)"; exit 1; }
	@echo "start    end  run (minutes after the first start)"
	@for run in $(RUNS)/*/*/; do \
	  find "$$run" -type f -printf '%T@\n' | sort -n | sed -n '1p;$$p' | tr '\n' ' '; echo "$$run"; \
	done | sort -n | awk 'NR == 1 { first = $$1 } { printf "%5.1f  %5.1f  %s\n", ($$1 - first) / 60, ($$2 - first) / 60, $$3 }'

# One bench at one corner while designing: make bench BENCH=access CORNER=ss_n40C_1v62
BENCH  ?= pattern
CORNER ?= $(TYPICAL)
bench: all
	signoff sim -j $(JOBS) $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Recorded block runs
# ------------------------------------------------------------------------------

# Each target writes its record under doc/records, failures too, with up to
# JOBS runs side by side.
# $(call record,TARGET,DECK,RUNS,FILTER,FILE): one block bench over its runs
define record
	@benches/blocks/record.sh $(1) $(2) $(5) $(JOBS) "$(4)" "$(BLOCK)" $(3)
endef

REFERENCE_RUNS := "tt 27 1.80" "ss -40 1.62" "sf -40 1.62" "tt 27 1.5" "ff 85 1.98" "fs 85 1.98"

reference-codes:
	$(call record,reference-codes,benches/blocks/reference_codes.sp,$(REFERENCE_RUNS),grep -v '_code[0-9]* = ',reference_codes.txt)

KICKBACK_RUNS := "tt 27 1.80 code=0" "tt 27 1.80 code=7" "tt 27 1.80 code=8" "tt 27 1.80 code=15" \
                 "ss -40 1.62 code=0" "ss -40 1.62 code=7" "ss -40 1.62 code=8" "ss -40 1.62 code=15" \
                 "sf -40 1.62 code=0" "sf -40 1.62 code=2" "sf -40 1.62 code=7" "sf -40 1.62 code=8" \
                 "sf -40 1.62 code=15" \
                 "ff 85 1.98 code=0" "ff 85 1.98 code=7" "ff 85 1.98 code=8" "ff 85 1.98 code=15" \
                 "fs 85 1.98 code=0" "fs 85 1.98 code=7" "fs 85 1.98 code=8" "fs 85 1.98 code=15"

kickback:
	$(call record,kickback,benches/blocks/macro_kickback.sp,$(KICKBACK_RUNS),cat,kickback.txt)

# The 20 mV kickback budget on both nodes at its worst recorded case (sf, -40 C,
# code 15, both ports firing)
kick-budget:
	@mkdir -p build
	@$(BLOCK) benches/blocks/macro_kickback.sp sf -40 1.62 code=15 > build/kick_budget.txt \
	  || { cat build/kick_budget.txt; echo "the kickback bench failed"; exit 2; }
	@cat build/kick_budget.txt
	@grep -q '^pass_kick_20_mv = [01]$$' build/kick_budget.txt || { echo "the kickback bench gave no verdict"; exit 2; }
	@grep -q '^pass_kick_20_mv = 1$$' build/kick_budget.txt || { echo "kickback over its 20 mV budget"; exit 1; }

OFFSET_RUNS := "tt 27 1.80 seeds=4" "ss -40 1.62 seeds=4" "ff 85 1.98 seeds=4"

# The offset driver takes the block runner's arguments, runs one mismatch
# sample a seed in its own run folder and pools them
senseamp-offset: BLOCK := $(PYTHON) -m baoread.offset
senseamp-offset:
	$(call record,senseamp-offset,benches/blocks/senseamp_offset.sp,$(OFFSET_RUNS),cat,senseamp_offset.txt)

# Read path at every corner and crossing, each with the nominal read stack and
# one 3 sigma weak
READ_RUNS := "tt 27 1.80 weak=0" "tt 27 1.80 weak=1" \
             "ss -40 1.62 weak=0" "ss -40 1.62 weak=1" \
             "ff 85 1.98 weak=0" "ff 85 1.98 weak=1" \
             "sf -40 1.62 weak=0" "sf -40 1.62 weak=1" \
             "fs 85 1.98 weak=0" "fs 85 1.98 weak=1" \
             "ss 85 1.62 weak=0" "ss 85 1.62 weak=1" \
             "ss -40 1.62 res=low weak=0" "ss -40 1.62 res=low weak=1" \
             "ff -40 1.98 weak=0" "ff -40 1.98 weak=1" \
             "ff 85 1.62 weak=0" "ff 85 1.62 weak=1" \
             "ff 85 1.98 res=high weak=0" "ff 85 1.98 res=high weak=1" \
             "sf 85 1.62 weak=0" "sf 85 1.62 weak=1" \
             "fs -40 1.98 weak=0" "fs -40 1.98 weak=1"

read-timing:
	$(call record,read-timing,benches/blocks/read_timing.sp,$(READ_RUNS),grep -E '^(b_)?(rwl|rwlb|rbl0|rblb0|sae|saeb|q_fall|q_rise|bq_fall|bq_rise|access|slack|wren|wwl|split|wwl_split)_ns = |^(rbl0_at_sae|rblb0_at_saeb) = |^(b_)?margin_(zero|one)_mv = |^saeb?_false = |^(old_word|written|failures) = |^wall|run failed',read_timing.txt)

# The access bench at ss, both temperatures, with its own largest time step and
# with half of it
ACCESS_STEPS := 20e-12 10e-12

access-step: all
	@mkdir -p build
	@{ echo "# Written by make access-step: the access bench at ss_n40C_1v62 on the extracted slice, by time step"; \
	  for step in $(ACCESS_STEPS); do \
	    echo "== largest step $$step s in the timed reads"; \
	    BAOREAD_ACCESS_STEP=$$step signoff sim -j $(JOBS) --out build/signoff/access-step-$$step $(CONFIG) access \
	      --corner ss_n40C_1v62 > build/access_step.log 2>&1 || { echo "run failed, see build/access_step.log"; exit 1; }; \
	    for log in build/signoff/access-step-$$step/spec/access/*/command.log; do \
	      echo "-- $$(basename $$(dirname $$log))"; \
	      grep -E '^(time_step_ps|read_access_ns|b_read_access_ns|cpu_seconds) = ' $$log || { echo "no figures in $$log"; exit 1; }; \
	    done; \
	  done; } > doc/records/access_step.txt; status=$$?; cat doc/records/access_step.txt; exit $$status

# The pattern bench with the port cases at other CLK high times of the 10 ns
# period, by corner and high time in ns. Two runs at a time, one thread each,
# because each holds 4.5 GB. A run that ends without figures is recorded as
# failed.
CLOCK_RUNS := "ss_n40C_1v62 3.5" "sf_n40C_1v62 3.5" "ss_n40C_1v62 6.5" "ss_n40C_1v62 4.0" \
              "ss_n40C_1v62 3.0" "ss_n40C_1v62 7.5"
CLOCK_JOBS := 2
CLOCK_FIGURES := clock_high_ns|clock_low_ns|write_flip_ns|write_misses|(a_|b_)?bit_errors|bits_read|hold_errors|bits_held|(a_|b_)?read_margin_mv|cpu_seconds

clock-times: all
	@mkdir -p build/clock-times
	@printf '%s\n' $(CLOCK_RUNS) | xargs -P $(CLOCK_JOBS) -L 1 sh -c 'BAOREAD_CLOCK_HIGH=$${1}e-9 signoff sim -j 1 \
	  --out build/signoff/clock-$$0-$$1 $(CONFIG) pattern --corner $$0 > build/clock-times/$$0-$$1.log 2>&1; true'
	@{ echo "# Written by make clock-times: the pattern bench with the port cases on the extracted slice, by corner and CLK high time"; \
	  for run in $(CLOCK_RUNS); do \
	    set -- $$run; \
	    echo "== $$1, CLK high $$2 ns"; \
	    log=$$(ls build/signoff/clock-$$1-$$2/spec/pattern/*/command.log 2>/dev/null | head -1); \
	    grep -E '^($(CLOCK_FIGURES)) = ' "$$log" 2>/dev/null | grep -q '^cpu_seconds' \
	      && grep -E '^($(CLOCK_FIGURES)) = ' "$$log" \
	      || { echo "run failed, see build/clock-times/$$1-$$2.log"; grep -E '^pattern: ' "$$log" 2>/dev/null; }; \
	  done; } > doc/records/clock_times.txt; cat doc/records/clock_times.txt

CONTROL_RUNS := "ss -40 1.62" "tt 27 1.80" "ff 85 1.98"

control-timing:
	$(call record,control-timing,benches/blocks/control_timing.sp,$(CONTROL_RUNS),grep -E '_ns = |errors|false|_ok|energy|wall|run failed',control_timing.txt)

# Crossings that the specification's ranges allow beyond the sign-off corners:
# slow and cold, fast and hot at low supply, passives against transistors, and
# the skewed corners at both temperatures.
CROSSING_DECKS := benches/blocks/array_readwrite.sp benches/blocks/decoder_timing.sp \
                  benches/blocks/control_timing.sp benches/blocks/reference_codes.sp \
                  benches/blocks/macro_kickback.sp
CROSSING_RUNS  := "ss -40 1.62" "ff 85 1.62" "ss -40 1.62 res=low" "ff 85 1.98 res=high" \
                  "sf -40 1.62" "sf 85 1.62" "fs -40 1.98" "fs 85 1.98"

crossings:
	@benches/blocks/record.sh crossings "$(CROSSING_DECKS)" crossings.txt $(JOBS) "grep -v '_code[0-9]* = '" "$(BLOCK)" $(CROSSING_RUNS)

# ------------------------------------------------------------------------------
# Start-up FSM
# ------------------------------------------------------------------------------

# Testbench, reset test and lint in Icarus and Verilator
fsm:
	bash benches/fsm/run.sh

# Stock OpenROAD flow on sky130_fd_sc_hd, timed at the slow and fast corners
flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Read model records and datasheet curves
# ------------------------------------------------------------------------------

# 100 mismatch samples drawn from the model's spreads, and the read error rate
# against supply, both at tt from block simulations alone
model-mismatch:
	$(PYTHON) -m model.records mismatch doc/records/model_mismatch.txt

model-supply:
	$(PYTHON) -m model.records supply doc/records/model_supply.txt

# From the run folders of the last whole sign-off of the macro
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build tests/cases/out
