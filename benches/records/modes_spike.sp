* modes_spike.sp    Field-to-spike change at a field peak, band-stage output
.include benches/parts/channel_fixture.sp

* A 5 mVpp field potential at 40 Hz. The channel powers up in the field
* range, and the range changes to spike at the positive peak of 31.25 ms.
* mode rises 2.5 cycles ahead of the peak, because the controller's
* synchroniser starts the band-stage reset on the third clock edge after it.
.param t_change=31.25m
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 2.5m 40)
XCK   clk        0 bench_clock_marked
Vmode mode_drive 0 PWL(0 0 {t_change-125u} 0 {t_change-125u+5n} {vdd})
Vrstn rstn_drive 0 PWL(0 0 10u 0 10.005u {vdd})

* solver settings of the controller's cells, as in ctrl_cells
.option klu bypass=1 reltol=1e-5

.control
set num_threads=1
save v(clk) v(xdut.xcore.bpf_out) v(vcm) v(valid) v(xdut.rst_bpf)
tran 2u 75m 0 4u
wrdata tran.txt v(clk) v(xdut.xcore.bpf_out) v(vcm) v(valid) v(xdut.rst_bpf)
.endc
.end
