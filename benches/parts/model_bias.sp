* ==============================================================================
*  model_bias.sp    Noise current of the LNA bias sink
* ==============================================================================

* posta/model.py puts the corner's header, cells and the channel's operating
* point (v_ib_lna and the other outputs) ahead of this body. Every output is
* held at its level in the channel, and the noise is the current into ib_lna.
.include benches/parts/bench_parts.sp

Vdd  vdd  0 {vdd}
XIB  ibias vdd bench_bias
XVCM vcm vdd 0 bench_vcm

XBIAS ibias ib_lna ib_buf tail_s tail_f vcm vrst vdd 0 posta_bias
Vib  ib_lna hold_ib {v_ib_lna}
Vbuf ib_buf 0 {v_ib_buf}
Vts  tail_s 0 {v_tail_s}
Vtf  tail_f 0 {v_tail_f}
Vrst vrst   0 {v_vrst}
Vhold hold_ib 0 0 ac 1
Hib  sense 0 Vib 1

.control
set num_threads=1
op
noise v(sense) Vhold lin 471 300 5k
setplot noise1
let current = onoise_spectrum
wrdata bias_noise.txt current
.endc
.end
