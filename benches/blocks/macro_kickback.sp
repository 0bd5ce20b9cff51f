two ports of sixteen sense amplifiers kicking the reference at the read rate
* ------------------------------------------------------------------------------
* macro_kickback.sp     Kickback of both read ports on VREF and VREFB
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
* Reference and its loads
* ------------------------------------------------------------------------------
* The macro hangs 16 latch inputs, a kick replica and 38.4 fF of wire on each
* of VREF and VREFB: 20 um in the periphery at 0.2 fF/um and 2.15 fF in each
* extracted slice.
vr0 r0 0 {vdd*(code-2*floor(code/2))}
vr1 r1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vr2 r2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vr3 r3 0 {vdd*(floor(code/8)-2*floor(code/16))}
xref r0 r1 r2 r3 vref vrefb vdd 0 baoread_reference
cvref  vref  0 38.4f
cvrefb vrefb 0 38.4f
xkick  sae  vref  vdd 0 baoread_kick_replica
xkickb saeb vrefb vdd 0 baoread_kick_replica

* ------------------------------------------------------------------------------
* Sense enables
* ------------------------------------------------------------------------------
* A read of zeros on both ports at 10 ns leaves every SR latch holding a value,
* as in the macro, and both nodes settle again before the reads. Each port then
* reads every 10 ns: both together from 30 ns, port A alone from 120 ns and
* port B alone from 210 ns. SAE and SAEB are high for 4.9 ns, each from a kit
* buffer into its own 92 um wire.
vsae   saes   0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0 140n 0 140.1n {vdd} 145n {vdd} 145.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0 160n 0 160.1n {vdd} 165n {vdd} 165.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0 180n 0 180.1n {vdd} 185n {vdd} 185.1n 0 190n 0 190.1n {vdd} 195n {vdd} 195.1n 0 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0)
vsaeb  saebs  0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 210n 0 210.1n {vdd} 215n {vdd} 215.1n 0 220n 0 220.1n {vdd} 225n {vdd} 225.1n 0 230n 0 230.1n {vdd} 235n {vdd} 235.1n 0 240n 0 240.1n {vdd} 245n {vdd} 245.1n 0 250n 0 250.1n {vdd} 255n {vdd} 255.1n 0 260n 0 260.1n {vdd} 265n {vdd} 265.1n 0 270n 0 270.1n {vdd} 275n {vdd} 275.1n 0 280n 0 280.1n {vdd} 285n {vdd} 285.1n 0 290n 0 290.1n {vdd} 295n {vdd} 295.1n 0)
xbsae  saes  0 0 vdd vdd sae  sky130_fd_sc_hd__buf_8
xbsaeb saebs 0 0 vdd vdd saeb sky130_fd_sc_hd__buf_8
csae   sae   0 18.4f
csaeb  saeb  0 18.4f

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* In each run of nine reads: three of all ones, three of all zeros, then three
* checkerboard reads that invert each time. A 0 pulls RBL to 0.4 VDD from 1 ns
* before SAE until SAE falls, and RBL is back at VDD for the next read. The
* bitlines of an idle port stay precharged.
vportaeven portaeven 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd} 148.5n {vdd} 149n {0.4*vdd} 155n {0.4*vdd} 155.5n {vdd} 158.5n {vdd} 159n {0.4*vdd} 165n {0.4*vdd} 165.5n {vdd} 168.5n {vdd} 169n {0.4*vdd} 175n {0.4*vdd} 175.5n {vdd} 178.5n {vdd} 179n {0.4*vdd} 185n {0.4*vdd} 185.5n {vdd} 198.5n {vdd} 199n {0.4*vdd} 205n {0.4*vdd} 205.5n {vdd})
vportaodd  portaodd  0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd} 148.5n {vdd} 149n {0.4*vdd} 155n {0.4*vdd} 155.5n {vdd} 158.5n {vdd} 159n {0.4*vdd} 165n {0.4*vdd} 165.5n {vdd} 168.5n {vdd} 169n {0.4*vdd} 175n {0.4*vdd} 175.5n {vdd} 188.5n {vdd} 189n {0.4*vdd} 195n {0.4*vdd} 195.5n {vdd})
vportbeven portbeven 0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 88.5n {vdd} 89n {0.4*vdd} 95n {0.4*vdd} 95.5n {vdd} 108.5n {vdd} 109n {0.4*vdd} 115n {0.4*vdd} 115.5n {vdd} 238.5n {vdd} 239n {0.4*vdd} 245n {0.4*vdd} 245.5n {vdd} 248.5n {vdd} 249n {0.4*vdd} 255n {0.4*vdd} 255.5n {vdd} 258.5n {vdd} 259n {0.4*vdd} 265n {0.4*vdd} 265.5n {vdd} 268.5n {vdd} 269n {0.4*vdd} 275n {0.4*vdd} 275.5n {vdd} 288.5n {vdd} 289n {0.4*vdd} 295n {0.4*vdd} 295.5n {vdd})
vportbodd  portbodd  0 pwl(0 {vdd} 8.5n {vdd} 9n {0.4*vdd} 15n {0.4*vdd} 15.5n {vdd} 58.5n {vdd} 59n {0.4*vdd} 65n {0.4*vdd} 65.5n {vdd} 68.5n {vdd} 69n {0.4*vdd} 75n {0.4*vdd} 75.5n {vdd} 78.5n {vdd} 79n {0.4*vdd} 85n {0.4*vdd} 85.5n {vdd} 98.5n {vdd} 99n {0.4*vdd} 105n {0.4*vdd} 105.5n {vdd} 238.5n {vdd} 239n {0.4*vdd} 245n {0.4*vdd} 245.5n {vdd} 248.5n {vdd} 249n {0.4*vdd} 255n {0.4*vdd} 255.5n {vdd} 258.5n {vdd} 259n {0.4*vdd} 265n {0.4*vdd} 265.5n {vdd} 278.5n {vdd} 279n {0.4*vdd} 285n {0.4*vdd} 285.5n {vdd})

* ------------------------------------------------------------------------------
* Port A sense amplifiers
* ------------------------------------------------------------------------------
rrbl0    portaeven rbl0  1k
crbl0    rbl0      0     30f
xsense0  rbl0      vref  sae q0  vdd 0 baoread_senseamp
cq0      q0        0     10f
rrbl1    portaodd  rbl1  1k
crbl1    rbl1      0     30f
xsense1  rbl1      vref  sae q1  vdd 0 baoread_senseamp
cq1      q1        0     10f
rrbl2    portaeven rbl2  1k
crbl2    rbl2      0     30f
xsense2  rbl2      vref  sae q2  vdd 0 baoread_senseamp
cq2      q2        0     10f
rrbl3    portaodd  rbl3  1k
crbl3    rbl3      0     30f
xsense3  rbl3      vref  sae q3  vdd 0 baoread_senseamp
cq3      q3        0     10f
rrbl4    portaeven rbl4  1k
crbl4    rbl4      0     30f
xsense4  rbl4      vref  sae q4  vdd 0 baoread_senseamp
cq4      q4        0     10f
rrbl5    portaodd  rbl5  1k
crbl5    rbl5      0     30f
xsense5  rbl5      vref  sae q5  vdd 0 baoread_senseamp
cq5      q5        0     10f
rrbl6    portaeven rbl6  1k
crbl6    rbl6      0     30f
xsense6  rbl6      vref  sae q6  vdd 0 baoread_senseamp
cq6      q6        0     10f
rrbl7    portaodd  rbl7  1k
crbl7    rbl7      0     30f
xsense7  rbl7      vref  sae q7  vdd 0 baoread_senseamp
cq7      q7        0     10f
rrbl8    portaeven rbl8  1k
crbl8    rbl8      0     30f
xsense8  rbl8      vref  sae q8  vdd 0 baoread_senseamp
cq8      q8        0     10f
rrbl9    portaodd  rbl9  1k
crbl9    rbl9      0     30f
xsense9  rbl9      vref  sae q9  vdd 0 baoread_senseamp
cq9      q9        0     10f
rrbl10   portaeven rbl10 1k
crbl10   rbl10     0     30f
xsense10 rbl10     vref  sae q10 vdd 0 baoread_senseamp
cq10     q10       0     10f
rrbl11   portaodd  rbl11 1k
crbl11   rbl11     0     30f
xsense11 rbl11     vref  sae q11 vdd 0 baoread_senseamp
cq11     q11       0     10f
rrbl12   portaeven rbl12 1k
crbl12   rbl12     0     30f
xsense12 rbl12     vref  sae q12 vdd 0 baoread_senseamp
cq12     q12       0     10f
rrbl13   portaodd  rbl13 1k
crbl13   rbl13     0     30f
xsense13 rbl13     vref  sae q13 vdd 0 baoread_senseamp
cq13     q13       0     10f
rrbl14   portaeven rbl14 1k
crbl14   rbl14     0     30f
xsense14 rbl14     vref  sae q14 vdd 0 baoread_senseamp
cq14     q14       0     10f
rrbl15   portaodd  rbl15 1k
crbl15   rbl15     0     30f
xsense15 rbl15     vref  sae q15 vdd 0 baoread_senseamp
cq15     q15       0     10f

* ------------------------------------------------------------------------------
* Port B sense amplifiers
* ------------------------------------------------------------------------------
rrblb0    portbeven rblb0  1k
crblb0    rblb0     0      30f
xsenseb0  rblb0     vrefb  saeb qb0  vdd 0 baoread_senseamp
cqb0      qb0       0      10f
rrblb1    portbodd  rblb1  1k
crblb1    rblb1     0      30f
xsenseb1  rblb1     vrefb  saeb qb1  vdd 0 baoread_senseamp
cqb1      qb1       0      10f
rrblb2    portbeven rblb2  1k
crblb2    rblb2     0      30f
xsenseb2  rblb2     vrefb  saeb qb2  vdd 0 baoread_senseamp
cqb2      qb2       0      10f
rrblb3    portbodd  rblb3  1k
crblb3    rblb3     0      30f
xsenseb3  rblb3     vrefb  saeb qb3  vdd 0 baoread_senseamp
cqb3      qb3       0      10f
rrblb4    portbeven rblb4  1k
crblb4    rblb4     0      30f
xsenseb4  rblb4     vrefb  saeb qb4  vdd 0 baoread_senseamp
cqb4      qb4       0      10f
rrblb5    portbodd  rblb5  1k
crblb5    rblb5     0      30f
xsenseb5  rblb5     vrefb  saeb qb5  vdd 0 baoread_senseamp
cqb5      qb5       0      10f
rrblb6    portbeven rblb6  1k
crblb6    rblb6     0      30f
xsenseb6  rblb6     vrefb  saeb qb6  vdd 0 baoread_senseamp
cqb6      qb6       0      10f
rrblb7    portbodd  rblb7  1k
crblb7    rblb7     0      30f
xsenseb7  rblb7     vrefb  saeb qb7  vdd 0 baoread_senseamp
cqb7      qb7       0      10f
rrblb8    portbeven rblb8  1k
crblb8    rblb8     0      30f
xsenseb8  rblb8     vrefb  saeb qb8  vdd 0 baoread_senseamp
cqb8      qb8       0      10f
rrblb9    portbodd  rblb9  1k
crblb9    rblb9     0      30f
xsenseb9  rblb9     vrefb  saeb qb9  vdd 0 baoread_senseamp
cqb9      qb9       0      10f
rrblb10   portbeven rblb10 1k
crblb10   rblb10    0      30f
xsenseb10 rblb10    vrefb  saeb qb10 vdd 0 baoread_senseamp
cqb10     qb10      0      10f
rrblb11   portbodd  rblb11 1k
crblb11   rblb11    0      30f
xsenseb11 rblb11    vrefb  saeb qb11 vdd 0 baoread_senseamp
cqb11     qb11      0      10f
rrblb12   portbeven rblb12 1k
crblb12   rblb12    0      30f
xsenseb12 rblb12    vrefb  saeb qb12 vdd 0 baoread_senseamp
cqb12     qb12      0      10f
rrblb13   portbodd  rblb13 1k
crblb13   rblb13    0      30f
xsenseb13 rblb13    vrefb  saeb qb13 vdd 0 baoread_senseamp
cqb13     qb13      0      10f
rrblb14   portbeven rblb14 1k
crblb14   rblb14    0      30f
xsenseb14 rblb14    vrefb  saeb qb14 vdd 0 baoread_senseamp
cqb14     qb14      0      10f
rrblb15   portbodd  rblb15 1k
crblb15   rblb15    0      30f
xsenseb15 rblb15    vrefb  saeb qb15 vdd 0 baoread_senseamp
cqb15     qb15      0      10f

.save v(vref) v(vrefb) v(sae) v(saeb)
.control
set num_threads=1
tran 10p 300n 0 50p

* ------------------------------------------------------------------------------
* Kick per read
* ------------------------------------------------------------------------------
* Each read is measured against the node settled before the first SAE, so what
* is left of earlier kicks counts. The sense figure is the largest deviation
* from SAE until 1.5 ns later, while the latches decide. The peak figure is the
* largest anywhere in the read, including the step at SAE fall. Both nodes are
* measured in every run, so the runs of one port alone give the kick that
* reaches the idle node through the two tap switches.
let quiet_window = (time ge 27e-9) and (time le 29.5e-9)
let sense_worst = 0
let peak_worst = 0
foreach node vref vrefb
  let quiet = mean(v($node)*quiet_window)/mean(quiet_window)
  let deviation = 1e3*abs(v($node) - quiet)
  echo "quiet_$node = $&quiet"
  let first = 30e-9
  foreach firing both porta portb
    let sense_run = 0
    foreach read 0 1 2 3 4 5 6 7 8
      let start = first + $read*10e-9
      let sense = (time ge start) and (time le start + 1.5e-9)
      let whole = (time ge start) and (time lt start + 10e-9)
      let at_sense = vecmax(deviation*sense)
      let peak = vecmax(deviation*whole)
      let sense_run = (sense_run + at_sense + abs(sense_run - at_sense))/2
      let peak_worst = (peak_worst + peak + abs(peak_worst - peak))/2
    end
    echo kick_sense_mv_{$firing}_$node = $&sense_run
    let sense_worst = (sense_worst + sense_run + abs(sense_worst - sense_run))/2
    let first = first + 90e-9
  end
end
let pass_kick = sense_worst le 20
echo "kick_sense_mv_worst = $&sense_worst"
echo "kick_peak_mv_worst = $&peak_worst"
echo "pass_kick_20_mv = $&pass_kick"
.endc
.end
