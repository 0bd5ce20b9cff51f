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
sampled at edge i + 1.

## 3. Results

Every figure below comes from the schematic of every block, simulated by
`signoff sim signoff/baoread.toml BENCH --corner CORNER` at the corner named.
The column slice is not drawn yet, so no figure is from an extracted layout.
The corners are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C) and ff and fs
(1.98 V, 85 C).

| Row | Limit | Bench and corner | Figure |
|---|---|---|---|
| function_typical, bit errors with REF on pins | 0 | pattern, tt | 0 of 512 bits, Q held through 272 bit checks |
| calibrated_errors | 0 | calibrated, tt / ss / sf / ff / fs | 0 of 512 bits at each, Q held between reads |
| window_codes | at least 5 | calibrated, tt / ss / sf / ff / fs | 16 / 16 / 15 / 16 / 16 codes |
| code_clearance | at least 2 | calibrated, tt / ss / sf / ff / fs | 7 codes at each |
| read_margin | at least 100 mV | calibrated, tt / ss / sf / ff / fs | 316.9 / 281.4 / 285.1 / 359.5 / 350.2 mV |
| read_margin_mismatch | at least 60 mV | mismatch, tt, samples 1 and 2 | 323.5 mV and 331.5 mV (window 15 codes, code 7) |
| access_time | at most 4.5 ns | access, ss at -40 C and 85 C | 2.82 ns and 2.97 ns |
| access_time_stretch | at most 3.0 ns | access, ss at -40 C and 85 C | 2.97 ns at 85 C |
| ripple_errors, ripple_margin | 0, above 50 mV | ripple, ss / ff | 0 / 0 errors, 233.6 / 312.7 mV |
| power | at most 0.8 mW | power, tt | 0.579 mW |
| low_supply_stretch | 0 errors | calibrated, tt at 1.5 V | 0 errors, 267.7 mV, window 16 codes |
| setup_errors (own row) | 0 | setup, ss, inputs 1.0 ns before CLK | 0 of 512 bits, 318.5 mV |

The window reaches code 0 at every corner run, so it is bounded by the
ladder's range rather than by the zeros word, and the code chosen is 7. The
mismatch figure comes from two of the ten samples that the sign-off runs.
The rows of the model, the start-up FSM and its flow have no bench yet and are
listed in `signoff/pending` with every other open item.

## 4. Set-up and use

The sign-off command `signoff` is a required tool. It supplies the kit's
models, runs every bench at its corners and judges each figure against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the list of open items
in `signoff/pending`. ngspice 45, GNU Make and Python 3 with the packages in
`requirements.txt` are needed too, and the SKY130 kit must be under
`$PDK_ROOT`.

The main job, the checkerboard pattern at the typical corner with the reference
code on pins:

    make pattern

The tests, which are what CI runs (margin extractor unit tests, then the whole
sign-off run):

    make test

`make bench BENCH=access CORNER=ss_n40C_1v62` runs one bench at one corner.
`make reference-codes` and `make kickback` run block benches whose results are
recorded under `doc/records`. `signoff run` starts six simulations side by
side, because every ngspice run of the macro holds about 3.1 GB of the kit's
models.

## 5. Benches and CPU time

Each bench's CPU time below was measured by `signoff sim` at one corner, with
five or six other simulations running on the same 8 cores, so a quiet machine
is somewhat faster. A macro cycle costs 12 s to 16 s of CPU.

| Bench | Runs in the sign-off | CPU a run | CPU in all |
|---|---|---|---|
| pattern | tt | 18 min | 18 min |
| setup | ss | 16 min | 16 min |
| access | ss at -40 C and 85 C | 2 min | 4 min |
| power | tt | 3.4 min | 3.4 min |
| calibrated | tt, ss, sf, ff, fs, and tt at 1.5 V | 24 min to 32 min | 165 min |
| ripple | ss, ff | 32 min to 34 min | 66 min |
| mismatch | 10 samples at tt | 14.5 min | 145 min |

The whole sign-off run is about 420 min of CPU, which `make signoff` spreads
over six simulations at a time.

## 6. Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings on the plan and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/records/` | recorded block bench results |
