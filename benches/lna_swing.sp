* lna_swing.sp    LNA alone at 0.5 V peak, field range
.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp

* The LNA behind the electrode, loaded by the band stage. From the operating
* point the preset holds for 32 cycles and the weak reset for 32 more, then
* a 500 Hz tone of 5.3 mV peak drives the LNA output past 0.5 V peak.
.param tone_peak=5.3m tone_hz=500 t_run=3.2m
Vdd   vdd        0 {vdd}
XIB   ibias vdd bench_bias
XVCM  vcm vdd 0 bench_vcm
XEL   tissue vin bench_electrode
Vsrc  tissue     0 dc 0 SIN(0 {tone_peak} {tone_hz} {t_run})
XCK   clk        0 bench_clock_high

Vmode mode_drive 0 0
Vrstl rstl_drive 0 PWL(0 {vdd} {t_run} {vdd} {t_run+10n} 0)
Vrstb rstb_drive 0 PWL(0 {vdd} {t_run} {vdd} {t_run+10n} 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)
Rmode mode_drive mode    1k
Rrstl rstl_drive rst_lna 1k
Rrstb rstb_drive rst_bpf 1k
Rpre  pre_drive  rst_pre 1k

XBIAS ibias ib_lna ib_buf tail_s tail_f vcm vrst vdd 0 posta_bias
XCLK  clk mode rst_lna rst_bpf rst_pre rst_bpf vrst ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     es esb rstg pre preb vdd 0 posta_clkgen
XLNA  vin 0 lna_out vcm ib_lna rstg pre preb vdd 0 posta_lna
XBPF  lna_out vcm bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     vdd 0 posta_bpf
Cw_lna_out lna_out 0 20f
Cw_bpf_out bpf_out 0 20f

.control
set num_threads=1
save v(lna_out) v(vcm) v(tissue)
tran 2u 21.2m 0 4u
wrdata swing.txt v(lna_out) v(vcm) v(tissue)
.endc
.end
