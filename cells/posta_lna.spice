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

* Extraction of the leaves gives no well diodes, so they are added here, sized
* from the drawn wells. The pseudo-resistor n-well of XPP is 3.89 um by
* 2.85 um, that of XPV 10.7 um2 with 13.2 um of edge, and that of the servo
* return XRP 4.25 um by 2.85 um. The isolated p-wells of the switches and of
* the nfet chain sit in deep n-wells on vdd of 26.06 um by 5.71 um and
* 80.76 um by 5.79 um. The p-well to deep n-well diode is left out because its
* model stops the operating point converging at ff_hot. It joins vcm_lna and
* vdd, two low-impedance nodes. The servo pair's n-well on st (28.11 um by
* 4.43 um) has no estimate, because st is inner to posta_lna_sv. Its
* diode_ps2nw leak at ff, 70 C and 1.2 V is about 0.23 pA, under 1% of the
* 31 pA tail.
XDNP  vss  vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=11.1 perim=13.5
XDNR  vss  vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=12.1 perim=14.2
XDNV  vss  vrefel  sky130_fd_pr__model__parasitic__diode_ps2dn area=10.7 perim=13.2
XDDN  vss  vdd     sky130_fd_pr__model__parasitic__diode_ps2dn area=616  perim=237
.ends posta_lna
