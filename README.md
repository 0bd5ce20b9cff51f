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

Every figure below comes from one run of `bash .ci/run` on a clean clone of
commit 00d9616 with an empty HOME (`signoff run -j 6 signoff/baoread.toml`,
59.1 min wall for the whole of `.ci/run`, 283.6 CPU min), which ended SIGNOFF
OPEN with every failure on the open list. The column slice is the extracted layout with its capacitance, and
the decoder, control, reference and kick replica are schematics. The corners
are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C) and ff and fs (1.98 V, 85 C).
Every margin is the worse of the two sampling instants, when SAE crosses half
supply and when the latch outputs have split by half supply.

| Row | Limit | Bench and corner | Figure |
|---|---|---|---|
| function_typical | 0 errors | pattern, tt, REF on pins at code 7 | 0 of 512 bits, Q held through 272 bit checks |
| calibrated_errors | 0 errors | calibrated, tt / ss / sf / ff / fs | 0 of 512 bits at each, Q held between reads |
| window_codes | at least 5 | calibrated, every corner | 16 codes (0 to 15) at each |
| code_clearance | at least 2 | calibrated, every corner | 7 codes at each (code 7) |
| read_margin | at least 100 mV | calibrated, tt / ss / sf / ff / fs | 289.0 / 258.3 / 253.8 / 318.4 / 325.4 mV |
| read_margin_mismatch | at least 60 mV | mismatch, tt, 10 samples | 279.5 mV at worst (sample 10) |
| mismatch_errors, mismatch_window (own rows) | 0 errors, at least 5 codes | mismatch, tt, 10 samples | 0 errors in every sample, windows of 14 to 16 codes |
| access_time | at most 4.5 ns | access, ss at -40 C and 85 C | 2.32 ns and 2.33 ns |
| access_time_stretch | at most 3.0 ns | access, ss at -40 C and 85 C | 2.33 ns at 85 C |
| ripple_errors, ripple_margin | 0 errors, above 50 mV | ripple, ss / ff | 0 / 0 errors, 229.5 / 291.3 mV |
| power | at most 0.8 mW | power, tt | 0.652 mW |
| low_supply_stretch | 0 errors | calibrated, tt at 1.5 V | 0 errors, 245.5 mV, window 16 codes |
| setup_errors (own row) | 0 errors | calibrated, ss, inputs at the setup and hold limits | 0 of 512 bits |

The window reaches both ends of the ladder at every corner, so the code chosen
is 7. In eight of the ten mismatch samples the ones word fails at code 15 or
at codes 14 and 15, so their windows are 14 or 15 codes and the code chosen is
7, or 6 in sample 2. The decision margin (chosen tap to the nearest failing
tap) is 262.5 mV at worst (sample 2), and 300 mV, a bound set by the ladder's
range, in the two samples whose window spans the ladder.
The ones side sets every margin; the zeros side is 1.27 V to 1.59 V, because
the bitline of a 0 is fully discharged at sense enable. The rows of the model,
the start-up FSM and its flow have no bench yet and are listed in
`signoff/pending` with every other open item.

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

## 4. Layout

The column slice is drawn by `layout/baoread_column.py` (`make layout`) and
signed off on its own by `signoff run signoff/column.toml`: zero errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, and the column
read margin met on the extracted netlist (360.2 / 323.0 / 397.4 mV at tt / ss
/ ff in the slice's own bench). Its planted fault, a missing via between RBL
and the latch input, fails LVS. The slice abuts its neighbours through its word
lines, periphery lines and rails.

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
benches whose results are recorded under `doc/records`, failures too. `make
signoff` and these targets run one simulation a core, and no more than free
memory holds at 3.5 GB a run, because every ngspice run of the macro holds
about 3.1 GB of the kit's models. `JOBS=N` sets the number by hand.

## 6. Benches and CPU time

The CPU time of each bench below is from the CI run of section 3, six
simulations at a time on 8 cores. Every macro transient uses ngspice's KLU
solver, which halved its CPU time against the default at the same result.

| Bench | Runs in the sign-off | CPU a run | CPU in all |
|---|---|---|---|
| column (slice, DRC, LVS, extraction, fault) | tt, ss, ff | under 0.5 min | 0.5 min |
| pattern | tt | 13.7 min | 13.7 min |
| access | ss at -40 C and 85 C | 1.4 min to 1.6 min | 3.0 min |
| power | tt | 2.4 min (wall time of its one thread) | 2.4 min |
| calibrated | tt, ss, sf, ff, fs, and tt at 1.5 V | 23.0 min to 25.5 min | 144.6 min |
| ripple | ss, ff | 27.8 min to 28.0 min | 55.8 min |
| mismatch | 10 samples at tt, 3 to 5 probes each | 5.0 min to 8.1 min | 62.8 min |

The whole CI run took 283.6 CPU min and 59.1 min wall, with nothing else
running. The mismatch samples whose window ends inside the ladder need two
more probes for the edge search, which is most of the rise from the 249 CPU
min of the run before.

## 7. Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings on the plan and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/records/` | recorded block bench results |
