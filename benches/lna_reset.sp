* lna_reset.sp    LNA output level after the reset sequence
.include benches/parts/fixture.sp

* Supply ramp, 32 cycles of preset after it, 32 cycles of the weak reset,
* band stage reset through both. The clock is held high, because the LNA
* does not use it and the run stays short for the mismatch samples.
Vdd   vdd        0 PWL(0 0 100u {vdd})
Vsrc  tissue     0 0
Vclk  clk_drive  0 PWL(0 0 100u {vdd})
Rclk  clk_drive  clk 1k
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vpre  pre_drive  0 PWL(0 0 100u {vdd} 1.7m {vdd} 1.70001m 0)

.control
set num_threads=1
save v(xdut.lna_out) v(vcm) v(xdut.xlna.inn) v(xdut.xlna.inp)
tran 2u 3.4m 0 4u uic
meas tran out_end find v(xdut.lna_out) at=3.4m
meas tran vcm_end find v(vcm) at=3.4m
meas tran out_pre find v(xdut.lna_out) at=1.69m
meas tran vcm_pre find v(vcm) at=1.69m
let center = abs(out_end - vcm_end)*1e3
let preset = abs(out_pre - vcm_pre)*1e3
echo "lna_center_mv = $&center"
echo "lna_preset_mv = $&preset"
.endc
.end
