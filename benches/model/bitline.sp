baoread model block: bitline capacitance, keeper, leakage and read current
* ------------------------------------------------------------------------------
* bitline.sp    Bitline capacitance and currents of the column slice
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option bypass=1
.csparam supply_value={vdd}

* ------------------------------------------------------------------------------
* Static controls through kit buffers
* ------------------------------------------------------------------------------
* Word lines 0 of both ports and PREB high (read, precharge off), every other
* word line, WDE and both sense enables low. SAE and SAEB of column 0 go high
* for one measurement.
vdd       vdd   0  {vdd}
vhigh     high  0  {vdd}
vlow      low   0  0
xbrwl     high  0 0 vdd vdd rwl0  sky130_fd_sc_hd__buf_4
xbrwlb    high  0 0 vdd vdd rwlb0 sky130_fd_sc_hd__buf_4
xboff     low   0 0 vdd vdd off   sky130_fd_sc_hd__buf_4
xbdl      low   0 0 vdd vdd dl    sky130_fd_sc_hd__buf_2
vsense    senses 0 0
xbsae     senses 0 0 vdd vdd sae  sky130_fd_sc_hd__buf_4
xbsaeb    senses 0 0 vdd vdd saeb sky130_fd_sc_hd__buf_4
* PREB from a source of its own, so that the precharge devices can be
* biased part way through their turn-off
vpreb     preb  0  {vdd}
vvref     vrefs 0  {@TAP@*vdd}
rvref     vrefs vref  5k
rvrefb    vrefs vrefb 5k

* ------------------------------------------------------------------------------
* Two slices
* ------------------------------------------------------------------------------
* Cell 0 of column 0 stores a 1 and cell 0 of column 1 a 0, each beside its
* worst data. The other 15 cells of column 0 store a 0, which turns their lower
* read devices on and leaks most, and those of column 1 store a 1, which turns
* them off. The nodesets pick those states out of the two that each cell can
* hold.
xcolumn0  rwl0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ rwlb0 off off off off off off off off off off off off off off off
+ preb off dl sae vref q0 saeb vrefb bq0 vdd 0 baoread_column
xcolumn1  rwl0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ rwlb0 off off off off off off off off off off off off off off off
+ preb off dl off vref q1 off vrefb bq1 vdd 0 baoread_column
cq0       q0    0  10f
cq1       q1    0  10f
cbq0      bq0   0  10f
cbq1      bq1   0  10f
@NODESETS@

* Each bitline is held by a source, which gives its current and, with an AC
* amplitude, its capacitance. One port's sources carry the AC amplitude at a
* time, so each capacitance includes the coupling to the other port's line.
vone      xcolumn0.rbl   0  dc {vdd} ac 1
vzero     xcolumn1.rbl   0  dc {vdd} ac 1
vbone     xcolumn0.rblb  0  dc {vdd} ac 0
vbzero    xcolumn1.rblb  0  dc {vdd} ac 0

.control
set num_threads=1
op
let cell_one_q = v(xcolumn0.xcell0.q)
let cell_zero_q = v(xcolumn1.xcell0.q)
let cell_other_q = v(xcolumn0.xcell9.q)
let cell_other_zero_q = v(xcolumn1.xcell9.q)
echo "cell_one_q = $&cell_one_q"
echo "cell_zero_q = $&cell_zero_q"
echo "cell_other_q = $&cell_other_q"
echo "cell_other_zero_q = $&cell_other_zero_q"
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vone)))/(2*pi*100e6)*1e15
echo "bitline_ff = $&capacitance"
alter @vone[acmag] = 0
alter @vzero[acmag] = 0
alter @vbone[acmag] = 1
alter @vbzero[acmag] = 1
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vbone)))/(2*pi*100e6)*1e15
echo "b_bitline_ff = $&capacitance"

* Once more with both sense enables high: each latch has decided for the 1,
* and the channel of its input device adds to the bitline capacitance
alter vsense dc = supply_value
op
let drain = v(xcolumn0.xsense.dp)
echo "sensing_drain_v = $&drain"
let drain = v(xcolumn0.xsenseb.dp)
echo "b_sensing_drain_v = $&drain"
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vbone)))/(2*pi*100e6)*1e15
echo "b_bitline_sensing_ff = $&capacitance"
alter @vone[acmag] = 1
alter @vzero[acmag] = 1
alter @vbone[acmag] = 0
alter @vbzero[acmag] = 0
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vone)))/(2*pi*100e6)*1e15
echo "bitline_sensing_ff = $&capacitance"
alter vsense dc = 0

* The bitline of a 0 near the end of its fall, with its read stack on: the
* junctions, at low reverse bias, hold more charge
let level = 0.05*supply_value
alter vzero dc = level
alter vbzero dc = level
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vzero)))/(2*pi*100e6)*1e15
echo "bitline_low_ff = $&capacitance"
alter @vone[acmag] = 0
alter @vzero[acmag] = 0
alter @vbone[acmag] = 1
alter @vbzero[acmag] = 1
ac lin 1 100meg 100meg
let capacitance = abs(imag(i(vbzero)))/(2*pi*100e6)*1e15
echo "b_bitline_low_ff = $&capacitance"
alter vzero dc = supply_value
alter vbzero dc = supply_value
setplot const
destroy all

* Operating points one by one, because a dc sweep under the kit's hsa start-up
* setting takes a minute for what these take in seconds. Both ports move
* together, so each operating point gives a point of each.
let step = 0
while step < 26
  let level = supply_value - 0.4 + 0.02*step
  alter vone dc = level
  alter vbone dc = level
  op
  let current = i(vone)
  echo "hold_point = $&level $&current"
  let current = i(vbone)
  echo "b_hold_point = $&level $&current"
  setplot const
  destroy all
  let step = step + 1
end
alter vone dc = supply_value
alter vbone dc = supply_value

* Conductance of the bitline to the supply at 20 mV either side of it, with
* PREB part way up. The precharge device still conducts while PREB rises
* after the CLK edge, and pulls a coupled bitline back towards the supply.
let step = 0
while step < 21
  let gate = supply_value*step/20
  alter vpreb dc = gate
  let level = supply_value + 0.02
  alter vone dc = level
  alter vbone dc = level
  op
  let current = i(vone)
  set above = "$&current"
  let current = i(vbone)
  set babove = "$&current"
  setplot const
  destroy all
  let level = supply_value - 0.02
  alter vone dc = level
  alter vbone dc = level
  op
  let conductance = (i(vone) - ($above))/0.04
  echo "precharge_point = $&gate $&conductance"
  let conductance = (i(vbone) - ($babove))/0.04
  echo "b_precharge_point = $&gate $&conductance"
  setplot const
  destroy all
  let step = step + 1
end
alter vpreb dc = supply_value
alter vone dc = supply_value
alter vbone dc = supply_value

let step = 0
while step < 21
  let level = (supply_value + 0.05)*step/20
  alter vzero dc = level
  alter vbzero dc = level
  op
  let current = i(vzero)
  echo "read_point = $&level $&current"
  let current = i(vbzero)
  echo "b_read_point = $&level $&current"
  setplot const
  destroy all
  let step = step + 1
end
.endc
.end
