.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ------------------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit was designed, by concrete cases
worked through it at the worst corner. The table below gives each finding with
its failing case, its severity, the fix and the test or run that covers it now.
A run named here is a ``signoff sim`` or ``signoff run`` of
``signoff/baoread.toml`` on the schematic, or a block bench run by
``benches/blocks/run_block.sh``. Every figure below is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The tap selector stops conducting near mid-rail at ss and sf, -40 C,
       1.62 V, so codes there settle in 100 ns or more and the window shrinks
       to 3 codes.
     - Every tap lies between 0.667 VDD and 0.979 VDD on a 48-unit ladder,
       where the PMOS of the transmission gate conducts. Switches are sized for
       at most 8 kOhm at VREF.
     - ``make reference-codes``, every code at tt, ss, sf, ff, fs and tt at
       1.5 V, recorded in ``doc/records/reference_codes.txt``. The source
       resistance is at most 7.6 kOhm (sf, -40 C). The 1 mV settling time of
       20 ns misses its 16 ns budget and stays open. window_codes and
       code_clearance rows at every corner.
   * - R2
     - high
     - A one-cycle compare in the start-up FSM reads the previous code's data,
       and an unlatched REF moves during the last read of a code.
     - REF is latched with the other inputs, each code takes 3 cycles, and Q
       is compared two edges after its read was launched.
     - ``rtl/baoread_cal.sv`` launches REF, reads both words and compares
       each Q two edges after its launch. The FSM testbench
       (``benches/fsm/run.sh``) checks every launch against a macro model of
       the same latency, and the planted fault that compares one edge early
       fails it. The calibrated and ripple benches run the FSM through
       d_cosim in the transistor transient at every corner.
   * - R3
     - high
     - Input latches that open at the falling CLK edge pass the next word's
       data into the word still being written.
     - The latch enable falls only after a replica of the word-line turn-off,
       the write-driver enable and the sense chain have all fallen. Hold at the
       pins is at most 0.2 ns.
     - pattern bench at tt (checkerboard written back to back), calibrated
       bench at every corner with inputs changing 0.2 ns after the edge,
       ``make control-timing``, recorded in ``doc/records/control_timing.txt``.
   * - R4
     - high
     - A full calibration per mismatch sample and 134-cycle calibrated runs
       push CI far past two hours on 8 cores.
     - Calibration takes 3 cycles a code. Each mismatch sample is a trim
       search that bisects both window edges.
     - CPU time of every bench in the README, from its runs.
   * - R5
     - medium
     - 16 StrongARM latches kick about 12 fC into VREF at SAE, 55 to 65 mV on
       200 fF.
     - At least 0.6 pF of MOS decoupling split between VDD and VSS, source
       resistance at most 8 kOhm, time constant at most 6 ns.
     - ``make kickback``, 16 sense amplifiers on the reference at ff and tt,
       recorded in ``doc/records/kickback.txt`` (17.7 mV at worst after the
       changes of section 4), and ``make kick-budget`` at its worst case. The
       model carries the kick of each data pattern, taken from its own run of
       the reference with 16 latches, and the model_agreement row compares it
       with the transistors at every corner.
   * - R6
     - medium
     - At sf the inverter chain is faster than the NMOS read stack, so SAE
       fires before the bitline of a 0 has swung far enough.
     - Taps in the upper third leave the bitline only 0.5 VDD to swing, and
       the chain trails the read path by 25 % at ss.
     - window_codes and read_margin rows at sf in the calibrated bench.
   * - R7
     - low
     - The access budget left out the SAE timing margin.
     - The budget carries the margin and gives 2.8 ns.
     - access_time row and its stretch row at ss, both temperatures (2.82 ns
       at -40 C and 2.97 ns at 85 C on the schematic).
   * - R8
     - low
     - CAL_FAIL was raised only when no code passed.
     - CAL_FAIL is raised whenever the longest run is shorter than 5 codes.
     - FSM testbench cases with no passing code, one code, a split window,
       windows of 4 and 5 codes, windows at each end and the full width.

2. Second review cases
----------------------

A second reading of the plan raised three cases. They are entered below with
what was run for each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - The calibrated bench steps the codes from its own sources and scores Q
       in Python, so an FSM that compares one edge early, modelled with the
       same wrong latency, passes every row. A second pattern transient also
       bypasses the FSM's final REF and its user multiplexer.
     - Fixed. The FSM runs through d_cosim (Verilator) in one transient of the
       macro from reset through READY into the checkerboard and its inverse
       applied at its user port, and the calibrated and ripple figures come
       from that run. The bench also reads the window from Q at each compare
       and the FSM's chosen code from the REF pins.
     - calibrated and ripple rows; the project's rows fsm_code_agreement and
       fsm_calibration_failed; the planted fault that compares one edge early
       fails the FSM bench.
   * - 2
     - At the end of a write cycle, input latches that wait only for the word
       lines and write drivers pass the next read command while the sense
       chain is still high, so SAE pulses on precharged bitlines and Q turns to
       all ones.
     - Held by the design. The latch enable waits for the sense chain as well,
       and SAE is gated by the latched read command.
     - ``control_timing.sp`` counts any SAE above 0.1 VDD through a write or
       idle cycle. The pattern, setup and calibrated benches check Q at every
       edge from a read's compare until the next read executes, as
       hold_errors, under the project's rows pattern_hold_errors and
       calibrated_hold_errors.
   * - 3
     - No bench holds the inputs to the 0.2 ns hold time, so a late-closing
       latch at ff passes every row.
     - Covered. The calibrated, ripple and mismatch benches change every input
       0.2 ns after the CLK edge. The setup bench runs the pattern with inputs
       arriving 1.0 ns before the edge.
     - calibrated and ripple rows at their corners, the project's setup_errors
       row at ss, -40 C, and ``make control-timing`` (0.17 ns of hold slack
       at ff, 0.25 ns of setup slack at ss). In the calibrated transient the
       FSM's outputs reach the macro pins 0.2 ns after CLK there, and the
       bench prints the earliest and latest move; the flow constrains them
       to the same 0.2 ns hold and 1.0 ns setup.

3. Review of the first landing
------------------------------

The first landing was reviewed from its sign-off run, the calibration
waveforms of every corner measured with the margin extractor, and a reading of
its netlists, benches and records. The table gives each finding with the fix
and the run that covers it now. Figures of the failing case are from the
schematic of that landing. Runs named ``signoff`` simulate the extracted column
slice inside the schematic decoder, control and reference.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - SAE fired about 1.3 ns after the bitline of a 0 crossed half supply at
       every corner (ss, -40 C: 0.57 ns against 1.92 ns), so RBL0 was at 0 V
       at sense enable and about 1 ns of the read was idle.
     - The sense-enable chain has three stacked stages with l=0.35 um loads
       in place of five with l=0.5 um. SAE trails the half-supply crossing of
       a read stack 3 sigma weak by at least 0.32 ns at every corner and
       crossing, and by 0.70 ns at ss, -40 C.
     - ``make read-timing`` (CLK to RWL, RBL0, SAE and Q, nominal and weak
       stack, every corner and crossing, schematic), recorded in
       ``doc/records/read_timing.txt``. Its two runs at sf, -40 C reach their
       operating point only through ngspice's transient fallback, which the
       runner marks as failed; the bench writes every cell before it reads
       it, so their figures stand; access rows at ss, both temperatures,
       on the extracted slice. With this chain alone the extracted slice
       gave 2.90 ns and 3.05 ns at ss, -40 C and 85 C, because the wires of
       the latch outputs slowed the extracted latch. The output wires were
       shortened and thinned and the latch tail widened (failure note 10),
       and the access rows on the extracted slice give the figures of the
       README, within the 2.5 ns aim.
   * - L2
     - medium
     - The window runs from the lowest tap, so the calibration sees only the
       ones-side edge and picks code 7 everywhere.
     - No change of rule. The mismatch bench prints the ones and zeros sides
       apart and a decision margin that carries the latch offset.
     - mismatch bench figures; the model predicts the ones-side edge and the
       margin at the chosen code, and the datasheet states which edge bounds
       the window (section 5).
   * - L3
     - medium
     - The VREF decoupling was 0.45 pF at tt and at 1.5 V against 0.6 pF. The
       PMOS devices to VDD lose capacitance as VREF nears VDD.
     - Four NMOS to VSS, gate at VREF, in strong inversion at every code:
       0.698 pF to 0.708 pF at every corner and code, and 0.734 pF to
       0.744 pF with the latch inputs and wire after the change of K2. The
       failure note that quoted the sf figure for every corner is corrected.
     - ``make reference-codes``, recorded in ``doc/records/reference_codes.txt``;
       ripple rows at ss and ff (section 4, K3).
   * - L4
     - high
     - The sign-off took 408 CPU min and 79.5 min on 8 cores.
     - Every macro deck uses KLU, which halves the CPU time of a transient at
       the same result (0.05 mV apart on a trim probe). Setup and hold are
       tested inside every transient, and the setup bench is retired. The
       mismatch search probes both end codes first and guides its edge search
       by the measured margin (three probes for a window that spans the
       ladder). ``make signoff`` picks its parallel runs from the cores and
       the free memory.
     - CPU table in the README, from the CI run.
   * - L5
     - medium
     - The mismatch bench read only words 0 and 15.
     - The margin extractor prints the ones and zeros margins apart with their
       worst columns. Carrying the zeros side to the weakest of 256 read
       stacks is done by the model from the read-stack spread of its own
       mismatch run.
     - margin extractor tests; model bench figure
       model_zeros_margin_weakest_mv at every corner.
   * - L6
     - medium
     - The latch offset was measured outside the repository.
     - ``benches/blocks/senseamp_offset.sp`` with ``baoread/offset.py``
       bisects 16 latches with mismatch at 0.8 VDD, one run folder a seed.
     - ``make senseamp-offset``, recorded in
       ``doc/records/senseamp_offset.txt``: 0.1 mV mean and 17.0 mV standard
       deviation at tt, 16.5 mV at ss and 17.6 mV at ff, with 13.9 mV, 8.7 mV
       and 20.7 mV of hysteresis towards the value held (failure note 7,
       which also gives the non-monotonic band that the bench counts).
   * - L7
     - high
     - No row held the mismatch bench to bit errors or to a window, and a
       sample with no window took code 8 silently.
     - The bench exits with an error when no window is found. Own rows
       mismatch_errors and mismatch_window hold every sample. The decision
       margin is printed beside the margin at the latch input.
     - mismatch rows at 10 samples; ``tests/test_mismatch.py``.
   * - L8
     - medium
     - The margin was sampled when SAE crossed half supply, before the VREF
       dip of the decision.
     - The extractor also takes RBL - VREF when each column's latch outputs
       split by half supply, and every margin row reports the worse instant.
     - ``tests/test_margin.py`` (kick cases in both polarities); every margin
       row; the model takes its margin at the same two instants, and the
       model_agreement row compares the worse of them.
   * - L9
     - medium
     - Decoupling alone cannot hold the kick of 16 latches to 20 mV, and the
       kickback bench fired every 20 ns without the real VREF load.
     - The kickback bench reads every 10 ns with the latch gates, the VREF
       wire and the kick replica. Decoupling of 0.67 pF gave 44.4 mV and of
       1.2 pF 33.5 mV (over the 6 ns time constant). A kick replica beside the
       reference, retimed for the final latch tail, gives 17.7 mV at worst at
       the corners (sf, -40 C, code 15).
     - ``make kickback``, recorded in ``doc/records/kickback.txt``; failure
       notes 6 and 11; ``make crossings`` at the crossings.
   * - L10
     - low
     - The last reference step of the calibration has about 14.8 ns to
       settle before the first user read at ss.
     - The FSM waits one idle cycle before READY.
     - FSM testbench (REF unchanged and EN low in the idle cycle, READY at
       edge 55); calibrated rows from the FSM transient.

The lesser points of the same reading were handled as follows. The control
bench loads SAE with the gates of 16 latches and WDE with 16 write drivers,
each with its wire. The predecode lines carry 52 um and CLK 40 um of estimated
wire. The access bench reads at code 7, the code that the calibration chooses.
Setup and hold are now held at every corner. The mismatch samples run at the
typical corner, as the row specifies.

Before the corners were counted as closed, ``make crossings`` ran the
shortest bench of each block (array, decoder, control, reference, and the 16
latches on the reference) at ss, -40 C, 1.62 V; ff, 85 C, 1.62 V; ss with low
resistors; ff with high resistors; and sf and fs at both temperatures, on the
schematic, recorded in ``doc/records/crossings.txt``. Every block works at
every crossing, and every reference budget holds there. The kickback is
14.4 mV at worst there (fs, 85 C, 1.98 V), and the settling 15.9 ns (sf,
-40 C, 1.62 V). ``make read-timing`` covers the read path at the same
crossings.

4. Review of the kick replica
-----------------------------

The kick replica and the new decoupling change the architecture of the
reference, so they were reviewed before they went into the macro, by a reader
who had only the specification, the locked limits, the budgets and the change.
That review ran 22 block runs on the schematic and found no fault that stops
the change.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - K1
     - low
     - Kickback at sense enable is 20.34 mV at fs and 20.00 mV at ff, 85 C,
       1.98 V, code 0, with high resistors, against 20 mV.
     - The replica edge was made faster when the latch tail was shortened
       (failure note 6). The crossings now give 13.3 mV at ff with high
       resistors (``make crossings``) and 14.7 mV at fs with high resistors
       (the same bench by hand), and the dip at sf, -40 C, code 15 is
       17.7 mV.
     - ``make crossings`` runs the kickback bench at ff, 85 C, 1.98 V with
       high resistors; read margin rows carry the kick.
   * - K2
     - low
     - With the 16 latches and the VREF wire on VREF, 1 mV settling at sf,
       -40 C is 16.2 ns against 16 ns.
     - More tap fingers at the low codes and 62.4 um2 of decoupling in place
       of 67 um2 (failure note 11). The reference bench now carries the 16
       latch inputs and 38.4 fF of wire and gives 15.9 ns at sf, -40 C, with
       0.734 pF to 0.744 pF on VREF.
     - ``make reference-codes``; the calibrated rows at sf carry the
       settling of every code step.
   * - K3
     - medium
     - With all decoupling on VSS, VREF lags a 100 mV supply step by 53 mV,
       while RBL of a 1 is held at VDD by the precharge device until CLK
       rises. A supply fall that ends at CLK takes up to about 50 mV off the
       ones margin.
     - Kept, because the ripple rows hold: the ripple bench runs the
       calibration and the pattern with the specified ripple, and gives 0
       errors and 229.5 mV at ss and 291.3 mV at ff on the extracted slice in
       the CI run of the README.
     - ripple rows at ss and ff.

5. Review of the drawn slice, the model and the FSM
---------------------------------------------------

The drawn slice, the model, the FSM in the transient and the datasheet were
reviewed from a clean-clone sign-off run and from a bench of worst data that
the designers did not have. The findings and the runs that now cover them are
below. Figures are given once, in the README and the datasheet, with their
runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - The cross-coupled pairs of the drawn latch had unlike finger counts
       on their two sides, which gave 1.6 mV of systematic offset at ss.
     - Input pair and both cross-coupled pairs drawn as four 0.5 um fingers
       A B B A, drains on one side, dummies beside each column; the input
       lines routed so that RBL and VREF see mirror-image couplings
       (failure notes 15 and 18).
     - The model bench's latch block on the extracted slice, with no
       mismatch, prints offset_after0_mv and offset_after1_mv at every
       corner; the datasheet gives them.
   * - M2
     - low
     - No row read worst data: a 1 beside 15 zeros in its column, or a 0
       beside 15 ones.
     - The model bench's macro transient starts the other 14 words in the
       array as its initial state, so that the low byte reads a lone 1 and
       the high byte a lone 0, on both ports, and writes and reads the two
       calibration words.
     - Own row ``read_margin_worst_data`` at every corner, at least 100 mV.
   * - M3
     - medium
     - The margin is one-sided: the zeros side holds over 1 V while the
       ones side carries every margin.
     - An aim of 300 mV, not reached. Failure note 19 gives the analysis
       and the figures.
     - ``read_margin`` row at every corner.
   * - M4
     - medium
     - The thin-decoupling fault was caught by a block bench only, while it
       was meant to move a figure of the model.
     - Own row ``model_kick`` on the model's kick at sense enable, both
       nodes, at every corner. The fault stays on ``make kick-budget``: with
       the decoupling thinned to 0.42 um the model's kick at sense enable
       rose only from 2.4 mV to 4.7 mV at sf, -40 C (the model's reference
       block on an earlier cut of the two-node reference, schematic), far
       from 20 mV, so no model row at sense enable can catch it. Its kick at
       the split instant does cross 20 mV, but that instant is beyond the
       budget's. A second slip was tried for the model row: each kick
       replica driven from the wrong inverter of its SAE buffer, so that it
       draws charge with the latches. The model's column, bitline and
       reference blocks at sf, -40 C, code 7 gave a kick at sense enable of
       6.9 mV with it (schematic column) and 3.6 mV without it (extracted
       column), again far from 20 mV, so that slip was not added as a fault.
     - ``model_kick`` at every corner; the faults check runs ``make
       kick-budget`` on the patched copy.
   * - M5
     - low
     - The SR latch loaded OUTP and OUTN unequally, giving 8.7 mV to
       20.7 mV of hysteresis.
     - Equal inverters on OUTP and OUTN and a NOR set-reset latch behind
       them (failure note 7).
     - ``make senseamp-offset`` at tt, ss and ff (``doc/records``), and the
       model bench's no-mismatch offsets after a 0 and after a 1.
   * - M6
     - low
     - The access figure was an interpolation between time points up to
       0.26 ns apart.
     - The access bench forces a time point every 20 ps from 0.2 ns before
       each timed edge to 4 ns after it.
     - ``make access-step`` runs the access bench at 20 ps and at 10 ps at
       ss, -40 C and 85 C, and records both in
       ``doc/records/access_step.txt``. Halving the step moved Q and BQ by
       4.2 ps at most (extracted slice).
   * - M7
     - low
     - Job count from a fixed 3.5 GB, and the longest runs started late.
     - The Makefile takes the job count from the measured memory of one
       macro run, which allows 5 runs in 24.7 GB. The sign-off starts its
       runs in the order of its rows, the specification's first, so the
       calibrated runs start first and the 1.5 V stretch run, a locked row
       of its own, starts last. The pattern, ripple and mismatch transients
       at reltol 2e-3, one ngspice session for the probes of a mismatch
       sample and the worst-data fill loaded as the initial state cut the
       benches' CPU. The calibrated transient runs at 2e-3 too, since the
       write word line rises at least 0.6 ns after port B's latch has split
       (failure notes 24 and 25). The CI run of e123272 took 71.8 min wall and
       302 CPU min.
     - CI run, job count, peak memory and CPU table in the README.

6. Review of the second read port and the spare row
---------------------------------------------------

Section 7 of the plan was reviewed before it was built. Its findings and the
runs that cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - One sense enable for both ports fires port A's latches on a port B
       read and overwrites Q.
     - One inverter chain with two enables, SAE and SAEB, each gated by its
       own port's latched read, and a kick replica on each.
     - Own rows ``calibrated_hold_errors`` and ``port_b_hold_errors`` at
       every corner: the port cases put a port B read and a port A write
       between two port A reads, and a port A read and write between two
       port B reads.
   * - S2
     - medium
     - 32 latch inputs on one VREF node double the kick, and the
       decoupling that holds it breaks the settling budget.
     - Each port has its own VREF node, tap switches, decoupling and kick
       replica, from one ladder and decoder.
     - ``make kickback`` and ``make reference-codes`` with 32 latch inputs,
       including sf, -40 C, codes 2 and 15, and ff and fs, 85 C, code 0
       (``doc/records``).
   * - S3
     - high
     - A port B read of the word that port A writes in the same cycle
       returns neither word.
     - The write word line waits for the sense chain and four more stacked
       stages, so port B resolves before the cell flips and returns the old
       word.
     - Own rows ``read_during_write_errors`` and ``read_during_write_bits``
       at every corner: 0xFF00 written over 0x00FF and the inverse while
       port B reads that word.
   * - S4
     - medium
     - Six runs of a larger macro do not fit in 24 GB.
     - Job count from the measured memory of one macro run: 4.45 GB held,
       4.82 GB for a few seconds while the netlist is expanded, so 5 runs.
     - CI run, README section 6.
   * - S5
     - medium
     - Repair inputs cleared by reset leave a defect in a calibration word
       unrepaired.
     - Not built: the spare row is an open item in ``signoff/pending``.
     - Pending.

7. Review of the second read port
---------------------------------

The two-port macro was reviewed from a clean-clone sign-off run (SIGNOFF PASS,
77.3 min wall and 318 CPU min) and from two held-out benches that read the
macro with CLK high for 35 %, 40 % and 60 % of the period and with worst data
on both ports reading one word. Its findings and the runs that cover them are
below. P3 and P4 stay open for the redrawn latch and the matched ports.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The model's margin is above the transistors' at every corner, by
       7.6 mV to 24.7 mV at the split of the latch outputs and by up to
       44 mV at sense enable, with 0.32 mV of room left in the model
       agreement row at fs.
     - Two terms the model missed, each from a block simulation: the
       precharge device, which pulls a coupled bitline back to the supply
       while PREB rises, and what the read before leaves on VREF, now that
       the reference block reads every 10 ns (failure note 26).
     - model_agreement row at every corner. The model bench prints the
       agreement at both instants (``sense_error_mv``, ``split_error_mv``).
       The CI run of d443796 gave 0.85 mV to 5.93 mV at the split and 3.4 mV
       to 13.0 mV at sense enable, 0.5 mV over the 12.5 mV aim on port B at
       fs (``model_aim`` in ``signoff/pending``).
   * - P2
     - high
     - No planted circuit fault moves a figure of the model and is caught by
       it.
     - The fault ``reference_code_reversed`` feeds the REF bus into the
       reference's code decoder in reverse bit order. The calibration still
       passes at every code, and its middle code selects tap 14. The own row
       model_margin holds the model's margin at its own calibrated code to
       100 mV at every corner, from the block simulations alone (bench
       model_code), so that the fault's five reruns stay short (failure notes
       27 and 28).
     - Faults check of the CI run of d443796, model margin 13.9 mV to 22.9 mV
       on the patched copy over the five corners, against 231.7 mV to
       295.5 mV without it.
   * - P3
     - medium
     - The drawn latch is not a true mirror, with -2.8 mV to -15.8 mV of
       systematic offset, and its spread is wider than the schematic's.
     - Open, with the redrawn latch (``latch_offset`` in
       ``signoff/pending``).
     - Pending.
   * - P4
     - medium
     - Port B sets every margin row, 25 mV to 32 mV under port A.
     - Open, with the matched ports (``margin_aim`` in
       ``signoff/pending``).
     - Pending.
   * - P5
     - low
     - The datasheet gives no minimum CLK high or low time.
     - The datasheet's timing table gives both, each with the run that shows
       it at its worst corner.
     - ``make clock-times``, recorded in ``doc/records/clock_times.txt``.
   * - P6
     - medium
     - The runs start in the order of the rows, so the 1.5 V calibrated run
       started 52 min into a 77.3 min run.
     - The lock lists its rows with the longest transients first. The own
       rows follow in the same order, and CI prints the start and end of
       every run (``make run-times``).
     - CI run of d443796, README section 6. The 1.5 V calibrated run
       started at 21.1 min, and the run ended with SIGNOFF PASS in 72.7 min
       wall and 335 CPU min.
