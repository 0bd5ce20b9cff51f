reference ladder error, source resistance and settling at every code
* ------------------------------------------------------------------------------
* reference_codes.sp    Reference accuracy, impedance and settling per code
* ------------------------------------------------------------------------------
.include corner.spice
.include $ROOT/netlist/baoread_reference.sp
.include $ROOT/netlist/baoread_senseamp.sp

.option reltol=1e-4 bypass=1
.csparam supply_value={vdd}
.save v(vref) v(vrefb) v(VDD) i(vsupply) i(vground) i(vlatch)

* ------------------------------------------------------------------------------
* Supplies and block
* ------------------------------------------------------------------------------
vsupply  VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vground  VSS 0 0
xreference ref0 ref1 ref2 ref3 vref vrefb VDD VSS baoread_reference

* Kick replicas with SAE and SAEB low, as between reads, where their channels
* add to the decoupling
xkick    VSS vref  VDD VSS baoread_kick_replica
xkickb   VSS vrefb VDD VSS baoread_kick_replica

* ------------------------------------------------------------------------------
* Macro load on VREF and VREFB
* ------------------------------------------------------------------------------
* 16 latches of each port in reset with RBL precharged, and 38.4 fF of wire on
* each node: 20 um in the periphery at 0.2 fF/um and 2.15 fF in each extracted
* slice. The latches take VDD through vlatch, so that their SR latches, which
* the operating point can leave metastable, stay out of the ladder current.
vlatch   VDD vddlatch 0
cwire    vref  VSS 38.4f
cwireb   vrefb VSS 38.4f

* port A
xsense0  vddlatch vref VSS q0  vddlatch VSS baoread_senseamp
cq0      q0       VSS  10f
xsense1  vddlatch vref VSS q1  vddlatch VSS baoread_senseamp
cq1      q1       VSS  10f
xsense2  vddlatch vref VSS q2  vddlatch VSS baoread_senseamp
cq2      q2       VSS  10f
xsense3  vddlatch vref VSS q3  vddlatch VSS baoread_senseamp
cq3      q3       VSS  10f
xsense4  vddlatch vref VSS q4  vddlatch VSS baoread_senseamp
cq4      q4       VSS  10f
xsense5  vddlatch vref VSS q5  vddlatch VSS baoread_senseamp
cq5      q5       VSS  10f
xsense6  vddlatch vref VSS q6  vddlatch VSS baoread_senseamp
cq6      q6       VSS  10f
xsense7  vddlatch vref VSS q7  vddlatch VSS baoread_senseamp
cq7      q7       VSS  10f
xsense8  vddlatch vref VSS q8  vddlatch VSS baoread_senseamp
cq8      q8       VSS  10f
xsense9  vddlatch vref VSS q9  vddlatch VSS baoread_senseamp
cq9      q9       VSS  10f
xsense10 vddlatch vref VSS q10 vddlatch VSS baoread_senseamp
cq10     q10      VSS  10f
xsense11 vddlatch vref VSS q11 vddlatch VSS baoread_senseamp
cq11     q11      VSS  10f
xsense12 vddlatch vref VSS q12 vddlatch VSS baoread_senseamp
cq12     q12      VSS  10f
xsense13 vddlatch vref VSS q13 vddlatch VSS baoread_senseamp
cq13     q13      VSS  10f
xsense14 vddlatch vref VSS q14 vddlatch VSS baoread_senseamp
cq14     q14      VSS  10f
xsense15 vddlatch vref VSS q15 vddlatch VSS baoread_senseamp
cq15     q15      VSS  10f

* port B
xsenseb0  vddlatch vrefb VSS qb0  vddlatch VSS baoread_senseamp
cqb0      qb0      VSS   10f
xsenseb1  vddlatch vrefb VSS qb1  vddlatch VSS baoread_senseamp
cqb1      qb1      VSS   10f
xsenseb2  vddlatch vrefb VSS qb2  vddlatch VSS baoread_senseamp
cqb2      qb2      VSS   10f
xsenseb3  vddlatch vrefb VSS qb3  vddlatch VSS baoread_senseamp
cqb3      qb3      VSS   10f
xsenseb4  vddlatch vrefb VSS qb4  vddlatch VSS baoread_senseamp
cqb4      qb4      VSS   10f
xsenseb5  vddlatch vrefb VSS qb5  vddlatch VSS baoread_senseamp
cqb5      qb5      VSS   10f
xsenseb6  vddlatch vrefb VSS qb6  vddlatch VSS baoread_senseamp
cqb6      qb6      VSS   10f
xsenseb7  vddlatch vrefb VSS qb7  vddlatch VSS baoread_senseamp
cqb7      qb7      VSS   10f
xsenseb8  vddlatch vrefb VSS qb8  vddlatch VSS baoread_senseamp
cqb8      qb8      VSS   10f
xsenseb9  vddlatch vrefb VSS qb9  vddlatch VSS baoread_senseamp
cqb9      qb9      VSS   10f
xsenseb10 vddlatch vrefb VSS qb10 vddlatch VSS baoread_senseamp
cqb10     qb10     VSS   10f
xsenseb11 vddlatch vrefb VSS qb11 vddlatch VSS baoread_senseamp
cqb11     qb11     VSS   10f
xsenseb12 vddlatch vrefb VSS qb12 vddlatch VSS baoread_senseamp
cqb12     qb12     VSS   10f
xsenseb13 vddlatch vrefb VSS qb13 vddlatch VSS baoread_senseamp
cqb13     qb13     VSS   10f
xsenseb14 vddlatch vrefb VSS qb14 vddlatch VSS baoread_senseamp
cqb14     qb14     VSS   10f
xsenseb15 vddlatch vrefb VSS qb15 vddlatch VSS baoread_senseamp
cqb15     qb15     VSS   10f

* AC probe currents for impedance and capacitance, zero at DC. The loop below
* drives one node at a time.
iprobe   0 vref  dc 0 ac 1
iprobeb  0 vrefb dc 0 ac 0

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
* Both nodes hang on the same tap, so each is measured with the other as a
* load. The source resistance is that of one node driven alone, which checks
* its switch. The capacitance of each node is the shunt branch of the two-port
* seen from VREF and VREFB at 1 MHz, which leaves out the other node. A code
* step moves both nodes through the shared ladder, so the time constant takes
* the resistance with both driven together.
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
  let current = -(i(vsupply) + i(vlatch))*1e6
  if current > $current_max
    set current_max = "$&current"
  end
  foreach node vref vrefb
    let offset = (v($node) - (32 + $code)/48*supply_value)/(supply_value/48)
    let error_abs = abs(offset)
    if error_abs > $error_max
      set error_max = "$&error_abs"
    end
    echo error_lsb_{$node}_code$code = $&offset
  end

  * VREF driven alone
  alter @iprobe[acmag] = 1
  alter @iprobeb[acmag] = 0
  ac lin 1 1e3 1e3
  let own = real(v(vref))/1000
  let shared = real(v(vrefb))/1000
  set resistance_vref = "$&own"
  set shared_vref = "$&shared"
  ac lin 1 1e6 1e6
  let z_real = real(v(vref))
  let z_imag = imag(v(vref))
  set zaa_real = "$&z_real"
  set zaa_imag = "$&z_imag"
  let z_real = real(v(vrefb))
  let z_imag = imag(v(vrefb))
  set zba_real = "$&z_real"
  set zba_imag = "$&z_imag"

  * VREFB driven alone
  alter @iprobe[acmag] = 0
  alter @iprobeb[acmag] = 1
  ac lin 1 1e3 1e3
  let own = real(v(vrefb))/1000
  let shared = real(v(vref))/1000
  set resistance_vrefb = "$&own"
  set shared_vrefb = "$&shared"
  ac lin 1 1e6 1e6
  let omega = 2*pi*1e6
  let zaa = $zaa_real + j($zaa_imag)
  let zba = $zba_real + j($zba_imag)
  let zbb = v(vrefb)
  let zab = v(vref)
  let det = zaa*zbb - zab*zba
  let cap_vref = imag((zbb - zab)/det)/omega*1e12
  let cap_vrefb = imag((zaa - zba)/det)/omega*1e12
  let resistance_vref = $resistance_vref
  let resistance_vrefb = $resistance_vrefb
  let tau_vref = ($resistance_vref + $shared_vref)*cap_vref
  let tau_vrefb = ($resistance_vrefb + $shared_vrefb)*cap_vrefb

  foreach node vref vrefb
    let resistance = resistance_$node
    let cap = cap_$node
    let tau = tau_$node
    if resistance > $resistance_max
      set resistance_max = "$&resistance"
    end
    if tau > $tau_max
      set tau_max = "$&tau"
    end
    if cap < $cap_min
      set cap_min = "$&cap"
    end
    echo source_kohm_{$node}_code$code = $&resistance
    echo cap_pf_{$node}_code$code = $&cap
    echo tau_ns_{$node}_code$code = $&tau
  end
  destroy all
end
alter @iprobe[acmag] = 1
alter @iprobeb[acmag] = 0

* ------------------------------------------------------------------------------
* Settling after each one-code step
* ------------------------------------------------------------------------------
let supply = supply_value
alter vcode0 dc = supply
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
tran 50p 680n 0 0.25n

foreach node vref vrefb
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let start = ($code + 1)*40e-9
    let stop = ($code + 2)*40e-9
    let tail = (time ge (stop - 1e-9)) and (time le stop)
    let final = mean(v($node)*tail)/mean(tail)
    let window = (time gt start) and (time le stop)
    let outside = abs(v($node) - final) gt 1e-3
    let settle = (vecmax(outside*window*time) - start)*1e9
    if settle < 0
      let settle = 0
    end
    if settle > $settle_max
      set settle_max = "$&settle"
    end
    echo settle_ns_{$node}_code$code = $&settle
  end
end

* ------------------------------------------------------------------------------
* Supply step at code 7
* ------------------------------------------------------------------------------
* VDD steps up and back down by 100 mV with 1 ns edges, as the supply ripple
* does. Both nodes should follow 39/48 of VDD. The error is taken over the
* whole step and 2 ns after each edge, where the next read would sense (1 ns
* window), and the larger of the two nodes is given.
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
let before = (time ge 38e-9) and (time le 40e-9)
let during = time ge 40e-9
let rise = (time ge 42.5e-9) and (time le 43.5e-9)
let fall = (time ge 82.5e-9) and (time le 83.5e-9)
let step_error = 0
let step_error_rise = 0
let step_error_fall = 0
foreach node vref vrefb
  let tracking = 1e3*(v($node) - 39/48*v(VDD))
  let base = mean(tracking*before)/mean(before)
  let error_step = vecmax(abs(tracking - base)*during)
  let error_rise = mean((tracking - base)*rise)/mean(rise)
  let error_fall = mean((tracking - base)*fall)/mean(fall)
  if error_step > step_error
    let step_error = error_step
  end
  if abs(error_rise) > abs(step_error_rise)
    let step_error_rise = error_rise
  end
  if abs(error_fall) > abs(step_error_fall)
    let step_error_fall = error_fall
  end
end
echo "supply_step_error_mv_max = $&step_error"
echo "supply_step_error_mv_rise_2ns = $&step_error_rise"
echo "supply_step_error_mv_fall_2ns = $&step_error_fall"

* ------------------------------------------------------------------------------
* Summary and budgets
* ------------------------------------------------------------------------------
* Each figure is the worse of the two nodes.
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
