* ==============================================================================
*  posta_bias.spice    Reference mirrors, vcm_lna replica and tail sinks
* ==============================================================================

.subckt posta_bias ibias ib_lna ib_buf tail_s tail_f vcm_lna vrst vdd vss

* ------------------------------------------------------------------------------
*  Reference, wide-swing cascode
* ------------------------------------------------------------------------------

* Unit sink on ibias W=2 L=8 carries 250 nA. The reference and the LNA sink
* both reach the LNA output through its bias mirror, and at the W/L of the
* former W=1 L=4 unit the longer one has a quarter of its 1/f drain noise.
* Ratios are set by repeated units, because narrower devices lose about 13%
* to the narrow-width effect. A group of n units is one instance with m=n
* mult=n: m makes the n copies, and mult gives the group the mismatch of n
* units, since the kit divides a device's spread by sqrt(W*L*mult) and m
* alone would give the group the spread of one unit.
XMC0A ibias vcn n0 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, Vds of XM0 near 0.13 V
XMC0B ibias vcn n0 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0A  n0 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2 units, 500 nA reference
XM0B  n0 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate branch. Its sink has no cascode, so the branch starts with the
* reference current alone.
XMS   pb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 250 nA
XMPB  pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC  vcn pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ about 110 nA
XMVC  vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ high density, sets vcn a Vdsat above the cascodes

* ------------------------------------------------------------------------------
*  Block sinks
* ------------------------------------------------------------------------------

* LNA, 500 nA
XMC1A ib_lna vcn n1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1B ib_lna vcn n1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1A  n1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ long, 1/f of the LNA bias
XM1B  n1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer, 250 nA
XMC2  ib_buf vcn n2 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   n2 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
*  Band-stage tails
* ------------------------------------------------------------------------------

* 250 nA into 25 PMOS units of 10 nA, then to NMOS diodes of equal units. The
* tail sinks are plain, so that the pair sources keep 0.2 V at ss_cold.
XMC4  pt vcn n4 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   n4 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT  pt pt vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
XMPS  ts pt vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8      $ 80 nA
XMNS  ts ts vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMTS  tail_s ts vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ spike tail, 80 nA
XMPF  tf pt vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 10 nA
XMNF  tf tf vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
XMTF  tail_f tf vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ field tail, 5.5 nA

* ------------------------------------------------------------------------------
*  LNA reset-gate level
* ------------------------------------------------------------------------------

* 250 nA into 200 PMOS units, one unit out gives 1.25 nA. Narrow devices do
* not scale with width, so every ratio is a count of identical units.
XMC5  ir vcn n5 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   n5 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR  ir ir vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=200 mult=200
XMPO  vrst ir vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 48 copies of the reset switch, so that one switch carries 26 pA and shows
* UT/26 pA = 1 GOhm at Vds = 0
XMND  vrst vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=48 mult=48

* wire loads
Cw_vcn     vcn     vss 10f
Cw_vcm_lna vcm_lna vss 50f
Cw_vrst    vrst    vss 20f
Cw_tail_s  tail_s  vss 10f
Cw_tail_f  tail_f  vss 10f
.ends posta_bias
