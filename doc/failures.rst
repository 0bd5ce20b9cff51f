.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each entry names what failed, its cause and the fix. Figures name the bench
and corner that showed them, and every one is from the schematic.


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
4 um to 4.2 um wide. The same bench then gave 7.6 kOhm at worst and 0.638 pF.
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
The decision takes 0.78 ns at ss, -40 C, 1.62 V for 100 mV at the inputs,
against 0.30 ns before. The systematic part is taken up by calibration.

4. Reference kickback
---------------------

The kickback bench (``make kickback``, 16 sense amplifiers on the reference)
gives a dip of 72 mV at sense enable and a step of 93 mV when it falls, at ff,
85 C, 1.98 V and code 15, against a budget of 20 mV. It is 26 mV to 66 mV at
tt. The VDD-side decoupling is PMOS in accumulation, whose capacitance falls
as VREF nears VDD, so the highest codes have the least decoupling. The
tail change of entry 3 lowered the figure by a few millivolts only.

No fix is made yet. The dip reaches every column alike and is inside the read
margin and the window measured by the macro benches, which carry it. The miss
stays on the list of open items.
