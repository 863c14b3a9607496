* ==============================================================================
*  model_loop.sp    LNA loop gain, gains and input networks
* ==============================================================================

* posta/model.py puts the corner's header and cells ahead of this body. The
* LNA is built from its leaves here, so that the loop can be broken at the
* OTA output (x) and a noise source put in series with the OTA's inp.
.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp
.param tian_voltage=0 tian_current=0 inject=0 source=0 bias=0 probe_inp=0 probe_inn=0 probe_vint=0

Vdd  vdd  0 {vdd}
Vdds vdds 0 {vdd}
XIB  ibias vdd bench_bias
XVCM vcm vdd 0 bench_vcm
XEL  tissue vin bench_electrode
Vsrc tissue 0 dc 0 ac {source}
XCK  clk 0 bench_clock_high

Vmode mode_drive 0 {vdd}
Vrstl rstl_drive 0 0
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 0
Rmode mode_drive mode    1k
Rrstl rstl_drive rst_lna 1k
Rrstb rstb_drive rst_bpf 1k
Rpre  pre_drive  rst_pre 1k

* current into the LNA bias node, where the bias block's noise enters
Iib  0 ib_lna dc 0 ac {bias}

* currents into both input networks, for their capacitances
Iinp 0 inp_fb dc 0 ac {probe_inp}
Iinn 0 inn    dc 0 ac {probe_inn}

* current into the servo output, where the servo's noise enters
Ivint 0 vint  dc 0 ac {probe_vint}

XBIAS ibias ib_lna ib_buf tail_s tail_f vcm vrst vdd 0 posta_bias
XCLK  clk mode rst_lna rst_bpf rst_pre rst_bpf vrst ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     es esb rstg pre preb vdd 0 posta_clkgen

* ------------------------------------------------------------------------------
*  LNA from its leaves
* ------------------------------------------------------------------------------

Vi   x lna_out dc 0 ac {tian_voltage}
Ii   0 x dc 0 ac {tian_current}
Vn   inp_fb inp dc 0 ac {inject}
XOTA inp inn x ib_lna pre preb vdd 0 posta_lna_ota
XFB  vin 0 inp_fb inn lna_out vcm rstg pre vdd 0 posta_lna_fb
XSV  inn lna_out vint vcm ib_lna pre vdd 0 posta_lna_sv

* well junctions of the posta_lna parent
XDNP 0 vcm sky130_fd_pr__model__parasitic__diode_ps2dn area=11.1 perim=13.5
XDNV 0 0   sky130_fd_pr__model__parasitic__diode_ps2dn area=10.7 perim=13.2
XDDN 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1058 perim=389

* ------------------------------------------------------------------------------
*  Loads
* ------------------------------------------------------------------------------

XBPF lna_out vcm bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+    vdd 0 posta_bpf
XBUF bpf_out vout ib_buf vdd 0 posta_buf
XSAM vout clk held vdds 0 bench_sampler
Cw_lna_out lna_out 0 20f
Cw_bpf_out bpf_out 0 20f
Cw_vout    vout    0 30f

.control
set num_threads=1

* Tian's two runs
alterparam tian_voltage=1
reset
ac dec 20 1 10meg
let vx_v = v(x)
let ix_v = i(vi)
alterparam tian_voltage=0
alterparam tian_current=1
reset
ac dec 20 1 10meg
let vx_i = v(x)
let ix_i = i(vi)
let vx_v = ac1.vx_v
let ix_v = ac1.ix_v
wrdata loop_tian.txt vx_v ix_v vx_i ix_i

* noise gain from the OTA input, signal gain from the tissue, then the
* transimpedance from the LNA bias node
alterparam tian_current=0
alterparam inject=1
reset
ac dec 20 1 10meg
let out_n = v(lna_out)
alterparam inject=0
alterparam source=1
reset
ac dec 20 1 10meg
let out_s = v(lna_out)
let vin_s = v(vin)
alterparam source=0
alterparam bias=1
reset
ac dec 20 1 10meg
let out_b = v(lna_out)
let out_n = ac3.out_n
let out_s = ac4.out_s
let vin_s = ac4.vin_s
wrdata loop_gains.txt out_n out_s vin_s out_b

* input networks, inp from its own voltage and inn through Cf
alterparam bias=0
alterparam probe_inp=1
reset
ac dec 20 1 10meg
let net_inp = v(inp_fb)
alterparam probe_inp=0
alterparam probe_inn=1
reset
ac dec 20 1 10meg
let out_inn = v(lna_out)
let net_inp = ac6.net_inp
wrdata loop_networks.txt net_inp out_inn

* transimpedance from the servo output
alterparam probe_inn=0
alterparam probe_vint=1
reset
ac dec 20 1 10meg
let out_sv = v(lna_out)
wrdata loop_servo.txt out_sv
.endc
.end
