* ==============================================================================
*  posta_buf.spice    Output buffer, OTA in unity feedback
* ==============================================================================

.subckt posta_buf in out ib vdd vss
Xota in out out ib vdd vss posta_buf_ota
Cw_out out vss 5f
.ends posta_buf
