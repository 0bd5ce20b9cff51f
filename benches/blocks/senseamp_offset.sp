sense amplifier offset before trim, one mismatch sample
* ------------------------------------------------------------------------------
* senseamp_offset.sp    Offset of 16 sense amplifiers by bisection
* ------------------------------------------------------------------------------
.include corner.spice
.include $ROOT/netlist/baoread_senseamp.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam supply_value={vdd}

* ------------------------------------------------------------------------------
* Supply and sense enable
* ------------------------------------------------------------------------------
vsupply  vdd 0 {vdd}

* Two reads with 2.5 ns of reset between them. The first stores a known value
* in every SR latch, so the measured read starts from a held state as in the
* macro and not from the metastable point that the operating point finds. The
* SAE wire is the macro's 92 um at 0.2 fF/um.
vsae     saes 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rsae     saes saein 1k
xbsae    saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
csae     sae 0 18.4f

* ------------------------------------------------------------------------------
* Sense amplifiers
* ------------------------------------------------------------------------------
* Every input has its own source at 0.8 VDD common mode through 1 kOhm and
* 30 fF, alike on both sides, so the kick of the latch adds no offset of the
* bench's own. The control block moves RBL up and VREF down by half the trial
* difference. vprevious lifts or drops every RBL by 150 mV for the first read.
vprevious previous 0 pwl(0 -0.15 3.5n -0.15 3.6n 0)

vrbl0    rbls0 previous dc {0.8*vdd}
rrbl0    rbls0 rbl0 1k
crbl0    rbl0 0 30f
vvref0   vrefs0 0 dc {0.8*vdd}
rvref0   vrefs0 vref0 1k
cvref0   vref0 0 30f
xsense0  rbl0 vref0 sae q0 vdd 0 baoread_senseamp
cq0      q0 0 10f

vrbl1    rbls1 previous dc {0.8*vdd}
rrbl1    rbls1 rbl1 1k
crbl1    rbl1 0 30f
vvref1   vrefs1 0 dc {0.8*vdd}
rvref1   vrefs1 vref1 1k
cvref1   vref1 0 30f
xsense1  rbl1 vref1 sae q1 vdd 0 baoread_senseamp
cq1      q1 0 10f

vrbl2    rbls2 previous dc {0.8*vdd}
rrbl2    rbls2 rbl2 1k
crbl2    rbl2 0 30f
vvref2   vrefs2 0 dc {0.8*vdd}
rvref2   vrefs2 vref2 1k
cvref2   vref2 0 30f
xsense2  rbl2 vref2 sae q2 vdd 0 baoread_senseamp
cq2      q2 0 10f

vrbl3    rbls3 previous dc {0.8*vdd}
rrbl3    rbls3 rbl3 1k
crbl3    rbl3 0 30f
vvref3   vrefs3 0 dc {0.8*vdd}
rvref3   vrefs3 vref3 1k
cvref3   vref3 0 30f
xsense3  rbl3 vref3 sae q3 vdd 0 baoread_senseamp
cq3      q3 0 10f

vrbl4    rbls4 previous dc {0.8*vdd}
rrbl4    rbls4 rbl4 1k
crbl4    rbl4 0 30f
vvref4   vrefs4 0 dc {0.8*vdd}
rvref4   vrefs4 vref4 1k
cvref4   vref4 0 30f
xsense4  rbl4 vref4 sae q4 vdd 0 baoread_senseamp
cq4      q4 0 10f

vrbl5    rbls5 previous dc {0.8*vdd}
rrbl5    rbls5 rbl5 1k
crbl5    rbl5 0 30f
vvref5   vrefs5 0 dc {0.8*vdd}
rvref5   vrefs5 vref5 1k
cvref5   vref5 0 30f
xsense5  rbl5 vref5 sae q5 vdd 0 baoread_senseamp
cq5      q5 0 10f

vrbl6    rbls6 previous dc {0.8*vdd}
rrbl6    rbls6 rbl6 1k
crbl6    rbl6 0 30f
vvref6   vrefs6 0 dc {0.8*vdd}
rvref6   vrefs6 vref6 1k
cvref6   vref6 0 30f
xsense6  rbl6 vref6 sae q6 vdd 0 baoread_senseamp
cq6      q6 0 10f

vrbl7    rbls7 previous dc {0.8*vdd}
rrbl7    rbls7 rbl7 1k
crbl7    rbl7 0 30f
vvref7   vrefs7 0 dc {0.8*vdd}
rvref7   vrefs7 vref7 1k
cvref7   vref7 0 30f
xsense7  rbl7 vref7 sae q7 vdd 0 baoread_senseamp
cq7      q7 0 10f

vrbl8    rbls8 previous dc {0.8*vdd}
rrbl8    rbls8 rbl8 1k
crbl8    rbl8 0 30f
vvref8   vrefs8 0 dc {0.8*vdd}
rvref8   vrefs8 vref8 1k
cvref8   vref8 0 30f
xsense8  rbl8 vref8 sae q8 vdd 0 baoread_senseamp
cq8      q8 0 10f

vrbl9    rbls9 previous dc {0.8*vdd}
rrbl9    rbls9 rbl9 1k
crbl9    rbl9 0 30f
vvref9   vrefs9 0 dc {0.8*vdd}
rvref9   vrefs9 vref9 1k
cvref9   vref9 0 30f
xsense9  rbl9 vref9 sae q9 vdd 0 baoread_senseamp
cq9      q9 0 10f

vrbl10   rbls10 previous dc {0.8*vdd}
rrbl10   rbls10 rbl10 1k
crbl10   rbl10 0 30f
vvref10  vrefs10 0 dc {0.8*vdd}
rvref10  vrefs10 vref10 1k
cvref10  vref10 0 30f
xsense10 rbl10 vref10 sae q10 vdd 0 baoread_senseamp
cq10     q10 0 10f

vrbl11   rbls11 previous dc {0.8*vdd}
rrbl11   rbls11 rbl11 1k
crbl11   rbl11 0 30f
vvref11  vrefs11 0 dc {0.8*vdd}
rvref11  vrefs11 vref11 1k
cvref11  vref11 0 30f
xsense11 rbl11 vref11 sae q11 vdd 0 baoread_senseamp
cq11     q11 0 10f

vrbl12   rbls12 previous dc {0.8*vdd}
rrbl12   rbls12 rbl12 1k
crbl12   rbl12 0 30f
vvref12  vrefs12 0 dc {0.8*vdd}
rvref12  vrefs12 vref12 1k
cvref12  vref12 0 30f
xsense12 rbl12 vref12 sae q12 vdd 0 baoread_senseamp
cq12     q12 0 10f

vrbl13   rbls13 previous dc {0.8*vdd}
rrbl13   rbls13 rbl13 1k
crbl13   rbl13 0 30f
vvref13  vrefs13 0 dc {0.8*vdd}
rvref13  vrefs13 vref13 1k
cvref13  vref13 0 30f
xsense13 rbl13 vref13 sae q13 vdd 0 baoread_senseamp
cq13     q13 0 10f

vrbl14   rbls14 previous dc {0.8*vdd}
rrbl14   rbls14 rbl14 1k
crbl14   rbl14 0 30f
vvref14  vrefs14 0 dc {0.8*vdd}
rvref14  vrefs14 vref14 1k
cvref14  vref14 0 30f
xsense14 rbl14 vref14 sae q14 vdd 0 baoread_senseamp
cq14     q14 0 10f

vrbl15   rbls15 previous dc {0.8*vdd}
rrbl15   rbls15 rbl15 1k
crbl15   rbl15 0 30f
vvref15  vrefs15 0 dc {0.8*vdd}
rvref15  vrefs15 vref15 1k
cvref15  vref15 0 30f
xsense15 rbl15 vref15 sae q15 vdd 0 baoread_senseamp
cq15     q15 0 10f

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Bisection of RBL - VREF after a 0 and after a 1
* ------------------------------------------------------------------------------
* Passes 0 and 1 check that +-150 mV brackets every offset, passes 2 to 13
* halve the bracket to 0.07 mV, passes 14 and 15 read 0.5 mV either side of
* the result and passes 16 and 17 read 2 mV either side. Within about 1 mV of
* its threshold a latch that holds a 1 can decide against the trend at ff
* (amplifier 2 of seed 1, with a tail of l=1, read 1 at -15.8 mV and 0 from
* -15.7 mV to -15.3 mV), so the reads at 0.5 mV are counted as band_reads and
* only those at 2 mV must agree.
* Vectors are kept in the const plot, because each tran starts a new plot and
* hides the last one.
let common = 0.8*supply_value
let steps = 12
let bracket_errors = 0
let check_errors = 0
let band_reads = 0

foreach previous 0 1
  let preset = 0.3*$previous - 0.15
  alter @vprevious[pwl] = [ 0 $&preset 3.5e-9 $&preset 3.6e-9 0 ]
  let low = 0*vector(16) - 0.15
  let high = 0*vector(16) + 0.15
  let pass = 0

  while pass < steps + 6
    let trial = (low + high)/2
    if pass = 0
      let trial = high
    end
    if pass = 1
      let trial = low
    end
    if pass = steps + 2
      let trial = (low + high)/2 + 0.5e-3
    end
    if pass = steps + 3
      let trial = (low + high)/2 - 0.5e-3
    end
    if pass = steps + 4
      let trial = (low + high)/2 + 2e-3
    end
    if pass = steps + 5
      let trial = (low + high)/2 - 2e-3
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let level = common + trial[$k]/2
      alter vrbl$k dc = level
      let level = common - trial[$k]/2
      alter vvref$k dc = level
    end

    tran 10p 7.9n 0 20p
    set run = $curplot
    let window = (time ge 7.6e-9) and (time le 7.8e-9)
    let decision = 0*vector(16)
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let decision[$k] = mean(v(q$k)*window)/mean(window) gt supply_value/2
    end

    setplot const
    let decision = {$run}.decision
    let ones = mean(decision)*16
    if pass = 0
      let bracket_errors = bracket_errors + 16 - ones
    end
    if pass = 1
      let bracket_errors = bracket_errors + ones
    end
    if pass > 1
      if pass < steps + 2
        let high = decision*trial + (1 - decision)*high
        let low = (1 - decision)*trial + decision*low
      end
    end
    if pass = steps + 2
      let band_reads = band_reads + 16 - ones
    end
    if pass = steps + 3
      let band_reads = band_reads + ones
    end
    if pass = steps + 4
      let check_errors = check_errors + 16 - ones
    end
    if pass = steps + 5
      let check_errors = check_errors + ones
    end
    destroy all
    let pass = pass + 1
  end

* Offset is the RBL - VREF at which the output turns from 0 to 1, so a
* positive offset favours reading 0.
  let offset = 1e3*(low + high)/2
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = offset[$k]
    echo "offset_after{$previous}_mv_amp$k = $&value"
  end
end

echo "amplifiers = 16"
echo "bracket_errors = $&bracket_errors"
echo "check_errors = $&check_errors"
echo "band_reads = $&band_reads"
.endc
.end
