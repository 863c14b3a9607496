* ==============================================================================
*  posta_lna_fb.spice    LNA capacitor network, pseudo-resistors, reset
* ==============================================================================

.subckt posta_lna_fb vin vrefel inp inn out vcm_lna rstg pre vdd vss

* ------------------------------------------------------------------------------
*  Signal side
* ------------------------------------------------------------------------------

* Cin 16.3 pF, bottom plates on vin
XCN1  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCN2  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCN3  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCN4  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=45  L=45
* Cf 0.15 pF, Cin/Cf 109 restores 40 dB after the electrode divider
XCFN  inn  out  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* One balanced pair, 1.6 Tohm at ff_hot, n-wells on vcm_lna. A longer stack
* would let its middle-node junctions dominate, which multiplies the OTA offset
* at the output by the ratio of stack to junction resistance.
XPN1  inn  gn   gn   vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPN2  out  gn   gn   vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Weak reset, about 1 Gohm at rstg = vrst, isolated p-well on vcm_lna
XSN   inn  rstg out  vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.12 as=0.12 pd=1.42 ps=1.42

* Preset, inn to out so that the OTA auto-zeroes, same isolated p-well. Low
* threshold, because vdd/2 of gate drive turns a plain nfet on only weakly at
* ss_cold.
XQN   inn  pre  out  vcm_lna sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Reference side
* ------------------------------------------------------------------------------

XCP1  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCP2  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCP3  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCP4  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=45  L=45
XCFP  inp  vcm_lna sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

XPP1  inp  gp   gp   vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPP2  vcm_lna gp gp   vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

XSP   inp  rstg vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQP   inp  pre  vcm_lna vcm_lna sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Electrode DC path
* ------------------------------------------------------------------------------

* vin rests at vrefel, so the n-wells sit there too
XPV1  vin  gv   gv   vrefel sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPV2  vrefel gv gv    vrefel sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Wire and bottom-plate loads
* ------------------------------------------------------------------------------

Cw_vin     vin     vss 2.0p
Cw_vrefel  vrefel  vss 2.0p
Cw_out     out     vss 20f
Cw_vcm_lna vcm_lna vss 20f
Cw_inn     inn     vss 20f
Cw_inp     inp     vss 20f

.ends posta_lna_fb
