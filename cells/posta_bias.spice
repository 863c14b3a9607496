* ==============================================================================
*  posta_bias.spice    Reference mirrors, vcm_lna replica and tail sinks
* ==============================================================================

.subckt posta_bias ibias ib_lna ib_buf tail_s tail_f vcm_lna vrst vdd vss

* ------------------------------------------------------------------------------
*  Reference, wide-swing cascode
* ------------------------------------------------------------------------------

* Unit sink W=1 L=4 carries 250 nA. Ratios are set by repeated units, because
* narrower devices lose about 13% to the narrow-width effect.
XMC0A ibias vcn n0 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, Vds of XM0 near 0.13 V
XMC0B ibias vcn n0 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0A  n0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2 units, 500 nA reference
XM0B  n0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate branch. Its sink has no cascode, so the branch starts with the
* reference current alone.
XMS   pb ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ 250 nA
XMPB  pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC  vcn pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ about 110 nA
XMVC  vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ high density, sets vcn a Vdsat above the cascodes

* ------------------------------------------------------------------------------
*  Block sinks
* ------------------------------------------------------------------------------

* LNA, 500 nA
XMC1A ib_lna vcn n1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1B ib_lna vcn n1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1A  n1 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B  n1 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer, 250 nA
XMC2  ib_buf vcn n2 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2   n2 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
*  Band-stage tails
* ------------------------------------------------------------------------------

* 250 nA into 25 PMOS units of 10 nA, then to NMOS diodes of equal units. The
* tail sinks are plain, so that the pair sources keep 0.2 V at ss_cold. Every
* unit is its own instance, because copies made with m share one mismatch
* draw and the tail ratios set the band-stage poles.
XMC4   pt     vcn n4   vss  sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4    n4     ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference diode, 25 units
XMPT1  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT3  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT4  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT5  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT6  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT7  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT8  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT9  pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT10 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT11 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT12 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT13 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT14 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT15 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT16 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT17 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT18 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT19 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT20 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT21 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT22 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT23 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT24 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT25 pt     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* spike tail, 80 nA in units of 10 nA
XMPS1  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS3  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS4  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS5  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS6  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS7  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS8  ts     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS1  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS2  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS3  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS4  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS5  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS6  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS7  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS8  ts     ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS1  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS2  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS3  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS4  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS5  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS6  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS7  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS8  tail_s ts  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* field tail, 10 nA into 20 units, 11 out for 5.5 nA
XMPF   tf     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNF1  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF2  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF3  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF4  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF5  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF6  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF7  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF8  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF9  tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF10 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF11 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF12 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF13 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF14 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF15 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF16 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF17 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF18 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF19 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF20 tf     tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF1  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF2  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF3  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF4  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF5  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF6  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF7  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF8  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF9  tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF10 tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF11 tail_f tf  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
*  LNA reset-gate level
* ------------------------------------------------------------------------------

* 250 nA into 200 PMOS units, one unit out gives 1.25 nA. Narrow devices do
* not scale with width, so every ratio is a count of identical units.
XMC5   ir     vcn n5   vss  sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5    n5     ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR2   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR3   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR4   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR5   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR6   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR7   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR8   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR9   ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR10  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR11  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR12  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR13  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR14  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR15  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR16  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR17  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR18  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR19  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR20  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR21  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR22  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR23  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR24  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR25  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR26  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR27  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR28  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR29  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR30  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR31  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR32  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR33  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR34  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR35  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR36  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR37  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR38  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR39  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR40  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR41  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR42  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR43  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR44  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR45  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR46  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR47  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR48  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR49  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR50  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR51  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR52  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR53  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR54  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR55  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR56  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR57  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR58  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR59  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR60  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR61  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR62  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR63  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR64  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR65  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR66  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR67  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR68  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR69  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR70  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR71  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR72  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR73  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR74  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR75  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR76  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR77  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR78  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR79  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR80  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR81  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR82  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR83  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR84  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR85  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR86  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR87  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR88  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR89  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR90  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR91  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR92  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR93  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR94  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR95  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR96  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR97  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR98  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR99  ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR100 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR101 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR102 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR103 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR104 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR105 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR106 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR107 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR108 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR109 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR110 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR111 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR112 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR113 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR114 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR115 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR116 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR117 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR118 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR119 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR120 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR121 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR122 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR123 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR124 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR125 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR126 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR127 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR128 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR129 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR130 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR131 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR132 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR133 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR134 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR135 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR136 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR137 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR138 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR139 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR140 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR141 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR142 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR143 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR144 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR145 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR146 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR147 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR148 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR149 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR150 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR151 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR152 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR153 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR154 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR155 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR156 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR157 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR158 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR159 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR160 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR161 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR162 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR163 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR164 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR165 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR166 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR167 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR168 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR169 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR170 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR171 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR172 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR173 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR174 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR175 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR176 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR177 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR178 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR179 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR180 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR181 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR182 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR183 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR184 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR185 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR186 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR187 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR188 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR189 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR190 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR191 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR192 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR193 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR194 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR195 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR196 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR197 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR198 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR199 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR200 ir     ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPO    vrst   ir  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 48 copies of the reset switch, so that one switch carries 26 pA and shows
* UT/26 pA = 1 GOhm at Vds = 0
XMND1  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND2  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND3  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND4  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND5  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND6  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND7  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND8  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND9  vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND10 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND11 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND12 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND13 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND14 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND15 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND16 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND17 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND18 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND19 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND20 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND21 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND22 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND23 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND24 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND25 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND26 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND27 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND28 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND29 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND30 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND31 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND32 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND33 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND34 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND35 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND36 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND37 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND38 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND39 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND40 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND41 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND42 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND43 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND44 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND45 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND46 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND47 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND48 vrst   vrst vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cw_vcn     vcn     vss 10f
Cw_vcm_lna vcm_lna vss 50f
Cw_vrst    vrst    vss 20f
Cw_tail_s  tail_s  vss 10f
Cw_tail_f  tail_f  vss 10f
.ends posta_bias
