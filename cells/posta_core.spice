* ==============================================================================
*  posta_core.spice    Channel core, analog blocks and clock generator
* ==============================================================================

.subckt posta_core vin vrefel vout mode rst_lna rst_bpf clk ibias vcm vdd vss

* bias and drives
XBIAS ibias ib_lna ib_buf tail_s tail_f vcm_lna vrst vdd vss posta_bias
XCLK  clk mode rst_lna rst_bpf vrst ph1 ph1b ph2 ph2b m mb rb rbb es esb rstg vdd vss
+     posta_clkgen

* signal path
XLNA  vin vrefel lna_out vcm_lna ib_lna rstg vdd vss posta_lna
XBPF  lna_out vcm_lna bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb
+     vdd vss posta_bpf
XBUF  bpf_out vout ib_buf vdd vss posta_buf

* wire loads
Cw_lna_out lna_out vss 20f
Cw_bpf_out bpf_out vss 20f
Cw_vout    vout    vss 30f
.ends posta_core
