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
* Output buffers
* ------------------------------------------------------------------------------

* One inverter on each latch output, the same size on both sides, so OUTP and
* OUTN carry equal loads whatever the SR latch holds. Loaded directly, the SR
* latch gave the latch 9 mV to 21 mV of hysteresis towards the value held.
xbpp   SP    OUTP  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbpn   SP    OUTP  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp   SN    OUTN  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbnn   SN    OUTN  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* NOR pair. SN rising (OUTN fell, RBL above VREF) pulls HB low and sets a 1,
* SP rising pulls HT low and sets a 0. Both buffers return low in reset, so
* the latch holds until the next read. The fast edge of either decision is an
* nfet pulling down, and Q is taken from HB, so a 1 reaches Q through one
* nfet and a 0 through the 1.26 um series pfets.
xhtp1  HTS   SP    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xhtp2  HT    HB    HTS   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xhtn1  HT    SP    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhtn2  HT    HB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xhbp1  HBS   SN    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xhbp2  HB    HT    HBS   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xhbn1  HB    SN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbn2  HB    HT    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Q driver
* ------------------------------------------------------------------------------

* HB is low for a stored 1, so one inverter gives Q. 1 um and 0.5 um drive
* 10 fF in about 0.1 ns at ss.
xqp    Q     HB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqn    Q     HB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

.ends baoread_senseamp
