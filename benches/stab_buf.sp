* stab_buf.sp    Buffer loop gain with the sampler tracking
.include benches/parts/stab_fixture.sp

* loop broken at the OTA output, the 2 pF sampling capacitor connected
Vi   x vout dc 0 ac {inject_voltage}
Ii   0 x dc 0 ac {1-inject_voltage}
XLNA vin 0 lna_out vcm ib_lna rstg pre preb vdd 0 posta_lna
XBPF lna_out vcm bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+    vdd 0 posta_bpf
XOTA bpf_out vout x ib_buf vdd 0 posta_buf_ota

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
wrdata tian_main.txt vx_v ix_v vx_i ix_i
.endc
.end
