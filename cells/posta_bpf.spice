* ==============================================================================
*  posta_bpf.spice    Band-setting stage, OTA and network
* ==============================================================================

.subckt posta_bpf in vcm_lna out vcm tail_s tail_f es esb ph1 ph1b ph2 ph2b m mb rb rbb pk pkb
+ vdd vss

XA vcm sn amp tail_s tail_f es esb vdd vss posta_bpf_ota
XN in vcm_lna sn amp out vcm ph1 ph1b ph2 ph2b m mb rb rbb pk pkb vdd vss posta_bpf_fb

.ends posta_bpf
