* ==============================================================================
*  posta_lna.spice    Low-noise amplifier, 40 dB from the tissue
* ==============================================================================

.subckt posta_lna vin vrefel out vcm_lna ib rstg vdd vss
XOTA inp inn out ib vdd vss posta_lna_ota
XFB  vin vrefel inp inn out vcm_lna rstg vdd vss posta_lna_fb
.ends posta_lna
