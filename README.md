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
out by `netlist/generate.py`, which is committed beside them.

## 1. Block diagram

The control block latches every input while CLK is high and makes the clock
phases. The decoder turns on one word line, and each of the 16 columns holds 16
cells, the bitline periphery and a sense amplifier.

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
 +-------+--------+                             | (baoread_senseamp)              |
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

RESULTS_TABLE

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

CPU_TABLE

## 6. Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings on the plan and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/records/` | recorded block bench results |
