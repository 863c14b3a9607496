* ==============================================================================
*  posta_lna.spice    Low-noise amplifier, 40 dB from the tissue
* ==============================================================================

.subckt posta_lna vin vrefel out vcm_lna ib rstg pre preb vdd vss
XOTA inp inn out ib pre preb vdd vss posta_lna_ota
XFB  vin vrefel inp inn out vcm_lna rstg pre vdd vss posta_lna_fb

* ------------------------------------------------------------------------------
*  Well junctions
* ------------------------------------------------------------------------------

* Extraction of the leaves gives no well diodes, so they are estimated here.
* Each pseudo-resistor well is taken as 6 um by 5 um, the reset and preset
* switches share one isolated p-well of 12 um by 8 um, and its deep n-well
* on vdd is 16 um by 12 um. These are estimates until the drawn areas are
* known. The p-well to deep n-well diode is left out because its model stops
* the operating point converging at ff_hot. It joins vcm_lna and vdd, two
* low-impedance nodes.
XDNN  vss  vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=30  perim=22
XDNP  vss  vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=30  perim=22
XDNV  vss  vrefel  sky130_fd_pr__model__parasitic__diode_ps2dn area=30  perim=22
XDDN  vss  vdd     sky130_fd_pr__model__parasitic__diode_ps2dn area=192 perim=56
.ends posta_lna
