sixteen sense amplifiers kicking the reference at the read rate
* ------------------------------------------------------------------------------
* macro_kickback.sp     Kickback of 16 sense amplifiers on VREF
* ------------------------------------------------------------------------------
.param code=0
.include corner.spice
.include $ROOT/netlist/baoread_reference.sp
.include $ROOT/netlist/baoread_senseamp.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option bypass=1
.csparam supply_value={vdd}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and its VREF load
* ------------------------------------------------------------------------------
* The macro hangs the 16 latch inputs, the kick replica and 38.4 fF of wire on
* VREF: 20 um in the periphery at 0.2 fF/um and 2.15 fF in each extracted slice.
vr0 r0 0 {vdd*(code-2*floor(code/2))}
vr1 r1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vr2 r2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vr3 r3 0 {vdd*(floor(code/8)-2*floor(code/16))}
xref r0 r1 r2 r3 vref vdd 0 baoread_reference
cvref vref 0 38.4f
xkick sae vref vdd 0 baoread_kick_replica

* ------------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------------
* A read of zeros at 10 ns leaves every SR latch holding a value, as in the
* macro, and VREF settles again before one read every 10 ns from 30 ns. SAE is
* high for 4.9 ns, from a kit buffer into the macro's SAE wire of 92 um.
vsae saes 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
xbsae saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
csae sae 0 18.4f

* ------------------------------------------------------------------------------
* Bitlines and sense amplifiers
* ------------------------------------------------------------------------------
* Three reads of all ones, three of all zeros, then three checkerboard reads
* that invert each time. A 0 pulls RBL to 0.4 VDD from 1 ns before SAE until
* SAE falls, and RBL is back at VDD for the next read.

vrbl0 rbls0 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl0 rbls0 rbl0 1k
crbl0 rbl0 0 30f
xsense0 rbl0 vref sae q0 vdd 0 baoread_senseamp
cq0 q0 0 10f

vrbl1 rbls1 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl1 rbls1 rbl1 1k
crbl1 rbl1 0 30f
xsense1 rbl1 vref sae q1 vdd 0 baoread_senseamp
cq1 q1 0 10f

vrbl2 rbls2 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl2 rbls2 rbl2 1k
crbl2 rbl2 0 30f
xsense2 rbl2 vref sae q2 vdd 0 baoread_senseamp
cq2 q2 0 10f

vrbl3 rbls3 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl3 rbls3 rbl3 1k
crbl3 rbl3 0 30f
xsense3 rbl3 vref sae q3 vdd 0 baoread_senseamp
cq3 q3 0 10f

vrbl4 rbls4 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl4 rbls4 rbl4 1k
crbl4 rbl4 0 30f
xsense4 rbl4 vref sae q4 vdd 0 baoread_senseamp
cq4 q4 0 10f

vrbl5 rbls5 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl5 rbls5 rbl5 1k
crbl5 rbl5 0 30f
xsense5 rbl5 vref sae q5 vdd 0 baoread_senseamp
cq5 q5 0 10f

vrbl6 rbls6 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl6 rbls6 rbl6 1k
crbl6 rbl6 0 30f
xsense6 rbl6 vref sae q6 vdd 0 baoread_senseamp
cq6 q6 0 10f

vrbl7 rbls7 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl7 rbls7 rbl7 1k
crbl7 rbl7 0 30f
xsense7 rbl7 vref sae q7 vdd 0 baoread_senseamp
cq7 q7 0 10f

vrbl8 rbls8 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl8 rbls8 rbl8 1k
crbl8 rbl8 0 30f
xsense8 rbl8 vref sae q8 vdd 0 baoread_senseamp
cq8 q8 0 10f

vrbl9 rbls9 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl9 rbls9 rbl9 1k
crbl9 rbl9 0 30f
xsense9 rbl9 vref sae q9 vdd 0 baoread_senseamp
cq9 q9 0 10f

vrbl10 rbls10 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl10 rbls10 rbl10 1k
crbl10 rbl10 0 30f
xsense10 rbl10 vref sae q10 vdd 0 baoread_senseamp
cq10 q10 0 10f

vrbl11 rbls11 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl11 rbls11 rbl11 1k
crbl11 rbl11 0 30f
xsense11 rbl11 vref sae q11 vdd 0 baoread_senseamp
cq11 q11 0 10f

vrbl12 rbls12 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl12 rbls12 rbl12 1k
crbl12 rbl12 0 30f
xsense12 rbl12 vref sae q12 vdd 0 baoread_senseamp
cq12 q12 0 10f

vrbl13 rbls13 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl13 rbls13 rbl13 1k
crbl13 rbl13 0 30f
xsense13 rbl13 vref sae q13 vdd 0 baoread_senseamp
cq13 q13 0 10f

vrbl14 rbls14 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd})
rrbl14 rbls14 rbl14 1k
crbl14 rbl14 0 30f
xsense14 rbl14 vref sae q14 vdd 0 baoread_senseamp
cq14 q14 0 10f

vrbl15 rbls15 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd})
rrbl15 rbls15 rbl15 1k
crbl15 rbl15 0 30f
xsense15 rbl15 vref sae q15 vdd 0 baoread_senseamp
cq15 q15 0 10f

.save v(vref) v(sae)
.control
set num_threads=1
tran 10p 120n 0 50p

* ------------------------------------------------------------------------------
* Kick per read
* ------------------------------------------------------------------------------
* Each read is measured against VREF settled before the first SAE, so what is
* left of earlier kicks counts. The sense figure is the largest deviation from
* SAE until 1.5 ns later, while the latches decide. The peak figure is the
* largest anywhere in the read, including the step at SAE fall.
let quiet_window = (time ge 27e-9) and (time le 29.5e-9)
let quiet = mean(v(vref)*quiet_window)/mean(quiet_window)
let deviation = 1e3*abs(v(vref) - quiet)
let sense_ones = 0
let sense_zeros = 0
let sense_checker = 0
let peak_worst = 0
foreach read 0 1 2 3 4 5 6 7 8
  let start = 30e-9 + $read*10e-9
  let sense = (time ge start) and (time le start + 1.5e-9)
  let whole = (time ge start) and (time lt start + 10e-9)
  let at_sense = vecmax(deviation*sense)
  let peak = vecmax(deviation*whole)
  if $read < 3
    let sense_ones = (sense_ones + at_sense + abs(sense_ones - at_sense))/2
  end
  if $read > 2
    if $read < 6
      let sense_zeros = (sense_zeros + at_sense + abs(sense_zeros - at_sense))/2
    end
  end
  if $read > 5
    let sense_checker = (sense_checker + at_sense + abs(sense_checker - at_sense))/2
  end
  let peak_worst = (peak_worst + peak + abs(peak_worst - peak))/2
end
let pair = (sense_ones + sense_zeros + abs(sense_ones - sense_zeros))/2
let sense_worst = (pair + sense_checker + abs(pair - sense_checker))/2
let vref_quiet = quiet
let pass_kick = sense_worst le 20
echo "vref_quiet = $&vref_quiet"
echo "kick_sense_mv_ones = $&sense_ones"
echo "kick_sense_mv_zeros = $&sense_zeros"
echo "kick_sense_mv_checker = $&sense_checker"
echo "kick_sense_mv_worst = $&sense_worst"
echo "kick_peak_mv_worst = $&peak_worst"
echo "pass_kick_20_mv = $&pass_kick"
.endc
.end
