* channel.sp    Power-up, sampled 1 kHz gain, start-up time and power
.include benches/parts/channel_fixture.sp

* Supply ramps in 100 us from zero, and rst_n is released 20 us after the
* ramp. The controller runs the preset and the settle, and raises valid 64
* cycles into the spike range.
Vdd   vdd        0 PWL(0 0 100u {vdd})
Vsrc  tissue     0 dc 0 SIN(0 250u 1k)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstn rstn_drive 0 PWL(0 0 120u 0 120.005u {vdd})

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit once a bridge is present.
* The analog core keeps the default of 7 that the core benches use.
set xtrtol=7
save v(clk) v(held) v(tissue) v(xdut.rst_lna) v(xdut.xcore.xlna.inn) v(xdut.xcore.xlna.inp) v(valid) i(vdd)
tran 1u 15m 0 2u uic
let lna_diff = v(xdut.xcore.xlna.inn) - v(xdut.xcore.xlna.inp)
wrdata tran.txt v(clk) v(held) v(tissue) v(xdut.rst_lna) lna_diff v(valid)
let idd = i(vdd)
wrdata supply.txt idd
rusage
.endc
.end
