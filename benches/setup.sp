baoread checkerboard pattern with inputs 1.0 ns before the edge
* ------------------------------------------------------------------------------
* setup.sp              Pattern at the setup limit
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
va0       a0s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 188.9500n 0 189.0500n {vdd} 198.9500n {vdd} 199.0500n 0 208.9500n 0 209.0500n {vdd} 218.9500n {vdd} 219.0500n 0 228.9500n 0 229.0500n {vdd} 238.9500n {vdd} 239.0500n 0 248.9500n 0 249.0500n {vdd} 258.9500n {vdd} 259.0500n 0 268.9500n 0 269.0500n {vdd} 278.9500n {vdd} 279.0500n 0 288.9500n 0 289.0500n {vdd} 298.9500n {vdd} 299.0500n 0 308.9500n 0 309.0500n {vdd} 318.9500n {vdd} 319.0500n 0 328.9500n 0 329.0500n {vdd} 338.9500n {vdd} 339.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 508.9500n 0 509.0500n {vdd} 518.9500n {vdd} 519.0500n 0 528.9500n 0 529.0500n {vdd} 538.9500n {vdd} 539.0500n 0 548.9500n 0 549.0500n {vdd} 558.9500n {vdd} 559.0500n 0 568.9500n 0 569.0500n {vdd} 578.9500n {vdd} 579.0500n 0 588.9500n 0 589.0500n {vdd} 598.9500n {vdd} 599.0500n 0 608.9500n 0 609.0500n {vdd} 618.9500n {vdd} 619.0500n 0 628.9500n 0 629.0500n {vdd} 638.9500n {vdd} 639.0500n 0 648.9500n 0 649.0500n {vdd} 658.9500n {vdd} 659.0500n 0 671.0000n 0)
xdrva0    a0s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
va1       a1s 0 pwl(0.0000n 0 38.9500n 0 39.0500n {vdd} 58.9500n {vdd} 59.0500n 0 78.9500n 0 79.0500n {vdd} 98.9500n {vdd} 99.0500n 0 118.9500n 0 119.0500n {vdd} 138.9500n {vdd} 139.0500n 0 158.9500n 0 159.0500n {vdd} 178.9500n {vdd} 179.0500n 0 198.9500n 0 199.0500n {vdd} 218.9500n {vdd} 219.0500n 0 238.9500n 0 239.0500n {vdd} 258.9500n {vdd} 259.0500n 0 278.9500n 0 279.0500n {vdd} 298.9500n {vdd} 299.0500n 0 318.9500n 0 319.0500n {vdd} 338.9500n {vdd} 339.0500n 0 358.9500n 0 359.0500n {vdd} 378.9500n {vdd} 379.0500n 0 398.9500n 0 399.0500n {vdd} 418.9500n {vdd} 419.0500n 0 438.9500n 0 439.0500n {vdd} 458.9500n {vdd} 459.0500n 0 478.9500n 0 479.0500n {vdd} 498.9500n {vdd} 499.0500n 0 518.9500n 0 519.0500n {vdd} 538.9500n {vdd} 539.0500n 0 558.9500n 0 559.0500n {vdd} 578.9500n {vdd} 579.0500n 0 598.9500n 0 599.0500n {vdd} 618.9500n {vdd} 619.0500n 0 638.9500n 0 639.0500n {vdd} 658.9500n {vdd} 659.0500n 0 671.0000n 0)
xdrva1    a1s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
va2       a2s 0 pwl(0.0000n 0 58.9500n 0 59.0500n {vdd} 98.9500n {vdd} 99.0500n 0 138.9500n 0 139.0500n {vdd} 178.9500n {vdd} 179.0500n 0 218.9500n 0 219.0500n {vdd} 258.9500n {vdd} 259.0500n 0 298.9500n 0 299.0500n {vdd} 338.9500n {vdd} 339.0500n 0 378.9500n 0 379.0500n {vdd} 418.9500n {vdd} 419.0500n 0 458.9500n 0 459.0500n {vdd} 498.9500n {vdd} 499.0500n 0 538.9500n 0 539.0500n {vdd} 578.9500n {vdd} 579.0500n 0 618.9500n 0 619.0500n {vdd} 658.9500n {vdd} 659.0500n 0 671.0000n 0)
xdrva2    a2s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
va3       a3s 0 pwl(0.0000n 0 98.9500n 0 99.0500n {vdd} 178.9500n {vdd} 179.0500n 0 258.9500n 0 259.0500n {vdd} 338.9500n {vdd} 339.0500n 0 418.9500n 0 419.0500n {vdd} 498.9500n {vdd} 499.0500n 0 578.9500n 0 579.0500n {vdd} 658.9500n {vdd} 659.0500n 0 671.0000n 0)
xdrva3    a3s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
ven       ens 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 658.9500n {vdd} 659.0500n 0 671.0000n 0)
xdrven    ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vwe       wes 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvwe    wes 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
vd0       d0s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd0    d0s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
vd1       d1s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd1    d1s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
vd2       d2s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd2    d2s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
vd3       d3s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd3    d3s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
vd4       d4s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd4    d4s 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
vd5       d5s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd5    d5s 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
vd6       d6s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd6    d6s 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
vd7       d7s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd7    d7s 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
vd8       d8s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd8    d8s 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
vd9       d9s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd9    d9s 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
vd10      d10s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd10   d10s 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
vd11      d11s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd11   d11s 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
vd12      d12s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd12   d12s 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
vd13      d13s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
xdrvd13   d13s 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
vd14      d14s 0 pwl(0.0000n 0 18.9500n 0 19.0500n {vdd} 28.9500n {vdd} 29.0500n 0 38.9500n 0 39.0500n {vdd} 48.9500n {vdd} 49.0500n 0 58.9500n 0 59.0500n {vdd} 68.9500n {vdd} 69.0500n 0 78.9500n 0 79.0500n {vdd} 88.9500n {vdd} 89.0500n 0 98.9500n 0 99.0500n {vdd} 108.9500n {vdd} 109.0500n 0 118.9500n 0 119.0500n {vdd} 128.9500n {vdd} 129.0500n 0 138.9500n 0 139.0500n {vdd} 148.9500n {vdd} 149.0500n 0 158.9500n 0 159.0500n {vdd} 168.9500n {vdd} 169.0500n 0 348.9500n 0 349.0500n {vdd} 358.9500n {vdd} 359.0500n 0 368.9500n 0 369.0500n {vdd} 378.9500n {vdd} 379.0500n 0 388.9500n 0 389.0500n {vdd} 398.9500n {vdd} 399.0500n 0 408.9500n 0 409.0500n {vdd} 418.9500n {vdd} 419.0500n 0 428.9500n 0 429.0500n {vdd} 438.9500n {vdd} 439.0500n 0 448.9500n 0 449.0500n {vdd} 458.9500n {vdd} 459.0500n 0 468.9500n 0 469.0500n {vdd} 478.9500n {vdd} 479.0500n 0 488.9500n 0 489.0500n {vdd} 498.9500n {vdd} 499.0500n 0 671.0000n 0)
xdrvd14   d14s 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
vd15      d15s 0 pwl(0.0000n 0 28.9500n 0 29.0500n {vdd} 38.9500n {vdd} 39.0500n 0 48.9500n 0 49.0500n {vdd} 58.9500n {vdd} 59.0500n 0 68.9500n 0 69.0500n {vdd} 78.9500n {vdd} 79.0500n 0 88.9500n 0 89.0500n {vdd} 98.9500n {vdd} 99.0500n 0 108.9500n 0 109.0500n {vdd} 118.9500n {vdd} 119.0500n 0 128.9500n 0 129.0500n {vdd} 138.9500n {vdd} 139.0500n 0 148.9500n 0 149.0500n {vdd} 158.9500n {vdd} 159.0500n 0 168.9500n 0 169.0500n {vdd} 178.9500n {vdd} 179.0500n 0 338.9500n 0 339.0500n {vdd} 348.9500n {vdd} 349.0500n 0 358.9500n 0 359.0500n {vdd} 368.9500n {vdd} 369.0500n 0 378.9500n 0 379.0500n {vdd} 388.9500n {vdd} 389.0500n 0 398.9500n 0 399.0500n {vdd} 408.9500n {vdd} 409.0500n 0 418.9500n 0 419.0500n {vdd} 428.9500n {vdd} 429.0500n 0 438.9500n 0 439.0500n {vdd} 448.9500n {vdd} 449.0500n 0 458.9500n 0 459.0500n {vdd} 468.9500n {vdd} 469.0500n 0 478.9500n 0 479.0500n {vdd} 488.9500n {vdd} 489.0500n 0 671.0000n 0)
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
wrdata setup.txt v(clk) v(vddm) v(xdut.vref) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl) v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl)
.endc
.end
