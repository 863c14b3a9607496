* modes_spike_core.sp    Field-to-spike change at a field peak, core driven in sequence
.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp

* The controller's sequence as sources, field range from the operating point.
* The range changes to spike at the positive peak of 31.25 ms, and the band
* stage is reset for 16 cycles with its plate left on the LNA output (park
* low). valid rises 64 cycles later.
.param t_change=31.25m
Vdd   vdd        0 {vdd}
Vdds  vdds       0 {vdd}
XIB   ibias vdd bench_bias
XVCM  vcm vdd 0 bench_vcm
XEL   tissue vin bench_electrode
Vsrc  tissue     0 dc 0 SIN(0 2.5m 40)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 0 {t_change} 0 {t_change+10n} {vdd})
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)
Vrstl rstl_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0)
Vrstb rstb_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0 {t_change} 0 {t_change+10n} {vdd}
+                      {t_change+0.8m} {vdd} {t_change+0.80001m} 0)
Vpark park_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0)
Vvld  valid      0 PWL(0 0 {t_change+4m} 0 {t_change+4m+10n} {vdd})
Rmode mode_drive mode    1k
Rpre  pre_drive  rst_pre 1k
Rrstl rstl_drive rst_lna 1k
Rrstb rstb_drive rst_bpf 1k
Rpark park_drive park    1k

XDUT vin 0 vout mode rst_lna rst_bpf rst_pre park clk ibias vcm vdd 0 posta_core
XSAM vout clk held vdds 0 bench_sampler

.control
set num_threads=1
save v(clk) v(xdut.bpf_out) v(vcm) v(valid) v(rst_bpf)
tran 2u 75m 0 4u
wrdata tran.txt v(clk) v(xdut.bpf_out) v(vcm) v(valid) v(rst_bpf)
.endc
.end
