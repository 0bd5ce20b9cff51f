reference ladder error, source resistance and settling at every code
* ------------------------------------------------------------------------------
* reference_codes.sp    Reference accuracy, impedance and settling per code
* ------------------------------------------------------------------------------
.include corner.spice
.include $ROOT/netlist/baoread_reference.sp
.include $ROOT/netlist/baoread_senseamp.sp

.option reltol=1e-4 bypass=1
.csparam supply_value={vdd}
.save v(vref) v(VDD) i(vsupply) i(vground) i(vlatch)

* ------------------------------------------------------------------------------
* Supplies and block
* ------------------------------------------------------------------------------
vsupply  VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vground  VSS 0 0
xreference ref0 ref1 ref2 ref3 vref VDD VSS baoread_reference

* Kick replica with SAE low, as between reads, where its channels add to the
* decoupling
xkick    VSS vref VDD VSS baoread_kick_replica

* ------------------------------------------------------------------------------
* Macro load on VREF
* ------------------------------------------------------------------------------
* 16 latches in reset with RBL precharged, and 38.4 fF of wire: 20 um in the
* periphery at 0.2 fF/um and 2.15 fF in each extracted slice. The
* latches take VDD through vlatch, so that their SR latches, which the operating
* point can leave metastable, stay out of the ladder current.
vlatch   VDD vddlatch 0
cwire    vref VSS 38.4f
xsense0   vddlatch vref VSS q0   vddlatch VSS baoread_senseamp
cq0       q0   VSS 10f
xsense1   vddlatch vref VSS q1   vddlatch VSS baoread_senseamp
cq1       q1   VSS 10f
xsense2   vddlatch vref VSS q2   vddlatch VSS baoread_senseamp
cq2       q2   VSS 10f
xsense3   vddlatch vref VSS q3   vddlatch VSS baoread_senseamp
cq3       q3   VSS 10f
xsense4   vddlatch vref VSS q4   vddlatch VSS baoread_senseamp
cq4       q4   VSS 10f
xsense5   vddlatch vref VSS q5   vddlatch VSS baoread_senseamp
cq5       q5   VSS 10f
xsense6   vddlatch vref VSS q6   vddlatch VSS baoread_senseamp
cq6       q6   VSS 10f
xsense7   vddlatch vref VSS q7   vddlatch VSS baoread_senseamp
cq7       q7   VSS 10f
xsense8   vddlatch vref VSS q8   vddlatch VSS baoread_senseamp
cq8       q8   VSS 10f
xsense9   vddlatch vref VSS q9   vddlatch VSS baoread_senseamp
cq9       q9   VSS 10f
xsense10  vddlatch vref VSS q10  vddlatch VSS baoread_senseamp
cq10      q10  VSS 10f
xsense11  vddlatch vref VSS q11  vddlatch VSS baoread_senseamp
cq11      q11  VSS 10f
xsense12  vddlatch vref VSS q12  vddlatch VSS baoread_senseamp
cq12      q12  VSS 10f
xsense13  vddlatch vref VSS q13  vddlatch VSS baoread_senseamp
cq13      q13  VSS 10f
xsense14  vddlatch vref VSS q14  vddlatch VSS baoread_senseamp
cq14      q14  VSS 10f
xsense15  vddlatch vref VSS q15  vddlatch VSS baoread_senseamp
cq15      q15  VSS 10f

* AC probe current for impedance and capacitance, zero at DC
iprobe   0 vref dc 0 ac 1

* ------------------------------------------------------------------------------
* Code inputs
* ------------------------------------------------------------------------------
* Codes run 1, 0, 1, 2 ... 15 with 40 ns per code, through 1 kOhm and 100 ps
* edges. The op and ac loop below overrides the dc values.
vcode0 drive0 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd} 520n {vdd} 520.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0 640n 0 640.1n {vdd})
vcode1 drive1 0 dc 0 pwl(0 0 120n 0 120.1n {vdd} 200n {vdd} 200.1n 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 440n 0 440.1n {vdd} 520n {vdd} 520.1n 0 600n 0 600.1n {vdd})
vcode2 drive2 0 dc 0 pwl(0 0 200n 0 200.1n {vdd} 360n {vdd} 360.1n 0 520n 0 520.1n {vdd})
vcode3 drive3 0 dc 0 pwl(0 0 360n 0 360.1n {vdd})
rcode0 drive0 ref0 1k
rcode1 drive1 ref1 1k
rcode2 drive2 ref2 1k
rcode3 drive3 ref3 1k

.control
set num_threads=1
set error_max = 0
set resistance_max = 0
set tau_max = 0
set current_max = 0
set cap_min = 1000
set settle_max = 0

* ------------------------------------------------------------------------------
* Settled error, source resistance and capacitance per code
* ------------------------------------------------------------------------------
* Results move between plots as shell variables, because each analysis starts
* a new plot and hides the vectors of the last one.
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let supply = supply_value
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*floor($code/8)
  alter vcode0 dc = level0
  alter vcode1 dc = level1
  alter vcode2 dc = level2
  alter vcode3 dc = level3

  op
  let offset = (v(vref) - (32 + $code)/48*supply_value)/(supply_value/48)
  let current = -(i(vsupply) + i(vlatch))*1e6
  set offset = "$&offset"
  if abs(offset) > $error_max
    set error_max = "$&offset"
    let error_abs = abs(offset)
    set error_max = "$&error_abs"
  end
  if current > $current_max
    set current_max = "$&current"
  end

  ac lin 1 1e3 1e3
  let resistance = real(v(vref))/1000
  set resistance = "$&resistance"

  ac lin 1 1e6 1e6
  let omega = 2*pi*1e6
  let cap_total = imag(1/v(vref))/omega*1e12
  let cap_vdd = imag(i(vsupply)/v(vref))/omega*1e12
  let cap_vss = imag(i(vground)/v(vref))/omega*1e12
  let share = cap_vdd/(cap_vdd + cap_vss) - (32 + $code)/48
  let tau = $resistance*cap_total
  if $resistance > $resistance_max
    set resistance_max = "$resistance"
  end
  if tau > $tau_max
    set tau_max = "$&tau"
  end
  if cap_total < $cap_min
    set cap_min = "$&cap_total"
  end

  echo "error_lsb_code$code = $offset"
  echo "source_kohm_code$code = $resistance"
  echo "cap_pf_code$code = $&cap_total"
  echo "vdd_share_minus_tap_code$code = $&share"
  echo "tau_ns_code$code = $&tau"
  destroy all
end

* ------------------------------------------------------------------------------
* Settling after each one-code step
* ------------------------------------------------------------------------------
let supply = supply_value
alter vcode0 dc = supply
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
tran 50p 680n 0 0.25n

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let start = ($code + 1)*40e-9
  let stop = ($code + 2)*40e-9
  let tail = (time ge (stop - 1e-9)) and (time le stop)
  let final = mean(v(vref)*tail)/mean(tail)
  let window = (time gt start) and (time le stop)
  let outside = abs(v(vref) - final) gt 1e-3
  let settle = (vecmax(outside*window*time) - start)*1e9
  if settle < 0
    let settle = 0
  end
  if settle > $settle_max
    set settle_max = "$&settle"
  end
  echo "settle_ns_code$code = $&settle"
end

* ------------------------------------------------------------------------------
* Supply step at code 7
* ------------------------------------------------------------------------------
* VDD steps up and back down by 100 mV with 1 ns edges, as the supply ripple
* does. VREF should follow 39/48 of VDD. The error is taken over the whole
* step and 2 ns after each edge, where the next read would sense (1 ns window).
destroy all
let supply = supply_value
alter vcode0 dc = supply
alter vcode1 dc = supply
alter vcode2 dc = supply
alter vcode3 dc = 0
let high = supply + 0.1
alter @vcode0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vcode1[pwl] = [ 0 $&supply 1 $&supply ]
alter @vcode2[pwl] = [ 0 $&supply 1 $&supply ]
alter @vcode3[pwl] = [ 0 0 1 0 ]
alter @vsupply[pwl] = [ 0 $&supply 40e-9 $&supply 41e-9 $&high 80e-9 $&high 81e-9 $&supply 120e-9 $&supply ]
tran 50p 120n 0 0.25n
let tracking = 1e3*(v(vref) - 39/48*v(VDD))
let before = (time ge 38e-9) and (time le 40e-9)
let base = mean(tracking*before)/mean(before)
let during = time ge 40e-9
let step_error = vecmax(abs(tracking - base)*during)
let rise = (time ge 42.5e-9) and (time le 43.5e-9)
let fall = (time ge 82.5e-9) and (time le 83.5e-9)
let step_error_rise = mean((tracking - base)*rise)/mean(rise)
let step_error_fall = mean((tracking - base)*fall)/mean(fall)
echo "supply_step_error_mv_max = $&step_error"
echo "supply_step_error_mv_rise_2ns = $&step_error_rise"
echo "supply_step_error_mv_fall_2ns = $&step_error_fall"

* ------------------------------------------------------------------------------
* Summary and budgets
* ------------------------------------------------------------------------------
echo "vref_error_lsb_max = $error_max"
echo "source_resistance_kohm_max = $resistance_max"
echo "tau_ns_max = $tau_max"
echo "settle_ns_max = $settle_max"
echo "ladder_current_ua = $current_max"
echo "decap_pf = $cap_min"

let pass_error = $error_max <= 0.25
let pass_resistance = $resistance_max <= 8
let pass_tau = $tau_max <= 6
let pass_settle = $settle_max <= 16
let pass_current = $current_max <= 120
let pass_decap = $cap_min >= 0.6
let failures = 6 - pass_error - pass_resistance - pass_tau - pass_settle - pass_current - pass_decap
echo "pass_error_0p25_lsb = $&pass_error"
echo "pass_switch_conducts_8_kohm = $&pass_resistance"
echo "pass_tau_6_ns = $&pass_tau"
echo "pass_settle_16_ns = $&pass_settle"
echo "pass_current_120_ua = $&pass_current"
echo "pass_decap_0p6_pf = $&pass_decap"
echo "budget_failures = $&failures"
.endc
.end
