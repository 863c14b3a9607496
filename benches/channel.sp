* channel.sp    Power-up, sampled 1 kHz gain, start-up time and power
.include benches/parts/fixture.sp

* Supply ramps in 100 us from zero. The controller's sequence follows: the
* LNA preset for 32 cycles after the ramp, then 32 cycles of the weak reset,
* with the band stage reset through both, then the spike range runs.
Vdd   vdd        0 PWL(0 0 100u {vdd})
Vsrc  tissue     0 dc 0 SIN(0 250u 1k)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vpre  pre_drive  0 PWL(0 0 100u {vdd} 1.7m {vdd} 1.70001m 0)

.control
set num_threads=1
save v(clk) v(held) v(tissue) v(rst_lna) v(xdut.xlna.inn) v(xdut.xlna.inp) i(vdd)
tran 1u 15m 0 2u uic
let lna_diff = v(xdut.xlna.inn) - v(xdut.xlna.inp)
wrdata tran.txt v(clk) v(held) v(tissue) v(rst_lna) lna_diff
let idd = i(vdd)
wrdata supply.txt idd
.endc
.end
