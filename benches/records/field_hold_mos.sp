* field_hold_mos.sp    Field peak release with a kit-device hold pair
.include benches/parts/fixture.sp

* The hold element is a balanced nfet pair across Cf in the vcm_lna well, with
* a floating gate drive that the deck supplies. The gate stands vrst above the
* common source at the release and drops linearly by dv_hold until t_hold, then
* by 1.2 V, which turns the pair off.
.param field_hz=10 t_reset=25m field_peak=2.5m t_hold=195m dv_hold=0.3
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 {field_peak} {field_hz})
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 0
Vrstl rstl_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vrstb rstb_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)

* hold pair on the LNA's own nodes, reached by their flattened names
XHN1  xdut.xlna.inn hold_g hold_s vcm sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN2  xdut.lna_out  hold_g hold_s vcm sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Bgate hold_g hold_s V = v(xdut.vrst) - v(vcm) - ((time < t_reset) ? 0 : ((time < t_hold) ? dv_hold*(time-t_reset)/(t_hold-t_reset) : 1.2))

.control
set num_threads=1
save v(xdut.lna_out) v(vout) v(vcm) v(tissue)
tran 20u 400m 0 100u
wrdata levels.txt v(xdut.lna_out) v(vout) v(vcm) v(tissue)
.endc
.end
