* ------------------------------------------------------------------------------
* baoread_reference.sp    VREF ladder, code decoder and tap selector
* ------------------------------------------------------------------------------

.subckt baoread_reference REF0 REF1 REF2 REF3 VREF VREFB VDD VSS

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 48 units of w=1.41 l=0.55, about 405 Ohm each at tt. The unit is 0.05 um
* longer than the 400 Ohm unit because l=0.5 draws 119.6 uA at fs 85 C, 1.98 V
* with low resistors, too close to the 120 uA limit.

* bottom segment, 32 units
xrbottom01   VSS       bottom01  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom02   bottom01  bottom02  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom03   bottom02  bottom03  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom04   bottom03  bottom04  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom05   bottom04  bottom05  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom06   bottom05  bottom06  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom07   bottom06  bottom07  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom08   bottom07  bottom08  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom09   bottom08  bottom09  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom10   bottom09  bottom10  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom11   bottom10  bottom11  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom12   bottom11  bottom12  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom13   bottom12  bottom13  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom14   bottom13  bottom14  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom15   bottom14  bottom15  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom16   bottom15  bottom16  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom17   bottom16  bottom17  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom18   bottom17  bottom18  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom19   bottom18  bottom19  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom20   bottom19  bottom20  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom21   bottom20  bottom21  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom22   bottom21  bottom22  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom23   bottom22  bottom23  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom24   bottom23  bottom24  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom25   bottom24  bottom25  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom26   bottom25  bottom26  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom27   bottom26  bottom27  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom28   bottom27  bottom28  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom29   bottom28  bottom29  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom30   bottom29  bottom30  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom31   bottom30  bottom31  VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrbottom32   bottom31  tap00     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55

* tap steps, one unit per code
xrstep01     tap00     tap01     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep02     tap01     tap02     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep03     tap02     tap03     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep04     tap03     tap04     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep05     tap04     tap05     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep06     tap05     tap06     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep07     tap06     tap07     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep08     tap07     tap08     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep09     tap08     tap09     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep10     tap09     tap10     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep11     tap10     tap11     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep12     tap11     tap12     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep13     tap12     tap13     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep14     tap13     tap14     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55
xrstep15     tap14     tap15     VSS sky130_fd_pr__res_high_po w=1.41 l=0.55

* top unit
xrtop        tap15     VDD       VSS sky130_fd_pr__res_high_po w=1.41 l=0.55

* ------------------------------------------------------------------------------
* Code decoder
* ------------------------------------------------------------------------------
* input buffers, one inverter load per REF pin
xmninvb0       refb0    REF0     VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvb0       refb0    REF0     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvt0       reft0    refb0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvt0       reft0    refb0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvb1       refb1    REF1     VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvb1       refb1    REF1     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvt1       reft1    refb1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvt1       reft1    refb1    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvb2       refb2    REF2     VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvb2       refb2    REF2     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvt2       reft2    refb2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvt2       reft2    refb2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvb3       refb3    REF3     VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvb3       refb3    REF3     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninvt3       reft3    refb3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinvt3       reft3    refb3    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* predecode, NOR2 of the opposite polarities
xmnlow0a       low0     reft0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnlow0b       low0     reft1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmplow0a       low0m    reft0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmplow0b       low0     reft1    low0m    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnlow1a       low1     refb0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnlow1b       low1     reft1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmplow1a       low1m    refb0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmplow1b       low1     reft1    low1m    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnlow2a       low2     reft0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnlow2b       low2     refb1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmplow2a       low2m    reft0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmplow2b       low2     refb1    low2m    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnlow3a       low3     refb0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnlow3b       low3     refb1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmplow3a       low3m    refb0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmplow3b       low3     refb1    low3m    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnhigh0a      high0    reft2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnhigh0b      high0    reft3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmphigh0a      high0m   reft2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmphigh0b      high0    reft3    high0m   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnhigh1a      high1    refb2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnhigh1b      high1    reft3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmphigh1a      high1m   refb2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmphigh1b      high1    reft3    high1m   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnhigh2a      high2    reft2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnhigh2b      high2    refb3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmphigh2a      high2m   reft2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmphigh2b      high2    refb3    high2m   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnhigh3a      high3    refb2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnhigh3b      high3    refb3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmphigh3a      high3m   refb2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmphigh3b      high3    refb3    high3m   VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap select, NAND2 gives the PMOS gate and an inverter the NMOS gate
xmnnand00a     selb00   low0     nand00   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand00b     nand00   high0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand00a     selb00   low0     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand00b     selb00   high0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel00       sel00    selb00   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel00       sel00    selb00   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand01a     selb01   low1     nand01   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand01b     nand01   high0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand01a     selb01   low1     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand01b     selb01   high0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel01       sel01    selb01   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel01       sel01    selb01   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand02a     selb02   low2     nand02   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand02b     nand02   high0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand02a     selb02   low2     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand02b     selb02   high0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel02       sel02    selb02   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel02       sel02    selb02   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand03a     selb03   low3     nand03   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand03b     nand03   high0    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand03a     selb03   low3     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand03b     selb03   high0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel03       sel03    selb03   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel03       sel03    selb03   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand04a     selb04   low0     nand04   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand04b     nand04   high1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand04a     selb04   low0     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand04b     selb04   high1    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel04       sel04    selb04   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel04       sel04    selb04   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand05a     selb05   low1     nand05   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand05b     nand05   high1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand05a     selb05   low1     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand05b     selb05   high1    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel05       sel05    selb05   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel05       sel05    selb05   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand06a     selb06   low2     nand06   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand06b     nand06   high1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand06a     selb06   low2     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand06b     selb06   high1    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel06       sel06    selb06   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel06       sel06    selb06   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand07a     selb07   low3     nand07   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand07b     nand07   high1    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand07a     selb07   low3     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand07b     selb07   high1    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel07       sel07    selb07   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel07       sel07    selb07   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand08a     selb08   low0     nand08   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand08b     nand08   high2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand08a     selb08   low0     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand08b     selb08   high2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel08       sel08    selb08   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel08       sel08    selb08   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand09a     selb09   low1     nand09   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand09b     nand09   high2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand09a     selb09   low1     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand09b     selb09   high2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel09       sel09    selb09   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel09       sel09    selb09   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand10a     selb10   low2     nand10   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand10b     nand10   high2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand10a     selb10   low2     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand10b     selb10   high2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel10       sel10    selb10   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel10       sel10    selb10   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand11a     selb11   low3     nand11   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand11b     nand11   high2    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand11a     selb11   low3     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand11b     selb11   high2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel11       sel11    selb11   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel11       sel11    selb11   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand12a     selb12   low0     nand12   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand12b     nand12   high3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand12a     selb12   low0     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand12b     selb12   high3    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel12       sel12    selb12   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel12       sel12    selb12   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand13a     selb13   low1     nand13   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand13b     nand13   high3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand13a     selb13   low1     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand13b     selb13   high3    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel13       sel13    selb13   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel13       sel13    selb13   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand14a     selb14   low2     nand14   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand14b     nand14   high3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand14a     selb14   low2     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand14b     selb14   high3    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel14       sel14    selb14   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel14       sel14    selb14   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand15a     selb15   low3     nand15   VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnnand15b     nand15   high3    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand15a     selb15   low3     VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpnand15b     selb15   high3    VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnsel15       sel15    selb15   VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsel15       sel15    selb15   VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------
* Every tap is above 0.667 VDD, so the PMOS carries the current and the NMOS
* (Vgs at most 0.66 V) is kept at minimum width. PMOS fingers are w=0.84 l=0.15,
* which the kit models give about 20 % less resistance per um than wide devices
* near threshold.
* Port A switches onto VREF and port B onto VREFB, from the same selects. Both
* nodes hang on the same taps, so a kick on one reaches the other through two
* switches, most at code 0 where the ladder is weakest (5.5 mV at fs, 85 C,
* 1.98 V, against 11.6 mV on the node that fires).
* Finger counts fall by at most 3 from one code to the next. At a code step the
* fingers that turn off give their channel charge to the node and those that
* turn on take theirs, and the difference adds to the DAC step. The one-port
* counts (56 at code 0, then 46 down to 2) left up to 8 mV after the step at ff
* and fs, 85 C, 1.98 V, and 1 mV settling took 18.3 ns. Code 0 keeps 40
* fingers, 7.4 kOhm with the ladder at sf, -40 C, 1.62 V.

* port A onto VREF

* tap 0, 40 PMOS fingers
xmnpass00      tap00    sel00    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass00      tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=40 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 1, 38 PMOS fingers
xmnpass01      tap01    sel01    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass01      tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=38 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 2, 36 PMOS fingers
xmnpass02      tap02    sel02    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass02      tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 3, 33 PMOS fingers
xmnpass03      tap03    sel03    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass03      tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=33 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 4, 30 PMOS fingers
xmnpass04      tap04    sel04    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass04      tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=30 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 5, 27 PMOS fingers
xmnpass05      tap05    sel05    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass05      tap05    selb05   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 6, 24 PMOS fingers
xmnpass06      tap06    sel06    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass06      tap06    selb06   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=24 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 7, 21 PMOS fingers
xmnpass07      tap07    sel07    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass07      tap07    selb07   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 8, 18 PMOS fingers
xmnpass08      tap08    sel08    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass08      tap08    selb08   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 9, 15 PMOS fingers
xmnpass09      tap09    sel09    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass09      tap09    selb09   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 10, 12 PMOS fingers
xmnpass10      tap10    sel10    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass10      tap10    selb10   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=12 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 11, 10 PMOS fingers
xmnpass11      tap11    sel11    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass11      tap11    selb11   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=10 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 12, 8 PMOS fingers
xmnpass12      tap12    sel12    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass12      tap12    selb12   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 13, 6 PMOS fingers
xmnpass13      tap13    sel13    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass13      tap13    selb13   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 14, 4 PMOS fingers
xmnpass14      tap14    sel14    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass14      tap14    selb14   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 15, 3 PMOS fingers
xmnpass15      tap15    sel15    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass15      tap15    selb15   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* port B onto VREFB

* tap 0, 40 PMOS fingers
xmnpassb00     tap00    sel00    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb00     tap00    selb00   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=40 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 1, 38 PMOS fingers
xmnpassb01     tap01    sel01    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb01     tap01    selb01   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=38 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 2, 36 PMOS fingers
xmnpassb02     tap02    sel02    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb02     tap02    selb02   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 3, 33 PMOS fingers
xmnpassb03     tap03    sel03    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb03     tap03    selb03   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=33 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 4, 30 PMOS fingers
xmnpassb04     tap04    sel04    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb04     tap04    selb04   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=30 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 5, 27 PMOS fingers
xmnpassb05     tap05    sel05    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb05     tap05    selb05   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 6, 24 PMOS fingers
xmnpassb06     tap06    sel06    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb06     tap06    selb06   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=24 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 7, 21 PMOS fingers
xmnpassb07     tap07    sel07    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb07     tap07    selb07   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 8, 18 PMOS fingers
xmnpassb08     tap08    sel08    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb08     tap08    selb08   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 9, 15 PMOS fingers
xmnpassb09     tap09    sel09    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb09     tap09    selb09   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 10, 12 PMOS fingers
xmnpassb10     tap10    sel10    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb10     tap10    selb10   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=12 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 11, 10 PMOS fingers
xmnpassb11     tap11    sel11    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb11     tap11    selb11   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=10 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 12, 8 PMOS fingers
xmnpassb12     tap12    sel12    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb12     tap12    selb12   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 13, 6 PMOS fingers
xmnpassb13     tap13    sel13    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb13     tap13    selb13   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 14, 4 PMOS fingers
xmnpassb14     tap14    sel14    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb14     tap14    selb14   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 15, 3 PMOS fingers
xmnpassb15     tap15    sel15    VREFB    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppassb15     tap15    selb15   VREFB    VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Plate selectors
* ------------------------------------------------------------------------------
* The decoupling of each node returns to its own plate, which the tap selects
* switch onto bottom tap k (k/48 VDD at code k). VREF - plate then stays at
* 32/48 VDD at every code, so the decoupling needs no charge at a code step.
* The plate is stiffest at low codes, where VREF sees the weakest ladder, and
* softest at code 15 (10 units), where VREF sees the strongest.
* The DAC drivers pull down to a rail switched in the same way, kept apart from
* the plates. With the drivers on the plates, the falling bits dumped their
* charge there and lifted the plate by 0.19 V at the step to code 8 (27.7 ns to
* settle at sf, -40 C). The NMOS switches see at least 1 V of gate drive.

* VREF plate
xmnplate00     plate    sel00    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate01     plate    sel01    bottom01 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate02     plate    sel02    bottom02 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate03     plate    sel03    bottom03 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate04     plate    sel04    bottom04 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate05     plate    sel05    bottom05 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate06     plate    sel06    bottom06 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate07     plate    sel07    bottom07 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate08     plate    sel08    bottom08 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate09     plate    sel09    bottom09 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate10     plate    sel10    bottom10 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate11     plate    sel11    bottom11 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate12     plate    sel12    bottom12 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate13     plate    sel13    bottom13 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate14     plate    sel14    bottom14 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplate15     plate    sel15    bottom15 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VREFB plate
xmnplateb00    plateb   sel00    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb01    plateb   sel01    bottom01 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb02    plateb   sel02    bottom02 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb03    plateb   sel03    bottom03 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb04    plateb   sel04    bottom04 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb05    plateb   sel05    bottom05 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb06    plateb   sel06    bottom06 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb07    plateb   sel07    bottom07 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb08    plateb   sel08    bottom08 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb09    plateb   sel09    bottom09 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb10    plateb   sel10    bottom10 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb11    plateb   sel11    bottom11 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb12    plateb   sel12    bottom12 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb13    plateb   sel13    bottom13 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb14    plateb   sel14    bottom14 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnplateb15    plateb   sel15    bottom15 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DAC driver rail
xmnrail00      rail     sel00    VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail01      rail     sel01    bottom01 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail02      rail     sel02    bottom02 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail03      rail     sel03    bottom03 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail04      rail     sel04    bottom04 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail05      rail     sel05    bottom05 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail06      rail     sel06    bottom06 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail07      rail     sel07    bottom07 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail08      rail     sel08    bottom08 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail09      rail     sel09    bottom09 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail10      rail     sel10    bottom10 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail11      rail     sel11    bottom11 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail12      rail     sel12    bottom12 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail13      rail     sel13    bottom13 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail14      rail     sel14    bottom14 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrail15      rail     sel15    bottom15 VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* NMOS with gate at the node and channel at its plate, 93.6 um2 on each node.
* Gate to channel is 0.667 VDD at every code, so every device stays in strong
* inversion and its capacitance does not move with code.
* At code 15 the plate hangs on 10 units of ladder, too soft to hold the 1.5 ns
* of a kick on its own (24.7 mV at sf, -40 C, code 15). The NMOS from each plate
* to VDD (46.8 um2) carries the kick charge there. Twice that slowed the plate
* steps at mid codes (17.8 ns at sf, -40 C, code 7). 31.2 um2 to VSS instead
* needs its charge from the ladder at every step (24.1 ns at sf, -40 C).

* VREF
xmncap         plate    VREF     plate    VSS    sky130_fd_pr__nfet_01v8 w=3.9 l=4.0 m=6 ad=1.131 as=1.131 pd=8.38 ps=8.38
xmnplatecap    plate    VDD      plate    VSS    sky130_fd_pr__nfet_01v8 w=3.9 l=4.0 m=3 ad=1.131 as=1.131 pd=8.38 ps=8.38

* VREFB
xmncapb        plateb   VREFB    plateb   VSS    sky130_fd_pr__nfet_01v8 w=3.9 l=4.0 m=6 ad=1.131 as=1.131 pd=8.38 ps=8.38
xmnplatecapb   plateb   VDD      plateb   VSS    sky130_fd_pr__nfet_01v8 w=3.9 l=4.0 m=3 ad=1.131 as=1.131 pd=8.38 ps=8.38

* ------------------------------------------------------------------------------
* Code step DACs
* ------------------------------------------------------------------------------
* One ladder feeds both nodes, so a code step draws the charge of both through
* the ladder Thevenin (4.8 kOhm at code 0, sf, -40 C). With the decoupling on
* its plates, the rest of the node (tap switches, latch inputs, wire, replica)
* still took 25.1 ns to settle to 1 mV at sf, -40 C, code 2.
* Each node therefore has a binary DAC of NMOS units with the gate on the node
* and the channel on a plate that follows a code bit. A unit is inverted while
* its plate is on the rail and gives its channel charge, W L Cox (VREF - rail
* - Vt), to the node when the plate rises to VDD. The gate sees 0.667 VDD over
* the rail, so that charge does not move with code, and the waiting units need
* none at a step. It does move with corner, against a step that follows VDD,
* so the units are sized between ff, 85 C and sf, -40 C and the ladder trims
* the rest. w=1.15 overshot at ff, 85 C, code 3 (18.6 ns). At w=1.0 the worst
* step settles in 12.5 ns (ss, -40 C).
* Units returned to VSS can't work here. At code 0 all 15 are inverted and need
* charge at every step, while the channel of one holds only about 14 steps of
* its own charge at sf, -40 C.

* drivers, widths in bit weight, one set for both nodes
* The rail NMOS (62.4 um2 to VDD) takes the charge of the falling bits. The rail
* steps with the plates, and three times as much left 18.5 ns at ff, 85 C,
* code 3.
xmndac0        dac0     refb0    rail     VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdac0        dac0     refb0    VDD      VDD    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmndac1        dac1     refb1    rail     VSS    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpdac1        dac1     refb1    VDD      VDD    sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmndac2        dac2     refb2    rail     VSS    sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmpdac2        dac2     refb2    VDD      VDD    sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xmndac3        dac3     refb3    rail     VSS    sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xmpdac3        dac3     refb3    VDD      VDD    sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmnrailcap     rail     VDD      rail     VSS    sky130_fd_pr__nfet_01v8 w=3.9 l=4.0 m=4 ad=1.131 as=1.131 pd=8.38 ps=8.38

* VREF, 1, 2, 4 and 8 units
xmndacunit0    dac0     VREF     dac0     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndacunit1    dac1     VREF     dac1     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndacunit2    dac2     VREF     dac2     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndacunit3    dac3     VREF     dac3     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREFB, 1, 2, 4 and 8 units
xmndacbunit0   dac0     VREFB    dac0     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndacbunit1   dac1     VREFB    dac1     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndacbunit2   dac2     VREFB    dac2     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndacbunit3   dac3     VREFB    dac3     VSS    sky130_fd_pr__nfet_01v8 w=1 l=1.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends baoread_reference

* ------------------------------------------------------------------------------
* Kick replica
* ------------------------------------------------------------------------------
* Placed beside the reference, one for each port, with VREF and SAE or VREFB
* and SAEB from the macro.

.subckt baoread_kick_replica SAE VREF VDD VSS

* When SAE rises, the input device of every latch draws channel charge from
* VREF. The replica channels, driven by a buffered copy of SAE, turn off at the
* same time and give about as much back, and the reverse happens when SAE falls.
* Both charges scale with VREF - Vt, so the cancellation follows code and
* corner. Twelve devices rather than sixteen, because the replica gives its
* charge back faster than the latches draw theirs. The w=1.26 pull-up of the
* second inverter sets that pace. Against a w=0.42, l=0.5 latch tail a narrower
* one left a dip at sf, -40 C, code 15 (22.5 mV at w=0.84), and a wider one
* overshot at ff, 85 C, code 0 with high resistors (19.7 mV at w=1.68).

* SAE buffer
xmbufn1        saeb     SAE      VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbufp1        saeb     SAE      VDD      VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbufn2        kick     saeb     VSS      VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbufp2        kick     saeb     VDD      VDD    sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* replica input devices, as in the latch
xmkick         kick     VREF     kick     VSS    sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends baoread_kick_replica
