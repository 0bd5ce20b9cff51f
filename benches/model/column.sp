baoread model block: column slice read like the macro
* ------------------------------------------------------------------------------
* column.sp    Column slice driven like the macro, for the read model
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option bypass=1 klu

* ------------------------------------------------------------------------------
* Slice of the macro
* ------------------------------------------------------------------------------
* The macro's control, decoder, reference and wires, columns 0 and 1, and the
* gate and wire loads of the other 14 columns. Both kick replicas are left
* out, because each would give back the charge of 16 latches to the 2 that
* are here.
@SLICE@

@SUPPLY@

@SOURCES@

@INSTANCE@

* ------------------------------------------------------------------------------
* Held bitlines
* ------------------------------------------------------------------------------
* RBL and RBLB of column 1 are held at the supply. The charge that each hold
* takes in is what the precharge, the word line and the latch couple into
* that port's bitline.
vhold     xdut.xcolumn1.rbl   0  {vdd}
vholdb    xdut.xcolumn1.rblb  0  {vdd}

.save @SAVED@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 50p
wrdata column.txt @SAVED@
.endc
.end
