* noise_spike.sp    Input noise, spike range, 300 Hz to 5 kHz
.include benches/parts/fixture.sp

* Clock held high, so the SC resistor is an estimate of the clocked circuit
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 ac 1
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 {vdd}
Vrstl rstl_drive 0 0
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 0

.control
set num_threads=1
* A decade sweep from 300 Hz stops at 4.76 kHz, so the band is swept in 10 Hz
* steps to end on 5 kHz
noise v(vout) Vsrc lin 471 300 5k
setplot noise1
wrdata density.txt inoise_spectrum
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
