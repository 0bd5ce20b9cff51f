* ------------------------------------------------------------------------------
* baoread_bitcell.sp    Read-decoupled 10T SRAM cell, two read ports
* ------------------------------------------------------------------------------
* Q is the stored bit. Both read stacks are gated by QB, so a stored 0
* discharges the bitline of each port that reads and a stored 1 leaves it at
* the precharge level. Port A reads on RWL and RBL, port B on RWLB and RBLB.

.subckt baoread_bitcell WWL WBL WBLB RWL RBL RWLB RBLB VDD VSS

* storage core
* Pull-ups at minimum width so an access nfet of the same size overpowers them in
* a write at ss and -40 C. Pull-downs need no beta ratio, because the core is
* never read through its access devices.
xpu1  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write access
xax1  WBL  WWL Q   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xax2  WBLB WWL QB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack, port A
* 0.84 um pulls a 30 fF RBL to 0.5 VDD in about 0.5 ns at ss, -40 C, and leaves
* room for a stack 3 sigma weak. The RWL device sits on RBL so an unselected row
* shows RBL only one small drain.
xrs1  RS   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrs2  RBL  RWL RS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read stack, port B
* A stack of its own rather than a shared lower device, so both ports keep
* their whole read current when they read the same word.
xrs3  RSB  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrs4  RBLB RWLB RSB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends baoread_bitcell
