* lna_noise.sp    LNA input noise alone, 300 Hz to 5 kHz
.include benches/parts/bench_parts.sp
.include cells/posta_lna.spice
.include cells/posta_bias.spice
.include cells/posta_clkgen.spice
.include cells/posta_bpf.spice
.include cells/posta_bpf_ota.spice
.include cells/posta_bpf_fb.spice

* ------------------------------------------------------------------------------
*  Supplies, bias and drives
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
XIB  ibias vdd bench_bias
XVCM vcm vdd 0 bench_vcm
XCK  clk 0 bench_clock_high

* spike range, preset and both resets open
Vmode mode_drive 0 {vdd}
Vrstl rstl_drive 0 0
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 0
Rmode mode_drive mode    1k
Rrstl rstl_drive rst_lna 1k
Rrstb rstb_drive rst_bpf 1k
Rpre  pre_drive  rst_pre 1k

XBIAS ibias ib_lna ib_buf tail_s tail_f vcm vrst vdd 0 posta_bias
XCLK  clk mode rst_lna rst_bpf rst_pre rst_bpf vrst ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     es esb rstg pre preb vdd 0 posta_clkgen

* ------------------------------------------------------------------------------
*  LNA behind the electrode, band stage as its load
* ------------------------------------------------------------------------------

Vsrc  tissue 0 dc 0 ac 1
XEL   tissue vin bench_electrode
XLNA  vin 0 lna_out vcm ib_lna rstg pre preb vdd 0 posta_lna
XBPF  lna_out vcm bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     vdd 0 posta_bpf
Cw_lna_out lna_out 0 20f

* The teraohm inputs give the operating point more than one solution, one of
* them with the output at a rail. The direct Newton attempt can land there on
* the extracted core at ss_cold, so the search starts from gmin stepping.
.option noopiter

.control
set num_threads=1
* A decade sweep from 300 Hz stops at 4.76 kHz, so the band is swept in 10 Hz
* steps to end on 5 kHz
noise v(lna_out) Vsrc lin 471 300 5k
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
