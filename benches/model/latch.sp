baoread model block: latch offset with and without mismatch, read-stack current
* ------------------------------------------------------------------------------
* latch.sp    Latch offset and read-stack spread
* ------------------------------------------------------------------------------
* The header is the corner's, or for the mismatch sample a copy of it with
* mismatch switched on and a seed of its own
.include @HEADER@
.include @NETLIST@
.option bypass=1
.csparam supply_value={vdd}

vsupply   vdd   0  {vdd}

* ------------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------------
* Two reads 10 ns apart, with SAE high for 4.9 ns, as in the macro. The first
* leaves a known value in every SR latch, so the second starts from a held
* state. Q is read 4.4 ns after the second SAE, so a latch has as long to
* resolve a difference near its threshold as in the macro, where a slow
* decision would otherwise count as one for the value held. Two kit buffers
* share the latches and 92 um of wire.
vsae      saes  0  pulse(0 {vdd} 0.3n 100p 100p 4.9n 10n)
rsae      saes  saein 1k
xbsae1    saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
xbsae2    saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae      sae   0  18.4f

@LATCH@

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------
* Both inputs of every latch have a source of their own at the common mode
* through 1 kOhm and the bitline capacitance. The control block moves RBL up
* and VREF down by half the trial difference. vprevious lifts or drops every
* RBL by 150 mV for the first read.
vprevious previous 0 pwl(0 -0.15 7.5n -0.15 7.6n 0)
@LATCHES@

* ------------------------------------------------------------------------------
* Read stacks
* ------------------------------------------------------------------------------
* Stacks of the bit cell's devices, both gates high and the bitline at the
* supply through a source that gives the read current
@STACKS@

.save @QS@

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Read-stack currents
* ------------------------------------------------------------------------------
op
@STACKPRINT@
setplot const
destroy all

* ------------------------------------------------------------------------------
* Bisection of RBL - VREF after a 0 and after a 1
* ------------------------------------------------------------------------------
* Passes 0 and 1 check that the bracket holds every offset, the rest halve it.
* Vectors are kept in the const plot, because each tran starts a new plot.
let common = @COMMON@*supply_value
let bracket = @BRACKET@
let steps = @STEPS@
let bracket_errors = 0
foreach previous 0 1
  let preset = 0.3*$previous - 0.15
  alter @vprevious[pwl] = [ 0 $&preset 7.5e-9 $&preset 7.6e-9 0 ]
  let low = 0*vector(@COUNT@) - bracket
  let high = 0*vector(@COUNT@) + bracket
  let pass = 0
  while pass < steps + 2
    let trial = (low + high)/2
    if pass = 0
      let trial = high
    end
    if pass = 1
      let trial = low
    end
@ALTERS@
    tran 10p 15n 0 200p
    set run = $curplot
    let window = (time ge 14.7e-9) and (time le 14.9e-9)
    let decision = 0*vector(@COUNT@)
@DECISIONS@
    setplot const
    let decision = {$run}.decision
    let ones = mean(decision)*@COUNT@
    if pass = 0
      let bracket_errors = bracket_errors + @COUNT@ - ones
    end
    if pass = 1
      let bracket_errors = bracket_errors + ones
    end
    if pass > 1
      let high = decision*trial + (1 - decision)*high
      let low = (1 - decision)*trial + decision*low
    end
    destroy all
    let pass = pass + 1
  end
  let offset = 1e3*(low + high)/2
@OFFSETPRINT@
end
echo "bracket_errors = $&bracket_errors"
.endc
.end
