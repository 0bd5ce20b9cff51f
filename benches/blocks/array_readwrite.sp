bitcell and bitline periphery, write and read
* ------------------------------------------------------------------------------
* array_readwrite.sp    Sixteen cells on one bitline, write and read
* ------------------------------------------------------------------------------
.include corner.spice
.include $ROOT/netlist/baoread_bitcell.sp
.include $ROOT/netlist/baoread_bitline.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option bypass=1

vdd vdd 0 {vdd}

* controls through kit buffers, 10 ns cycle
* cycle 0: write 0 to row 0; cycle 1: write 1 to row 1; cycles 2 and 3: read
* rows 0 and 1 on port A; cycles 4 and 5: read them again on port B
vclk  clk  0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
vpre  prei 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
vwde  wdei 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
vdl   dli  0 pwl(0 0 19n 0 19.1n {vdd})
vww0  ww0i 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
vww1  ww1i 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
vrw0  rw0i 0 pwl(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0)
vrw1  rw1i 0 pwl(0 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
vrb0  rb0i 0 pwl(0 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
vrb1  rb1i 0 pwl(0 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0)
xbpre prei 0 0 vdd vdd preb  sky130_fd_sc_hd__buf_4
xbwde wdei 0 0 vdd vdd wde   sky130_fd_sc_hd__buf_4
xbdl  dli  0 0 vdd vdd dl    sky130_fd_sc_hd__buf_2
xbw0  ww0i 0 0 vdd vdd wwl0  sky130_fd_sc_hd__buf_8
xbw1  ww1i 0 0 vdd vdd wwl1  sky130_fd_sc_hd__buf_8
xbr0  rw0i 0 0 vdd vdd rwl0  sky130_fd_sc_hd__buf_8
xbr1  rw1i 0 0 vdd vdd rwl1  sky130_fd_sc_hd__buf_8
xbb0  rb0i 0 0 vdd vdd rwlb0 sky130_fd_sc_hd__buf_8
xbb1  rb1i 0 0 vdd vdd rwlb1 sky130_fd_sc_hd__buf_8
vw2 wwl2 0 0
vr2 rwl2 0 0
vb2 rwlb2 0 0
vw3 wwl3 0 0
vr3 rwl3 0 0
vb3 rwlb3 0 0
vw4 wwl4 0 0
vr4 rwl4 0 0
vb4 rwlb4 0 0
vw5 wwl5 0 0
vr5 rwl5 0 0
vb5 rwlb5 0 0
vw6 wwl6 0 0
vr6 rwl6 0 0
vb6 rwlb6 0 0
vw7 wwl7 0 0
vr7 rwl7 0 0
vb7 rwlb7 0 0
vw8 wwl8 0 0
vr8 rwl8 0 0
vb8 rwlb8 0 0
vw9 wwl9 0 0
vr9 rwl9 0 0
vb9 rwlb9 0 0
vw10 wwl10 0 0
vr10 rwl10 0 0
vb10 rwlb10 0 0
vw11 wwl11 0 0
vr11 rwl11 0 0
vb11 rwlb11 0 0
vw12 wwl12 0 0
vr12 rwl12 0 0
vb12 rwlb12 0 0
vw13 wwl13 0 0
vr13 rwl13 0 0
vb13 rwlb13 0 0
vw14 wwl14 0 0
vr14 rwl14 0 0
vb14 rwlb14 0 0
vw15 wwl15 0 0
vr15 rwl15 0 0
vb15 rwlb15 0 0

* array and periphery
xcell0 wwl0 wbl wblb rwl0 rbl rwlb0 rblb vdd 0 baoread_bitcell
xcell1 wwl1 wbl wblb rwl1 rbl rwlb1 rblb vdd 0 baoread_bitcell
xcell2 wwl2 wbl wblb rwl2 rbl rwlb2 rblb vdd 0 baoread_bitcell
xcell3 wwl3 wbl wblb rwl3 rbl rwlb3 rblb vdd 0 baoread_bitcell
xcell4 wwl4 wbl wblb rwl4 rbl rwlb4 rblb vdd 0 baoread_bitcell
xcell5 wwl5 wbl wblb rwl5 rbl rwlb5 rblb vdd 0 baoread_bitcell
xcell6 wwl6 wbl wblb rwl6 rbl rwlb6 rblb vdd 0 baoread_bitcell
xcell7 wwl7 wbl wblb rwl7 rbl rwlb7 rblb vdd 0 baoread_bitcell
xcell8 wwl8 wbl wblb rwl8 rbl rwlb8 rblb vdd 0 baoread_bitcell
xcell9 wwl9 wbl wblb rwl9 rbl rwlb9 rblb vdd 0 baoread_bitcell
xcell10 wwl10 wbl wblb rwl10 rbl rwlb10 rblb vdd 0 baoread_bitcell
xcell11 wwl11 wbl wblb rwl11 rbl rwlb11 rblb vdd 0 baoread_bitcell
xcell12 wwl12 wbl wblb rwl12 rbl rwlb12 rblb vdd 0 baoread_bitcell
xcell13 wwl13 wbl wblb rwl13 rbl rwlb13 rblb vdd 0 baoread_bitcell
xcell14 wwl14 wbl wblb rwl14 rbl rwlb14 rblb vdd 0 baoread_bitcell
xcell15 wwl15 wbl wblb rwl15 rbl rwlb15 rblb vdd 0 baoread_bitcell
xbitline rbl rblb wbl wblb preb wde dl vdd 0 baoread_bitline
xsense_load  rbl  0 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_loadb rblb 0 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wires, 0.2 fF/um
crbl   rbl   0 9.6f
crblb  rblb  0 9.6f
cwbl   wbl   0 9.6f
cwblb  wblb  0 9.6f
cwwl0  wwl0  0 14.4f
cwwl1  wwl1  0 14.4f
crwl0  rwl0  0 14.4f
crwl1  rwl1  0 14.4f
crwlb0 rwlb0 0 14.4f
crwlb1 rwlb1 0 14.4f

.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}
.save v(rbl) v(rblb) v(rwl0) v(rwl1) v(rwlb0) v(rwlb1) v(wwl0) v(wwl1) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(wbl) v(wblb)

.meas tran write0 trig v(wwl0) val='vdd/2' rise=1 targ v(xcell0.q) val='vdd/2' fall=1
.meas tran write1 trig v(wwl1) val='vdd/2' rise=1 targ v(xcell1.q) val='vdd/2' rise=1
.meas tran rbl_half trig v(rwl0) val='vdd/2' rise=1 targ v(rbl) val='vdd/2' fall=1
.meas tran rbl_one_min min v(rbl) from=40.5n to=45n
.meas tran rblb_half trig v(rwlb0) val='vdd/2' rise=1 targ v(rblb) val='vdd/2' fall=1
.meas tran rblb_one_min min v(rblb) from=60.5n to=65n

* each port's bitline holds while the other port reads the 0
.meas tran rblb_quiet_min min v(rblb) from=30.5n to=35n
.meas tran rbl_quiet_min min v(rbl) from=50.5n to=55n

.meas tran q2_min min v(xcell2.q) from=10n to=70n
.meas tran q3_max max v(xcell3.q) from=10n to=70n

.control
set num_threads=1
tran 20p 70n
.endc
.end
