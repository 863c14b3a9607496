* tone_direct.sp    Spike-range THD without the sampler load
.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp

* The tone_spike bench without the sampler, vout read at the clock's
* falling edges, from a supply ramp
Vdd   vdd   0 PWL(0 0 100u {vdd})
XIB   ibias vdd bench_bias
XVCM  vcm vdd 0 bench_vcm
XEL   tissue vin bench_electrode
Vsrc  tissue 0 dc 0 SIN(0 250u 1k)
XCK   clk 0 bench_clock
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vpre  pre_drive  0 PWL(0 0 100u {vdd} 1.7m {vdd} 1.70001m 0)
Rmode mode_drive mode    1k
Rrstl rstl_drive rst_lna 1k
Rrstb rstb_drive rst_bpf 1k
Rpre  pre_drive  rst_pre 1k
XDUT  vin 0 vout mode rst_lna rst_bpf rst_pre rst_bpf clk ibias vcm vdd 0 posta_core

.control
set num_threads=1
save v(clk) v(vout) v(tissue)
tran 1u 12m 0 2u uic
wrdata tran.txt v(clk) v(vout) v(tissue)
.endc
.end
