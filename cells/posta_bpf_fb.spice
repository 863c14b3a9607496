* ==============================================================================
*  posta_bpf_fb.spice    Band-stage capacitor network and switches
* ==============================================================================

.subckt posta_bpf_fb in vcm_lna sn out lowpass vcm ph1 ph1b ph2 ph2b m mb rb rbb pk pkb vdd vss

* ------------------------------------------------------------------------------
*  Input plate
* ------------------------------------------------------------------------------

* The plate is parked on vcm_lna (pk) at power-up and through the reset of a
* change to the field range, so the field potential of that instant is not
* stored on Cin2. A change to the spike range leaves it on the LNA output,
* because a parked plate would ask the stage for ten times a field peak.
XI1   ip  pkb  in      vss sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2   ip  pk   in      vdd sky130_fd_pr__pfet_01v8      W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3   ip  pk   vcm_lna vss sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cin2, ten 1 pF units
XC1   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC2   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC3   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC4   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC5   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC6   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC7   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC8   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC9   sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC10  sn  ip  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ------------------------------------------------------------------------------
*  Feedback capacitors
* ------------------------------------------------------------------------------

* Cf2 trimmed to 0.958 pF, so the 1 kHz gain absorbs the highpass loss
XC11  sn  out sky130_fd_pr__cap_mim_m3_1 W=21.74 L=21.74

* Field extension of Cf2, nine units. Both plates are switched and parked on
* vcm in the spike range, so that neither plate loads sn or out there.
XC12  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC13  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC14  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC15  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC16  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC17  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC18  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC19  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC20  ft  fo  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* The extra 5 pF on ft lowers the field feedback factor to 0.4. For a given
* field pole this raises the slew rate, since SR = 4*pi*f/(beta*gm/ID).
XC21  ft  vss sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85

* ft joins sn in the field range, so both its switches sit in the vcm p-well
XM1   ft  mb   sn      vcm sky130_fd_pr__nfet_01v8      W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2   ft  m    vcm     vcm sky130_fd_pr__nfet_01v8      W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* out side, lvt so that the gate conducts at mid-rail at 1.62 V
XM3   fo  mb   out     vss sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4   fo  m    out     vdd sky130_fd_pr__pfet_01v8      W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5   fo  m    vcm     vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Field-range load and lowpass
* ------------------------------------------------------------------------------

* The field pole is set by the field pair gm into 1.3 pF on out and 4 pF
* behind 74 MOhm, which both count below the RC's 540 Hz. The buffer takes
* the RC node, so the feedthrough of Cin2 and Cf2 into out is filtered
* ahead of the sampler instead of flattening near 28 dB from 1 kHz.
XC22  lt  vss sky130_fd_pr__cap_mim_m3_1 W=25    L=25

XM6   lt  mb   out     vss sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7   lt  m    out     vdd sky130_fd_pr__pfet_01v8      W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8   lt  m    vcm     vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* 74 MOhm of 2 kOhm/sq poly, the densest resistor of the kit. It is one
* device, because the nodes between series segments are held by the kit's
* behavioural body alone, and with eight segments 11 of 30 mismatch samples
* of ac_field stopped on an overflow in its voltage coefficient.
XR1   ra  lf  vss sky130_fd_pr__res_xhigh_po W=0.35 L=9968

* 4 pF, RC pole near 540 Hz
XC23  lf  vss sky130_fd_pr__cap_mim_m3_1 W=44.7  L=44.7

* The RC is opened at both ends and parked on vcm in the spike range. Left on
* the bypassed output, the poly's 0.3 pF to substrate behind its own resistance
* took 16% off the spike upper corner at ss_hot.
XM17  ra  mb   out     vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM18  ra  m    out     vdd sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM19  lf  mb   lowpass vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM20  lf  m    lowpass vdd sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM21  lf  m    vcm     vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* spike-range bypass, minimum size since it drives the buffer gate alone
XM22  lowpass m  out   vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23  lowpass mb out   vdd sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  SC resistor
* ------------------------------------------------------------------------------

* Cs 86 fF, corner fs*Cs/(2*pi*Cf2) near 280 Hz at 20 kHz
XC24  sc  vcm sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41

* ph1 samples out, ph2 dumps into sn from the sampling edge on. The ph2
* switch is split like the reset, since an sc diffusion in the vcm p-well is
* forward biased while sc follows a low out and bends the SC resistor at 70 C.
XM9   sc  ph1  out     vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10  sc  ph1b out     vdd sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM11  sc  ph2  sd      vss sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16  sd  ph2  sn      vcm sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Pseudo-resistor and reset
* ------------------------------------------------------------------------------

* Balanced nfet diode pair, 0.17 TOhm at ff_hot to 32 TOhm at ss_cold. A pfet
* pair exceeds 1e16 Ohm at ss_cold, well below the junction gmin that the
* simulator puts on sn, and the field-range operating point then fails to
* converge. Both devices share one isolated p-well on pm. pm follows the
* lower of sn and out, so neither diffusion is ever forward biased. A well on
* out forward-biased pm by 0.5 V at vcm + 0.5 V and 70 C and pumped about
* 80 pA into sn.
XM12  pm  pm   sn      pm  sky130_fd_pr__nfet_01v8      W=0.5  L=8    ad=0.15 as=0.15 pd=1.58 ps=1.58
XM13  pm  pm   out     pm  sky130_fd_pr__nfet_01v8      W=0.5  L=8    ad=0.15 as=0.15 pd=1.58 ps=1.58

* hard reset, sn half in a vcm well and out half in an out well, rm floats
* while off
XM14  sn  rb   rm      vcm sky130_fd_pr__nfet_01v8      W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15  rm  rb   out     out sky130_fd_pr__nfet_01v8      W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Wire loads and bottom plates
* ------------------------------------------------------------------------------

Cw_sn  sn  vss 5f
Cw_out out vss 125f
Cw_ip  ip  vss 1.2p
Cw_fo  fo  vss 1.08p
Cw_ft  ft  vss 3f
Cw_lt  lt  vss 3f
Cw_ra  ra  vss 2f
Cw_lf  lf  vss 3f
Cw_lp  lowpass vss 2f
Cw_sc  sc  vss 2f
Cw_sd  sd  vss 1f
Cw_rm  rm  vss 1f
Cw_pm  pm  vss 1f

.ends posta_bpf_fb
