* ==============================================================================
*  posta_lna_sv.spice    LNA DC servo, field-range highpass
* ==============================================================================

.subckt posta_lna_sv inn out vint vcm_lna ib pre vdd vss

* ------------------------------------------------------------------------------
*  Tail current, ib divided by 16000
* ------------------------------------------------------------------------------

* The OTA's bias diode lengthened fivefold, about 100 nA. A narrow unit
* would carry near 180 nA at ff, because narrow pfets lose threshold.
XBP0  b0   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=5   L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN0  b0   b0   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=4  ad=0.29 as=0.29 pd=2.58  ps=2.58  m=50 mult=50
XBN1  b1   b0   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XBP1  b1   b1   vdd  vdd  sky130_fd_pr__pfet_01v8 W=1   L=4  ad=0.29 as=0.29 pd=2.58  ps=2.58  m=64 mult=64
* 31 pA tail
XMT   st   b1   vdd  vdd  sky130_fd_pr__pfet_01v8 W=1   L=4  ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
*  Transconductor
* ------------------------------------------------------------------------------

* Low threshold, so that the tail keeps 0.15 V with out at vcm + 0.25 V at
* 1.62 V. The wells sit on the tail. W 8, L 8 for an input offset of 4 mV
* sigma, which the servo puts at the LNA output.
XM1   d1   vcm_lna st  st   sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   d2   out     st  st   sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Loads of 16 units with one unit out on each side, so the output carries a
* sixteenth of the pair current and Gm is near 28 pS. The output mirrors run
* near 2 pA, so they are standard threshold, whose off current at 70 C is
* far below that.
XN1   d1   d1   vss  vss  sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XN2   d2   d2   vss  vss  sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XN3   d3   d1   vss  vss  sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4   vint d2   vss  vss  sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3   d3   d3   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4   vint d3   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
*  Integrator and return to inn
* ------------------------------------------------------------------------------

* Corner (Csv/Cf) Gm/(2 pi Cint), 0.4 Hz to 1.2 Hz
XCI   vint vss  sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* Csv, four units of Cf
XCSV1 inn  vint sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCSV2 inn  vint sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCSV3 inn  vint sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCSV4 inn  vint sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* DC return for inn, two diode-connected pfets in antiparallel. It carries
* only the leakage of inn, so it sees a few millivolts and does not rectify.
* Its zero with Csv must stay under half the servo corner, or the highpass
* peaks, and at 70 C the fs crossings set L 0.65 um. The two devices share
* their vint diffusion, because every junction on vint to the vcm_lna well
* is a leak that the servo must supply.
XRP1  inn  vint vint vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 ad=0.12 as=0.06 pd=1.42 ps=0.29
XRP2  vint inn  inn  vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 ad=0.06 as=0.12 pd=0.29 ps=1.42

* Preset with the LNA, so that the integrator starts at vcm_lna
XSP   vint pre  vcm_lna vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends posta_lna_sv
