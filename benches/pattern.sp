baoread checkerboard pattern with the reference code on pins
* ------------------------------------------------------------------------------
* pattern.sp            Checkerboard and inverse over all words
* ------------------------------------------------------------------------------
* Typed out by baoread/decks.py; edit the generator, not this file.

.include ../netlist/baoread.sp
.option bypass=1

* macro supply
vvdd vddm 0 {vdd}

* clock and inputs through kit buffers on their own supply
vdrv      vdrv 0 {vdd}
vclk      clks 0 pulse(0 {vdd} 9.9500n 0.1n 0.1n 4.9000n 10n)
xdrvclk   clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
va0       a0s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 180.9500n 0 181.0500n {vdd} 190.9500n {vdd} 191.0500n 0 200.9500n 0 201.0500n {vdd} 210.9500n {vdd} 211.0500n 0 220.9500n 0 221.0500n {vdd} 230.9500n {vdd} 231.0500n 0 240.9500n 0 241.0500n {vdd} 250.9500n {vdd} 251.0500n 0 260.9500n 0 261.0500n {vdd} 270.9500n {vdd} 271.0500n 0 280.9500n 0 281.0500n {vdd} 290.9500n {vdd} 291.0500n 0 300.9500n 0 301.0500n {vdd} 310.9500n {vdd} 311.0500n 0 320.9500n 0 321.0500n {vdd} 330.9500n {vdd} 331.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 500.9500n 0 501.0500n {vdd} 510.9500n {vdd} 511.0500n 0 520.9500n 0 521.0500n {vdd} 530.9500n {vdd} 531.0500n 0 540.9500n 0 541.0500n {vdd} 550.9500n {vdd} 551.0500n 0 560.9500n 0 561.0500n {vdd} 570.9500n {vdd} 571.0500n 0 580.9500n 0 581.0500n {vdd} 590.9500n {vdd} 591.0500n 0 600.9500n 0 601.0500n {vdd} 610.9500n {vdd} 611.0500n 0 620.9500n 0 621.0500n {vdd} 630.9500n {vdd} 631.0500n 0 640.9500n 0 641.0500n {vdd} 650.9500n {vdd} 651.0500n 0 671.0000n 0)
xdrva0    a0s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
va1       a1s 0 pwl(0.0000n 0 30.9500n 0 31.0500n {vdd} 50.9500n {vdd} 51.0500n 0 70.9500n 0 71.0500n {vdd} 90.9500n {vdd} 91.0500n 0 110.9500n 0 111.0500n {vdd} 130.9500n {vdd} 131.0500n 0 150.9500n 0 151.0500n {vdd} 170.9500n {vdd} 171.0500n 0 190.9500n 0 191.0500n {vdd} 210.9500n {vdd} 211.0500n 0 230.9500n 0 231.0500n {vdd} 250.9500n {vdd} 251.0500n 0 270.9500n 0 271.0500n {vdd} 290.9500n {vdd} 291.0500n 0 310.9500n 0 311.0500n {vdd} 330.9500n {vdd} 331.0500n 0 350.9500n 0 351.0500n {vdd} 370.9500n {vdd} 371.0500n 0 390.9500n 0 391.0500n {vdd} 410.9500n {vdd} 411.0500n 0 430.9500n 0 431.0500n {vdd} 450.9500n {vdd} 451.0500n 0 470.9500n 0 471.0500n {vdd} 490.9500n {vdd} 491.0500n 0 510.9500n 0 511.0500n {vdd} 530.9500n {vdd} 531.0500n 0 550.9500n 0 551.0500n {vdd} 570.9500n {vdd} 571.0500n 0 590.9500n 0 591.0500n {vdd} 610.9500n {vdd} 611.0500n 0 630.9500n 0 631.0500n {vdd} 650.9500n {vdd} 651.0500n 0 671.0000n 0)
xdrva1    a1s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
va2       a2s 0 pwl(0.0000n 0 50.9500n 0 51.0500n {vdd} 90.9500n {vdd} 91.0500n 0 130.9500n 0 131.0500n {vdd} 170.9500n {vdd} 171.0500n 0 210.9500n 0 211.0500n {vdd} 250.9500n {vdd} 251.0500n 0 290.9500n 0 291.0500n {vdd} 330.9500n {vdd} 331.0500n 0 370.9500n 0 371.0500n {vdd} 410.9500n {vdd} 411.0500n 0 450.9500n 0 451.0500n {vdd} 490.9500n {vdd} 491.0500n 0 530.9500n 0 531.0500n {vdd} 570.9500n {vdd} 571.0500n 0 610.9500n 0 611.0500n {vdd} 650.9500n {vdd} 651.0500n 0 671.0000n 0)
xdrva2    a2s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
va3       a3s 0 pwl(0.0000n 0 90.9500n 0 91.0500n {vdd} 170.9500n {vdd} 171.0500n 0 250.9500n 0 251.0500n {vdd} 330.9500n {vdd} 331.0500n 0 410.9500n 0 411.0500n {vdd} 490.9500n {vdd} 491.0500n 0 570.9500n 0 571.0500n {vdd} 650.9500n {vdd} 651.0500n 0 671.0000n 0)
xdrva3    a3s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
ven       ens 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 650.9500n {vdd} 651.0500n 0 671.0000n 0)
xdrven    ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vwe       wes 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvwe    wes 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
vd0       d0s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd0    d0s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
vd1       d1s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd1    d1s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
vd2       d2s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd2    d2s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
vd3       d3s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd3    d3s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
vd4       d4s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd4    d4s 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
vd5       d5s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd5    d5s 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
vd6       d6s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd6    d6s 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
vd7       d7s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd7    d7s 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
vd8       d8s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd8    d8s 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
vd9       d9s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd9    d9s 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
vd10      d10s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd10   d10s 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
vd11      d11s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd11   d11s 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
vd12      d12s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd12   d12s 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
vd13      d13s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd13   d13s 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
vd14      d14s 0 pwl(0.0000n 0 10.9500n 0 11.0500n {vdd} 20.9500n {vdd} 21.0500n 0 30.9500n 0 31.0500n {vdd} 40.9500n {vdd} 41.0500n 0 50.9500n 0 51.0500n {vdd} 60.9500n {vdd} 61.0500n 0 70.9500n 0 71.0500n {vdd} 80.9500n {vdd} 81.0500n 0 90.9500n 0 91.0500n {vdd} 100.9500n {vdd} 101.0500n 0 110.9500n 0 111.0500n {vdd} 120.9500n {vdd} 121.0500n 0 130.9500n 0 131.0500n {vdd} 140.9500n {vdd} 141.0500n 0 150.9500n 0 151.0500n {vdd} 160.9500n {vdd} 161.0500n 0 340.9500n 0 341.0500n {vdd} 350.9500n {vdd} 351.0500n 0 360.9500n 0 361.0500n {vdd} 370.9500n {vdd} 371.0500n 0 380.9500n 0 381.0500n {vdd} 390.9500n {vdd} 391.0500n 0 400.9500n 0 401.0500n {vdd} 410.9500n {vdd} 411.0500n 0 420.9500n 0 421.0500n {vdd} 430.9500n {vdd} 431.0500n 0 440.9500n 0 441.0500n {vdd} 450.9500n {vdd} 451.0500n 0 460.9500n 0 461.0500n {vdd} 470.9500n {vdd} 471.0500n 0 480.9500n 0 481.0500n {vdd} 490.9500n {vdd} 491.0500n 0 671.0000n 0)
xdrvd14   d14s 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
vd15      d15s 0 pwl(0.0000n 0 20.9500n 0 21.0500n {vdd} 30.9500n {vdd} 31.0500n 0 40.9500n 0 41.0500n {vdd} 50.9500n {vdd} 51.0500n 0 60.9500n 0 61.0500n {vdd} 70.9500n {vdd} 71.0500n 0 80.9500n 0 81.0500n {vdd} 90.9500n {vdd} 91.0500n 0 100.9500n 0 101.0500n {vdd} 110.9500n {vdd} 111.0500n 0 120.9500n 0 121.0500n {vdd} 130.9500n {vdd} 131.0500n 0 140.9500n 0 141.0500n {vdd} 150.9500n {vdd} 151.0500n 0 160.9500n 0 161.0500n {vdd} 170.9500n {vdd} 171.0500n 0 330.9500n 0 331.0500n {vdd} 340.9500n {vdd} 341.0500n 0 350.9500n 0 351.0500n {vdd} 360.9500n {vdd} 361.0500n 0 370.9500n 0 371.0500n {vdd} 380.9500n {vdd} 381.0500n 0 390.9500n 0 391.0500n {vdd} 400.9500n {vdd} 401.0500n 0 410.9500n 0 411.0500n {vdd} 420.9500n {vdd} 421.0500n 0 430.9500n 0 431.0500n {vdd} 440.9500n {vdd} 441.0500n 0 450.9500n 0 451.0500n {vdd} 460.9500n {vdd} 461.0500n 0 470.9500n 0 471.0500n {vdd} 480.9500n {vdd} 481.0500n 0 671.0000n 0)
xdrvd15   d15s 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2
vref0     ref0s 0 pwl(0.0000n 0 671.0000n 0)
xdrvref0  ref0s 0 0 vdrv vdrv ref0 sky130_fd_sc_hd__buf_2
vref1     ref1s 0 pwl(0.0000n {vdd} 671.0000n {vdd})
xdrvref1  ref1s 0 0 vdrv vdrv ref1 sky130_fd_sc_hd__buf_2
vref2     ref2s 0 pwl(0.0000n {vdd} 671.0000n {vdd})
xdrvref2  ref2s 0 0 vdrv vdrv ref2 sky130_fd_sc_hd__buf_2
vref3     ref3s 0 pwl(0.0000n 0 671.0000n 0)
xdrvref3  ref3s 0 0 vdrv vdrv ref3 sky130_fd_sc_hd__buf_2

* macro and its loads
xdut clk a0 a1 a2 a3 en we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ref0 ref1 ref2 ref3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 baoread
cq0   q0 0 10f
cq1   q1 0 10f
cq2   q2 0 10f
cq3   q3 0 10f
cq4   q4 0 10f
cq5   q5 0 10f
cq6   q6 0 10f
cq7   q7 0 10f
cq8   q8 0 10f
cq9   q9 0 10f
cq10  q10 0 10f
cq11  q11 0 10f
cq12  q12 0 10f
cq13  q13 0 10f
cq14  q14 0 10f
cq15  q15 0 10f

.save v(clk) v(vddm) v(xdut.vref) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl) v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 671.0000n 0 250p
wrdata pattern.txt v(clk) v(vddm) v(xdut.vref) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl) v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl)
.endc
.end
