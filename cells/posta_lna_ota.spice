* ==============================================================================
*  posta_lna_ota.spice    LNA OTA, PMOS-pair two-stage Miller
* ==============================================================================

.subckt posta_lna_ota inp inn out ib pre preb vdd vss

* ------------------------------------------------------------------------------
*  Bias mirror
* ------------------------------------------------------------------------------

* 500 nA diode, gm/ID 14 at L 4
XMB   ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=5   L=4   ad=1.45  as=1.45  pd=10.58  ps=10.58
* Tail 3 uA, six units, Vdsat near 0.11 V
XMT   tail ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30  L=4   ad=8.7   as=8.7   pd=60.58  ps=60.58

* ------------------------------------------------------------------------------
*  Input pair and degenerated mirror
* ------------------------------------------------------------------------------

* Low-threshold pair in weak inversion, gm/ID 21. Its |VGS| of 0.1 V to
* 0.55 V over the corners leaves the tail room with the inputs at vdd/2.
XM1   x    inp  tail tail sky130_fd_pr__pfet_01v8_lvt W=480 L=2 ad=139.2 as=139.2 pd=960.58 ps=960.58
XM2   d    inn  tail tail sky130_fd_pr__pfet_01v8_lvt W=480 L=2 ad=139.2 as=139.2 pd=960.58 ps=960.58

* Low-threshold mirror, so the diode side of the pair sits near the second-stage gate
XM3   d    d    s3   vss  sky130_fd_pr__nfet_01v8_lvt W=150 L=2 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM4   x    d    s4   vss  sky130_fd_pr__nfet_01v8_lvt W=150 L=2 ad=43.5 as=43.5 pd=300.58 ps=300.58

* The 0.29 V drop holds the mirror's Gm near 0.14 gm1. It also puts the diode
* at the second-stage gate, so both pair drains match and the offset that the
* feedback network multiplies at DC stays small.
* Each is eight 0.5 um segments in series, 190 kOhm, matched as drawn. The
* 0.35 um width is avoided because Magic extracts it as a behavioural model
* that makes no thermal noise.
XR3A s3   r3a  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3B r3a  r3b  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3C r3b  r3c  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3D r3c  r3d  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3E r3d  r3e  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3F r3e  r3f  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3G r3f  r3g  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR3H r3g  vss  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4A s4   r4a  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4B r4a  r4b  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4C r4b  r4c  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4D r4c  r4d  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4E r4d  r4e  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4F r4e  r4f  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4G r4f  r4g  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45
XR4H r4g  vss  vss  sky130_fd_pr__res_high_po W=0.5 L=35.45

* ------------------------------------------------------------------------------
*  Second stage and compensation
* ------------------------------------------------------------------------------

* 1 uA, Vdsat at most 0.14 V over corners
XM5   out  x    vss  vss  sky130_fd_pr__nfet_01v8 W=4   L=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
* Two units of the bias diode
XM6   out  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=10  L=4   ad=2.9   as=2.9   pd=20.58  ps=20.58

* Closed-loop pole near 20 kHz at beta 0.0080
XCC   x    out  sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* ------------------------------------------------------------------------------
*  Preset compensation
* ------------------------------------------------------------------------------

* The preset closes a unity loop with inn's 19 pF on the output. The pair
* and mirror keep their run currents, because the offset stored by the
* auto-zero must be the one of the run, so the loop is slowed by a 26 pF
* Miller capacitor and its second pole is raised by a second-stage copy of
* 14 units at the run density, which leaves x where it runs. Out of preset,
* XCE has both plates on out and the copy is cut off.
XCE   xe   out  sky130_fd_pr__cap_mim_m3_1 W=115 L=115
XSE   x    pre  xe   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFN  xe   preb out  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFP  xe   pre  out  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM5B  ob   x    vss  vss sky130_fd_pr__nfet_01v8 W=56  L=8   ad=16.24 as=16.24 pd=112.58 ps=112.58
XSB   out  pre  ob   vss sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6B  out  g6b  vdd  vdd sky130_fd_pr__pfet_01v8 W=140 L=4   ad=40.6  as=40.6  pd=280.58 ps=280.58
XS6G  g6b  pre  ib   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6U  g6b  pre  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends posta_lna_ota
