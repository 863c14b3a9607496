* ==============================================================================
*  fixture.sp    Channel core with its supplies, electrode and sampler
* ==============================================================================

.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp

* sampler supply, apart from the channel's vdd that each deck drives
Vdds vdds 0 {vdd}

* references
XIB  ibias vdd bench_bias
XVCM vcm vdd 0 bench_vcm

* electrode, reference electrode at tissue potential
XEL  tissue vin bench_electrode

* control pins through 1 kOhm
Rmode   mode_drive mode    1k
Rrstl   rstl_drive rst_lna 1k
Rrstb   rstb_drive rst_bpf 1k
Rpre    pre_drive  rst_pre 1k

* the band-stage plate is parked through every band-stage reset
XDUT vin 0 vout mode rst_lna rst_bpf rst_pre rst_bpf clk ibias vcm vdd 0 posta_core
XSAM vout clk held vdds 0 bench_sampler
