* ==============================================================================
*  stab_fixture.sp    Channel blocks around a broken loop
* ==============================================================================

* Each stability deck adds the block it breaks. The break injects at node x on
* the OTA side: a series source Vi from x to the network and a current source
* Ii into x, excited one at a time (Tian's method).

.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp
.param inject_voltage=1 spike=1 lna_reset=0 lna_preset=0

Vdd  vdd  0 {vdd}
Vdds vdds 0 {vdd}
XIB  ibias vdd bench_bias
XVCM vcm vdd 0 bench_vcm
XEL  tissue vin bench_electrode
Vsrc tissue 0 0
XCK  clk 0 bench_clock_high

Vmode mode_drive 0 {vdd*spike}
Vrstl rstl_drive 0 {vdd*lna_reset}
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 {vdd*lna_preset}
Rmode mode_drive mode    1k
Rrstl rstl_drive rst_lna 1k
Rrstb rstb_drive rst_bpf 1k
Rpre  pre_drive  rst_pre 1k

XBIAS ibias ib_lna ib_buf tail_s tail_f vcm vrst vdd 0 posta_bias
XCLK  clk mode rst_lna rst_bpf rst_pre rst_bpf vrst ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     es esb rstg pre preb vdd 0 posta_clkgen
XSAM  vout clk held vdds 0 bench_sampler

* core wire loads
Cw_lna_out lna_out 0 20f
Cw_bpf_out bpf_out 0 20f
Cw_vout    vout    0 30f
