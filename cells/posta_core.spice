* ==============================================================================
*  posta_core.spice    Channel core, analog blocks and clock generator
* ==============================================================================

.subckt posta_core vin vrefel vout mode rst_lna rst_bpf rst_pre park clk ibias vcm vdd vss

* bias and drives
* The LNA and its wells take the mid-rail reference, which centres the LNA
* output swing and can absorb the OTA output current through a junction.
XBIAS ibias ib_lna ib_buf tail_s tail_f vcm vrst vdd vss posta_bias
XCLK  clk mode rst_lna rst_bpf rst_pre park vrst ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     es esb rstg pre preb vdd vss posta_clkgen

* signal path
XLNA  vin vrefel lna_out vcm ib_lna rstg pre preb vdd vss posta_lna
XBPF  lna_out vcm bpf_out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+     vdd vss posta_bpf
XBUF  bpf_out vout ib_buf vdd vss posta_buf

* wire loads
Cw_lna_out lna_out vss 20f
Cw_bpf_out bpf_out vss 20f
Cw_vout    vout    vss 30f
.ends posta_core
