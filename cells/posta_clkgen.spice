* ==============================================================================
*  posta_clkgen.spice    Non-overlapping SC phases and switch drivers
* ==============================================================================

* ------------------------------------------------------------------------------
*  Gates
* ------------------------------------------------------------------------------

.subckt posta_clkgen_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends posta_clkgen_inv

.subckt posta_clkgen_nand2 a b y vdd vss
XMPA y  a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB y  b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA y  a x   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.1
XMNB x  b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.12 as=0.24 pd=1.1  ps=2.26
.ends posta_clkgen_nand2

.subckt posta_clkgen_nor2 a b y vdd vss
XMPA x  a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94
XMPB y  b x   vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.97
XMNA y  a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB y  b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends posta_clkgen_nor2

* Slow inverter pair for the non-overlap gap. The long channels and the MIM
* load set about 25 ns per edge at ff_cold, so the gap stays above 20 ns.
.subckt posta_clkgen_delay a y vdd vss
XMP1 n1 a  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 n1 a  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1  n1 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2  n2 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XI3  n2 n3 vdd vss posta_clkgen_inv
XI4  n3 y  vdd vss posta_clkgen_inv
Cw_n1 n1 vss 3f
Cw_n2 n2 vss 3f
.ends posta_clkgen_delay

* ------------------------------------------------------------------------------
*  Clock generator
* ------------------------------------------------------------------------------

.subckt posta_clkgen clk mode rst_lna rst_bpf rst_pre park vrst ph1 ph1b ph2 ph2b m mb rb rbb
+ pk pkb es esb rstg pre preb vdd vss

* clock input
XIC1 clk  clkb  vdd vss posta_clkgen_inv
XIC2 clkb clkp  vdd vss posta_clkgen_inv

* mode and band-stage reset
XIM1 mode mb    vdd vss posta_clkgen_inv
XIM2 mb   m     vdd vss posta_clkgen_inv
XIR1 rst_bpf rbb vdd vss posta_clkgen_inv
XIR2 rbb  rb    vdd vss posta_clkgen_inv

* band-stage input plate on vcm_lna
XIK1 park pkb   vdd vss posta_clkgen_inv
XIK2 pkb  pk    vdd vss posta_clkgen_inv

* spike tail enable, on in the spike range and through a band-stage reset
XNE  mode rst_bpf esb vdd vss posta_clkgen_nor2
XIE  esb  es    vdd vss posta_clkgen_inv

* non-overlap latch
XNO1 clkb d2 p1 vdd vss posta_clkgen_nor2
XNO2 clkp d1 p2 vdd vss posta_clkgen_nor2
XD1  p1   d1    vdd vss posta_clkgen_delay
XD2  p2   d2    vdd vss posta_clkgen_delay

* range gating, both phases low in the field range
XNA1 d1 m ph1b  vdd vss posta_clkgen_nand2
XIA1 ph1b ph1   vdd vss posta_clkgen_inv
XNA2 d2 m ph2b  vdd vss posta_clkgen_nand2
XIA2 ph2b ph2   vdd vss posta_clkgen_inv

* LNA reset gate, high level from the bias block
XIL1 rst_lna rlb vdd vss posta_clkgen_inv
XMLP rstg rlb vrst vrst sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLN rstg rlb vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LNA preset drives, full swing
XIP1 rst_pre preb vdd vss posta_clkgen_inv
XIP2 preb pre     vdd vss posta_clkgen_inv

* wire loads
Cw_ph1  ph1  vss 10f
Cw_ph1b ph1b vss 10f
Cw_ph2  ph2  vss 10f
Cw_ph2b ph2b vss 10f
Cw_m    m    vss 15f
Cw_mb   mb   vss 15f
Cw_rb   rb   vss 15f
Cw_rbb  rbb  vss 15f
Cw_pk   pk   vss 10f
Cw_pkb  pkb  vss 10f
Cw_es   es   vss 5f
Cw_esb  esb  vss 5f
Cw_rstg rstg vss 10f
Cw_pre  pre  vss 10f
Cw_preb preb vss 5f
.ends posta_clkgen
