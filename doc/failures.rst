.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each entry names what failed, its cause and the fix. Figures name the bench
and corner that showed them. Entries 1 to 7, 11, 20 and 22 are from the
schematic, entries 8 and 9 from DRC and LVS of the drawn slice, entries 10,
13 to 19, 21 and 23 to 28 from the extracted slice, and entry 12 from the
FSM's own layout.


1. Input latch setup at the slow corner
---------------------------------------

The control block bench (``control_timing.sp``, ss, -40 C, 1.62 V) showed the
latched address and data settling 26 ps after the CLK edge for inputs that
arrived 1.0 ns before it. The hold delay in front of every latch was an
inverter of l=0.8 um, which at the cold slow corner cost most of the 1.0 ns
setup allowance.

The delay inverter was shortened to l=0.5 um. The same bench then gave 0.27 ns
of setup slack at ss, -40 C, 1.62 V and 0.17 ns of hold slack at ff, 85 C,
1.98 V, with inputs changing 0.2 ns after the edge.

2. Reference source resistance and decoupling
---------------------------------------------

The reference bench (``reference_codes.sp``, sf, -40 C, 1.62 V) gave a source
resistance of 9.1 kOhm at code 12 and 8.4 kOhm at code 8, against a budget of
8 kOhm, and 0.598 pF of decoupling against 0.6 pF. Both codes sit where the
number of PMOS fingers in the tap switch steps down.

Taps 8, 12 and 13 got one more finger and the five decoupling devices went from
4 um to 4.2 um wide. The same bench then gave 7.6 kOhm at worst and 0.638 pF at
sf, -40 C, 1.62 V. That decoupling figure held at sf alone: the same record gave
0.45 pF at tt and at 1.5 V and 0.57 pF at ss, which entry 5 mends.
Its 1 mV settling time stays at 20 ns against 16 ns, because a 6 ns time
constant needs 3.5 time constants to settle a 34 mV step to 1 mV. The residue
after 16 ns is about 2 mV, under a tenth of a code step, so the time constant
was kept and the settling budget is recorded as missed.

3. Sense amplifier offset
-------------------------

The first trim search with mismatch (mismatch bench, tt, sample 2) found the
ones word failing from code 8 upward, with 270 mV to 310 mV between RBL and
VREF at sense enable. A bench of 32 sense amplifiers on fixed inputs at
1.46 V common mode, run outside CI with four fixed seeds, gave a standard
deviation of about 50 mV for the offset. The tail (w=2 um, l=0.15 um) pushed
the input pair into triode at once, because both inputs sit near VDD, so the
pair had almost no gain ahead of the latch and the latch's minimum-length
devices set the offset. The floating RBL also takes more kickback than the
decoupled VREF, which adds a systematic offset towards reading 0.

The tail became w=0.42 um, l=1 um, and the cross-coupled devices l=0.3 um. The
same 32-amplifier bench then gave a systematic offset of about 40 mV and a
standard deviation of about 27 mV, with no error at 100 mV over 64 amplifiers.
That bench was not committed, and entry 7 shows that its systematic part came
from the bench.
The decision takes 0.78 ns at ss, -40 C, 1.62 V for 100 mV at the inputs,
against 0.30 ns before. The systematic part is taken up by calibration.
Entry 10 later shortened the tail to l=0.5 um at the same offset spread.

4. Reference kickback
---------------------

The kickback bench (``make kickback``, 16 sense amplifiers on the reference)
gives a dip of 72 mV at sense enable and a step of 93 mV when it falls, at ff,
85 C, 1.98 V and code 15, against a budget of 20 mV. It is 26 mV to 66 mV at
tt. The VDD-side decoupling is PMOS in accumulation, whose capacitance falls
as VREF nears VDD, so the highest codes have the least decoupling. The
tail change of entry 3 lowered the figure by a few millivolts only.

Entry 6 gives the attempts that followed.

5. Reference decoupling below budget
------------------------------------

The reference bench gave 0.453 pF of decoupling at tt, 27 C, 1.80 V and 0.415 pF
at ff, 85 C, 1.98 V, against 0.6 pF. The VDD-side PMOS devices were in
accumulation with VREF between 0.02 VDD and 0.33 VDD below VDD, so their
capacitance fell as the code rose, and VREF rose to 2.03 V after SAE fell at ff,
code 15. No device of the kit stays inverted between VREF and VDD.

The decoupling became four NMOS of w=4.2 um, l=4 um with gate at VREF and
channel at VSS, and the tap switches got more fingers (229 against 133) for at
most 6 kOhm at sf, -40 C, 1.62 V. ``make reference-codes`` now gives 0.698 pF
to 0.708 pF, a time constant of 4.72 ns and 1 mV settling in 15.5 ns at worst
(sf, -40 C, 1.62 V), so the settling budget of entry 2 is met. VREF now lags a
100 mV supply step by 53 mV at the edge and 31 mV 2 ns later, as the floating
RBL of a 1 does during a read.

6. Reference kickback at the read rate
--------------------------------------

With reads every 10 ns and VREF measured against its settled level from SAE to
1.5 ns later, ``make kickback`` gave 70.9 mV at ff, 85 C, 1.98 V, code 15 with
the old decoupling, and 44.4 mV with that of entry 5. Decoupling of about
1.2 pF, with the tap switches at 5.5 kOhm, gave 33.5 mV at a time constant of
6.5 ns, over its 6 ns budget. The 16 latch inputs draw about 30 fC, and the
ladder alone is 4.8 kOhm at code 0, sf, -40 C, so decoupling cannot reach
20 mV.

A kick replica was added beside the reference: twelve copies of the latch input
device with gate on VREF and channel driven by a buffered SAE, which give back
the charge that the latches draw. ``make kickback`` then gives 19.9 mV at
worst (fs, 85 C, 1.98 V, code 0), 16 mV or less at -40 C, and a step of up to
54.5 mV after SAE falls that is gone by the next read. The replica changes the
architecture, so it was reviewed before it went into the macro. The review
found 20.3 mV at fs, 85 C, 1.98 V with high resistors, and ``make crossings``
gives 20.1 mV at ff there, so the 20 mV budget was still missed at those
crossings.

The faster latch of entry 10 (tail w=0.42 um, l=0.5 um) draws its charge sooner. With the
replica unchanged, ``make kickback`` gave 26.8 mV at sf, -40 C, 1.62 V, code
15, a dip that peaks 0.4 ns after SAE before the replica has given its charge
back, while the two crossings fell to 10.6 mV and 12.2 mV. More replica
devices did not help (26.6 mV with 14 and 26.4 mV with 16), so the replica
edge was made faster. The first buffer inverter got a w=0.84 um pull-down and
the second a w=1.26 um, l=0.15 um pull-up (22.5 mV at sf, code 15 with a
w=0.84 um pull-up, and 19.7 mV at ff, 85 C with high resistors at w=1.68 um).
The final tail (w=0.55 um) moves the balance towards the cold corner, 17.7 mV
at sf, -40 C, code 15 and 14.4 mV at fs, 85 C, code 0. With the decoupling of
entry 11, ``make kickback`` gives at most the figure in the README at every
corner and code, and ``make crossings`` the figures at the crossings, each
under 20 mV.

7. Sense amplifier hysteresis
-----------------------------

``make senseamp-offset`` (64 latches at each corner) shows that each latch
favours the value that its SR latch holds. With the l=1 um tail this was 8.8 mV
at tt and 6.1 mV at ss, -40 C, and 12.8 mV at ff, 85 C, 1.98 V, and with the
w=0.55 um, l=0.5 um tail of entry 10 it is 13.9 mV, 8.7 mV and 20.7 mV. The NAND inputs of
the SR latch load OUTP and OUTN by a capacitance that depends on their state.
The systematic 40 mV of entry 3 came from a bench without a held value, where
the SR latch starts at its metastable point and kicks the latch as it
resolves.

At ff, one amplifier of seed 1 (l=1 um tail) failed the bench's closing check,
a read 0.5 mV either side of its bisected offset. A sweep of that amplifier in
0.1 mV steps, with the SR latch holding a 1, read 1 at -15.8 mV, 0 from
-15.7 mV to -15.3 mV and 1 from -15.2 mV, alike at 20 ps and 5 ps time steps,
so its decision is not monotonic within about 0.6 mV of the threshold. The
bench now counts the reads at 0.5 mV as band_reads and holds only the reads
at 2 mV to agreement, and the record gives every corner (one band read
at ff with the final tail).

OUTP and OUTN now each drive one inverter of the same size, and the SR latch
is a NOR pair behind them, so the two outputs carry equal loads whatever the
SR latch holds. ``make senseamp-offset`` on the schematic then gave 0.00 mV,
0.21 mV and 0.00 mV of hysteresis at tt, ss and ff, with 16.8 mV, 15.9 mV and
17.6 mV of offset spread. The buffer costs a stage in the read path (entry 19).

8. Input gate shorted to sense enable in the slice layout
---------------------------------------------------------

LVS of the first drawn slice found RBL and SAE on one net. The poly pad of the
lower input finger lay over the top end of the l=1 um tail gate. The RBL and
VREF contact tracks below the input quad were swapped, so that the VREF pad,
which lies beside the tail gate rather than over it, sits on the lower track.
LVS then matched.

9. Pull-up gate short of its diffusion in the slice layout
----------------------------------------------------------

A stepped pfet strip, 1.0 um wide under xcpn and 0.84 um under the reset
device, had the xcpn gate drawn only across the narrower part. The diffusion
around the gate end joined VDD to OUTP, which LVS showed as OUTP merged with
VDD, and Magic's poly.7 and poly.8 rules flagged the same spot. The gate was
extended 0.13 um past the wider diffusion, and both checks cleared.

10. Sense enable late by 1.3 ns
-------------------------------

The calibration waveforms (ss, -40 C, 1.62 V) showed SAE crossing half supply
1.92 ns after CLK while the bitline of a 0 had crossed it at 0.57 ns, and the
ratio was 3.0 to 3.5 at every corner, so about 1 ns of every read was idle.
The chain had five stacked stages with l=0.5 um load pairs.

The chain was cut to three stages with l=0.35 um loads. The read timing bench
(schematic, read stack 3 sigma weak) gave SAE 0.70 ns after the bitline at ss,
-40 C, at least 0.32 ns at every corner and crossing, and access 2.11 ns and
2.19 ns at ss, -40 C and 85 C. With the extracted slice the access bench of
the sign-off gives 2.90 ns and 3.05 ns there. Its waveforms from a
``signoff sim`` of the access bench at ss show the extracted latch taking
1.67 ns and 1.90 ns from SAE to Q, against 0.94 ns and 1.10 ns on the
schematic.

The read timing bench with the extracted slice in place of the column
schematic (ss, 85 C, 1.62 V, not a make target) gave 3.09 ns. With the wire
capacitance on OUTP and OUTN left out of the extracted netlist it gave
2.43 ns, and with only their 3.8 fF of mutual capacitance left out 2.80 ns.
Both outputs ran down the latch to the SR latch on metal 3 from the top of
the p side, beside each other for 15 um, and on metal 2 at minimum spacing for
10 um. Three changes followed.

1. Both outputs leave metal 2 at its lower end, so the metal 3 pair is 5 um
   long: 6.8 fF and 6.1 fF on OUTP and OUTN and 2.5 fF between them (8.8 fF,
   7.7 fF and 3.8 fF before), and 2.92 ns.
2. The metal 2 lines run at minimum width between via pads: 2.24 fF between
   them and 2.90 ns. The waveforms then gave 1.08 ns from SAE to the outputs
   at half supply and 0.65 ns through the SR latch and Q driver.
3. The latch tail went from l=1 um to l=0.5 um: 2.45 ns at 85 C and 2.43 ns at
   -40 C. The offset spread stayed at 16.8 mV at tt.

The access bench of the sign-off (``signoff sim signoff/baoread.toml access
--corner ss_n40C_1v62``) then gave 2.48 ns and 2.51 ns at -40 C and 85 C, over
the 2.5 ns aim by 12 ps, since its worst column is slower than column 0 of the
block bench. The tail was widened from w=0.42 um to w=0.55 um, which gave
2.32 ns in the block bench and 2.32 ns and 2.33 ns in the access bench, and
16.96 mV of offset spread at tt over two seeds. Wider NAND pull-ups (0.84 um)
gave 2.80 ns with the l=1 um tail and were not kept, because they load OUTP
and OUTN. The kick replica was retimed for the faster tail (entry 6), and
entry 7 gives the hysteresis.

11. Reference settling with the latch load
------------------------------------------

With the 16 latch inputs in reset and the VREF wire on VREF,
``make reference-codes`` gave 1 mV settling of a one-code step in 16.2 ns at
sf, -40 C, 1.62 V (code 6) against 16 ns, with the l=1 um latch tail. The
settling is about 3.5 time constants at every code from 2 to 9. The attempts
below used the old replica and the l=1 um tail.

.. list-table::
   :header-rows: 1

   * - Change
     - Settling, sf, -40 C
     - Kick, ff / fs, 85 C, 1.98 V, code 0, high resistors
     - Kick, sf, -40 C, code 15
   * - Taps 2 to 9 raised to 32, 22, 15, 11, 8, 6, 5 and 4 fingers, 11 replica devices
     - 16.15 ns
     - 18.8 / 18.7 mV
     - 15.9 mV
   * - As above with taps 2, 3, 4, 10 and 12 at 40, 24, 16, 4 and 3 fingers
     - 16.13 ns
     - not run
     - not run
   * - As above with 62.4 um2 of decoupling (w=3.9 um) and 10 replica devices
     - 15.63 ns
     - 18.4 / 18.1 mV
     - 16.6 mV

A tap finger that is on adds about 2 fF to VREF at its own code, so at code 2
the time constant stops falling near 40 fingers (4.56 ns). Only less
decoupling met the settling budget, and it raises the kick in proportion. The
kept design has the fingers and decoupling of the last attempt with twelve
replica devices and the faster replica edge of entry 6. With the l=0.5 um tail
it gave 15.63 ns at sf, -40 C and 16.9 mV and 18.7 mV at the two crossings
with 18.4 fF of wire on VREF. The benches now carry 38.4 fF, the periphery
wire and the VREF capacitance of 16 extracted slices, and the records give
the figures with that load.

12. Window search deeper than a clock period
--------------------------------------------

The first run of the start-up FSM through the stock flow (``bash flow/run.sh``,
final layout at ss, 100 C, 1.60 V with a 5 % derate) gave -9.62 ns of setup
slack from the pass mask to the chosen code. The longest passing run was
found at the end of the sweep by one combinational loop over the 16 codes,
which synthesis built as a chain of 16 increment and compare stages, about
19 ns deep at that corner.

The FSM now follows the run as each code's zeros read is compared, one code
every third edge, and keeps only the current run and the best run. The
midpoint is a 5-bit subtraction and a 4-bit addition. No timing exception is
needed, and the FSM bench gives the same 0 failures in 1700 checks.

13. FSM reset by its own read data in the co-simulation
-------------------------------------------------------

The first calibrated run with the FSM in the transient (tt, 27 C, 1.80 V)
stopped at edge 6: every FSM output fell to 0 and READY never rose. The
Verilator shim of ngspice's vlnggen sets an input bit with a shift of a 32-bit
int, so in the 40-bit input vector of the wrapper the bits of Q[15:8] landed
on CLK, RST_N and the user port. The first read of the ones word drove RST_N
low.

The wrapper has two input vectors, of 24 and 16 bits, and the bench reads
their order from the inputs.h that vlnggen writes.

14. Co-simulation doubled the time points of the macro
------------------------------------------------------

With any XSPICE device in a circuit, ngspice cuts the truncation-error factor
trtol from 7 to 1 for the whole circuit. The first 20 cycles of the FSM
transient took 307 s of CPU and 162 time points a cycle, against about 90 in
the transients that drive the pins from sources. The FSM deck sets
``xtrtol=7``, so the macro keeps the time-step control of the other benches;
the bridges and d_cosim place their own breakpoints at every digital event.
The same 20 cycles then took 180 s.

15. Latch cross-coupled pairs drawn unlike each other
----------------------------------------------------

The model's latch block, cut from the extracted slice, showed a systematic
offset with no mismatch: 1.6 mV at ss, -40 C, 1.62 V, with +7.4 mV after a
held 0 and -4.3 mV after a held 1, and the drains 52 mV apart in the
integration phase at sf, -40 C. The drawn slice has the OUTP side of the
cross-coupled pair (xcnn, xcpn) as single w=1 um fingers and the OUTN side
(xcnp, xcpp) as two w=0.5 um fingers each, which LVS merges, so the two sides
differ in their narrow-width behaviour. The offset is small against the
17 mV to 21 mV spread, and every row holds.

The slice was redrawn with the input pair and both cross-coupled pairs as
columns of four 0.5 um fingers in the order A B B A, every finger with its
drain on the same side and tied-off dummies beside each column, and with the
two output buffers drawn as mirror images. The systematic offset of the
extracted latch is in the datasheet, from the model bench's latch block with
no mismatch.

16. Latch decision time near threshold
--------------------------------------

At ss, -40 C, a latch driven within about 1 mV of its threshold needs more
than 1.5 ns to resolve. A first cut of the model's latch block read Q 1.8 ns
after SAE rose and counted a slow decision as one for the held value, which
gave 36 mV of apparent hysteresis. With the macro's 4.9 ns of SAE the same
latches gave 5.5 mV. The latch block uses the macro's timing.

17. Port B enables merged with port A's gate outputs
----------------------------------------------------

The first access run of the two-port macro (ss, -40 C) gave 7.96 ns from CLK
to Q. SAE rose when CLK fell and SAEB stopped at 1.31 V. The new control
outputs SAEB and RDENB had the names of the internal NAND outputs ``saeb`` and
``rdenb`` that drive SAE and RDEN, and ngspice reads names without case, so
each port B driver fought the gate of its port A enable. The pattern bench at
tt on the schematic still read every word, because the port A latches then
fired while CLK was low on a precharged bitline and held the result until the
next read.

The internal gate outputs of the control block are now ``rdnand``, ``wrnand``,
``wdnand``, ``sanand``, ``rbnand`` and ``sbnand``, and a check of every
subcircuit for two names that differ only in case finds none. The same access
run then gave 2.83 ns on Q and 2.87 ns on BQ.

18. Latch input lines drawn unlike each other
---------------------------------------------

The first two-port slice drew both latches with equal finger counts, but the
model's latch block on its extraction gave -59.9 mV of offset after a held 0
and -59.4 mV after a held 1 at tt with no mismatch, on both ports, and the
access bench lost 70 mV to 80 mV of margin between sense enable and the split
of the outputs. The extraction showed RBL coupled 0.95 fF to the opposite
drain DN and 0.17 fF to its own drain DP, against 0.05 fF and 0.25 fF for
VREF, so the falling drains pulled the bitline down during the decision. SAE
coupled 0.47 fF to OUTP and 0.19 fF to OUTN, and VSS 0.86 fF to DN and
0.56 fF to DP. A check that set each mirrored pair of couplings to its mean
in a copy of the extraction, one pair at a time, gave -22 mV for SAE, -14 mV
for VSS, about +16 mV for the SN line over OUTN and DP, and a few mV for each
of the rest, and 0.0 mV with every pair balanced.

Three changes followed, each measured with the latch block at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - Offset after a 0 / after a 1
   * - RBL climbs to its gate on metal 3 away from DN, its lower stub mirrors VREF's
     - -29.4 / -28.5 mV
   * - SAE moved off the column beside OUTP, onto metal 3 midway between DP and DN
     - about -10 mV
   * - A VSS guard line between the drain columns, set towards DP
     - -5.6 / -5.0 mV (port B -5.7 / -5.0 mV)

The aim of 0.5 mV is not reached. The rest comes from DP coupled 0.84 fF to
OUTN against 0.09 fF from DN to OUTP, and from the SN line. A latch drawn as
a true mirror, with its columns in the order DP, OUTN, OUTP, DN, is the fix,
and is not drawn yet.

19. One-sided read margin (aim of 300 mV not reached)
-----------------------------------------------------

The bitline of a 0 is fully discharged at sense enable, so the zeros word
reads at every tap and the window runs from code 0 to the top of the ladder
at every corner. The midpoint rule then chooses code 7, where VREF is 39/48 of
VDD, and the ones side sets every margin: VDD less VREF, less the droop of the
floating bitline of a 1 while its own latch decides. That droop is 70 mV to
100 mV at ss, -40 C between the sense instant and the split of the outputs,
more on port B, whose bitline carries 15.9 fF of wire against 21.8 fF for RBL.
The CI run of 04b139c gave 257.2 / 231.8 / 226.3 / 287.2 mV at tt / ss /
sf / ff on port B, the worse port, and 256.7 mV on port A at ss.

A margin of 300 mV at 1.62 V needs VREF at code 7 at or below about 0.75 VDD.
With the window spanning the ladder that means a ladder whose lowest tap is at
29 of 48 units (0.60 VDD), below the 0.667 VDD where review finding R1 put the
lowest tap so that the PMOS tap switches conduct at ss, -40 C, or a smaller
droop, which needs more bitline capacitance (a slower read of a 0) or a
smaller latch input device (a larger offset). None of these was simulated in
this round. Every row of the specification holds with the margins above.

20. Write word line against a port B read of the same word
-----------------------------------------------------------

A port B read of the word that port A writes in the same cycle must resolve
before the cell flips. The first cut of the late write enable, two stacked
stages after the sense chain with the chain's l=0.35 um load pairs, let the
written cell's word line rise only 0.115 ns after the port B latch had split
at ff, 85 C, 1.98 V with a 3 sigma weak read stack, and under 0.2 ns at every
fast corner and crossing (``make read-timing``, schematic). Every run still
returned the old word. The load pairs of the two late stages are now l=0.8 um.
The same bench, run by hand on the final control, gave 0.235 ns at ff, 85 C,
1.98 V with the weak stack and 0.705 ns at ss, -40 C, 1.62 V. That race
later proved too short at the looser tolerance of the calibrated transient
(note 25).

21. Model blind to the other port's bitline
-------------------------------------------

The first two-port model bench at sf, -40 C gave 294.9 mV from the model
against 238.4 mV from its macro transient, 56.6 mV apart against the 25 mV
limit. In the macro, a column's RBLB falls to 0 while RBL holds a 1 whenever
the two ports read opposite data, as in every calibration read, and couples
about 60 mV onto the floating RBL before sense enable. The model's column
block held both bitlines of its measured column at the supply, so it never
saw that coupling. The block now holds RBL of column 1 and RBLB of column 2
and leaves the other bitline of each column free, and the same bench gave
245.2 mV against 238.4 mV, 6.8 mV apart.

22. Two reference nodes on one ladder
-------------------------------------

With the tap switches and decoupling of the single node copied onto VREF and
VREFB, a one-code step took 26.5 ns to settle to 1 mV at sf, -40 C, code 2,
against 16 ns, because both nodes draw their step charge through the same
ladder taps. A code-step capacitor DAC first made of MIM units met every
budget, but the MIM capacitor is not one of the specification's devices. A
direct swap to MOS units fails on a charge count: at code 0 all 15 units sit
inverted, and one unit holds only about 14 steps of its own charge. The kept
design puts each node's decoupling on a plate node that the code selects onto
bottom tap k, so the voltage across the decoupling stays at 32/48 VDD at every
code and a step needs no charge from it, and drives NMOS DAC units (gate on
the node) from the code bits through a separately switched rail. The
attempts, in the reference netlist's comments in short, gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst kick
     - Worst settling
   * - decoupling on the plates, no DAC
     - not run
     - 25.1 ns (sf, code 2)
   * - plus DAC drivers on the plate
     - not run
     - 27.7 ns (sf, code 8)
   * - separate rail for the drivers
     - 24.7 mV (sf, code 15)
     - 15.1 ns (ff)
   * - plate held to VDD by a capacitor, m=6
     - 17.8 mV
     - 17.8 ns (sf, code 7)
   * - plate capacitor m=3, rail capacitor m=2, shared drivers (kept)
     - 19.66 mV (sf, code 15)
     - 12.48 ns (ss)

The kept design holds the 20 mV kick with 0.34 mV to spare at sf, -40 C,
code 15, and misses the plan's 6 ns time constant at every corner (9.8 ns to
15.2 ns, ``make reference-codes``), which the DAC makes up for. Code steps
down through the bit 3 rail and overlaps of two selects on the plate switches
were not simulated in the block benches; the calibrated transients step the
code down from 15 to the chosen code at every corner.

23. Power with both ports reading
---------------------------------

The power bench with port B reading another word in every read cycle gave
1.027 mW at tt against 0.8 mW, while the specified sequence with port A alone
gave 0.772 mW (``signoff sim``, extracted slice). A port B read costs about
5.1 pJ: its bitlines, its 16 latches with their buffered outputs and set-reset
latches, BQ, SAEB and its wire to the far side of the slice, and port B's
decoder. The second figure is a stretch row, ``power_both_ports``, and is not
met.


24. Sign-off over its time budget
---------------------------------

The CI run of the two-port macro took 103 min, against 80 min on 8 cores and
a 120 min limit for the whole CI job. Two causes add up. Every ngspice run of
the macro holds 4.45 GB, with a short peak of 4.82 GB while the netlist is
expanded (``/usr/bin/time`` on the pattern deck), because each of the 5400 kit
transistors carries its own copy of the 48 binned models of its device, about
780 kB an instance and 1.03 million expanded lines. So only 5 runs fit side
by side in 24.7 GB, and 3 cores stay idle. The sign-off also starts its runs
in the order of its rows, the specification's first, so the 1.5 V calibrated
run of the last locked row starts after every other macro run has started,
and its 22 min to 35 min come on top.

A 25-cycle window of the pattern deck at tt spent 27 s parsing and expanding
the netlist and 352 s in the transient, 70 % of it in device evaluation, at
118 time points and 580 Newton iterations a cycle. The options below were
tried on that window, four runs side by side.

.. list-table::
   :header-rows: 1

   * - Option
     - CPU against the default
   * - ``method=gear``
     - slower, stopped after 1.3 times the default's time
   * - ``bypass=0``
     - 1.15
   * - ``vntol=1e-5 abstol=1e-11``
     - 0.96
   * - ``trtol=10``
     - 0.91
   * - ``reltol=1.5e-3``
     - 0.89
   * - ``reltol=2e-3`` (kept for the pattern, ripple and mismatch transients)
     - 0.78
   * - ``reltol=3e-3``
     - 0.76
   * - ``reltol=3e-3 trtol=10``
     - 0.70

Three changes were made. The pattern, calibrated, ripple and mismatch
transients ran at reltol 2e-3, while access, power and the model's transient
kept the default. On the calibrated run at tt (``signoff sim``, extracted
slice) this took the CPU from 1991 s to 1428 s, left the window, code, bit
errors and hold checks as they were and read the margin 5.6 mV lower
(251.6 mV against 257.2 mV). The probes of a mismatch sample now share one
ngspice session in pipe mode, with REF altered between transients, so the
netlist is expanded once a sample instead of once a probe (sample 1: 304 s
against 420 s, same window and code, margin 3.9 mV lower at the new reltol).
The model bench loads the 14 words of worst-data fill as the array's initial
state instead of writing them, so its macro transient has 5 cycles instead of
19 (tt: 299 s against 493 s for the whole bench, transistor margin 263.0 mV
against 265.1 mV, model agreement 20.2 mV against 18.1 mV). At fs and sf the
same figures moved by less than 0.3 mV (``signoff sim``). In the CI run of
27f8547 the transistor margin moved by 7.7 mV at ss (236.5 mV against
244.2 mV, model agreement 18.4 mV against 10.7 mV) and by 1.2 mV at ff, the
preloaded array giving the lower margin at every corner.

The CI run of commit 27f8547 (``bash .ci/run`` on a clean clone, 5 runs side
by side) took 74.9 min wall, within the 80 min budget, and failed one row.
The read margin of port B at ff was -56.6 mV and at fs -1.4 mV, with no bit
wrong. Both came from the read of the word that port A writes in the same
cycle, at the instant when the latch outputs have split. At reltol 2e-3 the
bitline of port B began to fall with the written cell 0.35 ns after SAEB and
the outputs split 0.50 ns after it, where the default reltol gives the fall at
0.60 ns and a margin of 347 mV at the split in the same read (CI run of
04b139c). The looser tolerance moved the write word line about 0.2 ns earlier
against port B's latch, which the 0.235 ns of that race at ff (``make
read-timing``) does not absorb. The calibrated transient went back to the
default reltol, which makes its deck the same as that of the 04b139c run, and
the ripple, pattern and mismatch transients, which read no word while it is
written, keep 2e-3. By the schedule of the 27f8547 run the whole CI run then
takes about 91 min, and the 80 min budget is not met.

25. Write word line race at the looser tolerance
------------------------------------------------

The 0.235 ns by which the write word line followed port B's latch split at
ff, 85 C (note 20) held at the default reltol but not at 2e-3, where the
calibrated transient of the CI run of 27f8547 read port B's margin of the word
being written at -56.6 mV (note 24). A race that a tolerance of the simulator
can close is too short for silicon as well, so the write enable was delayed
rather than the transient kept at the tighter tolerance. The late write
enable now has four stacked stages after the sense chain instead of two, with
the same l=0.8 um load pairs. ``make read-timing`` (schematic, 24 runs) gives
the write word line 0.603 ns after the split at worst (ff, -40 C, 1.98 V) and
1.44 ns at ss, -40 C, 1.62 V, and the old word in every run. WREN rises
2.95 ns after CLK at ss, -40 C, 1.62 V (``make control-timing``), which leaves
about 2.3 ns of write pulse before CLK falls. The two stages add about
10 uW at tt (0.789 mW against 0.779 mW, ``signoff sim`` of the power bench).

The calibrated transient runs at reltol 2e-3 again. Before the whole CI run,
``signoff sim`` of the calibrated bench (extracted slice) gave port B margins of 282.7 mV at ff
and 284.4 mV at fs, where the 27f8547 run had -56.6 mV and -1.4 mV, and 227.0
mV at ss and 220.1 mV at sf, with no bit wrong and every read of the word
being written returning the old word. The CI run of e123272 took 71.8 min wall
and 302 CPU min, within the budget of 80 min and 360 min, and ended with
SIGNOFF PASS. Against the calibrated runs at the default reltol (CI run of
04b139c) port B's margin fell by 6.2 mV at most (sf, 220.1 mV against
226.3 mV). Model agreement at fs rose from 21.9 mV in the CI run of 27f8547 to
24.7 mV, 0.3 mV inside its 25 mV limit, because the transistor margin of the
worst-data probe fell by 2.7 mV while the model, which has no write timing,
stayed where it was. That row now has the least room of the sign-off.

The read-timing bench met a trap on the way. With two more stages in the
control, source stepping no longer finds the operating point at sf, -40 C,
1.62 V with the weak stack, and ngspice falls back to a transient operating
point, whose warning marks the run as failed in the record. The transient of
that run still runs to its end and prints its figures, with the old word read
and the new word written. Neither gmin stepping in either form, 20 source
steps, node sets on the late stages, nor starting the array's cells with
``.ic`` (on both nodes, on Q alone, or as node sets) gave a clean operating
point. With the cells started, source stepping ran for 8 min to 18 min at
sf, -40 C before it failed or was stopped. The run stays in the record as
failed.

26. Read model high at the fast corners
---------------------------------------

The CI run of e123272 met the model agreement row at every corner, but the
model's margin was above the transistors' at all five, by 18.7 / 7.8 / 7.6 /
22.3 / 24.7 mV at tt / ss / sf / ff / fs at the split of the latch outputs,
and by up to 44 mV at sense enable. Its bitline of a 1 on port A stood above
the supply at sense enable at ff and fs (2.009 V and 2.005 V at 1.98 V). Three
attempts were made, each on the parameter files of ``signoff sim`` runs of
the model bench at tt, ff and fs (extracted slice), with the block runs
repeated and the worst-data probes of those runs as the transistor side.

The first compared the model's bitline of a 1 with the floating bitline of
its own column block, which the column block measures but the model never
used. The model stood 23 mV to 29 mV above it at sense enable and 15 mV to
21 mV at the split, so the error lay in the model's equations and not in the
block. The model took the charge coupled into a held bitline and placed it on
the floating one as two steps, at PREB's rise and at RWL's. PREB rises slowly,
from 0.2 V to 1.7 V over about 1 ns at tt, and the precharge device conducts
for most of that time (291 uS with PREB low, 64 uS at 0.9 V and 11.5 uS at
1.08 V, over the 14.5 uS of the keeper and leakage, tt). It pulls the floating
bitline back to the supply as the couplings push it up, and then as the
other port's falling bitline pulls it down. In the idle cycle of the column
block at tt the held bitline took in 3.58 fC, which is 101 mV on 35.4 fF,
while the floating one rose by 60 mV at most. The bitline block now measures
the bitline's conductance to the supply at 21 levels of PREB, the column
block records PREB and the held bitline's charge from the edge to sense
enable as profiles, and the model integrates both. The model then met its
column block within 1.3 mV at both instants, and the macro at the split
within 3.2 / 3.0 / 6.2 mV at tt / ff / fs. At sense enable port B was still
16.5 / 8.2 / 18.3 mV high.

The second found what was left in VREFB. In the worst-data probe at tt,
VREFB stood 5.3 mV above its tap at the start of port B's read of the ones
word. The read of the zeros word 10 ns earlier had left it there, because VREF
recovers from a kick with a time constant of 10 ns to 15 ns. The reference
block fired its sense enables 15 ns apart and took each kick from VREF
1.2 ns before its own sense, so the model never saw what the read before
leaves. The reference block now fires every 10 ns, as the macro reads, and
records how far each read starts from the settled tap (6.35 mV for port B's
ones read at tt, code 7), and the model adds it to VREF. The same runs then
gave the model 2.1 mV and 3.2 mV below the transistors at the split at tt and
ff and 1.0 mV above at fs, and at sense enable 11.2 / 1.7 / 12.9 mV above on
port B. ``signoff sim`` of the whole model bench at ss and sf gave 4.5 mV and
5.9 mV at the split and 3.4 mV and 10.1 mV at sense enable, with the model
below the transistors at both.

The third looked for the rest of the error at sense enable, which lies on
port B. Around the sense instant the bitline of a 1 peaks: the rising SAE
couples it up and the latch then starts to draw from it, so the figure there
moves with the shape of the SAE edge. In the macro both sense enables rise
more slowly than in the column block and fire 27 ps to 30 ps later in the
read in which port A reads the zeros word (SAE at 0.950 ns after CLK against
0.920 ns in the read before, tt), while the column block fires both reads at
0.920 ns. The column block carries the 13 absent columns as fixed gate and
wire loads on SAE and SAEB, so it cannot show a load that depends on the
data that 16 latches read. No change was made for it in this round.

27. Planted circuit fault that the model did not see
----------------------------------------------------

A planted circuit fault must move a figure of the model and be caught there.
The first two tried aimed at the kick that the replica cancels: the
decoupling of both reference nodes at the minimum width, and a kick replica
on the wrong phase. Both moved the model's figures (at sf the thin decoupling
took VREF from 0.765 pF to 0.328 pF and the kick at the split from 20.6 mV to
41.8 mV, by hand), but the model's kick at sense enable, the only kick that a
row held, stayed far under its 20 mV budget, so neither was caught. The thin
decoupling stays on ``make kick-budget``.

The third is a slip in a block that the model takes whole from a block run:
the REF bus enters the code decoder of the reference in reverse bit order.
The calibration sweeps every code and still passes at all 16, because each
code still selects some tap, so it hides the slip, but its middle code 7 now
selects tap 14. The own row model_margin holds the model's margin at the code
that its own calibration chooses to 100 mV at every corner. ``signoff sim``
of the model bench on a patched copy at tt (extracted slice) gave a model
margin of 17.75 mV against 262.5 mV in the CI run without it, and the worst-data
probe at the same code read 15.36 mV on the transistors, 2.4 mV from the
model, still without a bit wrong. The fault is caught by that row. In the CI
run of f4d8278 the faults check gave 13.9 mV to 22.9 mV over the five corners.

28. Model row of a planted fault over the time budget
-----------------------------------------------------

The first CI run with the fault ``reference_code_reversed`` (clean clone of
f4d8278) ended with SIGNOFF PASS but took 89.0 min wall, over the 80 min
budget. The faults check reruns a fault's row at every corner one run at a
time, after the rows of the specification, so the five model runs of that
fault added 29.7 min to the 58.8 min of the rows. Each model run simulated
its six blocks one after another (2.7 min at tt) and then its worst-data
transient of the macro (3.1 min), which the row model_margin does not need.

The first fix ran the blocks three at a time in the order that their inputs
allow (the column and bitline first, then the reference, latch and noise,
which take their loads and times) and started the macro transient beside
them at code 7. ``signoff sim`` of the model bench at tt alone took 3 min
10 s wall against 5.8 min, with the same figures. In the next CI run (clean
clone of 7669a3e) the kernel killed ngspice runs for want of memory, among
them 3 of the 5 model runs, both ripple runs and two calibrated runs, and
their rows gave no value. The job count allows 4.6 GB a run, and the macro
transient (4.46 GB) with three blocks beside it (2.49 GB in all, sampled at
tt) took more.

The model bench now runs its blocks three at a time and its macro transient
after them, so that a run stays within one macro's memory. The row
model_margin takes its figure from the bench model_code, which runs the same
blocks and the model and stops before the transient (``python3 -m model.bench
--blocks-only``), in 91 s wall and 151 s CPU at tt (``signoff sim``,
extracted slice) with the same model margin, 262.5 mV. The blocks run twice
at each corner of the sign-off, once a bench, and the fault reruns only the
short bench. The CI run of d443796 took 72.7 min wall.
