<!-- ----------------------------------------------------------------------------
  README.md    Baoread SRAM macro, results and set-up
----------------------------------------------------------------------------- -->

# Baoread

Baoread is a 16-word by 16-bit SRAM macro on SKY130 with one read-and-write
port (A) and one read port (B). Each cell is a 6T storage core with two
two-transistor read stacks, one on each port's read word line (RWL, RWLB) and
single-ended read bitline (RBL, RBLB), so a read never disturbs the stored
node and both ports keep their whole read current when they read the same
word. One StrongARM latch a column and port compares its bitline with a
reference, VREF or VREFB, taps of one res_high_po ladder between VDD and VSS
chosen by a 4-bit code, so the reference follows the precharged bitline when
the supply moves. The macro reads a word on each port at 100 MHz from 1.62 V
to 1.98 V and -40 C to 85 C.

Every block is a hand-written ngspice subcircuit on nfet_01v8, pfet_01v8 and
res_high_po. The decoder, the column and the macro are regular and are typed
out by `netlist/generate.py`, which is committed beside them. The column slice
(16 cells, both ports' bitline periphery and sense amplifiers) is drawn by
`layout/baoread_column.py` with klayout.db, and every macro bench simulates its
extraction inside the schematic decoder, control and reference.

## 1. Block diagram

The control block latches every input while CLK is high and makes the clock
phases. Both ports share one sense-enable chain, and each port's enable (SAE,
SAEB) fires only on that port's read. The decoder turns on port A's read or
write word line and port B's read word line. A kick replica on each reference
node gives back the charge that its 16 latches draw at sense enable.

```
   CLK  A[3:0] EN WE D[15:0] REF[3:0] BA[3:0] BEN
    |     |    |  |     |       |        |     |
 +--v-----v----v--v-----v-------v--------v-----v--+
 | baoread_control                                |
 | 31 input latches, CLK phases, latch enable,    |--- PREB, WDE, SAE, SAEB, DL[15:0] -----+
 | SAE chain, port B enables, late write enable   |                                       |
 +----+---------------+---------------------------+                                       |
      | RL[3:0]       | AL, BAL, RDEN, WREN, RDENB                                        |
 +----v-----------+ +-v--------------------+    +-----------------------------------------v-+
 | baoread_       | | baoread_decoder      |    | baoread_column x 16                       |
 | reference      | | port A RWL and WWL,  |--->| 16 10T cells (baoread_bitcell),           |
 | one ladder,    | | port B RWLB          |    | precharge and keepers, write driver       |
 | two tap sets,  | +----------------------+    | (baoread_bitline), two StrongARM latches  |---> Q[15:0]
 | decoupling     |                             | with Q and BQ drivers (baoread_senseamp)  |---> BQ[15:0]
 | kick replicas  |---------- VREF, VREFB ----->|                                           |
 +----------------+                             +-------------------------------------------+
```

## 2. Pins

The macro has the following pins. Inputs are captured at the rising edge of
CLK with at most 1.0 ns of setup and 0.2 ns of hold.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 100 MHz, rising edge active |
| A[3:0] | input | port A word address |
| EN | input | 1 performs a port A read or write |
| WE | input | 1 writes D, 0 reads |
| D[15:0] | input | write data |
| REF[3:0] | input | reference code, latched like the other inputs |
| BA[3:0] | input | port B read address |
| BEN | input | 1 reads port B |
| Q[15:0] | output | port A read data, held until the next port A read, 10 fF load each |
| BQ[15:0] | output | port B read data, held until the next port B read, 10 fF load each |

A command captured at edge i executes in cycle i, and its read data can be
sampled at edge i + 1, on either port. Port B may read in any cycle, also
while port A writes. A port B read of the word that port A writes in the same
cycle returns the old word, because the write word line rises only after the
sense chain and four more stages. The start-up FSM (`rtl/baoread_cal.sv`) sits
between the user port and these pins. After reset it writes two calibration
words, sweeps REF over the 16 codes with port A reading one calibration word
while port B reads the other, sets the midpoint of the window that both ports
pass and raises READY at edge 55, then passes the user port, both ports, to
the macro. Its ports and sequence are in the datasheet.

## 3. Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of
commit d443796 with an empty HOME (`signoff run -j 5 signoff/baoread.toml`,
72.7 min wall for the whole of `.ci/run`), which ended with SIGNOFF PASS for
the slice (`signoff/column.toml`) and for the macro (`signoff/baoread.toml`).
The column slice is the extracted layout with its capacitance, and the
decoder, control, reference and kick replicas are schematics. The corners are
tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C) and ff and fs (1.98 V, 85 C).
Every margin is the worse of the two ports and of the two sampling instants,
when SAE crosses half supply and when the latch outputs have split by half
supply. The datasheet, `doc/datasheet.rst`, gives the same figures with their
conditions.

| Row | Limit | Bench and corner | Figure |
|---|---|---|---|
| function_typical | 0 errors | pattern, tt, REF on pins at code 7, both ports | 0 of 1024 bits, 0 of 544 hold checks wrong |
| calibrated_errors, port_b_errors | 0 errors | calibrated (FSM in the transient), tt / ss / sf / ff / fs | 0 / 0 / 0 / 0 / 0 of 1120 bits (port B 0 / 0 / 0 / 0 / 0 of 576) |
| window_codes, code_clearance | at least 5, at least 2 | calibrated, every corner | windows 16 / 16 / 16 / 16 / 16 codes, code 7 / 7 / 7 / 7 / 7 |
| read_margin | at least 100 mV | calibrated, tt / ss / sf / ff / fs | 252.3 / 227.0 / 220.1 / 282.7 / 284.4 mV (port A 280.3 / 253.2 / 251.6 / 309.1 / 308.3 mV) |
| calibrated_hold_errors, port_b_hold_errors | 0 | calibrated, every corner | 0 / 0 / 0 / 0 / 0 (port B 0 / 0 / 0 / 0 / 0) |
| read_during_write_errors, _bits | 0, at least 32 | calibrated, every corner | 0 / 0 / 0 / 0 / 0 of 32 / 32 / 32 / 32 / 32 bits |
| fsm_code_agreement, fsm_calibration_failed | 0, 0 | calibrated, every corner | 0 / 0 / 0 / 0 / 0; 0 / 0 / 0 / 0 / 0 |
| setup_errors | 0 errors | calibrated, ss, user port at the setup and hold limits | 0 of 1120 bits |
| access_time, access_time_b | at most 4.5 ns | access, ss at -40 C / 85 C | Q 2.83 / 2.78 ns, BQ 2.87 / 2.81 ns |
| access_time_stretch | at most 3.0 ns | access, ss at -40 C / 85 C | as above, port A |
| read_margin_mismatch | at least 60 mV | mismatch, tt, 10 samples | 259.8 mV at worst |
| mismatch_errors, mismatch_window | 0 errors, at least 5 codes | mismatch, tt | 0 errors, windows of 14 to 16 codes |
| ripple_errors, ripple_margin | 0 errors, above 50 mV | ripple (FSM in the transient), ss / ff | 0 / 0 errors, 195.1 / 256.4 mV |
| power | at most 0.8 mW | power, tt, port A alternating | 0.789 mW |
| power_both_ports (stretch, own) | at most 0.8 mW | power_both, tt, port B reading too | 1.047 mW |
| model_agreement | at most 25 mV | model, tt / ss / sf / ff / fs | 1.96 / 4.50 / 5.93 / 1.84 / 1.00 mV |
| read_margin_worst_data (own) | at least 100 mV | model bench's macro transient, tt / ss / sf / ff / fs | 264.5 / 243.0 / 237.6 / 291.2 / 294.5 mV |
| model_margin (own) | at least 100 mV | model_code (blocks and model, no transient), its own calibrated code, tt / ss / sf / ff / fs | 262.5 / 238.5 / 231.7 / 289.4 / 295.5 mV |
| model_kick (own) | at most 20 mV | model, tt / ss / sf / ff / fs | 4.7 / 3.0 / 4.5 / 6.9 / 4.8 mV |
| fsm_failures, fsm_checks, fsm_reset_unknowns | 0, at least 1, 0 | fsm (Icarus) | 0 failures in 2788 checks, 0 unknown outputs after reset |
| flow_route_violations, flow slack | 0, at least 0 | fsm_flow, ss 100 C 1.60 V and ff -40 C 1.95 V, 5 % derate | 0 violations, setup 0.375 / 3.955 ns, hold 0.641 / 0.174 ns (slow / fast) |
| low_supply_stretch | 0 errors | calibrated, tt at 1.5 V | 0 errors of 1120 bits, 211.4 mV |

The window reaches both ends of the ladder at every corner, so the code
chosen is 7. Port B sets every margin, because its bitline droops more while
its own latch decides (failure note 19). In the mismatch samples the windows
are 14 to 16 codes and the least decision margin (chosen tap to the nearest
failing tap) is 262.5 mV. The zeros side is above 1.2 V, because the bitline
of a 0 is fully discharged at sense enable.

The model bench compares the model with its worst-data transient at both
sampling instants on both ports. The row model_agreement takes the margin,
which lies at the split at every corner. There each port of the model is
within 0.85 mV to 5.93 mV of the transistors, and the worse port's model
margin lies below the transistors' at every corner but fs. At sense enable
the model's ones margin differs from the transistors' by 11.3 / 3.4 / 10.1 /
6.5 / 13.0 mV at tt / ss / sf / ff / fs, so port B at fs is 0.5 mV over the
aim of 12.5 mV (failure note 26, `model_aim` in `signoff/pending`).

Five planted faults of the macro and the slice, each a patch that the faults
check applies to a copy, are caught in that run.

| Fault | Slip | Caught by |
|---|---|---|
| `column_missing_rbl_via` (layout) | via stack from RBL to the latch input left out, in both latches | LVS of the slice |
| `bitcell_read_stack_on_q` (circuit) | read stack A of the cell schematic gated by Q instead of QB | LVS of the slice |
| `reference_thin_decoupling` (circuit) | the decoupling of both VREF nodes at the minimum width of 0.42 um instead of 3.9 um | `make kick-budget` on the patched copy, 32.5 mV against 20 mV |
| `fsm_compare_early` (logic) | each calibration read compared one edge after its launch | FSM bench on the patched copy, 399 failures |
| `reference_code_reversed` (circuit) | the REF bus enters the reference's code decoder in reverse bit order | row model_margin on the patched copy, 17.8 / 21.7 / 13.9 / 16.2 / 22.9 mV at tt / ss / sf / ff / fs against 100 mV |

The reversed REF bus still passes the calibration at every code, because
each code still selects a tap, but the chosen code 7 then selects tap 14. In
the CI run of f4d8278, which ran that row on the model bench, the worst-data
transient of the patched copy still read every bit, with 8.0 mV to 21.7 mV
of margin, within 12.8 mV of the model. The thin decoupling stays on
`make kick-budget`, because it hardly moves the model's kick at sense enable
(failure note 27).

Block benches, run on the schematic through the make targets below, and the
access bench at two time steps, are recorded under `doc/records`.

| Figure | Target | Result |
|---|---|---|
| VREF kickback at sense enable, 32 latches, 10 ns reads | `make kickback` | 19.66 mV at worst (sf, -40 C, code 15), 5.5 mV on the idle node |
| 1 mV settling of a one-code step, both nodes | `make reference-codes` | 12.48 ns at worst (ss, -40 C) |
| Decoupling on each node | `make reference-codes` | 0.868 pF at least |
| VREF time constant, ladder and switch against decoupling | `make reference-codes` | 9.8 ns to 15.2 ns, over the plan's 6 ns at every corner; the code-step DAC settles the step that the 6 ns stood for |
| Latch offset before trim, 64 latches | `make senseamp-offset` | 0.5 / 0.4 / 0.7 mV mean and 16.8 / 15.9 / 17.6 mV sigma at tt / ss / ff |
| Latch hysteresis towards the value held | `make senseamp-offset` | 0.00 / 0.21 / 0.00 mV at tt / ss / ff |
| WREN after SAEB | `make control-timing` | 1.59 / 1.01 / 0.75 ns at ss / tt / ff |
| Write word line after a port B latch split, same word | `make read-timing`, 24 runs over corners, crossings and both read-stack strengths | 0.603 ns at worst (ff, -40 C, 1.98 V), old word read in every run; the run at sf, -40 C with the weak stack is marked failed because ngspice took its operating point from its transient fallback (failure note 25) |
| Crossings, array, decoder, control, reference, kickback | `make crossings` | 40 runs, none failed; every kick under 20 mV and every settling under 16 ns, the 6 ns time constant missed as above |
| Minimum CLK high and low, ss and sf, -40 C, 1.62 V (extracted slice) | `make clock-times` | 4.0 ns high and 3.5 ns low; at 3.0 ns high no timed cell is written, and 2.5 ns low still reads every bit at ss with 226.5 mV |
| Access at 20 ps and 10 ps largest steps, ss, -40 C / 85 C (extracted slice) | `make access-step` | Q 2.8262 / 2.8254 ns and 2.7757 / 2.7799 ns, BQ 2.8716 / 2.8735 ns and 2.8141 / 2.8131 ns, so halving the step moves the figure by 4.2 ps at most |

The model's own records, `make model-mismatch` (100 samples at tt, both
ports) and `make model-supply` (1.50 V to 1.98 V at tt), take their block
parameters from the extracted column of a `signoff sim` run of the model
bench at tt, and carry the precharge and residual terms of failure note 26.
Every model sample finds a window of 14 or 15 codes and chooses code 6 or 7,
with a model margin of 262.5 mV and a decision margin of 255.6 mV at least.
The model's margin falls from 288.8 mV at 1.98 V to 222.4 mV at 1.50 V,
and no supply loses its window.

## 4. Layout

The column slice is drawn by `layout/baoread_column.py` (`make layout`) and
signed off on its own by `signoff run signoff/column.toml`: zero errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, and the column
read margin of both ports met on the extracted netlist. Port A's periphery sits
below the array and port B's above it, as its mirror image, so Q leaves at the
bottom edge and BQ at the top. Each latch draws its input pair and both
cross-coupled pairs as four 0.5 um fingers A B B A with dummies beside them.
The slice abuts its neighbours through its word lines, periphery lines and
rails. Its two planted faults, a missing via between RBL and the port A latch
input (the drawn latch serves both ports, so the via goes in both) and a cell
schematic whose read stack A is gated by Q, fail LVS.

The sizes below are those of the drawn slice.

| Item | Size |
|---|---|
| bit cell, 10T (column pitch by row pitch) | 4.55 um by 3.605 um, 16.40 um2 |
| slice, 16 cells and both ports' periphery | 4.55 um by 129.85 um, 590.8 um2 (array 57.68 um, periphery 72.17 um high) |
| area a bit, periphery included | 36.9 um2 |

The second port makes the cell 36 % larger than the 8T cell (3.70 um by
3.26 um) and doubles the periphery, whose two StrongARM latches of 21.6 um
each take most of its height.

![Column slice layout, on its side](doc/figures/column_layout.png)

## 5. Set-up and use

The sign-off command `signoff` is a required tool. It supplies the kit's
models, runs every bench at its corners, runs DRC, LVS and extraction of the
drawn slice, and judges each figure against the specification's limits. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list of open items in `signoff/pending`.
ngspice 45 with its vlnggen script, Verilator 5 and a C++ compiler (the
start-up FSM runs inside the transient through d_cosim), Icarus Verilog 13,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`), GNU Make and Python 3
with the packages in `requirements.txt` are needed too, and the SKY130 kit
must be under `$PDK_ROOT`.

The main job, the checkerboard pattern at the typical corner with the reference
code on pins, read on both ports, on the extracted slice:

    make pattern

The tests, which are what CI runs (unit tests of the margin extractor, the
read schedule of both ports, the trim search, the offset driver and the model,
then the whole sign-off of the slice and of the macro, with the FSM bench, its
flow and the planted faults):

    make test

`make bench BENCH=access CORNER=ss_n40C_1v62` runs one bench at one corner.
`make reference-codes`, `make kickback`, `make senseamp-offset`,
`make control-timing`, `make read-timing`, `make crossings`,
`make access-step` and `make clock-times` run benches whose results are
recorded under `doc/records`, failures too, and
`make model-mismatch` and `make model-supply` write the model's records there.
`make fsm` runs the FSM testbench and reset test, `make flow` takes the FSM
through the stock OpenROAD flow, `make kick-budget` holds the kickback at its
worst case to 20 mV, `make plots` draws the datasheet's curves from the
last sign-off run, and `make run-times` prints the start and end of each run
of that sign-off. `make signoff` and these targets run one simulation a
core, and no more than free memory holds at the measured peak of one
calibrated run of the macro (`MACRO_RUN_KB` in the Makefile), because every
ngspice run of the macro holds the kit's models for each of its devices.
`JOBS=N` sets the number by hand.

## 6. Benches and CPU time

The CPU time of each bench below is from the CI run of d443796 (section 3).
The job count comes from the free memory at the start of the sign-off and the
measured memory of one macro run (`MACRO_RUN_KB`, 4.6 GB): 5 runs side by side
on 8 cores, because 6 would not fit in the machine's 24.7 GB. The largest
resident memory of one ngspice run, sampled every 5 s during that run, was
4.49 GB. While ngspice expands the netlist it holds 4.82 GB for a few seconds
(`/usr/bin/time` on the pattern deck), because each of the 5400 kit
transistors carries its own copy of its device's 48 binned models (failure
note 24). The model benches run their blocks three at a time, in 2.49 GB in
all (sampled at tt) and the macro transient after them, so a run stays
within one macro's memory (failure note 28). Every macro transient uses
ngspice's KLU solver and a largest time step of 1 ns. The pattern,
calibrated, ripple and mismatch transients run at reltol 2e-3, and the
access, power and model transients at the default 1e-3 (failure notes 24 and
25).

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| pattern (67 cycles) | 1 | 12.8 min | 12.8 min |
| calibrated (FSM in the transient, 128 cycles), 5 corners and 1.5 V | 6 | 21.1 min to 27.3 min | 135.7 min |
| ripple (as calibrated, with the ripple, 122 cycles) | 2 | 24.0 min to 25.9 min | 49.9 min |
| access (20 ps steps in the timed reads) | 2 | 4.1 min to 4.2 min | 8.3 min |
| mismatch (10 samples at tt, one session a sample) | 10 | 3.0 min to 6.1 min | 50.4 min |
| model (blocks and a 5-cycle worst-data transient) | 5 | 6.1 min to 7.3 min | 33.4 min |
| model_code (blocks and the model alone) | 5 | 3.1 min to 3.4 min | 15.9 min |
| power | 1 | 2.8 min wall | 2.8 min wall |
| power_both | 1 | 2.7 min wall | 2.7 min wall |
| fsm (Icarus) | 1 | 0 s wall | 0 s wall |
| fsm_flow (OpenROAD, 2 threads) | 1 | 2.0 min wall | 2.0 min wall |

The benches' own CPU figures in the table add up to 314 min. The slice's
sign-off, the faults and the set-up take the rest. The machine's CPU time
over the whole of `.ci/run` was 335 min, and its wall time 72.7 min with 5
runs side by side. The sign-off starts its runs in the order of its rows,
which list the longest transients first. In that run the five calibrated
runs started at once, the 1.5 V calibrated run at 21.1 min and both ripple
runs at 21.4 min and 21.7 min, and the last run of the rows, power_both,
ended at 62.6 min (`make run-times`, printed by CI). The faults check then
took 9.5 min, most of it the five runs of model_code on the copy with the
reversed REF bus, one at a time. On a machine with 2 cores the same runs
would take about 167 min, over CI's 120 min.

## 7. Documents

| File | Contents |
|---|---|
| `doc/datasheet.rst` | datasheet with every figure, its run and its conditions |
| `doc/design_review.rst` | review findings on the plan and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/records/` | recorded block bench results |
