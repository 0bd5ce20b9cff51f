* ------------------------------------------------------------------------------
* baoread_bitline.sp    Read-bitline precharge and keepers, write driver
* ------------------------------------------------------------------------------

.subckt baoread_bitline RBL RBLB WBL WBLB PREB WDE DL VDD VSS

* RBL and RBLB precharge
* 1 um restores a fully discharged 30 fF line in well under 1 ns at ss, so the
* 5 ns low phase leaves both bitlines at VDD.
xpre  RBL  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreb RBLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RBL keeper
* Half keeper: on while RBL is high, off once a cell has pulled RBL past the
* inverter threshold. At l=2 it sources about 2 uA at ff, against some 60 uA from
* one read stack, so it slows a 0 by a few percent and still holds a 1 against
* the leakage of 16 read stacks.
xkn   KB   RBL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp   KB   RBL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep RBL  KB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RBLB keeper, as on RBL
xkbn  KBB  RBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp  KBB  RBLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepb RBLB KBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data inverter
xdn   DLB  DL   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp   DLB  DL   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write driver
* WBL = NAND(WDE, DLB) and WBLB = NAND(WDE, DL), so both lines stay high whenever
* no write is in progress. The 2 um series nfets pull a 20 fF line low through
* the cell's access device against its 0.42 um pull-up.
xwbp1 WBL  WDE  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwbp2 WBL  DLB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwbn1 WBL  WDE  WBS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwbn2 WBS  DLB  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xwcp1 WBLB WDE  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwcp2 WBLB DL   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwcn1 WBLB WDE  WCS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwcn2 WCS  DL   VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends baoread_bitline
