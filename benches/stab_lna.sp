* stab_lna.sp    LNA and servo loop gains, normal, with the reset on and in preset
.include benches/parts/stab_fixture.sp
.param break_servo=0

* LNA loop broken at the OTA output, servo loop at the servo's sense input.
* Each break is shorted for DC and excited only while it is measured.
Vi   x lna_out dc 0 ac {inject_voltage*(1-break_servo)}
Ii   0 x dc 0 ac {(1-inject_voltage)*(1-break_servo)}
Vs   lna_out sense dc 0 ac {inject_voltage*break_servo}
Is   0 lna_out dc 0 ac {(1-inject_voltage)*break_servo}
XOTA inp inn x ib_lna pre preb vdd 0 posta_lna_ota
XFB  vin 0 inp inn lna_out vcm rstg pre vdd 0 posta_lna_fb
XSV  inn sense vint vcm ib_lna pre vdd 0 posta_lna_sv
XBPF lna_out vcm bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+    vdd 0 posta_bpf
XBUF bpf_out vout ib_buf vdd 0 posta_buf

* well junctions of the LNA parent
XDNP 0 vcm  sky130_fd_pr__model__parasitic__diode_ps2dn area=30  perim=22
XDNV 0 0    sky130_fd_pr__model__parasitic__diode_ps2dn area=30  perim=22
XDDN 0 vdd  sky130_fd_pr__model__parasitic__diode_ps2dn area=192 perim=56

.control
set num_threads=1

* normal
ac dec 10 1e-7 100meg
let vx_v = v(x)
let ix_v = i(vi)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(x)
let ix_i = i(vi)
let vx_v = ac1.vx_v
let ix_v = ac1.ix_v
wrdata tian_main.txt vx_v ix_v vx_i ix_i

alterparam inject_voltage=1
alterparam break_servo=1
reset
ac dec 10 1e-7 100meg
let vx_v = v(lna_out)
let ix_v = i(vs)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(lna_out)
let ix_i = i(vs)
let vx_v = ac3.vx_v
let ix_v = ac3.ix_v
wrdata tian_sv.txt vx_v ix_v vx_i ix_i

* reset on
alterparam inject_voltage=1
alterparam break_servo=0
alterparam lna_reset=1
reset
ac dec 10 1e-7 100meg
let vx_v = v(x)
let ix_v = i(vi)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(x)
let ix_i = i(vi)
let vx_v = ac5.vx_v
let ix_v = ac5.ix_v
wrdata tian_rst.txt vx_v ix_v vx_i ix_i

alterparam inject_voltage=1
alterparam break_servo=1
reset
ac dec 10 1e-7 100meg
let vx_v = v(lna_out)
let ix_v = i(vs)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(lna_out)
let ix_i = i(vs)
let vx_v = ac7.vx_v
let ix_v = ac7.ix_v
wrdata tian_sv_rst.txt vx_v ix_v vx_i ix_i

* preset
alterparam inject_voltage=1
alterparam break_servo=0
alterparam lna_preset=1
reset
ac dec 10 1e-7 100meg
let vx_v = v(x)
let ix_v = i(vi)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(x)
let ix_i = i(vi)
let vx_v = ac9.vx_v
let ix_v = ac9.ix_v
wrdata tian_pre.txt vx_v ix_v vx_i ix_i

alterparam inject_voltage=1
alterparam break_servo=1
reset
ac dec 10 1e-7 100meg
let vx_v = v(lna_out)
let ix_v = i(vs)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(lna_out)
let ix_i = i(vs)
let vx_v = ac11.vx_v
let ix_v = ac11.ix_v
wrdata tian_sv_pre.txt vx_v ix_v vx_i ix_i
.endc
.end
