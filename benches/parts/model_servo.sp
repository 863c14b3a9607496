* ==============================================================================
*  model_servo.sp    Noise current of the LNA DC servo
* ==============================================================================

* posta/model.py puts the corner's header, cells and the channel's operating
* point ahead of this body. The servo's inputs, its bias and inn are held at
* their levels in the channel, and the noise is the current into vint.
.include benches/parts/bench_parts.sp

Vdd  vdd  0 {vdd}
Vcm  vcm  0 {v_vcm}
Vout out  0 {v_lna_out}
Vinn inn  0 {v_inn}
Vib  ib   0 {v_ib_lna}
Vpre pre  0 0

XSV  inn out vint vcm ib pre vdd 0 posta_lna_sv
Vsv  vint hold_vint {v_vint}
Vhold hold_vint 0 0 ac 1
Hsv  sense 0 Vsv 1

.control
set num_threads=1
op
noise v(sense) Vhold lin 471 300 5k
setplot noise1
let current = onoise_spectrum
wrdata servo_noise.txt current
.endc
.end
