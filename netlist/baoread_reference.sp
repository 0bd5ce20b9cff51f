* ------------------------------------------------------------------------------
* baoread_reference.sp    VREF ladder, code decoder and tap selector
* ------------------------------------------------------------------------------

.subckt baoread_reference REF0 REF1 REF2 REF3 VREF VDD VSS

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
* near threshold. Finger counts fall with code because the gate overdrive rises
* and the ladder Thevenin falls, sized for about 7 kOhm in all at sf -40 C, 1.62 V.

* tap 0, 50 PMOS fingers
xmnpass00      tap00    sel00    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass00_01   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_02   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_03   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_04   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_05   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_06   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_07   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_08   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_09   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_10   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_11   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_12   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_13   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_14   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_15   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_16   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_17   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_18   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_19   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_20   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_21   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_22   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_23   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_24   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_25   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_26   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_27   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_28   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_29   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_30   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_31   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_32   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_33   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_34   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_35   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_36   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_37   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_38   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_39   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_40   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_41   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_42   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_43   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_44   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_45   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_46   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_47   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_48   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_49   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass00_50   tap00    selb00   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 1, 26 PMOS fingers
xmnpass01      tap01    sel01    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass01_01   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_02   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_03   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_04   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_05   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_06   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_07   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_08   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_09   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_10   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_11   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_12   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_13   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_14   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_15   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_16   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_17   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_18   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_19   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_20   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_21   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_22   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_23   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_24   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_25   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass01_26   tap01    selb01   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 2, 15 PMOS fingers
xmnpass02      tap02    sel02    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass02_01   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_02   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_03   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_04   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_05   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_06   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_07   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_08   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_09   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_10   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_11   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_12   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_13   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_14   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass02_15   tap02    selb02   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 3, 9 PMOS fingers
xmnpass03      tap03    sel03    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass03_01   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_02   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_03   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_04   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_05   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_06   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_07   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_08   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass03_09   tap03    selb03   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 4, 6 PMOS fingers
xmnpass04      tap04    sel04    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass04_01   tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass04_02   tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass04_03   tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass04_04   tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass04_05   tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass04_06   tap04    selb04   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 5, 5 PMOS fingers
xmnpass05      tap05    sel05    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass05_01   tap05    selb05   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass05_02   tap05    selb05   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass05_03   tap05    selb05   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass05_04   tap05    selb05   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass05_05   tap05    selb05   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 6, 4 PMOS fingers
xmnpass06      tap06    sel06    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass06_01   tap06    selb06   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass06_02   tap06    selb06   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass06_03   tap06    selb06   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass06_04   tap06    selb06   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 7, 3 PMOS fingers
xmnpass07      tap07    sel07    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass07_01   tap07    selb07   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass07_02   tap07    selb07   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass07_03   tap07    selb07   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 8, 3 PMOS fingers
xmnpass08      tap08    sel08    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass08_01   tap08    selb08   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass08_02   tap08    selb08   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass08_03   tap08    selb08   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 9, 2 PMOS fingers
xmnpass09      tap09    sel09    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass09_01   tap09    selb09   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass09_02   tap09    selb09   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 10, 2 PMOS fingers
xmnpass10      tap10    sel10    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass10_01   tap10    selb10   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass10_02   tap10    selb10   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 11, 2 PMOS fingers
xmnpass11      tap11    sel11    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass11_01   tap11    selb11   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass11_02   tap11    selb11   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 12, 2 PMOS fingers
xmnpass12      tap12    sel12    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass12_01   tap12    selb12   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass12_02   tap12    selb12   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 13, 2 PMOS fingers
xmnpass13      tap13    sel13    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass13_01   tap13    selb13   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppass13_02   tap13    selb13   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 14, 1 PMOS finger
xmnpass14      tap14    sel14    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass14_01   tap14    selb14   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap 15, 1 PMOS finger
xmnpass15      tap15    sel15    VREF     VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppass15_01   tap15    selb15   VREF     VDD    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* VREF decoupling
* ------------------------------------------------------------------------------
* VSS side, NMOS with gate at VREF. Vgs is at least 0.667 VDD, so the channel
* is inverted at every tap and corner.
xmncap1        VSS      VREF     VSS      VSS    sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98

* VDD side, PMOS in accumulation with gate at VDD and its own n-well, source and
* drain at VREF. No device can hold inversion across VDD to VREF, which is at most
* 0.33 VDD. The well must be drawn apart from the VDD well, and its junction to the
* substrate adds to the VSS side.
xmpcap1        VREF     VDD      VREF     VREF   sky130_fd_pr__pfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmpcap2        VREF     VDD      VREF     VREF   sky130_fd_pr__pfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmpcap3        VREF     VDD      VREF     VREF   sky130_fd_pr__pfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmpcap4        VREF     VDD      VREF     VREF   sky130_fd_pr__pfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98

.ends baoread_reference
