* ------------------------------------------------------------------------------
* baoread_senseamp.sp    StrongARM latch, SR latch and Q driver
* ------------------------------------------------------------------------------

.subckt baoread_senseamp RBL VREF SAE Q VDD VSS

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail
* Deliberately weak. Both inputs sit near VDD, so a strong tail drives the pair
* into triode at once and leaves almost no gain ahead of the latch, whose own
* mismatch then sets the offset. w=0.55 l=0.5 gives the same offset spread as
* w=0.42 l=1 and decides about 0.6 ns sooner at ss on the extracted slice.
xtail  TAIL  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5  ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* input pair
* RBL and VREF sit between 0.5 VDD and VDD, so NMOS inputs are always well on.
* l=0.3 halves the threshold mismatch of a minimum device, and 1 um keeps the
* gate load on RBL near 2 fF.
xinp   DP    RBL   TAIL  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58
xinn   DN    VREF  TAIL  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58

* cross-coupled pair
* l=0.3 halves the threshold mismatch that the latch adds to the offset
xcnp   OUTN  OUTP  DP    VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcnn   OUTP  OUTN  DN    VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcpp   OUTN  OUTP  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58
xcpn   OUTP  OUTN  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58

* reset
* The inner nodes are reset too, so no charge from the last decision is left
* to add an offset in favour of the last value.
xrsp   OUTP  SAE   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsn   OUTN  SAE   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrip   DP    SAE   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin   DN    SAE   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* NAND pair. OUTN falling sets a 1 (RBL above VREF), OUTP falling sets a 0.
* Both outputs return high in reset, so the latch holds until the next read.
xsap1  SET   OUTN  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap2  SET   CLR   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsan1  SET   OUTN  SAS   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsan2  SAS   CLR   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

xcap1  CLR   OUTP  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap2  CLR   SET   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcan1  CLR   OUTP  CAS   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xcan2  CAS   SET   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ------------------------------------------------------------------------------
* Q driver
* ------------------------------------------------------------------------------

* CLR is the complement of SET, so one inverter gives Q. 1 um and 0.5 um drive
* 10 fF in about 0.1 ns at ss.
xqp    Q     CLR   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqn    Q     CLR   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

.ends baoread_senseamp
