* ------------------------------------------------------------------------------
* baoread.sp            Baoread 16 x 16 dual-read SRAM macro
* ------------------------------------------------------------------------------

* Typed out by generate.py beside this file; edit the generator, not this file.

.subckt baoread CLK A0 A1 A2 A3 EN WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REF0 REF1 REF2 REF3 BA0 BA1 BA2 BA3 BEN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BQ0 BQ1 BQ2 BQ3 BQ4 BQ5 BQ6 BQ7 BQ8 BQ9 BQ10 BQ11 BQ12 BQ13 BQ14 BQ15 VDD VSS

* control, decoder and reference
xcontrol  CLK A0 A1 A2 A3 EN WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REF0 REF1 REF2 REF3 BA0 BA1 BA2 BA3 BEN AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 RL0 RL1 RL2 RL3 BAL0 BAL1 BAL2 BAL3 PREB RDEN WREN WDE SAE RDENB SAEB VDD VSS baoread_control
xdecoder  AL0 AL1 AL2 AL3 RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 BAL0 BAL1 BAL2 BAL3 RDENB RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDD VSS baoread_decoder
xreference RL0 RL1 RL2 RL3 VREF VREFB VDD VSS baoread_reference
xkick     SAE VREF VDD VSS baoread_kick_replica
xkickb    SAEB VREFB VDD VSS baoread_kick_replica

* columns
xcolumn0   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL0 SAE VREF Q0 SAEB VREFB BQ0 VDD VSS baoread_column
xcolumn1   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL1 SAE VREF Q1 SAEB VREFB BQ1 VDD VSS baoread_column
xcolumn2   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL2 SAE VREF Q2 SAEB VREFB BQ2 VDD VSS baoread_column
xcolumn3   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL3 SAE VREF Q3 SAEB VREFB BQ3 VDD VSS baoread_column
xcolumn4   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL4 SAE VREF Q4 SAEB VREFB BQ4 VDD VSS baoread_column
xcolumn5   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL5 SAE VREF Q5 SAEB VREFB BQ5 VDD VSS baoread_column
xcolumn6   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL6 SAE VREF Q6 SAEB VREFB BQ6 VDD VSS baoread_column
xcolumn7   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL7 SAE VREF Q7 SAEB VREFB BQ7 VDD VSS baoread_column
xcolumn8   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL8 SAE VREF Q8 SAEB VREFB BQ8 VDD VSS baoread_column
xcolumn9   RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL9 SAE VREF Q9 SAEB VREFB BQ9 VDD VSS baoread_column
xcolumn10  RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL10 SAE VREF Q10 SAEB VREFB BQ10 VDD VSS baoread_column
xcolumn11  RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL11 SAE VREF Q11 SAEB VREFB BQ11 VDD VSS baoread_column
xcolumn12  RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL12 SAE VREF Q12 SAEB VREFB BQ12 VDD VSS baoread_column
xcolumn13  RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL13 SAE VREF Q13 SAEB VREFB BQ13 VDD VSS baoread_column
xcolumn14  RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL14 SAE VREF Q14 SAEB VREFB BQ14 VDD VSS baoread_column
xcolumn15  RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 PREB WDE DL15 SAE VREF Q15 SAEB VREFB BQ15 VDD VSS baoread_column

* estimated wires at 0.2 fF/um
* The drawn slices carry the word lines and the periphery lines across the
* 72.8 um array, and the bitlines, so only the runs outside it are estimated.
* periphery lines, 20 um from the control to the array
cPREB      PREB   VSS 4f
cWDE       WDE    VSS 4f
cSAE       SAE    VSS 4f
cVREF      VREF   VSS 4f
* port B periphery lines, to the far side of the 129.85 um slices where
* port B's periphery sits
cSAEB      SAEB   VSS 30f
cVREFB     VREFB  VSS 30f
* clock, 40 um from the pin to the control phases
cCLK       CLK    VSS 8f
* enables and data, 50 um
cRDEN      RDEN   VSS 10f
cWREN      WREN   VSS 10f
cRDENB     RDENB  VSS 10f
cDL0       DL0    VSS 10f
cDL1       DL1    VSS 10f
cDL2       DL2    VSS 10f
cDL3       DL3    VSS 10f
cDL4       DL4    VSS 10f
cDL5       DL5    VSS 10f
cDL6       DL6    VSS 10f
cDL7       DL7    VSS 10f
cDL8       DL8    VSS 10f
cDL9       DL9    VSS 10f
cDL10      DL10   VSS 10f
cDL11      DL11   VSS 10f
cDL12      DL12   VSS 10f
cDL13      DL13   VSS 10f
cDL14      DL14   VSS 10f
cDL15      DL15   VSS 10f
* addresses and code, 30 um
cAL0       AL0    VSS 6f
cAL1       AL1    VSS 6f
cAL2       AL2    VSS 6f
cAL3       AL3    VSS 6f
cBAL0      BAL0   VSS 6f
cBAL1      BAL1   VSS 6f
cBAL2      BAL2   VSS 6f
cBAL3      BAL3   VSS 6f
cRL0       RL0    VSS 6f
cRL1       RL1    VSS 6f
cRL2       RL2    VSS 6f
cRL3       RL3    VSS 6f

.ends baoread
