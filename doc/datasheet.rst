.. ------------------------------------------------------------------------------
.. datasheet.rst    Baoread SRAM macro datasheet
.. ------------------------------------------------------------------------------

Baoread 16 x 16 read-decoupled SRAM macro
=========================================

1. Description
--------------

Baoread is a 16-word by 16-bit SRAM macro on SKY130 for 100 MHz operation from
1.62 V to 1.98 V and -40 C to 85 C. Each cell is a 6T storage core with a
two-transistor read stack on its own read word line (RWL) and single-ended read
bitline (RBL), so a read never disturbs the stored node. A StrongARM latch in
each column compares RBL with a reference VREF, a tap of a 48-unit res_high_po
ladder between VDD and VSS chosen by a 4-bit code. The taps lie between
0.667 VDD and 0.979 VDD, so VREF follows the precharged bitline when the
supply moves. A start-up FSM (``baoread_cal``) writes two calibration words,
sweeps the code, and sets the midpoint of the passing window before it raises
READY.

The macro has five blocks: the 8T array, a static 4-to-16 row decoder with
word-line drivers, the bitline periphery (precharge, PMOS keeper, write
driver), one StrongARM latch a column with an SR latch and a Q driver for
10 fF, and the reference ladder with its transmission-gate tap selector, MOS
decoupling and a kick replica. A control block latches the inputs and makes
the clock phases and sense enable (SAE) from CLK through an inverter chain.

::

   user port (A, EN, WE, D)       CLK   RST_N
            |                      |      |
   +--------v----------------------v------v---+
   | baoread_cal (start-up FSM, SystemVerilog)|---> READY, CAL_FAIL
   +--------+---------------------------------+
            | A, EN, WE, D, REF[3:0]        ^ Q[15:0]
   +--------v-------------------------------+--------------------------+
   | baoread_control: 26 input latches, CLK phases, SAE chain          |
   | baoread_decoder: predecoders, row gates, RWL and WWL drivers      |
   | baoread_reference: ladder, tap selector, decoupling, kick replica |
   | baoread_column x 16: 16 cells, periphery, StrongARM latch, Q      |
   +--------------------------------------------------------------------+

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
     - word address
   * - EN
     - input
     - 1 performs a read or a write
   * - WE
     - input
     - 1 writes D, 0 reads
   * - D[15:0]
     - input
     - write data
   * - REF[3:0]
     - input
     - reference code, from the FSM
   * - Q[15:0]
     - output
     - read data, held until the next read, 10 fF load each

The FSM sits between the user port and the macro. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - the macro's CLK, and an active-low reset released in step with clk
   * - user_a, user_en, user_we, user_d
     - input
     - user port, passed to the macro once READY is high
   * - mem_q[15:0]
     - input
     - the macro's Q
   * - mem_a, mem_en, mem_we, mem_d, mem_ref
     - output
     - to the macro's A, EN, WE, D and REF
   * - ready
     - output
     - high from edge 55 after reset release
   * - cal_fail
     - output
     - high with READY when the passing window is shorter than 5 codes

3. Timing
---------

A command captured at edge i executes in cycle i, and its read data can be
sampled at edge i + 1. The timing at the macro pins is given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - clock period
     - 10 ns
     - every bench
   * - input setup before CLK
     - 1.0 ns at most
     - calibrated bench, every corner, inputs at the limit (``CI``)
   * - input hold after CLK
     - 0.2 ns at most
     - calibrated bench, every corner, inputs at the limit (``CI``)
   * - read access, CLK to Q at half supply, 10 fF
     - 2.33 ns at ss, -40 C and at ss, 85 C
     - access bench, extracted slice (``CI``)
   * - SAE after the bitline of a 0, 3 sigma weak stack
     - 0.32 ns at least
     - ``make read-timing``, schematic

In the calibrated transient the FSM's outputs reach the macro pins between
0.198 ns and 0.312 ns after CLK there over the five corners, and 0.189 ns at
the earliest under supply ripple at ss. The user port is held at least 0.182
ns and set up at least 0.884 ns at the pins (ss, -40 C), so these runs test
the macro slightly beyond its setup and hold limits (``CI``). The FSM itself
was taken through the stock OpenROAD flow on sky130_fd_sc_hd (``bash
flow/run.sh``), with a 5 % derate, the 0.2 ns hold and 1.0 ns setup of the
macro pins as output delays, and Q valid 4.5 ns after the edge.

.. list-table::
   :header-rows: 1

   * - Corner of the standard cells
     - Setup slack
     - Hold slack
   * - ss, 100 C, 1.60 V
     - 1.007 ns
     - 0.645 ns
   * - ff, -40 C, 1.95 V
     - 4.232 ns
     - 0.168 ns

The routed FSM has no route violation.

4. Electrical characteristics
-----------------------------

The figures below come from the calibrated bench of the CI run: one transient
at each corner that runs the FSM through d_cosim from reset through READY,
then writes and reads the checkerboard and its inverse over all 16 words
through the FSM's user port. The column slices are the extracted layout, the
decoder, control, reference and kick replica are schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD, temperature
     - Bit errors of 512
     - Window (codes)
     - Chosen code
     - Read margin
   * - tt
     - 1.80 V, 27 C
     - 0
     - 0 to 15
     - 7
     - 288.4 mV
   * - ss
     - 1.62 V, -40 C
     - 0
     - 0 to 15
     - 7
     - 257.1 mV
   * - sf
     - 1.62 V, -40 C
     - 0
     - 0 to 15
     - 7
     - 260.3 mV
   * - ff
     - 1.98 V, 85 C
     - 0
     - 0 to 15
     - 7
     - 319.8 mV
   * - fs
     - 1.98 V, 85 C
     - 0
     - 0 to 15
     - 7
     - 321.0 mV
   * - tt, 1.5 V
     - 1.50 V, 27 C
     - 0
     - 0 to 15
     - 7
     - 245.2 mV

Q holds its word through every write and idle cycle between reads at every
corner, and CAL_FAIL stays low.

5. Read margin, window and code
-------------------------------

The read margin is RBL - VREF at the latch inputs for a stored 1 and
VREF - RBL for a stored 0, taken when SAE crosses half supply and again when
that column's latch outputs have split by half supply, and the worse of the
two over every read and column is reported. The bitline of a 0 is fully
discharged at sense enable at every corner, so the zeros word reads at every
tap and the window always starts at code 0. Only the ones-side edge (RBL of a
1, less the kick of 16 latches on VREF and the latch offset) bounds the window,
and the midpoint rule chooses code 7. The margin at code 7 is set by the ones
side, at the split instant. The zeros-side margin is 1.3 V to 1.6 V.

The read model (``model/``) predicts the margin from block simulations of the
same corner: the bitline of a 1 with its couplings, keeper and the leakage of
15 read stacks, the bitline of a 0 from the read-stack current, VREF at each
tap with its settling and data-dependent kick, and the latch offset before
trim. The model bench then runs a short macro transient at the model's code
and compares the two at the same instants. The table gives the model bench of
the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model margin
     - Transistor margin
     - Difference (limit 25 mV)
     - Zeros side, weakest of 256 stacks
   * - tt
     - 290.9 mV
     - 291.7 mV
     - 0.9 mV
     - 1441 mV
   * - ss
     - 262.0 mV
     - 264.2 mV
     - 2.2 mV
     - 1299 mV
   * - sf
     - 251.5 mV
     - 258.6 mV
     - 7.1 mV
     - 1296 mV
   * - ff
     - 314.7 mV
     - 319.2 mV
     - 4.6 mV
     - 1570 mV
   * - fs
     - 323.9 mV
     - 320.4 mV
     - 3.6 mV
     - 1530 mV

The model's kick of the 16 latches on VREF at code 7 is 14.6 mV to 20.6 mV
over the corners, the largest at sf, -40 C, for the checkerboard at the split
instant. The 20 mV kickback budget of the reference is set at sense enable,
where ``make kickback`` gives 17.7 mV at worst (sf, -40 C, code 15). Both
instants are inside every margin above.

The figure shows the ones-side margin against the code at each corner, from
the reads of the calibration sweep of the calibrated transient (points) and
from the model (lines).

.. image:: figures/margin_code.png

The next figure shows CLK, SAE, VREF, the bitlines of a 1 and a 0 and their Q
during a read of the checkerboard at ss, -40 C, 1.62 V.

.. image:: figures/read_ss.png

6. Mismatch
-----------

The mismatch bench draws 10 fixed-seed samples of the whole macro at tt, finds
both window edges of each by a trim search, and reads the calibration words at
the midpoint. Every sample reads without error. The windows are 14 to 16 codes
and the chosen code is 6 or 7. The least read margin is 283.3 mV, and the
least decision margin (chosen tap to the nearest failing tap, which carries
the latch offset) is 262.5 mV (``CI``).

``make model-mismatch`` draws 100 samples from the model's spreads at tt
(latch offset of each column, read-stack strength): windows of 14 to 16 codes,
codes 6 or 7, a least margin of 290.9 mV and a least decision margin of
261.2 mV (``doc/records/model_mismatch.txt``).

7. Latch offset before trim
---------------------------

The ladder code is shared by all 16 columns, so the latch offset is not
trimmed. ``make senseamp-offset`` (64 latches with mismatch, schematic) gives
the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Standard deviation
     - Hysteresis towards the value held
   * - tt
     - 0.1 mV
     - 17.0 mV
     - 13.9 mV
   * - ss
     - 0.1 mV
     - 16.5 mV
     - 8.7 mV
   * - ff
     - 0.1 mV
     - 17.6 mV
     - 20.7 mV

The model bench measures 20 latches cut from the extracted slice at each
corner, with 17.8 mV to 23.8 mV standard deviation.

8. Latch noise (estimate)
-------------------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The latch noise is therefore an estimate: the model bench holds
the latch in its integration phase, runs ``.noise``, and integrates the
input-referred density from 1 kHz to 1/(2T), where T is the time from sense
enable to the split of the outputs. The estimate is 0.63 mV to 0.85 mV rms
over the corners, small against the offset spread. The model's error rate of
one read at code 7, from margin over offset and noise, is below 1e-32 at
every corner, and ``make model-supply`` gives 1e-31 or less from 1.5 V to
1.98 V at tt (``doc/records/model_supply.txt``).

9. Supply ripple
----------------

With a 100 mV peak-to-peak square ripple of 1 ns edges at 37 MHz on the
supply, fed through 2 Ohm, the ripple bench of the CI run (the calibrated
transient with the FSM and the ripple) gives the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors of 512
     - Read margin
   * - ss, 1.62 V, -40 C
     - 0
     - 230.9 mV
   * - ff, 1.98 V, 85 C
     - 0
     - 286.4 mV

10. Power
---------

The average power at 100 MHz, alternating reads and writes at tt, 1.80 V,
27 C, is 0.651 mW (power bench, extracted slice, ``CI``), against 0.8 mW.

11. Area
--------

Only the column slice and the FSM are drawn. The decoder, control and
reference are schematics, so the macro has no total area yet.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
   * - bit cell
     - 3.70 um by 3.26 um, 12.06 um2
   * - column slice, 16 cells and periphery
     - 3.70 um by 86.19 um, 321.1 um2
   * - 16 slices
     - 5138 um2
   * - start-up FSM, routed on sky130_fd_sc_hd
     - 7614 um2 of die, 446 cells of 4021 um2 (60 flip-flops)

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
     - for code k = 0 to 15: launch REF = k, read word 0, read word 15
   * - 51, 52
     - compare the last two reads
   * - 53
     - launch REF = midpoint of the longest run of passing codes (lowest
       run on a tie), rounded down
   * - 54
     - idle, so the last REF step settles
   * - 55
     - raise READY, and CAL_FAIL when the run is shorter than 5 codes

The FSM follows the current and the longest run of passing codes as each
code's second read is compared, so no search over all 16 codes is left for the
end. After READY the user port passes to the macro and REF holds the chosen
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
     - ``bash .ci/run`` on a clean clone of commit bc49a64 with an empty
       HOME, which ran ``signoff run -j 6 signoff/baoread.toml`` to SIGNOFF
       PASS
     - extracted column slice with capacitance, schematic decoder, control,
       reference and kick replica, kit buffers on every pin
   * - model bench
     - the same CI run, bench ``model`` at each corner
     - model from block simulations (extracted slice, schematic reference and
       latch), compared with a macro transient as above
   * - ``make`` targets
     - block benches recorded under ``doc/records``
     - schematic, or the model where named
   * - flow
     - ``bash flow/run.sh`` as bench fsm_flow of the same CI run, final routed
       layout with the flow's extraction
     - FSM on sky130_fd_sc_hd
   * - FSM bench
     - ``bash benches/fsm/run.sh`` in Icarus as bench fsm of the same CI run:
       0 failures in 1700 checks, no unknown output after reset
     - RTL against a behavioural macro of the same latency

Corners are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C, high resistors and
capacitors) and ff and fs (1.98 V, 85 C, low resistors and capacitors).
