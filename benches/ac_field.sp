* ac_field.sp    Field-range response and teraohm-node DC levels
.include benches/parts/fixture.sp

Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 ac 1
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 0
Vrstl rstl_drive 0 0
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 0

.control
set num_threads=1
op
let lna_inn = abs(v(xdut.xlna.inn) - v(vcm))*1e3
let lna_inp = abs(v(xdut.xlna.inp) - v(vcm))*1e3
let bpf_sn  = abs(v(xdut.xbpf.sn) - v(vcm))*1e3
echo "dc_lna_inn_mv = $&lna_inn"
echo "dc_lna_inp_mv = $&lna_inp"
echo "dc_bpf_sn_mv = $&bpf_sn"
let lna_out = (v(xdut.lna_out) - v(vcm))*1e3
echo "dc_lna_out_mv = $&lna_out"
ac dec 10 1e-6 100k
wrdata ac.txt v(vout)
.endc
.end
