sixteen sense amplifiers kicking the reference
* ------------------------------------------------------------------------------
* macro_kickback.sp     Kickback of 16 sense amplifiers on VREF
* ------------------------------------------------------------------------------
.param code=0
.include corner.spice
.include $ROOT/netlist/baoread_reference.sp
.include $ROOT/netlist/baoread_senseamp.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option bypass=1

vdd vdd 0 {vdd}

* reference at the code under test, VREF line of 92 um
vr0 r0 0 {vdd*(code-2*floor(code/2))}
vr1 r1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vr2 r2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vr3 r3 0 {vdd*(floor(code/8)-2*floor(code/16))}
xref r0 r1 r2 r3 vref vdd 0 baoread_reference
cvref vref 0 18.4f

* SAE from a kit buffer, fired with all ones, all zeros, then alternate bits
vsae saes 0 pulse(0 {vdd} 20n 100p 100p 5n 20n)
xbsae saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
csae sae 0 80f

* bitlines held at their sensed levels
vrbl0 rbls0 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl0 rbls0 rbl0 1k
vrbl1 rbls1 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl1 rbls1 rbl1 1k
vrbl2 rbls2 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl2 rbls2 rbl2 1k
vrbl3 rbls3 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl3 rbls3 rbl3 1k
vrbl4 rbls4 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl4 rbls4 rbl4 1k
vrbl5 rbls5 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl5 rbls5 rbl5 1k
vrbl6 rbls6 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl6 rbls6 rbl6 1k
vrbl7 rbls7 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl7 rbls7 rbl7 1k
vrbl8 rbls8 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl8 rbls8 rbl8 1k
vrbl9 rbls9 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl9 rbls9 rbl9 1k
vrbl10 rbls10 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl10 rbls10 rbl10 1k
vrbl11 rbls11 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl11 rbls11 rbl11 1k
vrbl12 rbls12 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl12 rbls12 rbl12 1k
vrbl13 rbls13 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl13 rbls13 rbl13 1k
vrbl14 rbls14 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {0.4*vdd})
rrbl14 rbls14 rbl14 1k
vrbl15 rbls15 0 pwl(0 {vdd} 30n {vdd} 30.1n {0.4*vdd} 50n {0.4*vdd} 50.1n {vdd})
rrbl15 rbls15 rbl15 1k

xsa0 rbl0 vref sae q0 vdd 0 baoread_senseamp
cq0 q0 0 10f
crbl0 rbl0 0 30f
xsa1 rbl1 vref sae q1 vdd 0 baoread_senseamp
cq1 q1 0 10f
crbl1 rbl1 0 30f
xsa2 rbl2 vref sae q2 vdd 0 baoread_senseamp
cq2 q2 0 10f
crbl2 rbl2 0 30f
xsa3 rbl3 vref sae q3 vdd 0 baoread_senseamp
cq3 q3 0 10f
crbl3 rbl3 0 30f
xsa4 rbl4 vref sae q4 vdd 0 baoread_senseamp
cq4 q4 0 10f
crbl4 rbl4 0 30f
xsa5 rbl5 vref sae q5 vdd 0 baoread_senseamp
cq5 q5 0 10f
crbl5 rbl5 0 30f
xsa6 rbl6 vref sae q6 vdd 0 baoread_senseamp
cq6 q6 0 10f
crbl6 rbl6 0 30f
xsa7 rbl7 vref sae q7 vdd 0 baoread_senseamp
cq7 q7 0 10f
crbl7 rbl7 0 30f
xsa8 rbl8 vref sae q8 vdd 0 baoread_senseamp
cq8 q8 0 10f
crbl8 rbl8 0 30f
xsa9 rbl9 vref sae q9 vdd 0 baoread_senseamp
cq9 q9 0 10f
crbl9 rbl9 0 30f
xsa10 rbl10 vref sae q10 vdd 0 baoread_senseamp
cq10 q10 0 10f
crbl10 rbl10 0 30f
xsa11 rbl11 vref sae q11 vdd 0 baoread_senseamp
cq11 q11 0 10f
crbl11 rbl11 0 30f
xsa12 rbl12 vref sae q12 vdd 0 baoread_senseamp
cq12 q12 0 10f
crbl12 rbl12 0 30f
xsa13 rbl13 vref sae q13 vdd 0 baoread_senseamp
cq13 q13 0 10f
crbl13 rbl13 0 30f
xsa14 rbl14 vref sae q14 vdd 0 baoread_senseamp
cq14 q14 0 10f
crbl14 rbl14 0 30f
xsa15 rbl15 vref sae q15 vdd 0 baoread_senseamp
cq15 q15 0 10f
crbl15 rbl15 0 30f

.save v(vref) v(sae) v(q0) v(q1)
.control
set num_threads=1
tran 20p 70n
meas tran vref_ones find v(vref) at=19.9n
meas tran ones_low min v(vref) from=19.9n to=30n
meas tran ones_high max v(vref) from=19.9n to=30n
meas tran vref_zeros find v(vref) at=39.9n
meas tran zeros_low min v(vref) from=39.9n to=50n
meas tran zeros_high max v(vref) from=39.9n to=50n
meas tran vref_alternate find v(vref) at=59.9n
meas tran alternate_low min v(vref) from=59.9n to=70n
meas tran alternate_high max v(vref) from=59.9n to=70n
* larger of the dip at SAE rise and the step at SAE fall, max(a, b) = (a + b + |a - b|)/2
let dip = vref_ones-ones_low
let step = ones_high-vref_ones
let kickback_ones_mv = 1e3*(dip+step+abs(dip-step))/2
let dip = vref_zeros-zeros_low
let step = zeros_high-vref_zeros
let kickback_zeros_mv = 1e3*(dip+step+abs(dip-step))/2
let dip = vref_alternate-alternate_low
let step = alternate_high-vref_alternate
let kickback_alternate_mv = 1e3*(dip+step+abs(dip-step))/2
let pair = (kickback_ones_mv+kickback_zeros_mv+abs(kickback_ones_mv-kickback_zeros_mv))/2
let kickback_mv_worst = (pair+kickback_alternate_mv+abs(pair-kickback_alternate_mv))/2
print kickback_ones_mv kickback_zeros_mv kickback_alternate_mv kickback_mv_worst
.endc
.end
