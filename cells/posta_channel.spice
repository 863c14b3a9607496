* ==============================================================================
*  posta_channel.spice    Channel top, core and controller
* ==============================================================================

.subckt posta_channel vin vrefel vout mode rst_n clk ibias vcm valid vdd vss

XCTRL clk rst_n mode mode_sync rst_pre rst_lna rst_bpf park valid vdd vss posta_ctrl
XCORE vin vrefel vout mode_sync rst_lna rst_bpf rst_pre park clk ibias vcm vdd vss posta_core

* wire loads, controller to clock generator
Cw_mode_sync mode_sync vss 10f
Cw_rst_pre   rst_pre   vss 10f
Cw_rst_lna   rst_lna   vss 10f
Cw_rst_bpf   rst_bpf   vss 10f
Cw_park      park      vss 10f
.ends posta_channel
