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

* vcm_lna replica, 250 nA
XMC3  vcm_lna vcn n3 vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3   n3 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
*  vcm_lna replica
* ------------------------------------------------------------------------------

* 1 MOhm keeps the replica tail 0.25 V below vdd at 250 nA
XRH1  vdd rh1 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRH2  rh1 rh2 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRH3  rh2 rh3 vss sky130_fd_pr__res_high_po W=0.35 L=250
XRH4  rh3 rsrc vss sky130_fd_pr__res_high_po W=0.35 L=250
XMR   vcm_lna vcm_lna rsrc rsrc sky130_fd_pr__pfet_01v8 W=140 L=1 ad=40.6 as=40.6 pd=280.58 ps=280.58   $ one sixth of an input device, same density

* ------------------------------------------------------------------------------
*  LNA reset-gate level
* ------------------------------------------------------------------------------

* 1.25 nA in two steps of repeated units: one PMOS unit of the tail
* reference into 9 NMOS units, one NMOS unit out, then a 1:1 PMOS mirror
* into vrst. The PMOS unit sits at about 1.4 V Vsd against 0.5 V in its
* diode and gives 11 nA, so the NMOS diode has nine units, not eight.
XMPR   rd     pt  vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR1  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR4  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR5  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR6  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR7  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR8  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR9  rd     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO   rp     rd  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD   rp     rp  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPO   vrst   rp  vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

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
