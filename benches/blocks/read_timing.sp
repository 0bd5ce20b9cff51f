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

* Edges at 4 ns to 64 ns. Inputs move 1 ns after each edge.
*   edge  port A                  port B
*   0     write word 15, 0000     idle
*   1     write word 0, FFFF      idle
*   2     read word 0             read word 15
*   3     read word 15            read word 0
*   4     read word 0             read word 15
*   5     write word 0, 0000      read word 0
*   6     idle                    idle
* The reads at edge 2 set Q0 to 1 and BQ0 to 0, so every timed read moves its
* output. At edge 5 port B must return the old word (BQ0 = 1) while port A
* overwrites it.
vclk      clks  0  pulse(0 {vdd} 3.95n 0.1n 0.1n 4.9n 10n)
xdrvclk   clks  0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
ven       ens   0  pwl(0 {vdd} 54.95n {vdd} 55.05n 0)
vwe       wes   0  pwl(0 {vdd} 14.95n {vdd} 15.05n 0 44.95n 0 45.05n {vdd} 54.95n {vdd} 55.05n 0)
vaddress  as    0  pwl(0 {vdd} 4.95n {vdd} 5.05n 0 24.95n 0 25.05n {vdd} 34.95n {vdd} 35.05n 0)
vdata     ds    0  pwl(0 0 4.95n 0 5.05n {vdd} 44.95n {vdd} 45.05n 0)
vbenable  bens  0  pwl(0 0 14.95n 0 15.05n {vdd} 54.95n {vdd} 55.05n 0)
vbaddress bas   0  pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0)
xdrven    ens   0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xdrvwe    wes   0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrva0    as    0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrva1    as    0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrva2    as    0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrva3    as    0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrvben   bens  0 0 vdrv vdrv ben sky130_fd_sc_hd__buf_2
xdrvba0   bas   0 0 vdrv vdrv ba0 sky130_fd_sc_hd__buf_2
xdrvba1   bas   0 0 vdrv vdrv ba1 sky130_fd_sc_hd__buf_2
xdrvba2   bas   0 0 vdrv vdrv ba2 sky130_fd_sc_hd__buf_2
xdrvba3   bas   0 0 vdrv vdrv ba3 sky130_fd_sc_hd__buf_2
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
+ ref0 ref1 ref2 ref3 ba0 ba1 ba2 ba3 ben q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 bq9 bq10 bq11 bq12 bq13 bq14 bq15 vddm 0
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
cbq0      bq0   0  10f
cbq1      bq1   0  10f
cbq2      bq2   0  10f
cbq3      bq3   0  10f
cbq4      bq4   0  10f
cbq5      bq5   0  10f
cbq6      bq6   0  10f
cbq7      bq7   0  10f
cbq8      bq8   0  10f
cbq9      bq9   0  10f
cbq10     bq10  0  10f
cbq11     bq11  0  10f
cbq12     bq12  0  10f
cbq13     bq13  0  10f
cbq14     bq14  0  10f
cbq15     bq15  0  10f

.csparam vdd={vdd}
.csparam weak={weak}
.save v(clk) v(q0) v(xdut.sae) v(xdut.vref) v(xdut.rwl15) v(xdut.rwl0)
.save v(xdut.xcolumn0.rbl)
.save v(bq0) v(xdut.saeb) v(xdut.vrefb) v(xdut.rwlb15) v(xdut.xcolumn0.rblb)
.save v(xdut.wren) v(xdut.wwl0) v(xdut.xcolumn0.xcell0.q)
.save v(xdut.xcolumn0.xsenseb.outp) v(xdut.xcolumn0.xsenseb.outn)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Weak read stack
* ------------------------------------------------------------------------------

* The 3 sigma weak stacks of column 0, word 15, one for each port, are a
* threshold shift on both devices of each stack, set by alter so the macro
* netlist is used as it stands. The kit gives 24.3 mV of threshold sigma for
* w=0.84 l=0.15 (3.356e-3/sqrt(w*l) times the geometry factor 2.57), and the
* two devices weigh about equally, so each moves by 3*24.3/sqrt(2) = 51.5 mV.
* A 200-stack Monte Carlo at ss, -40 C, 1.62 V gives a current sigma of
* 3.44 %, and this shift takes about 10.4 % off the stack current against
* 10.3 % for 3 sigma.
if weak > 0
  let shift = weak*3*24.3e-3/sqrt(2)
  let top = @m.xdut.xcolumn0.xcell15.xrs2.msky130_fd_pr__nfet_01v8[delvto]
  let bottom = @m.xdut.xcolumn0.xcell15.xrs1.msky130_fd_pr__nfet_01v8[delvto]
  let top = top + shift
  let bottom = bottom + shift
  alter @m.xdut.xcolumn0.xcell15.xrs2.msky130_fd_pr__nfet_01v8[delvto] = top
  alter @m.xdut.xcolumn0.xcell15.xrs1.msky130_fd_pr__nfet_01v8[delvto] = bottom
  let top = @m.xdut.xcolumn0.xcell15.xrs4.msky130_fd_pr__nfet_01v8[delvto]
  let bottom = @m.xdut.xcolumn0.xcell15.xrs3.msky130_fd_pr__nfet_01v8[delvto]
  let top = top + shift
  let bottom = bottom + shift
  alter @m.xdut.xcolumn0.xcell15.xrs4.msky130_fd_pr__nfet_01v8[delvto] = top
  alter @m.xdut.xcolumn0.xcell15.xrs3.msky130_fd_pr__nfet_01v8[delvto] = bottom
end

tran 20p 68n 0 100p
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
* Port B, read of the 1 at edge 3 and of the 0 at edge 4
* ------------------------------------------------------------------------------

meas tran saeb_one when v(xdut.saeb)=half rise=1 td=33n
meas tran bq_one when v(bq0)=half rise=1 td=33n
meas tran rblb1_at_saeb find v(xdut.xcolumn0.rblb) at=saeb_one
meas tran vrefb1_at_saeb find v(xdut.vrefb) at=saeb_one
meas tran rwlb_zero when v(xdut.rwlb15)=half rise=1 td=43n
meas tran rblb_zero when v(xdut.xcolumn0.rblb)=half fall=1 td=43n
meas tran saeb_zero when v(xdut.saeb)=half rise=1 td=43n
meas tran bq_zero when v(bq0)=half fall=1 td=43n
meas tran rblb_at_saeb find v(xdut.xcolumn0.rblb) at=saeb_zero
meas tran vrefb_at_saeb find v(xdut.vrefb) at=saeb_zero
let bq_rise_ns = (bq_one - clock_zero)*1e9
let rwlb_ns = (rwlb_zero - clock_one)*1e9
let rblb0_ns = (rblb_zero - clock_one)*1e9
let saeb_ns = (saeb_zero - clock_one)*1e9
let bq_fall_ns = (bq_zero - clock_one)*1e9
let b_slack_ns = saeb_ns - rblb0_ns
let rblb0_at_saeb = rblb_at_saeb/vdd
let b_margin_zero_mv = (vrefb_at_saeb - rblb_at_saeb)*1e3
let b_margin_one_mv = (rblb1_at_saeb - vrefb1_at_saeb)*1e3
let b_access_ns = max(bq_fall_ns, bq_rise_ns)

* ------------------------------------------------------------------------------
* Port A write of the word port B reads, edge 5, 54 ns
* ------------------------------------------------------------------------------

* The port B latch of column 0 must split by half supply before WWL0 reaches
* half supply, and BQ0 must return the old 1 while the cell takes the new 0.
meas tran clock_write when v(clk)=half rise=1 td=53n
meas tran wren_write when v(xdut.wren)=half rise=1 td=53n
meas tran wwl_write when v(xdut.wwl0)=half rise=1 td=53n
let split = abs(v(xdut.xcolumn0.xsenseb.outp) - v(xdut.xcolumn0.xsenseb.outn))
meas tran split_write when split=half rise=1 td=53n
meas tran bq_after_write find v(bq0) at=63n
meas tran cell_after_write find v(xdut.xcolumn0.xcell0.q) at=63n
let wren_ns = (wren_write - clock_write)*1e9
let wwl_ns = (wwl_write - clock_write)*1e9
let split_ns = (split_write - clock_write)*1e9
let wwl_split_ns = wwl_ns - split_ns
let old_word = bq_after_write gt half
let written = cell_after_write lt half

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------

* Every crossing must lie inside its own cycle. SAE may appear only in port A
* reads (edges 2 to 4) and SAEB only in port B reads (edges 2 to 5).
foreach t rwl_ns rbl0_ns sae_ns q_fall_ns q_rise_ns rwlb_ns rblb0_ns saeb_ns bq_fall_ns bq_rise_ns wren_ns wwl_ns split_ns
  if ($t le 0) | ($t gt 5)
    let failures = failures + 1
  end
end
meas tran sae_write_zero max v(xdut.sae) from=4n to=13.9n
meas tran sae_write_one max v(xdut.sae) from=14n to=23.9n
meas tran sae_write_old max v(xdut.sae) from=54n to=63.9n
meas tran sae_idle max v(xdut.sae) from=64n to=68n
let sae_false = (sae_write_zero gt 0.1*vdd) + (sae_write_one gt 0.1*vdd) + (sae_write_old gt 0.1*vdd) + (sae_idle gt 0.1*vdd)
meas tran saeb_writes max v(xdut.saeb) from=4n to=23.9n
meas tran saeb_idle max v(xdut.saeb) from=64n to=68n
let saeb_false = (saeb_writes gt 0.1*vdd) + (saeb_idle gt 0.1*vdd)
let failures = failures + sae_false + saeb_false + (rbl0_at_sae ge 0.5) + (rblb0_at_saeb ge 0.5)
let failures = failures + (wwl_split_ns le 0) + (old_word eq 0) + (written eq 0)

print rwl_ns rbl0_ns sae_ns q_fall_ns q_rise_ns access_ns
print slack_ns rbl0_at_sae margin_zero_mv margin_one_mv
print rwlb_ns rblb0_ns saeb_ns bq_fall_ns bq_rise_ns b_access_ns
print b_slack_ns rblb0_at_saeb b_margin_zero_mv b_margin_one_mv
print wren_ns wwl_ns split_ns wwl_split_ns old_word written
print sae_false saeb_false failures
.endc
.end
