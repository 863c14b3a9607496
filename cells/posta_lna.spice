* ==============================================================================
*  posta_lna.spice    Low-noise amplifier, 40 dB from the tissue
* ==============================================================================

.subckt posta_lna vin vrefel out vcm_lna ib rstg pre preb vdd vss
XOTA inp inn out ib pre preb vdd vss posta_lna_ota
XFB  vin vrefel inp inn out vcm_lna rstg pre vdd vss posta_lna_fb
XSV  inn out vint vcm_lna ib pre vdd vss posta_lna_sv

* ------------------------------------------------------------------------------
*  Well junctions
* ------------------------------------------------------------------------------

* Extraction of the leaves gives no well diodes, so they are added here. The
* pseudo-resistor n-wells of XPN and XPP are drawn 3.89 um by 2.85 um, that
* of XPV 10.7 um2 with 13.2 um of edge, and the isolated p-wells of the
* switches and of the nfet chains sit in deep n-wells on vdd of 26.06 um by
* 5.71 um and 157.08 um by 5.79 um. The p-well to deep n-well diode is left
* out because its model stops the operating point converging at ff_hot. It
* joins vcm_lna and vdd, two low-impedance nodes.
XDNP  vss  vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=11.1 perim=13.5
XDNV  vss  vrefel  sky130_fd_pr__model__parasitic__diode_ps2dn area=10.7 perim=13.2
XDDN  vss  vdd     sky130_fd_pr__model__parasitic__diode_ps2dn area=1058 perim=389
.ends posta_lna
