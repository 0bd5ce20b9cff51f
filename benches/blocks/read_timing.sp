macro read timing from CLK to Q
* ------------------------------------------------------------------------------
* read_timing.sp        Read path timing and sense-enable slack
* ------------------------------------------------------------------------------
.param weak=0
.include corner.spice
.include $ROOT/netlist/baoread.sp
.include $ROOT/netlist/baoread_control.sp
.include $ROOT/netlist/baoread_decoder.sp
.include $ROOT/netlist/baoread_reference.sp
.include $ROOT/netlist/baoread_column.sp
.include $ROOT/netlist/baoread_bitcell.sp
.include $ROOT/netlist/baoread_bitline.sp
.include $ROOT/netlist/baoread_senseamp.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Dynamic gmin stepping fails at sf and ff, -40 C before true gmin stepping
* finds the operating point, and its warning reads as a failed run, so gmin
* stepping is off and source stepping serves.
.option bypass=1 gminsteps=0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd      vddm  0  {vdd}
vdrv      vdrv  0  {vdd}

* ------------------------------------------------------------------------------
* Clock and commands
* ------------------------------------------------------------------------------

* Edges at 4 ns to 54 ns: write word 15 with 0000, write word 0 with FFFF, read
* word 0, read word 15, read word 0, idle. The first read sets Q0 to 1, so the
* reads of the 0 and the 1 both move it. Inputs move 1 ns after each edge.
vclk      clks  0  pulse(0 {vdd} 3.95n 0.1n 0.1n 4.9n 10n)
xdrvclk   clks  0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
ven       ens   0  pwl(0 {vdd} 44.95n {vdd} 45.05n 0)
vwe       wes   0  pwl(0 {vdd} 14.95n {vdd} 15.05n 0)
vaddress  as    0  pwl(0 {vdd} 4.95n {vdd} 5.05n 0 24.95n 0 25.05n {vdd} 34.95n {vdd} 35.05n 0)
vdata     ds    0  pwl(0 0 4.95n 0 5.05n {vdd})
xdrven    ens   0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xdrvwe    wes   0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrva0    as    0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrva1    as    0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrva2    as    0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrva3    as    0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrvd0    ds    0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xdrvd1    ds    0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xdrvd2    ds    0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xdrvd3    ds    0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xdrvd4    ds    0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xdrvd5    ds    0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xdrvd6    ds    0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xdrvd7    ds    0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xdrvd8    ds    0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
xdrvd9    ds    0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
xdrvd10   ds    0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
xdrvd11   ds    0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
xdrvd12   ds    0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
xdrvd13   ds    0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
xdrvd14   ds    0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
xdrvd15   ds    0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2

* code 7
xdrvref0  vdrv  0 0 vdrv vdrv ref0 sky130_fd_sc_hd__buf_2
xdrvref1  vdrv  0 0 vdrv vdrv ref1 sky130_fd_sc_hd__buf_2
xdrvref2  vdrv  0 0 vdrv vdrv ref2 sky130_fd_sc_hd__buf_2
xdrvref3  0     0 0 vdrv vdrv ref3 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------

xdut clk a0 a1 a2 a3 en we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ref0 ref1 ref2 ref3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0
+ baoread
cq0       q0    0  10f
cq1       q1    0  10f
cq2       q2    0  10f
cq3       q3    0  10f
cq4       q4    0  10f
cq5       q5    0  10f
cq6       q6    0  10f
cq7       q7    0  10f
cq8       q8    0  10f
cq9       q9    0  10f
cq10      q10   0  10f
cq11      q11   0  10f
cq12      q12   0  10f
cq13      q13   0  10f
cq14      q14   0  10f
cq15      q15   0  10f

.csparam vdd={vdd}
.csparam weak={weak}
.save v(clk) v(q0) v(xdut.sae) v(xdut.vref) v(xdut.rwl15) v(xdut.rwl0)
.save v(xdut.xcolumn0.rbl)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Weak read stack
* ------------------------------------------------------------------------------

* The 3 sigma weak stack of column 0, word 15 is a threshold shift on both of
* its devices, set by alter so the macro netlist is used as it stands. The kit
* gives 24.3 mV of threshold sigma for w=0.84 l=0.15 (3.356e-3/sqrt(w*l) times
* the geometry factor 2.57), and the two devices weigh about equally, so each
* moves by 3*24.3/sqrt(2) = 51.5 mV. A 200-stack Monte Carlo at ss, -40 C,
* 1.62 V gives a current sigma of 3.44 %, and this shift takes about 10.4 %
* off the stack current against 10.3 % for 3 sigma.
if weak > 0
  let shift = weak*3*24.3e-3/sqrt(2)
  let top = @m.xdut.xcolumn0.xcell15.xrs2.msky130_fd_pr__nfet_01v8[delvto]
  let bottom = @m.xdut.xcolumn0.xcell15.xrs1.msky130_fd_pr__nfet_01v8[delvto]
  let top = top + shift
  let bottom = bottom + shift
  alter @m.xdut.xcolumn0.xcell15.xrs2.msky130_fd_pr__nfet_01v8[delvto] = top
  alter @m.xdut.xcolumn0.xcell15.xrs1.msky130_fd_pr__nfet_01v8[delvto] = bottom
end

tran 20p 58n 0 100p
let half = vdd/2
let failures = 0

* ------------------------------------------------------------------------------
* Read of the 0 at edge 3, 34 ns
* ------------------------------------------------------------------------------

meas tran clock_zero when v(clk)=half rise=1 td=33n
meas tran rwl_zero when v(xdut.rwl15)=half rise=1 td=33n
meas tran rbl_zero when v(xdut.xcolumn0.rbl)=half fall=1 td=33n
meas tran sae_zero when v(xdut.sae)=half rise=1 td=33n
meas tran q_zero when v(q0)=half fall=1 td=33n
meas tran rbl_at_sae find v(xdut.xcolumn0.rbl) at=sae_zero
meas tran vref_at_sae find v(xdut.vref) at=sae_zero
let rwl_ns = (rwl_zero - clock_zero)*1e9
let rbl0_ns = (rbl_zero - clock_zero)*1e9
let sae_ns = (sae_zero - clock_zero)*1e9
let q_fall_ns = (q_zero - clock_zero)*1e9
let slack_ns = sae_ns - rbl0_ns
let rbl0_at_sae = rbl_at_sae/vdd
let margin_zero_mv = (vref_at_sae - rbl_at_sae)*1e3

* ------------------------------------------------------------------------------
* Read of the 1 at edge 4, 44 ns
* ------------------------------------------------------------------------------

meas tran clock_one when v(clk)=half rise=1 td=43n
meas tran sae_one when v(xdut.sae)=half rise=1 td=43n
meas tran q_one when v(q0)=half rise=1 td=43n
meas tran rbl1_at_sae find v(xdut.xcolumn0.rbl) at=sae_one
meas tran vref1_at_sae find v(xdut.vref) at=sae_one
let q_rise_ns = (q_one - clock_one)*1e9
let margin_one_mv = (rbl1_at_sae - vref1_at_sae)*1e3
let access_ns = max(q_fall_ns, q_rise_ns)

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------

* Every crossing must lie inside its own cycle. No sense enable may appear in
* the writes (edges 0 and 1) or the idle cycle (edge 5).
foreach t rwl_ns rbl0_ns sae_ns q_fall_ns q_rise_ns
  if ($t le 0) | ($t gt 5)
    let failures = failures + 1
  end
end
meas tran sae_write_zero max v(xdut.sae) from=4n to=13.9n
meas tran sae_write_one max v(xdut.sae) from=14n to=23.9n
meas tran sae_idle max v(xdut.sae) from=54n to=58n
let sae_false = (sae_write_zero gt 0.1*vdd) + (sae_write_one gt 0.1*vdd) + (sae_idle gt 0.1*vdd)
let failures = failures + sae_false + (rbl0_at_sae ge 0.5)

print rwl_ns rbl0_ns sae_ns q_fall_ns q_rise_ns access_ns
print slack_ns rbl0_at_sae margin_zero_mv margin_one_mv
print sae_false failures
.endc
.end
