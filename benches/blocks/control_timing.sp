control timing, hold, setup and energy
* ------------------------------------------------------------------------------
* control_timing.sp    Control block phases, latch timing and energy
* ------------------------------------------------------------------------------

.include corner.spice
.include $ROOT/netlist/baoread_control.sp

* Edge k of the clock source is at 5 ns + k * 10 ns. Odd edges carry the setup
* and hold cases together. Their inputs arrive a setup lead before the edge and
* change again a hold lag after it. The CLK pin, with its wire load, lags the
* input pins by about 30 ps, so a 0.965 ns lead reaches the pins as just under
* 1.0 ns. The offsets reached at the pins are printed and checked.
.param setup_lead=0.965 hold_lag=0.2 loads=1
.param ramp=0.1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdut         VDD     0   {vdd}
VSS          VSS     0   0

* ------------------------------------------------------------------------------
* Clock and input waveforms
* ------------------------------------------------------------------------------

vclock  clock_source  0  pulse(0 {vdd} {5n-ramp*1n/2} {ramp*1n} {ramp*1n} {5n-ramp*1n} 10n)

* ONE carries pins whose base bit is 1, ZERO the complement
.param s1={15n-setup_lead*1n} h1={15n+hold_lag*1n}
.param s3={35n-setup_lead*1n} h3={35n+hold_lag*1n}
.param s5={55n-setup_lead*1n} h5={55n+hold_lag*1n}
.param s7={75n-setup_lead*1n} h7={75n+hold_lag*1n}
.param s9={95n-setup_lead*1n} h9={95n+hold_lag*1n}
.param r2={ramp*1n/2}
vone   one   0  pwl(0 {vdd}
+ {s1-r2} {vdd} {s1+r2} 0 {h1-r2} 0 {h1+r2} {vdd}
+ {s3-r2} {vdd} {s3+r2} 0 {h3-r2} 0 {h3+r2} {vdd}
+ {s5-r2} {vdd} {s5+r2} 0 {h5-r2} 0 {h5+r2} {vdd}
+ {s7-r2} {vdd} {s7+r2} 0 {h7-r2} 0 {h7+r2} {vdd}
+ {s9-r2} {vdd} {s9+r2} 0 {h9-r2} 0 {h9+r2} {vdd})
vzero  zero  0  pwl(0 0
+ {s1-r2} 0 {s1+r2} {vdd} {h1-r2} {vdd} {h1+r2} 0
+ {s3-r2} 0 {s3+r2} {vdd} {h3-r2} {vdd} {h3+r2} 0
+ {s5-r2} 0 {s5+r2} {vdd} {h5-r2} {vdd} {h5+r2} 0
+ {s7-r2} 0 {s7+r2} {vdd} {h7-r2} {vdd} {h7+r2} 0
+ {s9-r2} 0 {s9+r2} {vdd} {h9-r2} {vdd} {h9+r2} 0)

* command: edge 0 idle, then W R R W W R W R W R
venable  enable  0  pwl(0 0 {s1-r2} 0 {s1+r2} {vdd})
vwrite   write   0  pwl(0 0
+ {s1-r2} 0 {s1+r2} {vdd} {h1-r2} {vdd} {h1+r2} 0
+ {h3-r2} 0 {h3+r2} {vdd} {h5-r2} {vdd} {h5+r2} 0
+ {s7-r2} 0 {s7+r2} {vdd} {h7-r2} {vdd} {h7+r2} 0
+ {s9-r2} 0 {s9+r2} {vdd} {h9-r2} {vdd} {h9+r2} 0)

* port B read at edges 1, 3, 5, 6, 7 and 9
* Edge 7 reads on port B while port A writes, which times WREN against SAEB.
vbenable benable 0 pwl(0 0
+ {s1-r2} 0 {s1+r2} {vdd} {h1-r2} {vdd} {h1+r2} 0
+ {s3-r2} 0 {s3+r2} {vdd} {h3-r2} {vdd} {h3+r2} 0
+ {s5-r2} 0 {s5+r2} {vdd} {h7-r2} {vdd} {h7+r2} 0
+ {s9-r2} 0 {s9+r2} {vdd} {h9-r2} {vdd} {h9+r2} 0)

* ------------------------------------------------------------------------------
* Pin sources, 1 kOhm each
* ------------------------------------------------------------------------------

* base patterns A = 0101, D = 5A3C, REF = 0011, BA = 1010 (MSB first)
rclk    clock_source CLK  1k
ren     enable  EN   1k
rwe     write   WE   1k
ra0     one     A0   1k
ra1     zero    A1   1k
ra2     one     A2   1k
ra3     zero    A3   1k
rd0     zero    D0   1k
rd1     zero    D1   1k
rd2     one     D2   1k
rd3     one     D3   1k
rd4     one     D4   1k
rd5     one     D5   1k
rd6     zero    D6   1k
rd7     zero    D7   1k
rd8     zero    D8   1k
rd9     one     D9   1k
rd10    zero    D10  1k
rd11    one     D11  1k
rd12    one     D12  1k
rd13    zero    D13  1k
rd14    one     D14  1k
rd15    zero    D15  1k
rref0   one     REF0 1k
rref1   one     REF1 1k
rref2   zero    REF2 1k
rref3   zero    REF3 1k
rba0    zero    BA0  1k
rba1    one     BA1  1k
rba2    zero    BA2  1k
rba3    one     BA3  1k
rben    benable BEN  1k

* ------------------------------------------------------------------------------
* Block under test and loads
* ------------------------------------------------------------------------------

xdut CLK A0 A1 A2 A3 EN WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ REF0 REF1 REF2 REF3 BA0 BA1 BA2 BA3 BEN AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9
+ DL10 DL11 DL12 DL13 DL14 DL15 RL0 RL1 RL2 RL3 BAL0 BAL1 BAL2 BAL3
+ PREB RDEN WREN WDE SAE RDENB SAEB VDD VSS
+ baoread_control

* SAE, SAEB and WDE gates as the columns present them
.subckt sense_enable_load SAE VDD VSS
xtail  VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5  ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xrsp   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsn   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrip   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin   VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_enable_load

.subckt write_enable_load WDE VDD VSS
xwbp1  VDD WDE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xwcp1  VDD WDE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xwbn1  VSS WDE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xwcn1  VSS WDE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends write_enable_load

xsae0     SAE   VDD VSS  sense_enable_load
xsae1     SAE   VDD VSS  sense_enable_load
xsae2     SAE   VDD VSS  sense_enable_load
xsae3     SAE   VDD VSS  sense_enable_load
xsae4     SAE   VDD VSS  sense_enable_load
xsae5     SAE   VDD VSS  sense_enable_load
xsae6     SAE   VDD VSS  sense_enable_load
xsae7     SAE   VDD VSS  sense_enable_load
xsae8     SAE   VDD VSS  sense_enable_load
xsae9     SAE   VDD VSS  sense_enable_load
xsae10    SAE   VDD VSS  sense_enable_load
xsae11    SAE   VDD VSS  sense_enable_load
xsae12    SAE   VDD VSS  sense_enable_load
xsae13    SAE   VDD VSS  sense_enable_load
xsae14    SAE   VDD VSS  sense_enable_load
xsae15    SAE   VDD VSS  sense_enable_load
xsaeb0    SAEB  VDD VSS  sense_enable_load
xsaeb1    SAEB  VDD VSS  sense_enable_load
xsaeb2    SAEB  VDD VSS  sense_enable_load
xsaeb3    SAEB  VDD VSS  sense_enable_load
xsaeb4    SAEB  VDD VSS  sense_enable_load
xsaeb5    SAEB  VDD VSS  sense_enable_load
xsaeb6    SAEB  VDD VSS  sense_enable_load
xsaeb7    SAEB  VDD VSS  sense_enable_load
xsaeb8    SAEB  VDD VSS  sense_enable_load
xsaeb9    SAEB  VDD VSS  sense_enable_load
xsaeb10   SAEB  VDD VSS  sense_enable_load
xsaeb11   SAEB  VDD VSS  sense_enable_load
xsaeb12   SAEB  VDD VSS  sense_enable_load
xsaeb13   SAEB  VDD VSS  sense_enable_load
xsaeb14   SAEB  VDD VSS  sense_enable_load
xsaeb15   SAEB  VDD VSS  sense_enable_load
xwde0     WDE   VDD VSS  write_enable_load
xwde1     WDE   VDD VSS  write_enable_load
xwde2     WDE   VDD VSS  write_enable_load
xwde3     WDE   VDD VSS  write_enable_load
xwde4     WDE   VDD VSS  write_enable_load
xwde5     WDE   VDD VSS  write_enable_load
xwde6     WDE   VDD VSS  write_enable_load
xwde7     WDE   VDD VSS  write_enable_load
xwde8     WDE   VDD VSS  write_enable_load
xwde9     WDE   VDD VSS  write_enable_load
xwde10    WDE   VDD VSS  write_enable_load
xwde11    WDE   VDD VSS  write_enable_load
xwde12    WDE   VDD VSS  write_enable_load
xwde13    WDE   VDD VSS  write_enable_load
xwde14    WDE   VDD VSS  write_enable_load
xwde15    WDE   VDD VSS  write_enable_load

* wires at 0.2 fF/um, SAE and WDE 72 um along the columns and 20 um from the
* control, SAEB the same 72 um and 150 um out to port B's periphery on the far
* side of the slices, CLK 50 um across the control
csae    SAE   VSS  {loads*18.4f}
csaeb   SAEB  VSS  {loads*44.4f}
cwde    WDE   VSS  {loads*18.4f}
cclk    CLK   VSS  {loads*10f}

* lumped loads from the block table, gates and wire together
cpreb   PREB  VSS  {loads*50f}
crden   RDEN  VSS  {loads*45f}
cwren   WREN  VSS  {loads*45f}
crdenb  RDENB VSS  {loads*45f}
cal0    AL0   VSS  {loads*20f}
cal1    AL1   VSS  {loads*20f}
cal2    AL2   VSS  {loads*20f}
cal3    AL3   VSS  {loads*20f}
cbal0   BAL0  VSS  {loads*20f}
cbal1   BAL1  VSS  {loads*20f}
cbal2   BAL2  VSS  {loads*20f}
cbal3   BAL3  VSS  {loads*20f}
cdl0    DL0   VSS  {loads*15f}
cdl1    DL1   VSS  {loads*15f}
cdl2    DL2   VSS  {loads*15f}
cdl3    DL3   VSS  {loads*15f}
cdl4    DL4   VSS  {loads*15f}
cdl5    DL5   VSS  {loads*15f}
cdl6    DL6   VSS  {loads*15f}
cdl7    DL7   VSS  {loads*15f}
cdl8    DL8   VSS  {loads*15f}
cdl9    DL9   VSS  {loads*15f}
cdl10   DL10  VSS  {loads*15f}
cdl11   DL11  VSS  {loads*15f}
cdl12   DL12  VSS  {loads*15f}
cdl13   DL13  VSS  {loads*15f}
cdl14   DL14  VSS  {loads*15f}
cdl15   DL15  VSS  {loads*15f}
crl0    RL0   VSS  {loads*15f}
crl1    RL1   VSS  {loads*15f}
crl2    RL2   VSS  {loads*15f}
crl3    RL3   VSS  {loads*15f}

.option bypass=1
.csparam vdd={vdd}
.tran 20p 112n

.save v(CLK) v(EN) v(WE) v(A0) v(D0) v(D2) v(REF0) v(BA0) v(BEN)
.save v(PREB) v(RDEN) v(WREN) v(WDE) v(SAE) v(RDENB) v(SAEB) i(vdut)
.save v(AL0) v(AL1) v(AL2) v(AL3) v(RL0) v(RL1) v(RL2) v(RL3)
.save v(BAL0) v(BAL1) v(BAL2) v(BAL3)
.save v(DL0) v(DL1) v(DL2) v(DL3) v(DL4) v(DL5) v(DL6) v(DL7)
.save v(DL8) v(DL9) v(DL10) v(DL11) v(DL12) v(DL13) v(DL14) v(DL15)
.save v(xdut.LE) v(xdut.LEB) v(xdut.chain) v(xdut.replicawl) v(xdut.ENL) v(xdut.WEL)
.save v(xdut.a0d) v(xdut.d0d) v(xdut.d2d) v(xdut.r0d) v(xdut.wed) v(xdut.end)
.save v(xdut.ba0d) v(xdut.bend) v(xdut.BENL) v(xdut.late)

.control
set num_threads=1
run
let half = vdd/2
let failures = 0

* ------------------------------------------------------------------------------
* Phase delays, read at edge 6 (after a write), write at edge 7
* ------------------------------------------------------------------------------

meas tran clk6r  when v(CLK)=half rise=1 td=64n
meas tran clk6f  when v(CLK)=half fall=1 td=69n
meas tran clk7r  when v(CLK)=half rise=1 td=74n
meas tran clk7f  when v(CLK)=half fall=1 td=79n
meas tran preb6r when v(PREB)=half rise=1 td=64n
meas tran preb6f when v(PREB)=half fall=1 td=69n
meas tran rden6r when v(RDEN)=half rise=1 td=64n
meas tran rden6f when v(RDEN)=half fall=1 td=69n
meas tran sae6r  when v(SAE)=half rise=1 td=64n
meas tran sae6f  when v(SAE)=half fall=1 td=69n
meas tran rdenb6r when v(RDENB)=half rise=1 td=64n
meas tran rdenb6f when v(RDENB)=half fall=1 td=69n
meas tran saeb6r when v(SAEB)=half rise=1 td=64n
meas tran saeb6f when v(SAEB)=half fall=1 td=69n
meas tran chain6f when v(xdut.chain)=half fall=1 td=69n
meas tran rwl6f  when v(xdut.replicawl)=half fall=1 td=69n
meas tran le6f   when v(xdut.LE)=half fall=1 td=69n
meas tran wren7r when v(WREN)=half rise=1 td=74n
meas tran wren7f when v(WREN)=half fall=1 td=79n
meas tran saeb7r when v(SAEB)=half rise=1 td=74n
meas tran wde7r  when v(WDE)=half rise=1 td=74n
meas tran wde7f  when v(WDE)=half fall=1 td=79n
meas tran chain7f when v(xdut.chain)=half fall=1 td=79n
meas tran le7f   when v(xdut.LE)=half fall=1 td=79n

let preb_rise_ns  = (preb6r - clk6r)*1e9
let preb_fall_ns  = (preb6f - clk6f)*1e9
let rden_rise_ns  = (rden6r - clk6r)*1e9
let rden_fall_ns  = (rden6f - clk6f)*1e9
let wren_rise_ns  = (wren7r - clk7r)*1e9
let wren_fall_ns  = (wren7f - clk7f)*1e9
let wde_rise_ns   = (wde7r - clk7r)*1e9
let wde_fall_ns   = (wde7f - clk7f)*1e9
let sae_rise_ns   = (sae6r - clk6r)*1e9
let sae_fall_ns   = (sae6f - clk6f)*1e9
let rdenb_rise_ns = (rdenb6r - clk6r)*1e9
let rdenb_fall_ns = (rdenb6f - clk6f)*1e9
let saeb_rise_ns  = (saeb6r - clk6r)*1e9
let saeb_fall_ns  = (saeb6f - clk6f)*1e9
let saeb_rise_write_ns = (saeb7r - clk7r)*1e9
let wren_after_saeb_ns = (wren7r - saeb7r)*1e9
let le_fall_read_ns   = (le6f - clk6f)*1e9
let le_fall_write_ns  = (le7f - clk7f)*1e9
let margin_rden_ns    = (le6f - rden6f)*1e9
let margin_rdenb_ns   = (le6f - rdenb6f)*1e9
let margin_replica_ns = (le6f - rwl6f)*1e9
let margin_chain_read_ns = (le6f - chain6f)*1e9
let margin_wren_ns    = (le7f - wren7f)*1e9
let margin_wde_ns     = (le7f - wde7f)*1e9
let margin_chain_write_ns = (le7f - chain7f)*1e9
print preb_rise_ns preb_fall_ns rden_rise_ns rden_fall_ns
print wren_rise_ns wren_fall_ns wde_rise_ns wde_fall_ns sae_rise_ns sae_fall_ns
print rdenb_rise_ns rdenb_fall_ns saeb_rise_ns saeb_fall_ns saeb_rise_write_ns wren_after_saeb_ns
print le_fall_read_ns le_fall_write_ns margin_rden_ns margin_rdenb_ns margin_replica_ns margin_chain_read_ns
print margin_wren_ns margin_wde_ns margin_chain_write_ns

* ------------------------------------------------------------------------------
* Setup and hold at the odd edges
* ------------------------------------------------------------------------------

let setup_min_ns = 1
let hold_min_ns = 1
let setup_offset_max_ns = 0
let hold_offset_max_ns = 0
let le_close_ns = 0
foreach k 1 3 5 7 9
  let tk = 5e-9 + $k*10e-9
  let tsetup = tk - 2e-9
  let thold = tk - 0.2e-9
  let tend = tk + 2e-9
  meas tran clkrise when v(CLK)=half rise=1 td=$&tsetup
  * pin offsets reached by the drivers
  foreach n D0 D2
    meas tran pinsetup when v($n)=half cross=1 td=$&tsetup
    meas tran pinhold  when v($n)=half cross=1 td=$&thold
    let setup_offset_max_ns = max(setup_offset_max_ns, (clkrise - pinsetup)*1e9)
    let hold_offset_max_ns = max(hold_offset_max_ns, (pinhold - clkrise)*1e9)
  end
  * latch closing, the later of LE rise and LEB fall
  meas tran lerise when v(xdut.LE)=half rise=1 td=$&tsetup
  meas tran lebfall when v(xdut.LEB)=half fall=1 td=$&tsetup
  let closed = max(lerise, lebfall)
  let le_close_ns = max(le_close_ns, (closed - clkrise)*1e9)
  foreach n a0d d0d d2d r0d ba0d
    meas tran arrive when v(xdut.$n)=half cross=1 td=$&thold
    let hold_min_ns = min(hold_min_ns, (arrive - closed)*1e9)
    unlet arrive
  end
  foreach n AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RL0 RL1 RL2 RL3 BAL0 BAL1 BAL2 BAL3
    meas tran settle when v($n)=half cross=1 td=$&tsetup
    let setup_min_ns = min(setup_min_ns, (clkrise - settle)*1e9)
    unlet settle
  end
end
* command latches, setup at edges 1, 7 and 9 and hold at every odd edge
foreach k 1 7 9
  let tk = 5e-9 + $k*10e-9
  let tsetup = tk - 2e-9
  meas tran clkrise when v(CLK)=half rise=1 td=$&tsetup
  meas tran settle when v(xdut.WEL)=half cross=1 td=$&tsetup
  let setup_min_ns = min(setup_min_ns, (clkrise - settle)*1e9)
end
* BEN latch, setup where BEN rises and hold where it falls
foreach k 1 3 5 9
  let tk = 5e-9 + $k*10e-9
  let tsetup = tk - 2e-9
  meas tran clkrise when v(CLK)=half rise=1 td=$&tsetup
  meas tran settle when v(xdut.BENL)=half cross=1 td=$&tsetup
  let setup_min_ns = min(setup_min_ns, (clkrise - settle)*1e9)
end
foreach k 1 3 7 9
  let tk = 5e-9 + $k*10e-9
  let tsetup = tk - 2e-9
  let thold = tk - 0.2e-9
  meas tran lerise when v(xdut.LE)=half rise=1 td=$&tsetup
  meas tran lebfall when v(xdut.LEB)=half fall=1 td=$&tsetup
  let closed = max(lerise, lebfall)
  meas tran arrive when v(xdut.bend)=half cross=1 td=$&thold
  let hold_min_ns = min(hold_min_ns, (arrive - closed)*1e9)
  unlet arrive
end
print setup_min_ns hold_min_ns setup_offset_max_ns hold_offset_max_ns le_close_ns

* ------------------------------------------------------------------------------
* Latched values and enables in the middle of every high phase
* ------------------------------------------------------------------------------

linearize
let step = 20e-12
let errors = 0
let sae_false = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let index = floor((9.5e-9 + $k*10e-9)/step)
  let expect = 1 - ($k - 2*floor($k/2))
  foreach n AL0 AL2 DL2 DL3 DL4 DL5 DL9 DL11 DL12 DL14 RL0 RL1 BAL1 BAL3
    if abs(v($n)[index]/vdd - expect) gt 0.5
      let errors = errors + 1
    end
  end
  foreach n AL1 AL3 DL0 DL1 DL6 DL7 DL8 DL10 DL13 DL15 RL2 RL3 BAL0 BAL2
    if abs(v($n)[index]/vdd - (1 - expect)) gt 0.5
      let errors = errors + 1
    end
  end
end
* command per edge, W = 1, R = 0, idle = -1, and port B read = 1
let command = vector(11)
compose command values -1 1 0 0 1 1 0 1 0 1 0
let port_b = vector(11)
compose port_b values 0 1 0 1 0 1 1 1 0 1 0
let saeb_false = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let index = floor((9.5e-9 + $k*10e-9)/step)
  let first = floor((5.0e-9 + $k*10e-9)/step)
  let last = floor((14.9e-9 + $k*10e-9)/step)
  let want_read = command[$k] eq 0
  let want_write = command[$k] eq 1
  let want_b = port_b[$k] eq 1
  if abs(v(RDEN)[index]/vdd - want_read) gt 0.5
    let errors = errors + 1
  end
  if abs(v(WREN)[index]/vdd - want_write) gt 0.5
    let errors = errors + 1
  end
  if abs(v(WDE)[index]/vdd - want_write) gt 0.5
    let errors = errors + 1
  end
  if abs(v(SAE)[index]/vdd - want_read) gt 0.5
    let errors = errors + 1
  end
  if abs(v(RDENB)[index]/vdd - want_b) gt 0.5
    let errors = errors + 1
  end
  if abs(v(SAEB)[index]/vdd - want_b) gt 0.5
    let errors = errors + 1
  end
  * no sense enable at all through a write or idle cycle and its low phase
  if want_read eq 0
    let peak = maximum(v(SAE)[first,last])
    if peak gt 0.1*vdd
      let sae_false = sae_false + 1
    end
  end
  if want_b eq 0
    let peak = maximum(v(SAEB)[first,last])
    if peak gt 0.1*vdd
      let saeb_false = saeb_false + 1
    end
  end
end
let check_errors = errors + sae_false + saeb_false
* the timing figures were made in the transient plot
let hold_ok = (check_errors eq 0) & (tran1.hold_min_ns gt 0) & (tran1.hold_offset_max_ns le 0.2)
let setup_ok = (check_errors eq 0) & (tran1.setup_min_ns gt 0) & (tran1.setup_offset_max_ns le 1.0)
print check_errors sae_false saeb_false hold_ok setup_ok

* ------------------------------------------------------------------------------
* Energy per cycle
* ------------------------------------------------------------------------------

* Edges 6 to 9 alternate read and write with every data, address and code bit
* toggling each cycle. Edge 4 (write) and edge 6 (read) also have a window with
* no input or latch output change.
setplot tran1
meas tran charge integ i(vdut) from=64.5n to=104.5n
let energy_pj = -charge*vdd/4*1e12
meas tran charge_write integ i(vdut) from=43n to=53n
meas tran charge_read integ i(vdut) from=63n to=73n
let energy_quiet_pj = -(charge_write + charge_read)*vdd/2*1e12
print energy_pj energy_quiet_pj
.endc
.end
