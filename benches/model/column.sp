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
* gate and wire loads of the other 14 columns. The kick replica is left out,
* because it would give back the charge of 16 latches to the 2 that are here.
@SLICE@

@SUPPLY@

@SOURCES@

xdut clk a0 a1 a2 a3 en we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ref0 ref1 ref2 ref3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0
+ model_slice
cq0       q0    0  10f
cq1       q1    0  10f

* ------------------------------------------------------------------------------
* Held bitline
* ------------------------------------------------------------------------------
* RBL of column 1 is held at the supply. The charge that the hold takes in is
* what the precharge, the word line and the latch couple into a bitline.
vhold     xdut.xcolumn1.rbl  0  {vdd}

.save @SAVED@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 50p
wrdata column.txt @SAVED@
.endc
.end
