* channel_ctrl.sp    Channel bench on posta_channel, controller as cells
.include benches/parts/channel_fixture.sp

* The channel bench with the routed controller in place of the reset
* sources. rst_n is released 20 us after the supply ramp.
Vdd   vdd        0 PWL(0 0 100u {vdd})
Vsrc  tissue     0 dc 0 SIN(0 250u 1k)
XCK   clk        0 bench_clock_marked
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstn rstn_drive 0 PWL(0 0 120u 0 120.005u {vdd})

* solver settings of the controller's cells, as in ctrl_cells
.option klu bypass=1 reltol=1e-5

.control
set num_threads=1
save v(clk) v(held) v(tissue) v(xdut.rst_lna) v(xdut.xcore.xlna.inn) v(xdut.xcore.xlna.inp) v(valid) i(vdd)
tran 1u 15m 0 2u uic
let lna_diff = v(xdut.xcore.xlna.inn) - v(xdut.xcore.xlna.inp)
wrdata tran.txt v(clk) v(held) v(tissue) v(xdut.rst_lna) lna_diff v(valid)
let idd = i(vdd)
wrdata supply.txt idd
rusage
.endc
.end
