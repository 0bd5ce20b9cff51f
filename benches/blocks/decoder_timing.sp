decoder word-line timing
* ------------------------------------------------------------------------------
* decoder_timing.sp     Row decoder enable-to-word-line delay
* ------------------------------------------------------------------------------
.include corner.spice
.include $ROOT/netlist/baoread_decoder.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option bypass=1

vdd vdd 0 {vdd}

* port A address 5 then 10, port B 10 then 5, set while the enables are low
va0  a0s  0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
va1  a1s  0 pwl(0 0 7n 0 7.1n {vdd})
va2  a2s  0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
va3  a3s  0 pwl(0 0 7n 0 7.1n {vdd})
vba0 ba0s 0 pwl(0 0 7n 0 7.1n {vdd})
vba1 ba1s 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
vba2 ba2s 0 pwl(0 0 7n 0 7.1n {vdd})
vba3 ba3s 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
vrd  rdens  0 pulse(0 {vdd} 2n 100p 100p 3n 10n)
vrb  rdenbs 0 pulse(0 {vdd} 2n 100p 100p 3n 10n)
vwr  wrens  0 pulse(0 {vdd} 12n 100p 100p 3n 10n)
xba0  a0s    0 0 vdd vdd a0    sky130_fd_sc_hd__buf_2
xba1  a1s    0 0 vdd vdd a1    sky130_fd_sc_hd__buf_2
xba2  a2s    0 0 vdd vdd a2    sky130_fd_sc_hd__buf_2
xba3  a3s    0 0 vdd vdd a3    sky130_fd_sc_hd__buf_2
xbba0 ba0s   0 0 vdd vdd ba0   sky130_fd_sc_hd__buf_2
xbba1 ba1s   0 0 vdd vdd ba1   sky130_fd_sc_hd__buf_2
xbba2 ba2s   0 0 vdd vdd ba2   sky130_fd_sc_hd__buf_2
xbba3 ba3s   0 0 vdd vdd ba3   sky130_fd_sc_hd__buf_2
xbrd  rdens  0 0 vdd vdd rden  sky130_fd_sc_hd__buf_4
xbrb  rdenbs 0 0 vdd vdd rdenb sky130_fd_sc_hd__buf_4
xbwr  wrens  0 0 vdd vdd wren  sky130_fd_sc_hd__buf_4
cen1 rden  0 10f
cen2 wren  0 10f
cen3 rdenb 0 10f

xdec a0 a1 a2 a3 rden wren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ba0 ba1 ba2 ba3 rdenb rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 baoread_decoder
crwl0 rwl0 0 40f
cwwl0 wwl0 0 40f
crwlb0 rwlb0 0 40f
crwl1 rwl1 0 40f
cwwl1 wwl1 0 40f
crwlb1 rwlb1 0 40f
crwl2 rwl2 0 40f
cwwl2 wwl2 0 40f
crwlb2 rwlb2 0 40f
crwl3 rwl3 0 40f
cwwl3 wwl3 0 40f
crwlb3 rwlb3 0 40f
crwl4 rwl4 0 40f
cwwl4 wwl4 0 40f
crwlb4 rwlb4 0 40f
crwl5 rwl5 0 40f
cwwl5 wwl5 0 40f
crwlb5 rwlb5 0 40f
crwl6 rwl6 0 40f
cwwl6 wwl6 0 40f
crwlb6 rwlb6 0 40f
crwl7 rwl7 0 40f
cwwl7 wwl7 0 40f
crwlb7 rwlb7 0 40f
crwl8 rwl8 0 40f
cwwl8 wwl8 0 40f
crwlb8 rwlb8 0 40f
crwl9 rwl9 0 40f
cwwl9 wwl9 0 40f
crwlb9 rwlb9 0 40f
crwl10 rwl10 0 40f
cwwl10 wwl10 0 40f
crwlb10 rwlb10 0 40f
crwl11 rwl11 0 40f
cwwl11 wwl11 0 40f
crwlb11 rwlb11 0 40f
crwl12 rwl12 0 40f
cwwl12 wwl12 0 40f
crwlb12 rwlb12 0 40f
crwl13 rwl13 0 40f
cwwl13 wwl13 0 40f
crwlb13 rwlb13 0 40f
crwl14 rwl14 0 40f
cwwl14 wwl14 0 40f
crwlb14 rwlb14 0 40f
crwl15 rwl15 0 40f
cwwl15 wwl15 0 40f
crwlb15 rwlb15 0 40f

.save v(rden) v(wren) v(rdenb) v(rwl5) v(wwl10) v(rwlb10) v(rwl4) v(rwl7) v(wwl11) v(wwl14) v(rwlb4) v(rwlb7)
.meas tran rwl_on trig v(rden) val='vdd/2' rise=1 targ v(rwl5) val='vdd/2' rise=1
.meas tran rwl_off trig v(rden) val='vdd/2' fall=1 targ v(rwl5) val='vdd/2' fall=1
.meas tran wwl_on trig v(wren) val='vdd/2' rise=1 targ v(wwl10) val='vdd/2' rise=1
.meas tran wwl_off trig v(wren) val='vdd/2' fall=1 targ v(wwl10) val='vdd/2' fall=1
.meas tran rwlb_on trig v(rdenb) val='vdd/2' rise=1 targ v(rwlb10) val='vdd/2' rise=1
.meas tran rwlb_off trig v(rdenb) val='vdd/2' fall=1 targ v(rwlb10) val='vdd/2' fall=1
.meas tran rwl_rise_slew trig v(rwl5) val='0.2*vdd' rise=1 targ v(rwl5) val='0.8*vdd' rise=1
.meas tran rwlb_rise_slew trig v(rwlb10) val='0.2*vdd' rise=1 targ v(rwlb10) val='0.8*vdd' rise=1
.meas tran rwl4_max max v(rwl4) from=0 to=20n
.meas tran rwl7_max max v(rwl7) from=0 to=20n
.meas tran wwl11_max max v(wwl11) from=0 to=20n
.meas tran wwl14_max max v(wwl14) from=0 to=20n
.meas tran rwlb4_max max v(rwlb4) from=0 to=20n
.meas tran rwlb7_max max v(rwlb7) from=0 to=20n

.control
set num_threads=1
tran 10p 20n
.endc
.end
