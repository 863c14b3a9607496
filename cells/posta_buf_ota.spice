* ==============================================================================
*  posta_buf_ota.spice    Output buffer OTA, complementary input, two-stage Miller
* ==============================================================================

.subckt posta_buf_ota inp inn out ib vdd vss

* ------------------------------------------------------------------------------
*  Bias
* ------------------------------------------------------------------------------

XM8  ib    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9  as=2.9  pd=20.58  ps=20.58   $ lvt, ib sits near vdd - 0.5 V
XM9  nbias ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9  as=2.9  pd=20.58  ps=20.58   $ 1:1, 250 nA
XM10 nbias nbias vss  vss  sky130_fd_pr__nfet_01v8     W=20 L=2 ad=5.8  as=5.8  pd=40.58  ps=40.58   $ weak inversion, low Vdsat

* ------------------------------------------------------------------------------
*  Input stage
* ------------------------------------------------------------------------------

* Complementary pairs, 125 nA each. The nfet pair reaches vcm + 0.5 V and the
* pfet pair vcm - 0.5 V at 1.62 V. Near vcm both conduct and the stage has about
* the gm of a single 250 nA pair, so the loop keeps its margin there.
* The nfet pair is a plain-threshold device with its body on vss, so its Vgs
* grows with the input and it keeps a Vds of 0.24 V at vcm + 0.5 V at sf, 0 C.
* An lvt pair on its own source kept 10 mV there and vout clipped. The pfet
* pair sits in an n-well tied to its common source.
XM1  stage1 inp  tail  vss   sky130_fd_pr__nfet_01v8     W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ body effect lowers the tail at the top
XM2  mirror inn  tail  vss   sky130_fd_pr__nfet_01v8     W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ matches XM1
XM5  tail   nbias vss  vss   sky130_fd_pr__nfet_01v8     W=10 L=2 ad=2.9  as=2.9  pd=20.58  ps=20.58   $ half of XM10

XM11 pdp    inp  ptail ptail sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ lvt, low Vsg
XM12 pdn    inn  ptail ptail sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ matches XM11
XM13 ptail  ib   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt W=5  L=2 ad=1.45 as=1.45 pd=10.58  ps=10.58   $ half of XM8

* pfet pair currents folded onto the nfet pair's load, in the same sense
XM14 pdp    pdp  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=5  L=1 ad=1.45 as=1.45 pd=10.58  ps=10.58   $ lvt, leaves the pfet pair its Vsd
XM15 mirror pdp  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=5  L=1 ad=1.45 as=1.45 pd=10.58  ps=10.58
XM16 pdn    pdn  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=5  L=1 ad=1.45 as=1.45 pd=10.58  ps=10.58
XM17 stage1 pdn  vss   vss   sky130_fd_pr__nfet_01v8_lvt W=5  L=1 ad=1.45 as=1.45 pd=10.58  ps=10.58

* mirror load of both pairs
XM3  mirror mirror vdd vdd   sky130_fd_pr__pfet_01v8_lvt W=5  L=1 ad=1.45 as=1.45 pd=10.58  ps=10.58   $ lvt, pair Vds at vcm + 0.5 V
XM4  stage1 mirror vdd vdd   sky130_fd_pr__pfet_01v8_lvt W=5  L=1 ad=1.45 as=1.45 pd=10.58  ps=10.58   $ matches XM3

* ------------------------------------------------------------------------------
*  Output stage
* ------------------------------------------------------------------------------

XM6  out   stage1 vdd vdd  sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58  ps=80.58   $ 8 x XM3, no systematic offset near vcm
XM7  out   nbias vss  vss  sky130_fd_pr__nfet_01v8     W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 4 x XM10, 1 uA
XCc  stage1 out  sky130_fd_pr__cap_mim_m3_1 W=42 L=42                                                $ GBW near 150 kHz

* ------------------------------------------------------------------------------
*  Wire loads
* ------------------------------------------------------------------------------

* Cw_ptail holds the pfet pair's n-well junction. Cc has its bottom plate on
* out, so its 12% parasitic loads the driven node and not stage1.
Cw_ib     ib     vss 10f
Cw_nbias  nbias  vss 5f
Cw_tail   tail   vss 50f
Cw_ptail  ptail  vss 50f
Cw_pdp    pdp    vss 3f
Cw_pdn    pdn    vss 3f
Cw_mirror mirror vss 6f
Cw_stage1 stage1 vss 6f
Cw_out    out    vss 450f

.ends posta_buf_ota
