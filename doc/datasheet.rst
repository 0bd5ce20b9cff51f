.. ------------------------------------------------------------------------------
.. datasheet.rst    Baoread SRAM macro datasheet
.. ------------------------------------------------------------------------------

Baoread 16 x 16 read-decoupled SRAM macro
=========================================

1. Description
--------------

Baoread is a 16-word by 16-bit SRAM macro on SKY130 for 100 MHz operation from
1.62 V to 1.98 V and -40 C to 85 C, with one read-and-write port (A) and one
read port (B). Each cell is a 6T storage core with two two-transistor read
stacks, one on each port's read word line (RWL, RWLB) and single-ended read
bitline (RBL, RBLB), so a read never disturbs the stored node and both ports
keep their whole read current when they read the same word. A StrongARM latch
in each column and port compares its bitline with that port's reference, VREF
or VREFB, taps of one 48-unit res_high_po ladder between VDD and VSS chosen by
a 4-bit code. The taps lie between 0.667 VDD and 0.979 VDD, so the references
follow the precharged bitline when the supply moves. A start-up FSM
(``baoread_cal``) writes two calibration words, sweeps the code with both
ports reading, and sets the midpoint of the window that both pass before it
raises READY.

The macro has five blocks: the 10T array, a static row decoder with port A's
read and write word-line drivers and port B's read word-line drivers, the
bitline periphery (precharge and PMOS keeper on each bitline, write driver),
two StrongARM latches a column with buffered outputs, a set-reset latch and a
driver for 10 fF each, and the reference with its tap switches, decoupling and
kick replica for each node. A control block latches the inputs and makes the
clock phases and the two sense enables (SAE, SAEB) from CLK through one
inverter chain, each enable gated by its own port's read.

::

   user port A (A, EN, WE, D), B (BA, BEN)   CLK   RST_N
            |                                 |      |
   +--------v---------------------------------v------v---+
   | baoread_cal (start-up FSM, SystemVerilog)           |---> READY, CAL_FAIL
   +--------+--------------------------------------------+
            | A, EN, WE, D, REF[3:0], BA, BEN       ^ Q[15:0], BQ[15:0]
   +--------v---------------------------------------+---------------------+
   | baoread_control: 31 input latches, CLK phases, SAE and SAEB          |
   | baoread_decoder: predecoders, row gates, RWL, WWL and RWLB drivers   |
   | baoread_reference: ladder, two tap sets, decoupling, kick replicas   |
   | baoread_column x 16: 16 cells, periphery, two latches, Q and BQ      |
   +----------------------------------------------------------------------+

2. Pins
-------

The macro pins are listed below. Inputs are captured at the rising edge of
CLK by transparent-low latches.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - CLK
     - input
     - 100 MHz, rising edge active
   * - A[3:0]
     - input
     - port A word address
   * - EN
     - input
     - 1 performs a port A read or write
   * - WE
     - input
     - 1 writes D, 0 reads
   * - D[15:0]
     - input
     - write data
   * - REF[3:0]
     - input
     - reference code, from the FSM
   * - BA[3:0]
     - input
     - port B read address
   * - BEN
     - input
     - 1 reads port B
   * - Q[15:0]
     - output
     - port A read data, held until the next port A read, 10 fF load each
   * - BQ[15:0]
     - output
     - port B read data, held until the next port B read, 10 fF load each

The FSM sits between the user port and the macro. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - the macro's CLK, and an active-low reset released in step with clk
   * - user_a, user_en, user_we, user_d, user_ba, user_ben
     - input
     - user ports A and B, passed to the macro once READY is high
   * - mem_q[15:0], mem_bq[15:0]
     - input
     - the macro's Q and BQ
   * - mem_a, mem_en, mem_we, mem_d, mem_ref, mem_ba, mem_ben
     - output
     - to the macro's A, EN, WE, D, REF, BA and BEN
   * - ready
     - output
     - high from edge 55 after reset release
   * - cal_fail
     - output
     - high with READY when the passing window is shorter than 5 codes

3. Timing
---------

A command captured at edge i executes in cycle i, and its read data can be
sampled at edge i + 1, on either port. Port B may read in any cycle, also
while port A writes. A port B read of the word that port A writes in the same
cycle returns the old word: the write word line rises only after the sense
chain and four more stacked stages, when port B's latches have resolved. The
timing at the macro pins is given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - clock period
     - 10 ns
     - every bench
   * - minimum CLK high time
     - 4.0 ns
     - ``make clock-times``, extracted slice, ss, -40 C, 1.62 V
   * - minimum CLK low time
     - 3.5 ns
     - ``make clock-times``, extracted slice, ss, -40 C, 1.62 V
   * - input setup before CLK
     - 1.0 ns at most
     - calibrated bench, every corner, inputs at the limit (``CI``)
   * - input hold after CLK
     - 0.2 ns at most
     - calibrated bench, every corner, inputs at the limit (``CI``)
   * - read access, CLK to Q at half supply, 10 fF
     - 2.83 ns at ss, -40 C and 2.78 ns at ss, 85 C
     - access bench, extracted slice (``CI``)
   * - read access, CLK to BQ at half supply, 10 fF
     - 2.87 ns at ss, -40 C and 2.81 ns at ss, 85 C
     - access bench, extracted slice (``CI``)
   * - SAE after the bitline of a 0, 3 sigma weak stack
     - 0.42 ns at least
     - ``make read-timing``, schematic
   * - write word line after a port B latch split, same word
     - 0.603 ns at ff, -40 C
     - ``make read-timing``, schematic, old word read in all 24 runs, one
       marked failed by its operating point (failure notes 20 and 25)

The CLK high time is bounded by the write, which starts late (WREN 2.95 ns
after CLK at ss, -40 C, 1.62 V in ``make control-timing``) and ends when CLK
falls. With 4.0 ns high the last timed cell (words 0, 1 and 5) flips 3.55 ns
after CLK at ss, 0.45 ns before CLK falls. With 3.5 ns high it flips at
3.49 ns at ss and at 3.16 ns at sf, so ss is the worst corner although sf has
the harder cell, and at 3.0 ns high none of the 88 timed flips happens and
560 of 1120 bits read wrong. The low time is bounded by bitline precharge,
latch reset and decoder settling, slowest at ss, -40 C, 1.62 V. With 3.5 ns
low the least read margin is 226.0 mV, and even 2.5 ns low reads without
error at 226.5 mV, against 231.4 mV with 6.5 ns low.

In the calibrated transient the FSM's outputs reach the macro pins between
0.204 ns and 0.364 ns after CLK there over the five corners. The user port
is held at least 0.180 ns and set up at least 0.952 ns at the pins, so
these runs test the macro slightly beyond its setup and hold limits (``CI``). The FSM itself
was taken through the stock OpenROAD flow on sky130_fd_sc_hd (``bash
flow/run.sh``), with a 5 % derate, the 0.2 ns hold and 1.0 ns setup of the
macro pins as output delays, and Q and BQ valid 4.5 ns after the edge.

.. list-table::
   :header-rows: 1

   * - Corner of the standard cells
     - Setup slack
     - Hold slack
   * - ss, 100 C, 1.60 V
     - 0.375 ns
     - 0.641 ns
   * - ff, -40 C, 1.95 V
     - 3.955 ns
     - 0.174 ns

The routed FSM has no route violation.

4. Electrical characteristics
-----------------------------

The figures below come from the calibrated bench (``CI``): one transient at
each corner that runs the FSM through d_cosim from reset through READY,
then writes the checkerboard and its inverse over all 16 words and reads every
word on both ports in both polarities through the FSM's user ports, and ends
with the cases of one port beside the other. The column slices are the
extracted layout, the decoder, control, reference and kick replicas are
schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD, temperature
     - Bit errors, port A / port B
     - Window (codes)
     - Chosen code
     - Read margin, port A / port B
   * - tt
     - 1.80 V, 27 C
     - 0 / 0
     - 0 to 15
     - 7
     - 280.3 / 252.3 mV
   * - ss
     - 1.62 V, -40 C
     - 0 / 0
     - 0 to 15
     - 7
     - 253.2 / 227.0 mV
   * - sf
     - 1.62 V, -40 C
     - 0 / 0
     - 0 to 15
     - 7
     - 251.6 / 220.1 mV
   * - ff
     - 1.98 V, 85 C
     - 0 / 0
     - 0 to 15
     - 7
     - 309.1 / 282.7 mV
   * - fs
     - 1.98 V, 85 C
     - 0 / 0
     - 0 to 15
     - 7
     - 308.3 / 284.4 mV
   * - tt, 1.5 V
     - 1.50 V, 27 C
     - 0 / 0
     - 0 to 15
     - 7
     - 235.2 / 211.4 mV

Q and BQ hold their words through every write, idle cycle and read on the
other port between their own reads at every corner, a port B read of the word
that port A writes in the same cycle returns the old word in all 32 bits at
every corner, and CAL_FAIL stays low.

5. Read margin, window and code
-------------------------------

The read margin is RBL - VREF at the latch inputs for a stored 1 and
VREF - RBL for a stored 0, on either port, taken when SAE crosses half supply
and again when that column's latch outputs have split by half supply, and the
worse of the two over every read, column and port is reported. The bitline of
a 0 is fully discharged at sense enable at every corner, so the zeros word
reads at every tap and the window always starts at code 0. Only the ones-side
edge bounds the window, and the midpoint rule chooses code 7. The ones side
sets every margin, at the split instant, because the bitline of a 1 floats
and droops while its own latch decides, and port B's shorter bitline droops
more (failure note 19). The zeros-side margin is above 1.2 V.

The read model (``model/``) predicts the margin of each port from block
simulations of the same corner: the bitline of a 1 with its couplings (the
other port's bitline of the same column among them), keeper and the leakage
of 15 read stacks, the precharge device that pulls it back towards the supply
while PREB rises, the bitline of a 0 from the read-stack current, each
reference node at each tap with its settling, its data-dependent kick and
what the read before left on it, and the latch offset before trim. The model
bench then runs a short macro transient at the model's code, with worst data
in every column on both ports, and compares the two at both instants on both
ports. The table gives the model bench of the CI run. The margin of the worse
port lies at the split at every corner, and the specification's 25 mV limit
holds there. At sense enable the aim is 12.5 mV, which port B misses at fs
by 0.5 mV (failure note 26).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model margin
     - Transistor margin, worst data
     - Difference (limit 25 mV)
     - Difference at sense enable, worse port
     - Model's kick at sense enable
   * - tt
     - 262.5 mV
     - 264.5 mV
     - 1.96 mV
     - 11.3 mV
     - 4.7 mV
   * - ss
     - 238.5 mV
     - 243.0 mV
     - 4.50 mV
     - 3.4 mV
     - 3.0 mV
   * - sf
     - 231.7 mV
     - 237.6 mV
     - 5.93 mV
     - 10.1 mV
     - 4.5 mV
   * - ff
     - 289.4 mV
     - 291.2 mV
     - 1.84 mV
     - 6.5 mV
     - 6.9 mV
   * - fs
     - 295.5 mV
     - 294.5 mV
     - 1.00 mV
     - 13.0 mV
     - 4.8 mV

The model's margin at its own calibrated code is held to 100 mV at every
corner by the own row model_margin, from the bench model_code, which runs the
same blocks and the model without the transient. A REF bus reversed at the
reference's decoder (planted fault ``reference_code_reversed``) leaves the
calibration passing and takes that margin to 13.9 mV to 22.9 mV (faults
check of the CI run, extracted slice, failure note 27).

The two figures below were drawn by ``doc/plots.py`` from the calibrated
and model runs of the CI run of d443796. The
first shows the ones-side margin of each port against the code at each
corner, from the reads of the calibration sweep of the calibrated transient
(points, port A filled and port B open) and from the model (lines, port B
dashed).

.. image:: figures/margin_code.png

The next figure shows CLK, SAE, VREF, the bitlines of a 1 and a 0 and their Q
during a read of the checkerboard at ss, -40 C, 1.62 V.

.. image:: figures/read_ss.png

6. Mismatch
-----------

The mismatch bench draws 10 fixed-seed samples of the whole macro at tt,
mismatch on both ports' read stacks and latches, finds both window edges of
each by a trim search in which both ports read both calibration words, and
reads them at the midpoint. All probes of a sample run in one ngspice
session. Every one of the 10 samples reads without error. The windows are
14 to 16 codes and the chosen code is 6 to 7. The least read margin is
259.8 mV, and the least decision margin (chosen tap to the nearest failing
tap, which carries the latch offset) is 262.5 mV (``CI``).

The model draws 100 samples of its own (``make model-mismatch``, both ports,
block parameters from the extracted column at tt). Every sample finds a window
of 14 or 15 codes and chooses code 6 or 7, with a model margin of 262.5 mV and
a decision margin of 255.6 mV at least.

7. Latch offset before trim
---------------------------

The ladder code is shared by all 16 columns, so the latch offset is not
trimmed. ``make senseamp-offset`` (64 latches with mismatch, schematic) gives
the following. The buffered outputs load OUTP and OUTN alike whatever the
set-reset latch holds, so the latch no longer favours the value held.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Standard deviation
     - Hysteresis towards the value held
   * - tt
     - 0.5 mV
     - 16.8 mV
     - 0.00 mV
   * - ss
     - 0.4 mV
     - 15.9 mV
     - 0.21 mV
   * - ff
     - 0.7 mV
     - 17.6 mV
     - 0.00 mV

The model bench cuts the port A latch from the extracted slice at each corner.
With no mismatch it gives the systematic offsets below (failure note 18), and
with mismatch, 20 latches give a spread of 22.0 mV to 25.1 mV standard deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - After a held 0
     - After a held 1
   * - tt
     - -5.7 mV
     - -5.0 mV
   * - ss
     - -2.8 mV
     - -3.7 mV
   * - sf
     - -15.8 mV
     - -14.7 mV
   * - ff
     - -8.1 mV
     - -7.2 mV
   * - fs
     - -8.7 mV
     - -8.2 mV

8. Latch noise (estimate)
-------------------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The latch noise is therefore an estimate: the model bench holds
the latch in its integration phase, runs ``.noise``, and integrates the
input-referred density from 1 kHz to 1/(2T), where T is the time from sense
enable to the split of the outputs. The estimate is 0.60 mV to 0.79 mV rms over the corners,
small against the offset spread. The model's error rate of one read at the
chosen code, from margin over offset and noise, is below 1e-25 at every corner run.
Over the supply at tt (``make model-supply``, 1.50 V to 1.98 V) it stays
below 1e-24, as the model's margin falls from 288.8 mV to 222.4 mV.

9. Supply ripple
----------------

With a 100 mV peak-to-peak square ripple of 1 ns edges at 37 MHz on the
supply, fed through 2 Ohm, the ripple bench of the CI run (the calibrated
transient with the FSM and the ripple, both ports reading) gives the
following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors, both ports
     - Read margin
   * - ss, 1.62 V, -40 C
     - 0 of 1024
     - 195.1 mV
   * - ff, 1.98 V, 85 C
     - 0 of 1024
     - 256.4 mV

10. Power
---------

The average power at 100 MHz, alternating reads and writes on port A at tt,
1.80 V, 27 C, is 0.789 mW (power bench, extracted slice, ``CI``), against
0.8 mW. With port B reading another word in every read cycle it is
1.047 mW, over the same figure (failure note 23).

11. Area
--------

Only the column slice and the FSM are drawn. The decoder, control and
reference are schematics, so the macro has no total area yet.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
   * - bit cell, 10T
     - 4.55 um by 3.605 um, 16.40 um2
   * - column slice, 16 cells and both ports' periphery
     - 4.55 um by 129.85 um, 590.8 um2
   * - 16 slices
     - 9453 um2
   * - start-up FSM, routed on sky130_fd_sc_hd
     - 4394 um2 at 60 % utilization

.. image:: figures/column_layout.png

12. Calibration sequence
------------------------

After reset the FSM launches one command a cycle. A command launched at edge i
is captured at edge i + 1, and its Q is compared at edge i + 2.

.. list-table::
   :header-rows: 1

   * - Edges after reset release
     - Action
   * - 1, 2
     - write all ones to word 0, all zeros to word 15
   * - 3 to 50
     - for code k = 0 to 15: launch REF = k, then read word 0 on port A and
       word 15 on port B, then word 15 on port A and word 0 on port B
   * - 51, 52
     - compare the last two reads
   * - 53
     - launch REF = midpoint of the longest run of passing codes (lowest
       run on a tie), rounded down
   * - 54
     - idle, so the last REF step settles
   * - 55
     - raise READY, and CAL_FAIL when the run is shorter than 5 codes

A code passes when all four reads are exact. The FSM follows the current and
the longest run of passing codes as each code's second read is compared, so no search over all 16 codes is left for the
end. After READY both user ports pass to the macro and REF holds the chosen
code.

13. Conditions of the figures
-----------------------------

Every figure above names its source. The table below gives the runs.

.. list-table::
   :header-rows: 1

   * - Source
     - Run
     - Circuit
   * - ``CI``
     - ``bash .ci/run`` on a clean clone of commit d443796 with an empty
       HOME, which ran ``signoff run -j 5 signoff/baoread.toml``
     - extracted column slice with capacitance, schematic decoder, control,
       reference and kick replicas, kit buffers on every pin
   * - model bench
     - the same CI run, bench ``model`` at each corner
     - model from block simulations (extracted slice and latch, schematic
       reference), compared with a macro transient as above
   * - ``make`` targets
     - block benches recorded under ``doc/records``
     - schematic, or the model where named
   * - flow
     - ``bash flow/run.sh`` as bench fsm_flow of the same CI run, final routed
       layout with the flow's extraction
     - FSM on sky130_fd_sc_hd
   * - FSM bench
     - ``bash benches/fsm/run.sh`` in Icarus as bench fsm of the same CI run:
       0 failures in 2788 checks, 0 unknown outputs after reset
     - RTL against a behavioural macro of the same latency on both ports

Corners are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C, high resistors and
capacitors) and ff and fs (1.98 V, 85 C, low resistors and capacitors). The
pattern, calibrated, ripple and mismatch transients run at reltol 2e-3, and
the access, power and model transients at the default 1e-3 (failure notes 24
and 25).
