baoread model block: latch noise in its integration phase
* ------------------------------------------------------------------------------
* noise.sp    Input-referred noise of the latch while it integrates
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.csparam supply_value={vdd}

* No KLU here: the noise analysis fails under it

vsupply   vdd   0  {vdd}
vhigh     high  0  {vdd}
vlow      low   0  0
xbsae     high  0 0 vdd vdd sae   sky130_fd_sc_hd__buf_4
xbreset   low   0 0 vdd vdd reset sky130_fd_sc_hd__buf_4
xbhold    high  0 0 vdd vdd hold  sky130_fd_sc_hd__buf_4

@LATCH@

* ------------------------------------------------------------------------------
* Latch integrating
* ------------------------------------------------------------------------------
* The latch's own devices, with its reset devices and its cross-coupled NMOS
* on gates of their own. SAE is high, so the tail draws current through the
* input pair; the reset devices stay on and hold the outputs up, and the
* cross-coupled NMOS, their gates high, hold the pair's drains a threshold
* below them. That is the latch between sense enable and the start of
* regeneration, held at its operating point. Both inputs are at the tap of
* the column's code, RBL through the noise input.
vcommon   common 0  {@COMMON@*vdd}
vdiff     rbl   common dc 0 ac 1
xlatch    rbl   common sae reset hold q vdd 0 model_latch_integrating
cq        q     0  10f

.control
set num_threads=1
op
let balance = v(xlatch.dp) - v(xlatch.dn)
let drain = v(xlatch.dp)
echo "balance_v = $&balance"
echo "drain_v = $&drain"
ac lin 1 1meg 1meg
let gain = abs(v(xlatch.dp) - v(xlatch.dn))
echo "gain = $&gain"
noise v(xlatch.dp, xlatch.dn) vdiff dec 20 1k @BAND@
setplot noise2
let input_noise = inoise_total
echo "input_noise_v = $&input_noise"
.endc
.end
