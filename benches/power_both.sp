baoread average power, alternating read and write, port B reading
* ------------------------------------------------------------------------------
* power_both.sp         Average power, both ports reading
* ------------------------------------------------------------------------------
* Typed out by baoread/decks.py; edit the generator, not this file.

.include ../netlist/baoread.sp
.option bypass=1 klu

* macro supply
vvdd vddm 0 {vdd}

* clock and inputs through kit buffers on their own supply
vdrv      vdrv 0 {vdd}
vclk      clks 0 pulse(0 {vdd} 9.9500n 0.1n 0.1n 4.9000n 10n)
xdrvclk   clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
va0       a0s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrva0    a0s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
va1       a1s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 60.9500n {vdd} 61.0500n 0 80.9500n 0 81.0500n {vdd} 100.9500n {vdd} 101.0500n 0 131.0000n 0)
xdrva1    a1s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
va2       a2s 0 pwl(0.0000n 0 60.9500n 0 61.0500n {vdd} 100.9500n {vdd} 101.0500n 0 131.0000n 0)
xdrva2    a2s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
va3       a3s 0 pwl(0.0000n 0 100.9500n 0 101.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrva3    a3s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
ven       ens 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrven    ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vwe       wes 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvwe    wes 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
vd0       d0s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd0    d0s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
vd1       d1s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd1    d1s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
vd2       d2s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd2    d2s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
vd3       d3s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd3    d3s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
vd4       d4s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd4    d4s 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
vd5       d5s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd5    d5s 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
vd6       d6s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd6    d6s 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
vd7       d7s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd7    d7s 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
vd8       d8s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd8    d8s 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
vd9       d9s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd9    d9s 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
vd10      d10s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd10   d10s 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
vd11      d11s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd11   d11s 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
vd12      d12s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd12   d12s 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
vd13      d13s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd13   d13s 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
vd14      d14s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 30.9500n {vdd} 31.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 131.0000n 0)
xdrvd14   d14s 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
vd15      d15s 0 pwl(0.0000n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 131.0000n 0)
xdrvd15   d15s 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2
vref0     ref0s 0 pwl(0.0000n {vdd} 131.0000n {vdd})
xdrvref0  ref0s 0 0 vdrv vdrv ref0 sky130_fd_sc_hd__buf_2
vref1     ref1s 0 pwl(0.0000n {vdd} 131.0000n {vdd})
xdrvref1  ref1s 0 0 vdrv vdrv ref1 sky130_fd_sc_hd__buf_2
vref2     ref2s 0 pwl(0.0000n {vdd} 131.0000n {vdd})
xdrvref2  ref2s 0 0 vdrv vdrv ref2 sky130_fd_sc_hd__buf_2
vref3     ref3s 0 pwl(0.0000n 0 131.0000n 0)
xdrvref3  ref3s 0 0 vdrv vdrv ref3 sky130_fd_sc_hd__buf_2
vba0      ba0s 0 pwl(0.0000n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrvba0   ba0s 0 0 vdrv vdrv ba0 sky130_fd_sc_hd__buf_2
vba1      ba1s 0 pwl(0.0000n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrvba1   ba1s 0 0 vdrv vdrv ba1 sky130_fd_sc_hd__buf_2
vba2      ba2s 0 pwl(0.0000n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 131.0000n 0)
xdrvba2   ba2s 0 0 vdrv vdrv ba2 sky130_fd_sc_hd__buf_2
vba3      ba3s 0 pwl(0.0000n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrvba3   ba3s 0 0 vdrv vdrv ba3 sky130_fd_sc_hd__buf_2
vben      bens 0 pwl(0.0000n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 131.0000n 0)
xdrvben   bens 0 0 vdrv vdrv ben sky130_fd_sc_hd__buf_2

* macro and its loads
xdut clk a0 a1 a2 a3 en we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ref0 ref1 ref2 ref3 ba0 ba1 ba2 ba3 ben q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 bq9 bq10 bq11 bq12 bq13 bq14 bq15 vddm 0 baoread
cq0   q0 0 10f
cq1   q1 0 10f
cq2   q2 0 10f
cq3   q3 0 10f
cq4   q4 0 10f
cq5   q5 0 10f
cq6   q6 0 10f
cq7   q7 0 10f
cq8   q8 0 10f
cq9   q9 0 10f
cq10  q10 0 10f
cq11  q11 0 10f
cq12  q12 0 10f
cq13  q13 0 10f
cq14  q14 0 10f
cq15  q15 0 10f
cbq0   bq0 0 10f
cbq1   bq1 0 10f
cbq2   bq2 0 10f
cbq3   bq3 0 10f
cbq4   bq4 0 10f
cbq5   bq5 0 10f
cbq6   bq6 0 10f
cbq7   bq7 0 10f
cbq8   bq8 0 10f
cbq9   bq9 0 10f
cbq10  bq10 0 10f
cbq11  bq11 0 10f
cbq12  bq12 0 10f
cbq13  bq13 0 10f
cbq14  bq14 0 10f
cbq15  bq15 0 10f

.save v(clk) v(vddm) v(xdut.vref) v(xdut.sae) v(xdut.vrefb) v(xdut.saeb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(bq0) v(bq1) v(bq2) v(bq3) v(bq4) v(bq5) v(bq6) v(bq7) v(bq8) v(bq9) v(bq10) v(bq11) v(bq12) v(bq13) v(bq14) v(bq15) v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl) v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl) v(xdut.xcolumn0.rblb) v(xdut.xcolumn1.rblb) v(xdut.xcolumn2.rblb) v(xdut.xcolumn3.rblb) v(xdut.xcolumn4.rblb) v(xdut.xcolumn5.rblb) v(xdut.xcolumn6.rblb) v(xdut.xcolumn7.rblb) v(xdut.xcolumn8.rblb) v(xdut.xcolumn9.rblb) v(xdut.xcolumn10.rblb) v(xdut.xcolumn11.rblb) v(xdut.xcolumn12.rblb) v(xdut.xcolumn13.rblb) v(xdut.xcolumn14.rblb) v(xdut.xcolumn15.rblb) i(vvdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 131.0000n 0 1n
meas tran supply_current avg i(vvdd) from=30.0000n to=130.0000n
meas tran supply_voltage avg v(vddm) from=30.0000n to=130.0000n
let average_power_mw = -supply_current*supply_voltage*1e3
print average_power_mw
wrdata power_both.txt v(clk) v(vddm) v(xdut.vref) v(xdut.sae) v(xdut.vrefb) v(xdut.saeb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(bq0) v(bq1) v(bq2) v(bq3) v(bq4) v(bq5) v(bq6) v(bq7) v(bq8) v(bq9) v(bq10) v(bq11) v(bq12) v(bq13) v(bq14) v(bq15) v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl) v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl) v(xdut.xcolumn0.rblb) v(xdut.xcolumn1.rblb) v(xdut.xcolumn2.rblb) v(xdut.xcolumn3.rblb) v(xdut.xcolumn4.rblb) v(xdut.xcolumn5.rblb) v(xdut.xcolumn6.rblb) v(xdut.xcolumn7.rblb) v(xdut.xcolumn8.rblb) v(xdut.xcolumn9.rblb) v(xdut.xcolumn10.rblb) v(xdut.xcolumn11.rblb) v(xdut.xcolumn12.rblb) v(xdut.xcolumn13.rblb) v(xdut.xcolumn14.rblb) v(xdut.xcolumn15.rblb) i(vvdd)
.endc
.end
