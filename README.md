<!-- ----------------------------------------------------------------------------
  README.md    Baoread SRAM macro, results and set-up
----------------------------------------------------------------------------- -->

# Baoread

Baoread is a 16-word by 16-bit SRAM macro on SKY130 built from read-decoupled
8T cells. Each cell is a 6T storage core with its own two-transistor read stack
on a read word line (RWL) and a single-ended read bitline (RBL), so a read never
disturbs the stored node. One StrongARM latch per column compares RBL with a
shared reference VREF, a tap of a res_high_po ladder between VDD and VSS chosen
by a 4-bit code, so VREF follows the precharged bitline when the supply moves.
The macro reads a full word at 100 MHz from 1.62 V to 1.98 V and -40 C to 85 C.

Every block is a hand-written ngspice subcircuit on nfet_01v8, pfet_01v8 and
res_high_po. The decoder, the column and the macro are regular and are typed
out by `netlist/generate.py`, which is committed beside them. The column slice
(16 cells, bitline periphery and sense amplifier) is drawn by
`layout/baoread_column.py` with klayout.db, and every macro bench simulates its
extraction inside the schematic decoder, control and reference.

## 1. Block diagram

The control block latches every input while CLK is high and makes the clock
phases. The decoder turns on one word line, and each of the 16 columns holds 16
cells, the bitline periphery and a sense amplifier. A kick replica beside the
reference gives back the charge that the 16 latches draw from VREF at sense
enable.

```
   CLK  A[3:0]  EN  WE  D[15:0]  REF[3:0]
    |     |      |   |     |        |
 +--v-----v------v---v-----v--------v--+
 | baoread_control                     |
 | 26 input latches, CLK phases,       |--- PREB, WDE, SAE, DL[15:0] ----------+
 | latch enable, SAE inverter chain    |                                       |
 +----+---------------+----------------+                                       |
      | RL[3:0]       | AL[3:0], RDEN, WREN                                    |
 +----v-----------+ +-v--------------------+    +------------------------------v--+
 | baoread_       | | baoread_decoder      |    | baoread_column x 16             |
 | reference      | | 2 predecoders,       |--->| 16 cells (baoread_bitcell),     |
 | 48-unit ladder,| | 16 row gates,        |    | precharge, keeper, write driver |
 | 16 tap switches| | RWL and WWL drivers  |    | (baoread_bitline), StrongARM    |
 | VREF decoupling| +----------------------+    | latch and Q driver              |---> Q[15:0]
 | kick replica   |                             | (baoread_senseamp)              |
 +-------+--------+                             |                                 |
         +----------------- VREF -------------->|                                 |
                                                +---------------------------------+
```

## 2. Pins

The macro has the following pins. Inputs are captured at the rising edge of
CLK with at most 1.0 ns of setup and 0.2 ns of hold.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 100 MHz, rising edge active |
| A[3:0] | input | word address |
| EN | input | 1 performs a read or a write |
| WE | input | 1 writes D, 0 reads |
| D[15:0] | input | write data |
| REF[3:0] | input | reference code, latched like the other inputs |
| Q[15:0] | output | read data, held until the next read, 10 fF load each |

A command captured at edge i executes in cycle i, and its read data can be
sampled at edge i + 1. The start-up FSM (`rtl/baoread_cal.sv`) sits between
the user port and these pins. After reset it writes two calibration words,
sweeps REF over the 16 codes, sets the midpoint of the passing window and
raises READY at edge 55, then passes the user port to the macro. Its ports and
sequence are in the datasheet.

## 3. Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of
commit bc49a64 with an empty HOME (`signoff run -j 6 signoff/baoread.toml`,
46.5 min wall for the whole of `.ci/run`, 221 CPU min), which ended SIGNOFF
PASS for the slice and for the macro, with 30 of 30 rows met and every planted
fault caught. The column slice is the extracted layout with its capacitance,
and the decoder, control, reference and kick replica are schematics. The
corners are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C) and ff and fs
(1.98 V, 85 C). Every margin is the worse of the two sampling instants, when
SAE crosses half supply and when the latch outputs have split by half supply.
The datasheet, `doc/datasheet.rst`, gives the same figures with their
conditions and curves.

| Row | Limit | Bench and corner | Figure |
|---|---|---|---|
| function_typical | 0 errors | pattern, tt, REF on pins at code 7 | 0 of 512 bits, Q held through 272 bit checks |
| calibrated_errors | 0 errors | calibrated (FSM in the transient), tt / ss / sf / ff / fs | 0 of 512 bits at each, Q held between reads |
| window_codes | at least 5 | calibrated, every corner | 16 codes (0 to 15) at each |
| code_clearance | at least 2 | calibrated, every corner | 7 codes at each (code 7, chosen by the FSM) |
| read_margin | at least 100 mV | calibrated, tt / ss / sf / ff / fs | 288.4 / 257.1 / 260.3 / 319.8 / 321.0 mV |
| read_margin_mismatch | at least 60 mV | mismatch, tt, 10 samples | 283.3 mV at worst (sample 8) |
| mismatch_errors, mismatch_window (own rows) | 0 errors, at least 5 codes | mismatch, tt, 10 samples | 0 errors in every sample, windows of 14 to 16 codes |
| access_time | at most 4.5 ns | access, ss at -40 C and 85 C | 2.33 ns and 2.33 ns |
| access_time_stretch | at most 3.0 ns | access, ss at -40 C and 85 C | 2.33 ns at 85 C |
| ripple_errors, ripple_margin | 0 errors, above 50 mV | ripple (FSM in the transient), ss / ff | 0 / 0 errors, 230.9 / 286.4 mV |
| power | at most 0.8 mW | power, tt | 0.651 mW |
| model_agreement | at most 25 mV | model, tt / ss / sf / ff / fs | 0.9 / 2.2 / 7.1 / 4.6 / 3.6 mV |
| fsm_failures, fsm_checks, fsm_reset_unknowns | 0, at least 1, 0 | fsm (Icarus) | 0 failures in 1700 checks, 0 unknown outputs |
| flow_route_violations, flow slack | 0, at least 0 | fsm_flow, ss 100 C 1.60 V and ff -40 C 1.95 V, 5 % derate | 0 violations, setup 1.007 / 4.232 ns, hold 0.645 / 0.168 ns |
| low_supply_stretch | 0 errors | calibrated, tt at 1.5 V | 0 errors, 245.2 mV, window 16 codes |
| setup_errors (own row) | 0 errors | calibrated, ss, user port at the setup and hold limits | 0 of 512 bits |
| fsm_code_agreement, fsm_calibration_failed (own rows) | 0, 0 | calibrated, every corner | the FSM's code equals the midpoint of the window read from Q, CAL_FAIL low |

The window reaches both ends of the ladder at every corner, so the code chosen
is 7. In eight of the ten mismatch samples the ones word fails at code 15 or
at codes 14 and 15, so their windows are 14 or 15 codes and the code chosen is
7, or 6 in sample 2. The decision margin (chosen tap to the nearest failing
tap) is 262.5 mV at worst (sample 2). The ones side sets every margin; the
zeros side is 1.29 V to 1.58 V, because the bitline of a 0 is fully
discharged at sense enable. The model's margins at code 7 are 290.9 / 262.0 /
251.5 / 314.7 / 323.9 mV at tt / ss / sf / ff / fs, against 291.7 / 264.2 /
258.6 / 319.2 / 320.4 mV from the model bench's own macro transient.
`signoff/pending` lists no open item.

Four planted faults, each a patch that the faults check applies to a copy,
are caught in that run. Their checks are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| `column_missing_rbl_via` (layout) | via from RBL to one finger of the latch input left out | LVS of the slice |
| `bitcell_read_stack_on_q` (circuit) | read stack of the cell schematic gated by Q instead of QB | LVS of the slice |
| `reference_thin_decoupling` (circuit) | the four VREF decoupling devices at the minimum width of 0.42 um instead of 3.9 um | `make kick-budget`, 41.8 mV against 20 mV at sf, -40 C, code 15 |
| `fsm_compare_early` (logic) | each calibration read compared one edge after its launch | FSM bench, 281 failures |

The thin decoupling moves the model's figures too. A model bench run by hand
on the patched copy at sf, -40 C gives 0.328 pF on VREF instead of 0.765 pF
and a kick of 41.8 mV instead of 20.6 mV at code 7, and the model still agrees
with its macro transient within 3.9 mV (276.5 mV against 280.4 mV, since the
dip of VREF widens the ones side).

Block benches, run on the schematic by `benches/blocks/run_block.sh` through
the make targets below and recorded under `doc/records`, give the following.

| Figure | Target | Result |
|---|---|---|
| SAE after the bitline of a 0, 3 sigma weak stack | `make read-timing` | 0.32 ns at least (ff, 85 C, 1.98 V), 0.70 ns at ss, -40 C |
| Latch offset before trim, 64 latches | `make senseamp-offset` | 0.1 mV mean and 17.0 mV sigma at tt, 0.1 mV and 16.5 mV at ss, 0.1 mV and 17.6 mV at ff |
| Latch hysteresis towards the value held | `make senseamp-offset` | 13.9 mV at tt, 8.7 mV at ss, 20.7 mV at ff |
| VREF capacitance with the latch inputs and wire, every code | `make reference-codes` | 0.734 pF to 0.744 pF |
| VREF 1 mV settling of one code step | `make reference-codes` | 15.9 ns at worst (sf, -40 C) |
| VREF kickback at sense enable, 10 ns reads | `make kickback` | 17.7 mV at worst (sf, -40 C, code 15) |
| Window and margin over 100 mismatch samples, model | `make model-mismatch` | windows of 14 to 16 codes, code 6 or 7, 290.9 mV least margin, 261.2 mV least decision margin |
| Read error rate from 1.5 V to 1.98 V at tt, model | `make model-supply` | window 0 to 15 and code 7 at every supply, margin 239.4 mV to 317.0 mV, error rate of a read 1e-31 or less |

## 4. Layout

The column slice is drawn by `layout/baoread_column.py` (`make layout`) and
signed off on its own by `signoff run signoff/column.toml`: zero errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, and the column
read margin met on the extracted netlist (360.2 / 323.0 / 397.4 mV at tt / ss
/ ff in the slice's own bench). Its two planted faults, a missing via between
RBL and the latch input and a cell schematic whose read stack is gated by Q,
fail LVS. The slice abuts its neighbours through its word lines, periphery
lines and rails.

| Item | Size |
|---|---|
| bit cell (column pitch by row pitch) | 3.70 um by 3.26 um, 12.06 um2 |
| slice, 16 cells and periphery | 3.70 um by 86.19 um, 321.1 um2 (periphery 34.03 um high) |
| area a bit, periphery included | 19.9 um2 |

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
code on pins, on the extracted slice:

    make pattern

The tests, which are what CI runs (unit tests of the margin extractor, the
trim search, the offset driver and the model, then the whole sign-off of the
slice and of the macro, with the FSM bench, its flow and the planted faults):

    make test

`make bench BENCH=access CORNER=ss_n40C_1v62` runs one bench at one corner.
`make reference-codes`, `make kickback`, `make senseamp-offset`,
`make control-timing`, `make read-timing` and `make crossings` run block
benches whose results are recorded under `doc/records`, failures too, and
`make model-mismatch` and `make model-supply` write the model's records there.
`make fsm` runs the FSM testbench and reset test, `make flow` takes the FSM
through the stock OpenROAD flow, `make kick-budget` holds the kickback at its
worst case to 20 mV, and `make plots` draws the datasheet's curves from the
last sign-off run. `make signoff` and these targets run one simulation a core, and no more than free
memory holds at 3.5 GB a run, because every ngspice run of the macro holds
about 3.1 GB of the kit's models. `JOBS=N` sets the number by hand.

## 6. Benches and CPU time

The CPU time of each bench below is from the CI run of section 3, six
simulations at a time on 8 cores. Every macro transient uses ngspice's KLU
solver and a largest time step of 1 ns.

| Bench | Runs in the sign-off | CPU a run | CPU in all |
|---|---|---|---|
| column (slice, DRC, LVS, extraction, two faults) | tt, ss, ff | under 0.5 min | 0.5 min |
| pattern | tt | 10.3 min | 10.3 min |
| access | ss at -40 C and 85 C | 1.1 min to 1.3 min | 2.3 min |
| power | tt | 1.9 min (wall time of its one thread) | 1.9 min |
| calibrated (FSM in the transient, 122 cycles) | tt, ss, sf, ff, fs, and tt at 1.5 V | 16.5 min to 18.9 min | 106.4 min |
| ripple (as calibrated, with the ripple) | ss, ff | 19.6 min to 20.3 min | 39.9 min |
| mismatch | 10 samples at tt, 3 to 5 probes each | 3.1 min to 5.4 min | 41.4 min |
| model (blocks and one trim probe) | tt, ss, sf, ff, fs | 2.5 min to 3.2 min | 14.0 min |
| fsm (Icarus, lint) | one run | under 0.1 min | under 0.1 min |
| fsm_flow (OpenROAD, sky130_fd_sc_hd) | one run on 2 cores | 1.9 min wall (2.8 CPU min in a run of the same script by hand) | about 2.8 min |
| faults (FSM compare, thin decoupling) | one run each, side by side | 58 s wall for both | about 1.5 min |

The whole CI run took 221 CPU min and 46.5 min wall, with nothing else
running. The sign-off of the macro itself took 45 min of it (2701 s for its
rows and 58 s for its faults).

## 7. Documents

| File | Contents |
|---|---|
| `doc/datasheet.rst` | datasheet with every figure, its run and its conditions |
| `doc/design_review.rst` | review findings on the plan and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/records/` | recorded block bench results |
