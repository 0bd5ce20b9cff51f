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
* The macro's control, decoder, reference and wires, columns 0 to 2, and the
* gate and wire loads of the other 13 columns. Both kick replicas are left
* out, because each would give back the charge of 16 latches to the 2 that
* are here.
@SLICE@

@SUPPLY@

@SOURCES@

@INSTANCE@

* ------------------------------------------------------------------------------
* Held bitlines
* ------------------------------------------------------------------------------
* RBL of column 1 and RBLB of column 2 are held at the supply. The charge that
* each hold takes in is what the precharge, the word line, the latch and the
* other port's bitline of its column couple into that port's bitline. The
* other bitline is left free, because in the calibration words one port reads
* a 0 in the same column while the other reads a 1.
vhold     xdut.xcolumn1.rbl   0  {vdd}
vholdb    xdut.xcolumn2.rblb  0  {vdd}

.save @SAVED@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 50p
wrdata column.txt @SAVED@
.endc
.end
