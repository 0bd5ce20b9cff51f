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
     - The calibrated bench follows this schedule at every corner. The FSM is
       not built yet and is listed as pending.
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
       recorded in ``doc/records/kickback.txt``. It gives 72 mV at sense
       enable at ff, code 15, so the budget is missed and stays open. The
       read margin and window rows carry the kickback. The model is not built
       yet.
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
     - Belongs to the FSM, which is not built yet and is listed as pending.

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
     - Not built yet. The FSM must run through d_cosim in one transient of the
       transistor macro, from reset through READY into the pattern applied at
       its user port, and the calibrated and ripple figures must come from that
       run. The case is on the pending list under the FSM.
     - Pending.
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
       at ff, 0.25 ns of setup slack at ss). The FSM's own outputs are not
       built yet.
