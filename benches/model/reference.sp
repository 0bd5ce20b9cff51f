baoread model block: reference, kick replica and 16 latches
* ------------------------------------------------------------------------------
* reference.sp    Tap voltage, source impedance and kick of the reference
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option bypass=1 reltol=1e-4
.csparam supply_value={vdd}

vdd       vdd   0  {vdd}

* ------------------------------------------------------------------------------
* Reference and its load
* ------------------------------------------------------------------------------
* Code inputs through 1 kOhm from sources that the control block sets
vcode0    code0 0  0
vcode1    code1 0  0
vcode2    code2 0  0
vcode3    code3 0  0
rcode0    code0 ref0 1k
rcode1    code1 ref1 1k
rcode2    code2 ref2 1k
rcode3    code3 ref3 1k
xref      ref0 ref1 ref2 ref3 vref vrefb vdd 0 baoread_reference
xkick     sae  vref  vdd 0 baoread_kick_replica
xkickb    saeb vrefb vdd 0 baoread_kick_replica
* 20 um of wire on each node in the periphery at 0.2 fF/um, as in the macro
cwire     vref  0  4f
cwireb    vrefb 0  4f
iprobe    0 vref  dc 0 ac 1
iprobeb   0 vrefb dc 0 ac 0

@LATCH@

* ------------------------------------------------------------------------------
* Sense enables
* ------------------------------------------------------------------------------
* SAE and SAEB rise together at 10 ns, 20 ns and 30 ns for 5 ns, each from a
* kit buffer whose input ramp gives about the rise time that the column block
* measured on that port. 92 um of wire on each.
vsae      saes  0  pwl(0 0 @SAE@)
xbsae     saes  0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae      sae   0  18.4f
vsaeb     saebs 0  pwl(0 0 @SAEB@)
xbsaeb    saebs 0 0 vdd vdd saeb sky130_fd_sc_hd__buf_4
csaeb     saeb  0  18.4f

* ------------------------------------------------------------------------------
* Bitlines and latches
* ------------------------------------------------------------------------------
* Port A reads all ones, all zeros and the checkerboard, while port B reads
* all zeros, all ones and the checkerboard, as the two ports read the
* calibration words of a trim probe. A 0 takes RBL to ground before SAE and
* back after it, through 1 kOhm onto the bitline capacitance.
@LATCHES@

.save @SAVED@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Kick at each measured code
* ------------------------------------------------------------------------------
foreach code @KICKCODES@
  let level0 = supply_value*($code - 2*floor($code/2))
  let level1 = supply_value*(floor($code/2) - 2*floor($code/4))
  let level2 = supply_value*(floor($code/4) - 2*floor($code/8))
  let level3 = supply_value*floor($code/8)
  alter vcode0 dc = level0
  alter vcode1 dc = level1
  alter vcode2 dc = level2
  alter vcode3 dc = level3
  tran 20p @STOP@ 0 200p
  wrdata kick{$code}.txt @SAVED@
  setplot const
  destroy all
end

* ------------------------------------------------------------------------------
* Tap voltage, source resistance and capacitance at every code
* ------------------------------------------------------------------------------
* One node's probe carries the AC amplitude at a time, so each impedance is
* that node's own with the other node loaded and quiet.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply_value*($code - 2*floor($code/2))
  let level1 = supply_value*(floor($code/2) - 2*floor($code/4))
  let level2 = supply_value*(floor($code/4) - 2*floor($code/8))
  let level3 = supply_value*floor($code/8)
  alter vcode0 dc = level0
  alter vcode1 dc = level1
  alter vcode2 dc = level2
  alter vcode3 dc = level3
  op
  let tap = v(vref)
  echo "tap_point = $code $&tap"
  let tap = v(vrefb)
  echo "b_tap_point = $code $&tap"
  alter @iprobe[acmag] = 1
  alter @iprobeb[acmag] = 0
  ac lin 1 1e3 1e3
  let resistance = real(v(vref))
  echo "source_point = $code $&resistance"
  ac lin 1 1e6 1e6
  let capacitance = imag(1/v(vref))/(2*pi*1e6)
  echo "capacitance_point = $code $&capacitance"
  alter @iprobe[acmag] = 0
  alter @iprobeb[acmag] = 1
  ac lin 1 1e3 1e3
  let resistance = real(v(vrefb))
  echo "b_source_point = $code $&resistance"
  ac lin 1 1e6 1e6
  let capacitance = imag(1/v(vrefb))/(2*pi*1e6)
  echo "b_capacitance_point = $code $&capacitance"
  setplot const
  destroy all
end
.endc
.end
