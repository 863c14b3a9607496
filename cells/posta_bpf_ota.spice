* ==============================================================================
*  posta_bpf_ota.spice    Band-stage OTA, spike and field pairs
* ==============================================================================

.subckt posta_bpf_ota inp inn out tail_s tail_f es esb vdd vss

* ------------------------------------------------------------------------------
*  Mirror loads and output
* ------------------------------------------------------------------------------

* Each pair side works into a pfet diode, and out is driven by mirrors alone.
* With out on a pair drain it could not fall much below the pair's tail, one
* pair Vgs below vcm, and a 500 uV spike clipped.
XP1   mir  mir  vdd   vdd sky130_fd_pr__pfet_01v8      W=2    L=20  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ L 20 for gain
XP2   out  mir  vdd   vdd sky130_fd_pr__pfet_01v8      W=2    L=20  ad=0.58 as=0.58 pd=4.58  ps=4.58
XP3   mirn mirn vdd   vdd sky130_fd_pr__pfet_01v8      W=2    L=20  ad=0.58 as=0.58 pd=4.58  ps=4.58
XP4   nm   mirn vdd   vdd sky130_fd_pr__pfet_01v8      W=2    L=20  ad=0.58 as=0.58 pd=4.58  ps=4.58

* The nfet output conductance limits a plain sink to about 47 dB, so the
* sink is a self-cascode like the pairs.
XN1   nd   nm   vss   vss sky130_fd_pr__nfet_01v8      W=2    L=8   ad=0.58 as=0.58 pd=4.58  ps=4.58
XN2   nm   nm   nd    vss sky130_fd_pr__nfet_01v8_lvt  W=2    L=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
XN3   no   nm   vss   vss sky130_fd_pr__nfet_01v8      W=2    L=8   ad=0.58 as=0.58 pd=4.58  ps=4.58
XN4   out  nm   no    vss sky130_fd_pr__nfet_01v8_lvt  W=2    L=4   ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
*  Spike pair
* ------------------------------------------------------------------------------

* weak inversion, gm/ID 24 at 40 nA a side
XS1   scp  inp tail_s vss sky130_fd_pr__nfet_01v8      W=6    L=8   ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2   scn  inn tail_s vss sky130_fd_pr__nfet_01v8      W=6    L=8   ad=1.74 as=1.74 pd=12.58 ps=12.58

* lvt device on the same gate as a self-cascode, 0.12 V across the pair
XS3   sdp  inp scp    vss sky130_fd_pr__nfet_01v8_lvt  W=6    L=4   ad=1.74 as=1.74 pd=12.58 ps=12.58
XS4   sdn  inn scn    vss sky130_fd_pr__nfet_01v8_lvt  W=6    L=4   ad=1.74 as=1.74 pd=12.58 ps=12.58

* Drain switches. With its tail pulled up, an idle pair would still conduct
* from that tail into the mirror diodes below it, so its drains are opened too.
XS5   mir  es  sdp    vss sky130_fd_pr__nfet_01v8      W=1    L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XS6   mirn es  sdn    vss sky130_fd_pr__nfet_01v8      W=1    L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* The tail current is dumped to vdd while the pair is off, so the sink in the
* bias block stays saturated and the pair source sits above its gates.
XS7   vdd  esb tail_s vss sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
*  Field pair
* ------------------------------------------------------------------------------

* Each side is a stack of eight 0.5/20 lvt devices (L 160 um) for a gm/ID
* near 17 at 2.75 nA, which sets the slew rate for the field pole. The lvt
* flavour keeps tail_f above 0.2 V at ss_cold. W 0.42 at L 20 is avoided, as
* stacks of that bin give a singular operating point at the ss corners.
XF1   fp1  inp tail_f vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF2   fp2  inp fp1    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF3   fp3  inp fp2    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF4   fp4  inp fp3    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF5   fp5  inp fp4    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF6   fp6  inp fp5    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF7   fp7  inp fp6    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF8   fp8  inp fp7    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58

XF9   fn1  inn tail_f vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF10  fn2  inn fn1    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF11  fn3  inn fn2    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF12  fn4  inn fn3    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF13  fn5  inn fn4    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF14  fn6  inn fn5    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF15  fn7  inn fn6    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58
XF16  fn8  inn fn7    vss sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=20  ad=0.15 as=0.15 pd=1.58  ps=1.58

* self-cascode, 0.15 V across the stack
XF17  fdp  inp fp8    vss sky130_fd_pr__nfet_01v8_lvt  W=1    L=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
XF18  fdn  inn fn8    vss sky130_fd_pr__nfet_01v8_lvt  W=1    L=4   ad=0.29 as=0.29 pd=2.58  ps=2.58

* drain switches
XF19  mir  esb fdp    vss sky130_fd_pr__nfet_01v8      W=1    L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XF20  mirn esb fdn    vss sky130_fd_pr__nfet_01v8      W=1    L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* tail dump
XF21  vdd  es  tail_f vss sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

Cw_out    out    vss 4f
Cw_mir    mir    vss 2f
Cw_mirn   mirn   vss 2f
Cw_nm     nm     vss 2f
Cw_tail_s tail_s vss 2f
Cw_tail_f tail_f vss 2f

.ends posta_bpf_ota
