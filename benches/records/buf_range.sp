* buf_range.sp    Buffer input range, tail headroom over the input
.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp

Vdd   vdd   0 {vdd}
XIB   ibias vdd bench_bias
Vin   in 0 {vdd/2}
XBIAS ibias ib_lna ib_buf tail_s tail_f vcm_lna vrst vdd 0 posta_bias
XBUF  in vout ib_buf vdd 0 posta_buf
Rl    ib_lna vdd 1meg
Rs    tail_s vdd 10meg
Rf    tail_f vdd 100meg

.control
set num_threads=1
op
foreach offset -0.5 -0.45 -0.3 0 0.3 0.45 0.5
  let level = v(vdd)/2 + $offset
  alter vin dc = $&level
  op
  let margin = (@m.xbuf.xota.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let pmargin = (abs(@m.xbuf.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  let error = (v(vout) - v(in))*1e3
  echo "buffer input vcm $offset V: tail margins $&margin mV (nfet), $&pmargin mV (pfet), follower error $&error mV"
end
.endc
.end
