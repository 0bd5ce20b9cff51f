baoread column slice, write and read of both data values on both read ports
* ------------------------------------------------------------------------------
* column.sp             Column slice read margin for a 0 and a 1, both ports
* ------------------------------------------------------------------------------
* Row 3 is written with 0 and row 12 with 1, then each is read on both ports at
* once. The margin is each bitline against its reference when its sense enable
* crosses half supply, signed so that a correct read is positive.

.option bypass=1

* supplies, the drivers on their own
vvdd      vdd  0 {vdd}
vdrv      vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Controls through kit buffers, 10 ns cycles with the high phase first
* ------------------------------------------------------------------------------
* cycle 1 writes 0 to row 3, cycle 2 writes 1 to row 12, cycle 3 reads row 3,
* cycle 4 reads row 12

vpre      pres  0 pwl(0 0 10.0n 0 10.1n {vdd} 14.9n {vdd} 15.0n 0 20.0n 0 20.1n {vdd} 24.9n {vdd} 25.0n 0
+                     30.0n 0 30.1n {vdd} 34.9n {vdd} 35.0n 0 40.0n 0 40.1n {vdd} 44.9n {vdd} 45.0n 0)
vwde      wdes  0 pwl(0 0 10.2n 0 10.3n {vdd} 14.7n {vdd} 14.8n 0 20.2n 0 20.3n {vdd} 24.7n {vdd} 24.8n 0)
vdl       dls   0 pwl(0 0 18.0n 0 18.1n {vdd})
vwwl3     ww3s  0 pwl(0 0 10.3n 0 10.4n {vdd} 14.6n {vdd} 14.7n 0)
vwwl12    ww12s 0 pwl(0 0 20.3n 0 20.4n {vdd} 24.6n {vdd} 24.7n 0)
vrwl3     rw3s  0 pwl(0 0 30.3n 0 30.4n {vdd} 34.6n {vdd} 34.7n 0)
vrwl12    rw12s 0 pwl(0 0 40.3n 0 40.4n {vdd} 44.6n {vdd} 44.7n 0)
vsae      saes  0 pwl(0 0 31.8n 0 31.9n {vdd} 34.6n {vdd} 34.7n 0 41.8n 0 41.9n {vdd} 44.6n {vdd} 44.7n 0)

xdrvpre   pres  0 0 vdrv vdrv preb   sky130_fd_sc_hd__buf_4
xdrvwde   wdes  0 0 vdrv vdrv wde    sky130_fd_sc_hd__buf_4
xdrvdl    dls   0 0 vdrv vdrv dl     sky130_fd_sc_hd__buf_2
xdrvww3   ww3s  0 0 vdrv vdrv wwl3   sky130_fd_sc_hd__buf_8
xdrvww12  ww12s 0 0 vdrv vdrv wwl12  sky130_fd_sc_hd__buf_8
xdrvrw3   rw3s  0 0 vdrv vdrv rwl3   sky130_fd_sc_hd__buf_8
xdrvrw12  rw12s 0 0 vdrv vdrv rwl12  sky130_fd_sc_hd__buf_8
xdrvrb3   rw3s  0 0 vdrv vdrv rwlb3  sky130_fd_sc_hd__buf_8
xdrvrb12  rw12s 0 0 vdrv vdrv rwlb12 sky130_fd_sc_hd__buf_8
xdrvsae   saes  0 0 vdrv vdrv sae    sky130_fd_sc_hd__buf_4
xdrvsaeb  saes  0 0 vdrv vdrv saeb   sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* VREF and VREFB at code 7, 39/48 of VDD
* ------------------------------------------------------------------------------
* 13 units below the tap and 3 above give the ladder's ratio for code 7. Each
* port has its own ladder, so neither sense amplifier kicks the other's
* reference.

.subckt ladder tap vdd
xrb1   0     b1    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb2   b1    b2    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb3   b2    b3    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb4   b3    b4    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb5   b4    b5    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb6   b5    b6    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb7   b6    b7    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb8   b7    b8    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb9   b8    b9    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb10  b9    b10   0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb11  b10   b11   0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb12  b11   b12   0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrb13  b12   tap   0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrt1   tap   t1    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrt2   t1    t2    0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xrt3   t2    vdd   0 sky130_fd_pr__res_high_po w=1.41 l=0.55

* decoupling, NMOS in inversion
xdec1  0  tap  0  0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdec2  0  tap  0  0 sky130_fd_pr__nfet_01v8 w=5.0 l=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ladder

xvref     vref  vdd ladder
xvrefb    vrefb vdd ladder

* ------------------------------------------------------------------------------
* Column slice and its loads
* ------------------------------------------------------------------------------

xdut 0 0 0 rwl3 0 0 0 0 0 0 0 0 rwl12 0 0 0
+    0 0 0 wwl3 0 0 0 0 0 0 0 0 wwl12 0 0 0
+    0 0 0 rwlb3 0 0 0 0 0 0 0 0 rwlb12 0 0 0
+    preb wde dl sae vref q saeb vrefb bq vdd 0 baoread_column
cq   q  0 10f
cbq  bq 0 10f

.control
set num_threads=1
tran 20p 50n

* bitlines and references as each sense enable crosses half supply, and the
* outputs after each read
let half = v(vdd)[0] / 2
meas tran rbl_zero   find v(xdut.rbl)  when v(sae)=$&half rise=1
meas tran vref_zero  find v(vref)      when v(sae)=$&half rise=1
meas tran rbl_one    find v(xdut.rbl)  when v(sae)=$&half rise=2
meas tran vref_one   find v(vref)      when v(sae)=$&half rise=2
meas tran rblb_zero  find v(xdut.rblb) when v(saeb)=$&half rise=1
meas tran vrefb_zero find v(vrefb)     when v(saeb)=$&half rise=1
meas tran rblb_one   find v(xdut.rblb) when v(saeb)=$&half rise=2
meas tran vrefb_one  find v(vrefb)     when v(saeb)=$&half rise=2
meas tran q_zero     find v(q)  at=39.5n
meas tran q_one      find v(q)  at=49.5n
meas tran bq_zero    find v(bq) at=39.5n
meas tran bq_one     find v(bq) at=49.5n

* margins in mV, positive when the read is right
let margin_zero_a_mv = (vref_zero - rbl_zero) * 1000
let margin_one_a_mv = (rbl_one - vref_one) * 1000
let margin_zero_b_mv = (vrefb_zero - rblb_zero) * 1000
let margin_one_b_mv = (rblb_one - vrefb_one) * 1000
let read_margin_a_mv = margin_zero_a_mv
if margin_one_a_mv lt margin_zero_a_mv
  let read_margin_a_mv = margin_one_a_mv
end
let read_margin_b_mv = margin_zero_b_mv
if margin_one_b_mv lt margin_zero_b_mv
  let read_margin_b_mv = margin_one_b_mv
end
let read_margin_mv = read_margin_a_mv
if read_margin_b_mv lt read_margin_a_mv
  let read_margin_mv = read_margin_b_mv
end
let bit_errors = (q_zero gt half) + (q_one lt half) + (bq_zero gt half) + (bq_one lt half)
echo "margin_zero_a_mv = $&margin_zero_a_mv"
echo "margin_one_a_mv = $&margin_one_a_mv"
echo "margin_zero_b_mv = $&margin_zero_b_mv"
echo "margin_one_b_mv = $&margin_one_b_mv"
echo "read_margin_a_mv = $&read_margin_a_mv"
echo "read_margin_b_mv = $&read_margin_b_mv"
echo "read_margin_mv = $&read_margin_mv"
echo "bit_errors = $&bit_errors"
.endc
.end
