* lna_rail.sp    LNA recovery from each rail through the reset sequence
.include benches/parts/fixture.sp

* After the power-up sequence a -20 mV tissue step drives the LNA output to
* the top rail and holds it there for 1 ms. The sequence then runs again
* (32 cycles of preset, 32 of the weak reset). A step of 40 mV does the same
* at the bottom rail. The clock is held high, because the LNA does not use it.
Vdd   vdd        0 PWL(0 0 100u {vdd})
Vsrc  tissue     0 PWL(0 0 4m 0 4.001m -20m 9m -20m 9.001m 20m)
Vclk  clk_drive  0 PWL(0 0 100u {vdd})
Rclk  clk_drive  clk 1k
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0
+                      5m 0 5.00001m {vdd} 8.2m {vdd} 8.20001m 0
+                      10m 0 10.00001m {vdd} 13.2m {vdd} 13.20001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0
+                      5m 0 5.00001m {vdd} 8.2m {vdd} 8.20001m 0
+                      10m 0 10.00001m {vdd} 13.2m {vdd} 13.20001m 0)
Vpre  pre_drive  0 PWL(0 0 100u {vdd} 1.7m {vdd} 1.70001m 0
+                      5m 0 5.00001m {vdd} 6.6m {vdd} 6.60001m 0
+                      10m 0 10.00001m {vdd} 11.6m {vdd} 11.60001m 0)

.control
set num_threads=1
save v(xdut.lna_out) v(vcm)
tran 2u 13.3m 0 4u uic
meas tran out_top find v(xdut.lna_out) at=4.9m
meas tran out_bottom find v(xdut.lna_out) at=9.9m
meas tran out_high find v(xdut.lna_out) at=8.3m
meas tran vcm_high find v(vcm) at=8.3m
meas tran out_low find v(xdut.lna_out) at=13.3m
meas tran vcm_low find v(vcm) at=13.3m
let top = out_top
let bottom = out_bottom
let high = abs(out_high - vcm_high)*1e3
let low = abs(out_low - vcm_low)*1e3
echo "rail_top_v = $&top"
echo "rail_bottom_v = $&bottom"
echo "rail_high_mv = $&high"
echo "rail_low_mv = $&low"
.endc
.end
