* field_hold_cmos.sp    Field peak release with a complementary kit-device hold
.include benches/parts/fixture.sp

* The hold element is a balanced nfet pair beside a balanced pfet pair across
* Cf, all in wells on vcm, with floating gate drives that the deck supplies.
* The nfet gate stands vrst above its common source at the release and the
* pfet gate vrst + dv_pfet below its own. Both drives fall linearly by dv_hold
* until t_hold and then by 1.2 V, which turns the pairs off. dv_pfet = 0.3 V
* balances the two pairs' rectification at ff_hot alone.
.param field_hz=10 t_reset=25m field_peak=2.5m t_hold=195m dv_hold=0.3 dv_pfet=0.3
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 {field_peak} {field_hz})
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 0
Vrstl rstl_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vrstb rstb_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)

* hold pairs on the LNA's own nodes, reached by their flattened names
XHN1  xdut.xlna.inn hold_ng hold_ns vcm sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN2  xdut.lna_out  hold_ng hold_ns vcm sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP1  xdut.xlna.inn hold_pg hold_ps vcm sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP2  xdut.lna_out  hold_pg hold_ps vcm sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate drives
Bstep step 0 V = (time < t_reset) ? 0 : ((time < t_hold) ? dv_hold*(time-t_reset)/(t_hold-t_reset) : 1.2)
Bngate hold_ng hold_ns V = v(xdut.vrst) - v(vcm) - v(step)
Bpgate hold_ps hold_pg V = v(xdut.vrst) - v(vcm) + {dv_pfet} - v(step)

.control
set num_threads=1
save v(xdut.lna_out) v(vout) v(vcm) v(tissue)
tran 20u 400m 0 100u
wrdata levels.txt v(xdut.lna_out) v(vout) v(vcm) v(tissue)
.endc
.end
