* field_hold.sp    Field peak release with an ideal balanced hold element
.include benches/parts/fixture.sp

* The hold element is a behavioural current across Cf that is the same both
* ways, i_start*bound*tanh(v/80 mV). bound falls by e every t_ramp from the
* release to t_hold and is zero after it, so the stored peak is averaged away
* before the fit window of field_hot opens at 200 ms.
.param field_hz=10 t_reset=25m field_peak=2.5m t_hold=195m i_start=10p t_ramp=27m
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 {field_peak} {field_hz})
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 0
Vrstl rstl_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vrstb rstb_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)

* hold element on the LNA's own nodes
* The deck reaches xdut.xlna.inn and xdut.lna_out by their flattened names,
* which ngspice shares with the nodes inside the subcircuits.
Bbound bound 0 V = (time > t_reset && time < t_hold) ? exp(-(time-t_reset)/t_ramp) : 0
Bhold  xdut.lna_out xdut.xlna.inn I = i_start*v(bound)*tanh((v(xdut.lna_out)-v(xdut.xlna.inn))/0.08)

.control
set num_threads=1
save v(xdut.lna_out) v(vout) v(vcm) v(tissue)
tran 20u 400m 0 100u
wrdata levels.txt v(xdut.lna_out) v(vout) v(vcm) v(tissue)
.endc
.end
