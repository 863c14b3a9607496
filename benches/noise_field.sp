* noise_field.sp    Input noise, field range, 1 Hz to 100 Hz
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
noise v(vout) Vsrc dec 20 1 100
setplot noise1
wrdata density.txt inoise_spectrum
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
