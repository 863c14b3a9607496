* stab_bpf.sp    Band-stage loop gain in both ranges
.include benches/parts/stab_fixture.sp

* loop broken at the OTA output
Vi   x bpf_out dc 0 ac {inject_voltage}
Ii   0 x dc 0 ac {1-inject_voltage}
XLNA vin 0 lna_out vcm ib_lna rstg pre preb vdd 0 posta_lna
XOTA vcm sn x tail_s tail_f es esb vdd 0 posta_bpf_ota
XFB  lna_out vcm sn bpf_out lowpass vcm ph1 ph1b ph2 ph2b m mb rb rbb pk pkb vdd 0 posta_bpf_fb
XBUF lowpass vout ib_buf vdd 0 posta_buf

.control
set num_threads=1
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
wrdata tian_spike.txt vx_v ix_v vx_i ix_i

alterparam inject_voltage=1
alterparam spike=0
reset
ac dec 10 1e-7 100meg
let vx_v = v(x)
let ix_v = i(vi)
alterparam inject_voltage=0
reset
ac dec 10 1e-7 100meg
let vx_i = v(x)
let ix_i = i(vi)
let vx_v = ac3.vx_v
let ix_v = ac3.ix_v
wrdata tian_field.txt vx_v ix_v vx_i ix_i
.endc
.end
