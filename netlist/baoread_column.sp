* ------------------------------------------------------------------------------
* baoread_column.sp     Sixteen cells, bitline periphery and sense amplifier
* ------------------------------------------------------------------------------

* Typed out by generate.py beside this file; edit the generator, not this file.

.subckt baoread_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 PREB WDE DL SAE VREF Q VDD VSS

* cells
xcell0    WWL0 WBL WBLB RWL0 RBL VDD VSS baoread_bitcell
xcell1    WWL1 WBL WBLB RWL1 RBL VDD VSS baoread_bitcell
xcell2    WWL2 WBL WBLB RWL2 RBL VDD VSS baoread_bitcell
xcell3    WWL3 WBL WBLB RWL3 RBL VDD VSS baoread_bitcell
xcell4    WWL4 WBL WBLB RWL4 RBL VDD VSS baoread_bitcell
xcell5    WWL5 WBL WBLB RWL5 RBL VDD VSS baoread_bitcell
xcell6    WWL6 WBL WBLB RWL6 RBL VDD VSS baoread_bitcell
xcell7    WWL7 WBL WBLB RWL7 RBL VDD VSS baoread_bitcell
xcell8    WWL8 WBL WBLB RWL8 RBL VDD VSS baoread_bitcell
xcell9    WWL9 WBL WBLB RWL9 RBL VDD VSS baoread_bitcell
xcell10   WWL10 WBL WBLB RWL10 RBL VDD VSS baoread_bitcell
xcell11   WWL11 WBL WBLB RWL11 RBL VDD VSS baoread_bitcell
xcell12   WWL12 WBL WBLB RWL12 RBL VDD VSS baoread_bitcell
xcell13   WWL13 WBL WBLB RWL13 RBL VDD VSS baoread_bitcell
xcell14   WWL14 WBL WBLB RWL14 RBL VDD VSS baoread_bitcell
xcell15   WWL15 WBL WBLB RWL15 RBL VDD VSS baoread_bitcell

* periphery
xbitline  RBL WBL WBLB PREB WDE DL VDD VSS baoread_bitline
xsense    RBL VREF SAE Q VDD VSS baoread_senseamp

.ends baoread_column
