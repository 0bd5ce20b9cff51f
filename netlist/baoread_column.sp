* ------------------------------------------------------------------------------
* baoread_column.sp     Sixteen cells, bitline periphery, two sense amplifiers
* ------------------------------------------------------------------------------

* Typed out by generate.py beside this file; edit the generator, not this file.

.subckt baoread_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL SAE VREF Q SAEB VREFB BQ VDD VSS

* cells
xcell0    WWL0 WBL WBLB RWL0 RBL RWLB0 RBLB VDD VSS baoread_bitcell
xcell1    WWL1 WBL WBLB RWL1 RBL RWLB1 RBLB VDD VSS baoread_bitcell
xcell2    WWL2 WBL WBLB RWL2 RBL RWLB2 RBLB VDD VSS baoread_bitcell
xcell3    WWL3 WBL WBLB RWL3 RBL RWLB3 RBLB VDD VSS baoread_bitcell
xcell4    WWL4 WBL WBLB RWL4 RBL RWLB4 RBLB VDD VSS baoread_bitcell
xcell5    WWL5 WBL WBLB RWL5 RBL RWLB5 RBLB VDD VSS baoread_bitcell
xcell6    WWL6 WBL WBLB RWL6 RBL RWLB6 RBLB VDD VSS baoread_bitcell
xcell7    WWL7 WBL WBLB RWL7 RBL RWLB7 RBLB VDD VSS baoread_bitcell
xcell8    WWL8 WBL WBLB RWL8 RBL RWLB8 RBLB VDD VSS baoread_bitcell
xcell9    WWL9 WBL WBLB RWL9 RBL RWLB9 RBLB VDD VSS baoread_bitcell
xcell10   WWL10 WBL WBLB RWL10 RBL RWLB10 RBLB VDD VSS baoread_bitcell
xcell11   WWL11 WBL WBLB RWL11 RBL RWLB11 RBLB VDD VSS baoread_bitcell
xcell12   WWL12 WBL WBLB RWL12 RBL RWLB12 RBLB VDD VSS baoread_bitcell
xcell13   WWL13 WBL WBLB RWL13 RBL RWLB13 RBLB VDD VSS baoread_bitcell
xcell14   WWL14 WBL WBLB RWL14 RBL RWLB14 RBLB VDD VSS baoread_bitcell
xcell15   WWL15 WBL WBLB RWL15 RBL RWLB15 RBLB VDD VSS baoread_bitcell

* periphery
xbitline  RBL RBLB WBL WBLB PREB WDE DL VDD VSS baoread_bitline
xsense    RBL VREF SAE Q VDD VSS baoread_senseamp
xsenseb   RBLB VREFB SAEB BQ VDD VSS baoread_senseamp

.ends baoread_column
