==============================
Posta Design Failure Notes
==============================

Each note gives a failure met while the first-cut channel was built, its cause and the fix now in
the cells or benches. Figures are from schematic runs with ``signoff sim`` at the named corner.

1. Low-noise amplifier
======================

1.1 Output 0.39 V below vcm_lna with a stacked pseudo-resistor
--------------------------------------------------------------
A stack of two balanced PMOS pairs across Cf put the LNA output 0.39 V below vcm_lna. The junction
leakage on the stack's middle nodes made its DC resistance about 190 times that of the inn junctions,
and that ratio multiplied a 2 mV OTA offset. Each side now carries one balanced pair (W 0.42 µm,
L 0.4 µm), 1.6 TΩ at ff_hot.

1.2 Systematic offset of 2 mV
-----------------------------
The pair drains sat at 0.95 V and 0.65 V, and the L 0.5 µm pair has a gm/gds of only 135. The mirror
is now nfet_01v8_lvt with a degeneration drop that places its diode at the second-stage gate, and
the pair length is 1 µm.

1.3 Reset switch at 88 MΩ instead of 1 GΩ
-----------------------------------------
The switch and the PMOS mirror feeding its gate replica were narrow devices scaled against wide
replicas, and narrow devices do not scale with width. The phase margin with the reset on fell to
45°. Every ratio in the reset-gate bias is now a count of identical units (stab_lna, pm_rst_deg).

1.4 Operating point falling back to a transient one
---------------------------------------------------
At ss_cold the operating point failed to converge and ngspice silently ran a transient one, which
left the LNA inputs 69 mV from vcm_lna. ``itl1=1000`` in the configuration's options lets source
stepping converge, and the inputs sit within 0.5 mV.

1.5 Well diode stopping the operating point
-------------------------------------------
The kit's p-well to deep n-well diode (``diode_pw2dn``) on the reset switches' isolated p-well
stopped the operating point converging at ff_hot. The diode joins vcm_lna and vdd, which are both
low-impedance nodes, so it is left out of the schematic and the n-well diodes stay in.

1.6 Preset at a reduced tail stores the wrong offset
----------------------------------------------------
The first preset cut the LNA tail to 190 nA to slow its unity loop. At that current the pair drains
no longer sit at the second-stage gate, and the stored offset was 9.27 mV against −0.08 mV in the
run (operating points at tt). At release the loop multiplies the difference by 127, and the weak
switches can move only about 42 fC in the settle phase. The preset now keeps the run bias in the
pair, mirror and second stage, and a switched 26 pF Miller capacitor with a second-stage copy at the
run density sets its margin (stab_lna, pm_pre_deg).

1.7 Preset loop in a limit cycle at ss_cold
-------------------------------------------
With plain nfet preset switches (0.42/0.5) the 0.81 V of gate drive left tens of kilohms in series
with inn's 19 pF, and the pfet pass switch of the second-stage copy could not pass its 0.46 V bias
gate, so the copy stayed off. The preset loop oscillated at about 42 kHz between 0.65 V and 1.1 V,
and the LNA output sat at the top rail (1.59 V) after the sequence (lna_rail at ss_cold). The preset
switches are now nfet_01v8_lvt and the copy's gate switch is an nfet, and the output settles within
0.2 ms of the supply ramp.

1.8 Operating point with wide preset switches
---------------------------------------------
nfet_01v8_lvt preset switches of W 1 µm stopped the operating point converging at ss_cold, so
ngspice fell back to a transient one that left the LNA inputs 57 mV from vcm (ac_field). Switches of
W 0.42 µm, L 0.15 µm converge at every corner.

1.9 Series nfet in the pseudo-resistor and the ss_cold operating point
----------------------------------------------------------------------
An nfet gated at vcm in series with each balanced pfet pair, on the inn side, caps the feedback
conductance at the fs corner, where the nfet is slow and the pfet fast. With W 0.42 µm and L 4 µm
f_low_field fell to 1.63 Hz and 1.23 Hz at fs, 1.62 V, 70 °C (res and cap low and high), and ac_field
converged at all fourteen corners and crossings. ac_spike and stab_lna at ss_cold then fell back to a
transient operating point, as did ac_field at L 2 µm, 8 µm and 16 µm and with a balanced nfet pair.
The pfet pair alone stayed in the cells until the pfet and nfet pseudo-resistor of R17.

1.10 nfet pseudo-resistor rectifying the field swing
----------------------------------------------------
A balanced nfet pair of 0.42/16 beside the pfet pair shows 5.5 pS at sf and 70 °C, against the
1.5 pS or so that f_low_field allows, and field_swing_hot read 2.63% at ss_hot and 4.06% at ff_hot
(field_hot). The pair's p-well sits on vcm_lna, so on the half of the tone where the output falls
below vcm the device that limits the current sees a forward body bias and conducts more. The LNA
output then shifts up by 57 mV to 95 mV, and that shift is still settling inside the 0.2 s window of
the THD fit. Shunting the middle node to vcm_lna through two antiparallel 0.42/2 nfets cut the
conductance to a third, but it left the whole swing on the outer device, and the row read 2.39% and
3.14%. A chain of two devices in each half shares the swing, and the pfet pair of L 0.47 µm shifts
the output the other way at ff_hot, so the row now reads 0.33% and 0.89% on the schematic.

1.11 Three-device nfet chain and the output offset at 70 °C
-----------------------------------------------------------
With three 0.42/16 devices in each half the chain met f_low_field and field_swing_hot, but over ten
mismatch samples of the ac_field operating point the LNA output at ss_hot lay between −432 mV and
+39 mV from vcm (σ 139 mV). At 70 °C the diffusions on inn carry the OTA offset times about 7 pS to
vcm_lna. The chain's largest current at ss_hot, about UT times its 0.06 pS, is smaller than that, so
the output runs off until the body effect of the devices supplies it. Chains of two keep σ between
18 mV and 36 mV. The 0.42/0.4 pfet pair used before showed σ 125 mV at ss_hot and 138 mV at sf,
1.62 V, 70 °C in the same run.

1.12 Operating point with the wide device inside the nfet chain
---------------------------------------------------------------
With 0.42/16 at inn and out and 0.5/20 at the middle node, ac_spike and noise_spike at ss_cold fell
back to a transient operating point, which left the LNA inputs 615 mV from vcm and read
3367 µVrms. With the two swapped, 0.5/20 at inn and out and 0.42/16 at the middle node, every bench
converges at every corner and crossing. 0.42/20 itself gives a singular operating point at ss, as in
2.5, so the outer devices are W 0.5 µm.

1.13 Stored field peak decaying through the pseudo-resistors
------------------------------------------------------------
A release of the LNA reset at a peak of the 5 mVpp, 10 Hz tone stores about 0.25 V on Cf. The row
field_swing_peak reads 2.96% (positive peak) and 2.02% (negative peak) at ff_hot on the extracted
core, and 2.25% and 1.83% with the schematic leaves (field_hot at t_reset 25 ms and 75 ms). The fit
window of field_hot starts 175 ms after the release, and at 70 °C the stored value is still decaying
there at −237 mV/s and +249 mV/s at the LNA output, which moves it by about 50 mV across the window.
A linear ramp of that size alone reads about 2% as harmonics 2 to 5. With a linear baseline added to
the fit the LNA output reads 0.25% and 0.80%.

The current of each branch on inn was measured in a schematic copy of posta_lna_fb with a 0 V source
in series with it at inn, and integrated over Cf across the window. The table below gives what each
branch moves the LNA output by across the window and its harmonics 2 to 5 after a linear baseline,
against the LNA fundamental (244 mV and 257 mV), at ff_hot.

=====================  ===============  ===============  ===============  ===============
Branch on inn          Drift, +peak     H2 to H5, +peak  Drift, −peak     H2 to H5, −peak
=====================  ===============  ===============  ===============  ===============
pfet pair              −57.4 mV         0.46%            +3.0 mV          0.11%
nfet chain             +11.8 mV         0.35%            +32.0 mV         0.60%
Weak reset XSN         +1.9 mV          0.00%            +2.0 mV          0.01%
Preset XQN             +2.0 mV          0.00%            +4.6 mV          0.08%
LNA output, measured   −47.3 mV         0.25%            +49.7 mV         0.80%
=====================  ===============  ===============  ===============  ===============

The rest of the drift (about −6 mV and +8 mV) is the diffusions on inn and the OTA input. After a
positive-peak release gn rises to 220 mV above vcm_lna, so the inn-side pfet works with its source
220 mV above its n-well, and the forward body bias raises its off current. After a negative-peak
release the output sits up to 0.45 V below the chain's p-well, and the out-side nfet, whose source
out then is, conducts more for the same reason (nb falls to −319 mV, mn to −201 mV). The junction
currents of the out diffusions flow into the wells on vcm_lna and not into inn, so they act only
through the body effect.

The junctions were also removed in groups, with the area and perimeter of the named diffusions set
to zero (the gate-edge term of the model stays). The table below gives field_hot at ff_hot.

=========================================  ============  ============
Diffusions without junction                t_reset 25m   t_reset 75m
=========================================  ============  ============
None, as drawn                             2.25%         1.83%
On inn                                     2.37%         1.66%
On the middle nodes gn, mn, na and nb      1.36%         3.69%
On out                                     2.25%         1.70%
=========================================  ============  ============

The middle-node junctions hold gn, mn, na and nb towards vcm_lna. Without them the pfet pair leaks
less after a positive release and the nfet chain more after a negative one. The junctions on inn
and out move the row by less than 0.2 points.

To see what the element would have to be, both pseudo-resistor networks (inn to out and inp to
vcm_lna) were replaced by a linear resistor in schematic copies of the cell. The table below gives
field_hot at ff_hot.

=========================================  ============  ============  ======================
Feedback element                           t_reset 25m   t_reset 75m   LNA drift, 25m and 75m
=========================================  ============  ============  ======================
pfet pair and nfet chain, as drawn         2.25%         1.83%         −237 mV/s, +249 mV/s
1.5 TΩ                                     2.95%         3.57%         −315 mV/s, +417 mV/s
5 TΩ                                       2.26%         2.63%         −237 mV/s, +288 mV/s
20 TΩ                                      0.82%         1.64%         −65 mV/s, +134 mV/s
20 TΩ, ideal reset and preset switches     0.99%         1.00%         −86 mV/s, +88 mV/s
=========================================  ============  ============  ======================

A linear element near the drawn one's small-signal value (f_low_field 0.58 Hz at ff_hot, about
1.8 TΩ) is worse, because its stored step decays faster. The row needs about 20 TΩ at 70 °C
(a field corner near 0.05 Hz), and even then only with the reset and preset switches taking no
current from inn when the output swings 0.47 V below vcm. Against the 2 pS or so of each diffusion
on inn (R17) such an element would multiply the OTA offset at the output by over a hundred. No
pseudo-resistor element was kept from this, and the cell is unchanged.

Over 30 fixed-seed mismatch samples of field_hot at ff_hot with the release at the positive peak,
on the extracted core, the row read 2.31% to 3.58% (σ 0.29%, 2.96% without mismatch) and the LNA
output centre in the window lay 17 mV to 150 mV above vcm (σ 29 mV). Every sample missed.

1.14 Feedback element changed for the stored peak
-------------------------------------------------
Two changes of the feedback element were tried on the schematic leaves, each on both inputs. In
the first the four pfets were lengthened from 0.47 µm to 0.55 µm, which cuts the pfet pair's leak
after a positive release. In the second the out-side pfet and nfet (XPN2, XNN3) sat in wells tied
to out, so that the output never forward-biases them. Outer nfets of L 30 µm could not be tried,
because the kit's nfet_01v8 bins stop at 20 µm. The table below gives field_hot (vout THD).

===========================  ==============  ==============  ==============
Variant                      ff_hot          sf_hot_rclow    fs_hot_rclow
===========================  ==============  ==============  ==============
As drawn                     2.25%, 1.83%    1.31%, 2.77%    3.91%, 1.48%
pfets L 0.55 µm              1.72%, 1.86%    1.27%, 2.78%    3.58%, 1.67%
Out-side wells on out        1.89%, 3.21%    not run         not run
===========================  ==============  ==============  ==============

Each cell gives the release at the positive peak and then at the negative peak. With L 0.55 µm
f_low_field moves from 1.59 Hz to 0.70 Hz at fs_hot_rclow and from 0.58 Hz to 0.43 Hz at ff_hot,
stays at 1.22 Hz at sf_hot_rclow, and the LNA output operating point at ss_hot moves from −13.4 mV
to −14.6 mV from vcm (a copy of ac_field that also prints the LNA output level, no mismatch). The negative-peak
release is unchanged, because the nfet chain sets it. With the out-side wells on out, each of
those wells forward-biases the device's middle-node diffusion (gn or nb) whenever out moves the
other way, and that current reaches inn through the chain, so both releases get worse. Neither
change was kept.

1.15 Hold phase after the LNA reset
-----------------------------------
A hold phase keeps a conductance across Cf after the reset, so that the stored peak is averaged
away before valid rises. The records c4 (benches/records/field_hold.sp) place an ideal balanced
element across Cf of the schematic LNA, I = ihold tanh(v/80 mV), whose bound falls from 10 pA by
e every 27 ms from the release to 195 ms and is zero after that, with the fit window of field_hot
unchanged. The records c5 (benches/records/field_hold_mos.sp) use a balanced nfet_01v8 pair of
0.42/8 in the vcm_lna well instead, with a floating gate drive from the deck that starts at vrst
above the common source and falls by 0.3 V over the same time. The records c6
(benches/records/field_hold_cmos.sp) add a balanced pfet_01v8 pair of 0.42/8 beside it, whose
floating drive stands 0.3 V further on and falls with the nfet one. The table below gives
field_hot (vout THD) with each hold.

===========================  ==============  ==============  ==============  ==============
Hold                         ss_cold         ff_hot          sf_hot_rclow    fs_hot_rclow
===========================  ==============  ==============  ==============  ==============
None                         0.03%, 0.17%    2.25%, 1.83%    1.31%, 2.77%    3.91%, 1.48%
Ideal balanced (c4)          0.12%, 0.04%    0.78%, 0.31%    2.71%, 2.44%    2.49%, 3.43%
nfet pair in vcm_lna (c5)    not run         1.87%, 1.48%    not run         not run
nfet and pfet pairs (c6)     0.04%, 0.04%    0.46%, 0.67%    0.93%, 1.54%    1.36%, 1.68%
===========================  ==============  ==============  ==============  ==============

Each cell gives the release at the positive peak and then at the negative peak. The crossing
columns come from the same decks at the corners of reports/crossings.toml. The ideal hold
leaves −32 mV and +41 mV of the peak stored at ff_hot and ±89 mV at ss_cold, and at ff_hot a
release at 37.5 ms, 50 ms and 62.5 ms reads 0.39%, 0.64% and 0.77%. It meets the row at both of its
corners, but only inside the 170 ms before the window, so valid would be held low for about 3400
clock cycles after every LNA reset in the field range. At sf_hot_rclow and fs_hot_rclow it does not
help, because there the pseudo-resistors already rectify the live swing (field_swing_hot at the
crossings, doc/crossings.rst). The nfet pair of c5 rectifies the swing itself. Its common source
follows the lower of inn and out, so the out-side device conducts with its body forward-biased, and
the hold leaves the output 105 mV to 116 mV above vcm at either release. The pfet pair of c6
rectifies the other way, because its common source follows the higher of inn and out. With the
pfet drive 0.2 V, 0.3 V, 0.35 V and 0.4 V beyond the nfet one, a positive-peak release at ff_hot
leaves the output +115 mV, +69 mV, −46 mV and −161 mV from vcm (1.74%, 0.46%, 1.01% and 1.75%).
At 0.3 V the complementary hold meets the row at ss_cold and ff_hot on the schematic, and reads
0.61% and 0.24% at ss_hot. The balance is set by the ratio of the pfet and nfet currents, so at the
skewed processes it leaves the output 138 mV to 162 mV high (sf_hot_rclow) and 154 mV to 165 mV
low (fs_hot_rclow), and both crossings miss. A hold built from c6 needs two floating gate drives
that track each other over process and temperature and step the current down over more than two
decades, two more diffusions on inn and on inp, and valid held low for about 170 ms in the
controller. None of this is built, and the cells and controller are unchanged.

The same two decks were run once on the extracted core at ff_hot (signoff/posta.toml with the
deck added as a bench, not kept). The ideal hold read 0.92% and 1.24%, and the complementary hold
1.66% and 0.88%, for the positive and the negative peak. On the extracted core the live swing alone
reads 0.89% at ff_hot (field_swing_hot), so a hold leaves almost no room there even when it
removes the stored peak.

1.16 Field distortion read with the drift of the LNA output
-----------------------------------------------------------
field_hot fitted a constant and harmonics 2 to 5 over its last 200 ms. After a release at a field
peak the stored step decays through the pseudo-resistors inside that window, and a straight drift
of 50 mV alone reads about 2% there, so the row measured the decay and not the waveform. The fit now
carries a straight baseline (``measure.drift_fit``), and the LNA output's centre and drift rate in
the window are figures of their own. The plain fit stays printed as field_thd_raw_pct.

``signoff sim`` of field_hot on revision 135aa89 (extracted LNA leaves) gives the figures below.

=========  ============================  =======================  =======================  ============
Corner     Zero crossing, fit (plain)    Positive peak (plain)    Negative peak (plain)    LNA centre
=========  ============================  =======================  =======================  ============
tt         0.35% (0.35%)                 0.07% (0.37%)            0.33% (0.57%)            8.7 mV
ss_cold    0.17% (0.15%)                 0.03% (0.07%)            0.28% (0.28%)            0.6 mV
ss_hot     0.61% (0.76%)                 0.42% (2.37%)            0.81% (1.24%)            −11.7 mV
ff_hot     1.00% (0.89%)                 0.96% (2.96%)            0.82% (2.02%)            −5.6 mV
ff_cold    0.21% (0.25%)                 0.10% (0.17%)            0.45% (0.48%)            3.8 mV
=========  ============================  =======================  =======================  ============

field_swing_peak is met at every corner, and field_swing_hot and field_lna_center now run at every
corner too. The live tone at ff_hot reads 0.999% with the baseline, against 0.89% with the plain
fit, so the margin there is gone. Over 30 fixed-seed mismatch samples of field_hot at ff_hot
(``signoff sim --samples 30``, release at a zero crossing) the THD ran from 0.90% to 1.35% (σ 0.10%)
and 12 samples exceeded 1%, and the LNA centre lay 0.1 mV to 47 mV from vcm (σ 10.6 mV) with 3
samples past 25 mV. The 70 °C crossings are in doc/crossings.rst, Section 4.6. The cause is the
pseudo-resistors' rectification when hot, which no change of the element has removed (1.13 and
1.14), and these misses are listed in signoff/pending.

1.17 Field highpass moved to a DC servo
---------------------------------------
The pseudo-resistors across Cf set the field highpass and rectified the field swing at 70 °C
(1.13 to 1.16). Their current at a 0.25 V, 10 Hz output swing must stay small against Cf's 2.4 pA,
and their nonlinear part smaller still, and no pseudo-resistor alone does both at the skewed hot
crossings. Three routes were weighed with a first calculation.

=========================================  ===================================================
Route                                      First calculation
=========================================  ===================================================
Switched-capacitor servo                   Corner a capacitor ratio times a clock, but .ac and
                                           .noise see it frozen with the clock held, so
                                           f_low_field and the field noise would need
                                           transients of a clock pin and seconds of record
Continuous-time servo, bias-set Gm         For a 1 Hz corner with Csv = 4 Cf and Cint = 20 pF,
                                           Gm = 2π · 1 Hz · Cint · Cf/Csv = 31 pS, a weak-
                                           inversion pair near 30 pA with a 16 to 1 output
                                           mirror. Gm follows 1/(n UT), about 25% over 0 °C to
                                           70 °C, and .ac and .noise describe it exactly
Current-limited element across Cf          I_b near 0.07 pA for a 1 Hz corner, under the
                                           0.1 pA or so that one diffusion leaks at 70 °C
=========================================  ===================================================

The continuous-time servo was chosen. An ideal transconductor was tried first in schematic copies at
fs_hot_rclow, where field_hot read 2.01% with the pseudo-resistors across Cf. With the servo's
return element from inn to the integrator output in place of the element across Cf, the live tone
read 0.04% with a linear transconductor, 0.14% with a tanh of 0.35 V range and 0.32% with a plain
weak-inversion pair (tanh of 70 mV), so the servo senses out directly, without an attenuator.

posta_lna_sv holds the servo. Its pair compares out with vcm_lna and drives vint, which returns to
inn through Csv (four units of Cf) and, for DC, through two diode-connected pfets in antiparallel.
The element across Cf is gone, so inn has no DC path except this return, and the return carries
only the leakage of inn at a few millivolts. The servo corner is (Csv/Cf) · Gm/(2π Cint).

Because the return element carries DC, the integrator never ramps to feed the pseudo-resistors as in
a servo that returns through Csv alone. Its DC gain is bounded by the junctions on vint and the
output conductance of its mirrors: with out and inn held at their levels the integrator reads
47 dB at tt and ss_cold, 32 dB at sf_hot_rclow and 29 dB at ff_hot (an AC current into vint of the
model's servo deck, schematic leaves, revision 035ce0e). The preset ties vint to vcm_lna with the
LNA's own preset.

Every locked row sees the servo as it is. f_low_field is the −3 dB corner of ac_field, and the field
and spike noise come from .noise. The servo's output current noise is a term of the noise model
(its own noise run into vint, times the transimpedance from vint to the LNA output), 3 nVrms of
2.77 µVrms at tt. stab_lna breaks the servo loop at its sense input in each state of the reset
sequence, with the LNA's own loop closed. In the run the servo loop crosses one at 0.61 Hz to
0.89 Hz with 77° to 89° of margin, and with the reset on or in preset its gain stays 32 dB or more
under one (tt, ss_cold and ff_hot, schematic).

With the leaves extracted (``signoff sim`` over 30 fixed-seed mismatch samples, ac_field on
revision 5456792 and field_hot on 098e6df) ac_field put the LNA output 9.0 mV below to 4.5 mV above vcm at tt
(σ 2.8 mV) and 15.6 mV below to 8.3 mV above at ff_hot (σ 5.6 mV), with f_low_field from 0.64 Hz
to 1.02 Hz and from 0.40 Hz to 0.66 Hz. field_hot at ff_hot, released at a zero crossing, read
0.17% to 0.27% (σ 0.03%) with the LNA centre 0.5 mV to 23.4 mV from vcm (σ 5.3 mV), against 0.90%
to 1.35% and up to 47 mV with the pseudo-resistors across Cf (1.16). The servo pair was first
W 4, L 4, and over 30 samples at tt on the schematic the output then lay 14 mV below to 10 mV
above vcm (σ 5.8 mV), with one sample of field_hot at ff_hot 25.5 mV from vcm. Larger mirrors
halved that but put a pole near 25 Hz on each 16-unit diode, which raised the 10 Hz gain by up
to 0.4 dB, so only the pair grew, to W 8, L 8.

1.18 Servo return element in two sections
-----------------------------------------
The first return was two of the former elements in series. At ff_hot the LNA output sat at the top
rail. The middle node's four diffusions leak to their vcm_lna wells about as much as inn's, so the
section on vint carried the servo's current into the wells instead of into inn, and the servo could
not supply it. The return is one section.

1.19 Return element with its well on its middle node
----------------------------------------------------
A balanced pfet pair with its n-well on its own middle node put both diffusions of each device inside
the element, and the operating point converged at every corner and crossing. With the n-well's
junction to the substrate modelled (``diode_ps2dn`` of 11.1 µm², 2.4 pA at ff_hot) the middle node
fell and every 70 °C corner failed. No well sits on a teraohm node, so the wells are on vcm_lna.

1.20 Operating point with a floating middle node
------------------------------------------------
With the balanced pfet pair and nfet chain as the return, wells on vcm_lna, ngspice found no
operating point at sf_cold_rclow, fs_cold_rchigh, ff_cold_rchigh and ss_cold_rclow: gmin and source
stepping failed and the transient fallback left inn about 0.58 V from vcm. With an ideal
transconductor and a 700 GΩ leak across Cint in place of the servo's transistors it still failed at
sf_cold_rclow or fs_cold_rchigh, and with a linear 2 TΩ return it converged, so the element's
floating middle nodes were the cause. Loosening reltol to 1e-2 found
the operating point but left the band stage wrong at ss_cold_rclow, so it was not kept. Two
diode-connected pfets in antiparallel have no middle node, and every corner and crossing converges
at the configuration's tolerances.

1.21 Junctions on vint
----------------------
With the antiparallel pair the LNA output sat 34 mV from vcm at sf_hot_rclow (ac_field). The
element is weakest there, so vint stood 62 mV above inn to pass a few femtoamperes, and its two
diffusions on vint, forward biased into the vcm_lna well by that much, drew 0.49 pA that the servo had
to supply from its 2 pA output. The two devices now share their vint diffusion, and the output sits
1.7 mV from vcm at sf_hot_rclow.

1.22 Highpass peaking from the return element
---------------------------------------------
The return element and Csv make a zero at G/(2π Csv), and the highpass peaks once the zero passes
half the servo corner. With L 0.47 µm (the element of 1.19) the fs crossings at 70 °C peaked near
1 Hz, and f_high_field, read against the peak, fell to 112 Hz and 98 Hz. Csv is four units and the
element 0.65 µm long, which leaves the passband within 0.05 dB. A weaker return leaves too little
at sf and 70 °C (W 0.84 µm, L 0.8 µm railed the output at sf_hot_rclow), and diode-connected nfets
in the same place conduct far too much when hot (f_high_field near 3 Hz, the response one large
peak).

1.23 Servo divider copied low after extraction
----------------------------------------------
The first drawing of posta_lna_sv (revision 23b99e9) had the divider top XBP0 as one 5 µm finger.
XBP0 copies the OTA's bias diode XMB, which is drawn as two 2.5 µm fingers, and the narrower fingers
have a lower threshold. With the extracted leaves the whole servo bias ran about 30% low at tt (b0
at 399.5 mV against 411.9 mV with the schematic leaves, st 24 mV lower), and f_low_field read
0.646 Hz against 0.903 Hz (ac_field at tt). XBP0 is now drawn as two 2.5 µm fingers of L 20 µm
(revision b680ece), and f_low_field reads 0.880 Hz with the extracted leaves.

2. Band-setting stage
=====================

2.1 Open-loop gain of 47 dB
---------------------------
The nfet Early voltage is about 10 V at these currents whatever the length. Each pair device carries
an lvt device on the same gate as a self-cascode, which gives 69 dB to 71 dB.

2.2 Field-range operating point at ss_cold
------------------------------------------
A PMOS pseudo-resistor above 1e16 Ω is weaker than the simulator's junction gmin on the summing
node, so the DC loop opened. The stage uses an NMOS diode pair (0.5/8), 0.17 TΩ at ff_hot to 32 TΩ
at ss_cold.

2.3 Out-side diffusions in vcm wells
------------------------------------
Diffusions on the output side of the pseudo-resistor and reset switch sat in p-wells on vcm. At
70 °C a forward bias of 0.4 V drew 1.3 nA to 2.5 nA, against a field tail of 5.5 nA. Their halves on
the output side now sit in wells tied to out, and the same split was made on the ph2 switch, whose
distortion at ±0.45 V fell from 3.0% to 1.95% at ss_hot.

2.4 Field slew rate and spike corner
------------------------------------
With a 4 nA field tail and a feedback factor of 0.49 the field slew rate was 0.24 V/ms. An extra
5 pF on the field Cf2 sn plate sets the feedback factor to 0.4 and the tail is 5.5 nA, giving
0.27 V/ms to 0.37 V/ms. The spike tail was raised from 60 nA to 80 nA because the stage's corner was
6.1 kHz at ss_hot with the real output load.

2.5 Singular operating point with 0.42/20 stacks
------------------------------------------------
Stacks of nfet_01v8_lvt at W 0.42 µm, L 20 µm gave a singular operating point at the ss corners.
The field pair stacks use W 0.5 µm.

2.6 Output held above the pair's tail
-------------------------------------
A 500 µV tone at 1 kHz in the spike range read 2.1% THD at tt, 3.5% at ss_hot and 4.5% at ff_hot
in the held samples, and the band-stage output alone carried the same (2.0%, 3.5% and 4.3%). The
OTA's output was the drain of the pair's inverting side, so out could fall only a little below the
pair's tail, which sits one pair Vgs below vcm. The output now comes from mirrors alone. Each pair
side works into a pfet diode, and out is driven by a pfet mirror and a self-cascode nfet sink. The
stage draws its tail current twice, 80 nA more in the spike range and 5.5 nA more in the field
range. The same tone then reads 0.03% (tt), 0.28% (ss_cold), 0.10% (ss_hot) and 0.06%
(ff_hot), and the band-stage phase margins stay at 91.4° (spike) and 89.4° (field) or more.

2.7 Pseudo-resistor well forward biased by out
----------------------------------------------
The out half of the pseudo-resistor sat in a p-well on out, and its middle node pm follows the
lower of sn and out. With out at vcm + 0.5 V at 70 °C that well forward-biased pm's diffusion by
about 0.5 V and drove current through the sn half into the summing node. Both halves now share one
isolated p-well on pm, which never forward-biases either diffusion. In field_hot (release at a zero
crossing) the band-stage output then follows the inverted LNA output level. With the former wells
its centre moved by 6.4 mV (ff_hot) and 3.7 mV (ss_hot) in 0.1 s beyond the LNA's own drift, and
with the well on pm by 0.2 mV and 0.1 mV. The row field_swing_hot moved from 0.93% to 0.89% at
ff_hot and from 0.57% to 0.76% at ss_hot. At ss_hot the LNA output itself reads 0.73%, and the
former wells' drift had cancelled part of the LNA's own drift in the fit.

2.8 Field range flat near 28 dB above 1 kHz
--------------------------------------------
In the field range the gain from the tissue flattened near 28 dB above 1 kHz, 27.1 dB to 27.4 dB at
5 kHz and 26.2 dB to 26.8 dB at 10 kHz over the five corners (ac_field on revision 56af5b3, LNA
leaves extracted). Spikes then reached the field output and folded at the 20 kHz sampler. Above
the field pole the field pair's current is small against the current through Cf2, so out follows
sn through the divider of Cf2 and the load. The plateau is Cin2/(Cin2 + Cf2 + Cp) ·
Cf2/(Cf2 + CL), about 0.4 × 0.5 or −14 dB with the 10 pF load, against −12.7 dB read at 5 kHz at
tt.

For a load much larger than Cf2 the plateau equals ωp·Cf2/gm, the field pole over the right-half-plane
zero gm/(2π·Cf2), which lies near 750 Hz with the pair's 47 nS. The pole must stay between 100 Hz
and 300 Hz, and Cf2 is set by the 0 dB field gain against Cin2. A larger load therefore lowers the
plateau only with the same factor of gm: 8 dB needs 2.5 times the field tail, which posta_bias
sets, or a field-only output mirror of that ratio, and 15 pF more load. A cancelling path, a
follower driving the out plate of the field Cf2 so that its current does not reach out, needs a
bias of its own and still leaves the feedthrough of the 0.96 pF spike Cf2. A lowpass between out
and the buffer needs no current and no more capacitance, so it was chosen.

The field load is now split. 1.3 pF stays on out and 4 pF sits behind 74 MΩ of 2 kΩ/sq poly
(res_xhigh_po, 0.35 µm by 9968 µm), and the buffer takes the node between them (lowpass). Below the
RC's 540 Hz both capacitors load the field pair and set the field pole, and above it the
feedthrough at out, now near 33 dB from the tissue, is filtered by the RC. In the spike range the
RC is opened at both ends and parked on vcm, and a switch joins lowpass to out.

The split was chosen from copies of the ac_field deck of revision 56af5b3 at ss_cold, ss_hot,
ff_hot and ff_cold, with the load edited in place and the resistor in eight segments. The table
gives the lowest upper corner and the highest gain at 5 kHz of each split.

=============  =============  ==========  ===================  ======================
Load on out    Behind R       R           Lowest f_high_field  Highest gain at 5 kHz
=============  =============  ==========  ===================  ======================
10 pF          none           none        125.7 Hz             27.4 dB
2.5 pF         5.0 pF         63 MΩ       113.9 Hz             14.2 dB
1.3 pF         5.0 pF         63 MΩ       121.7 Hz             15.4 dB
1.3 pF         4.0 pF         63 MΩ       138.3 Hz             17.1 dB
1.3 pF         4.0 pF         74 MΩ       132.0 Hz             15.8 dB
none           5.0 pF         63 MΩ       130.0 Hz             16.7 dB
none           4.0 pF         84 MΩ       134.5 Hz             16.0 dB
=============  =============  ==========  ===================  ======================

The split of 1.3 pF and 4 pF behind 74 MΩ keeps the lower field corner above its former lowest
value and leaves 4 dB to the row field_stop.

The table below gives ac_field at the five corners before (revision 56af5b3) and after
(revision b09d3d2), both with the LNA leaves extracted.

=========  ===================  ===================  ===================  ==================
Corner     Gain at 5 kHz        Gain at 10 kHz       f_high_field         Gain at 10 Hz
=========  ===================  ===================  ===================  ==================
tt         27.34 → 13.28 dB     26.58 → 6.59 dB      141.9 → 156.8 Hz     39.99 → 39.99 dB
ss_cold    27.24 → 11.06 dB     26.42 → 4.28 dB      125.7 → 131.7 Hz     39.88 → 39.88 dB
ss_hot     27.11 → 10.94 dB     26.18 → 4.04 dB      132.0 → 143.1 Hz     39.88 → 39.88 dB
ff_hot     27.29 → 15.56 dB     26.57 → 8.97 dB      176.9 → 204.4 Hz     40.11 → 40.11 dB
ff_cold    27.41 → 15.68 dB     26.76 → 9.17 dB      154.8 → 172.9 Hz     40.05 → 40.05 dB
=========  ===================  ===================  ===================  ==================

The table below gives the other rows that the band stage can move, at tt and at the corner where
each has least margin, before (revision 56af5b3) and after (revision b09d3d2). tone_swing,
stab_buf and channel_modes before are the sign-off run of revision 30c62cd, whose circuits are
those of 56af5b3.
field_swing_peak is the release at the positive peak.

================  =========  ==============  ==============
Row               Corner     Before          After
================  =========  ==============  ==============
f_high_spike      tt         8651 Hz         8626 Hz
f_high_spike      ss_hot     6990 Hz         6970 Hz
gain_spike        tt         60.13 dB        60.13 dB
gain_spike        ff_cold    60.30 dB        60.29 dB
thd_spike         tt         0.030%          0.039%
thd_spike         ss_cold    0.081%          0.086%
thd_spike_swing   tt         0.100%          0.081%
thd_spike_swing   ss_cold    0.274%          0.280%
pm_bpf_spike      tt         91.48°          91.47°
pm_bpf_spike      ff_hot     91.30°          91.29°
pm_bpf_field      tt         89.55°          96.72°
pm_bpf_field      ff_cold    89.45°          96.08°
pm_buf            ff_cold    64.42°          64.39°
noise_spike       tt         2.778 µVrms     2.778 µVrms
noise_spike       ff_hot     3.051 µVrms     3.051 µVrms
noise_field       tt         1.823 µVrms     1.822 µVrms
noise_field       ss_hot     1.925 µVrms     1.923 µVrms
field_swing_hot   tt         0.352%          0.351%
field_swing_hot   ff_hot     0.9988%         0.9992%
field_lna_center  ss_hot     11.70 mV        11.70 mV
field_swing_peak  ff_hot     0.956%          0.955%
function_modes    tt         39.72 dB        39.77 dB
================  =========  ==============  ==============

The field phase margin rises, lowest now 95.4° at ff_hot, because out carries less load above the
RC's zero. field_swing_hot at ff_hot stays the LNA's own distortion (1.16) and keeps 0.0008% to its
limit.

The body of res_xhigh_po is a behavioural resistor in the kit's model and makes no noise in ngspice,
so noise_field leaves the resistor out. With a linear 73.5 MΩ in its place noise_field at ss_hot
reads 1.9266 µVrms against 1.9234 µVrms (revision b09d3d2). That is the 0.12 µVrms at the tissue
that 4kTR over 1 Hz to 100 Hz behind 40 dB gives, added in quadrature.

Over 30 fixed-seed mismatch samples at tt (``signoff sim --samples 30``, revision b09d3d2) the gain
at 5 kHz lies between 13.18 dB and 13.31 dB and at 10 kHz between 6.43 dB and 6.65 dB. f_high_field
lies between 145.0 Hz and 167.1 Hz and the gain at 10 Hz between 39.93 dB and 40.00 dB. One sample
needed source stepping for its operating point, and none fell back to a transient one. At the
thirteen crossings (doc/crossings.rst, Section 4.8) every ac_field figure is met.

2.9 Field lowpass on the spike output
-------------------------------------
With the RC left on out behind the spike-range switch, ac_spike read 5818 Hz at ss_hot against
6990 Hz, because the poly's 0.3 pF to substrate hangs on out through the resistor's own length. The
RC is now opened at both ends in the spike range, which gave 6894 Hz. Its switches and the bypass
are 0.42/0.15 devices and the lowpass wire is 2 fF, which gives 6970 Hz.

2.10 Operating point over mismatch with the segmented resistor
---------------------------------------------------------------
With the lowpass resistor drawn as eight 9.2 MΩ segments, 11 of 30 mismatch samples of ac_field at
tt printed "out of range for ^" in the resistor's body before gmin stepping, which voids a run. The
nodes between the segments are held by the kit's behavioural body alone, whose voltage coefficient
turns negative at a few kilovolts, so a wild first Newton step runs away there. The resistor is one
device now, and none of the same 30 samples prints an error. A drawn resistor's segments will need
the same check on their extracted netlist.

3. Buffer
=========

3.1 Tail in triode at vcm − 0.45 V
----------------------------------
With a 40/1 pair the tail's Vds − Vdsat was −12 mV at vcm − 0.45 V, ss_cold, because the pair's
Vgs at 125 nA is 0.35 V there. The pair is now 80/1, which lowers Vgs by 16 mV and gives +3.8 mV
(buf_range record).

3.2 Tail in triode at vcm − 0.5 V
---------------------------------
The 80/1 nfet_01v8_lvt pair of 3.1 kept 4 mV of tail margin at vcm − 0.45 V at ss_cold and none at
vcm − 0.5 V. The input is now a complementary pair of 125 nA each. A pfet_01v8_lvt pair (80/1, in
an n-well on its common source) takes the lower half of the range and folds its currents through
nfet_01v8_lvt mirrors onto the nfet pair's load. Near vcm both pairs conduct, with about the gm of the
former 250 nA nfet pair, so the loop keeps its margin there. In the buf_range record at ss_cold the
follower error is 0.51 mV at vcm − 0.5 V, where the pfet tail keeps 862 mV, and −1.77 mV at
vcm + 0.5 V, where the nfet tail keeps 953 mV. stab_buf reads 65.2° or more at the five corners
and 64.5° to 69.0° over 30 mismatch samples at tt.

3.3 Upper input range short at sf, 0 °C
---------------------------------------
With the pairs of 3.2, a 500 µV tone at 1 kHz in the spike range (tone_swing) read 2.50% THD at sf,
1.62 V, 0 °C with low resistance and capacitance and 1.81% with high ones. The band-stage output
read 0.45%, and the top of vout flattened at 477 mV above vcm against 521 mV at the band stage. In
the buf_range record at sf_cold_rclow the follower error was −0.19 mV at vcm + 0.3 V and −28.4 mV
at vcm + 0.5 V, while the nfet tail still kept 972 mV. The nfet pair itself was in triode. The
mirror diode of the slow pfet needs a Vsg of 0.55 V when cold, stage1 sits 50 mV lower still
once the pfet pair is off and the load current falls, and the lvt pair's Vgs was only 0.30 V, so
the pair's Vds was 10 mV at vcm + 0.5 V.

The nfet pair is now nfet_01v8 (80/1) with its body on vss. Its Vgs grows with the input through
the body effect, to 0.53 V at vcm + 0.5 V, and its Vds there is 0.24 V at sf_cold_rclow. Its
tail keeps 293 mV at vcm at ss_cold and leaves saturation below about vcm − 0.35 V, where the pfet
pair carries the input alone. The isolated p-well of the former pair is gone.

The attempts are listed below, with the follower error of buf_range at sf_cold_rclow.

=======================================  ==============  ===============  ========================
nfet pair                                Error, +0.5 V   Error, +0.55 V   Result
=======================================  ==============  ===============  ========================
nfet_01v8_lvt, body on source (3.2)      −28.4 mV        not run          tone_swing 2.50%
nfet_01v8, body on source                −2.28 mV        −8.80 mV         tone_swing 0.49%
nfet_01v8, body on source, load 20/1     −1.08 mV        not run          dropped
nfet_01v8_lvt, body on vss               −1.73 mV        −2.62 mV         tone_swing 0.38%
nfet_01v8, body on vss                   −1.28 mV        −1.42 mV         kept
=======================================  ==============  ===============  ========================

The wider mirror load (20/1, with the output device at 160/1 to keep the ratio of 8) helped at
sf_cold_rclow, but at fs_hot_rclow it raised the follower error at vcm − 0.5 V from 3.33 mV to
15.6 mV, so it was dropped. With the kept pair tone_swing reads 0.36% at sf_cold_rclow and 0.34%
at sf_cold_rchigh, and 0.07% (ff_cold) to 0.27% (ss_cold) at the five corners. stab_buf reads
64.4° (ff_cold) to 68.7° at the five corners, against 65.2° to 68.8° before, and its crossover
at ff_cold moves from 223 kHz to 234 kHz.
Over 30 mismatch samples at tt it reads 63.3° to 69.1°. The bias block and buffer draw 8.12 µW at
tt, as before, and the input noise moves by 3 nVrms or less (noise_spike 3.60 µVrms and
noise_field 2.64 µVrms at ss_hot).

With the kept pair tone_swing at fs_hot_rclow rises from 0.34% to 0.47%, and its tail leaves
saturation near vcm − 0.45 V there, against below vcm − 0.5 V before. The lvt pair with its body on vss reads 0.38% there and 0.38% at
sf_cold_rclow, but it has not yet been run at the other crossings and corners. field_hot released
at the negative peak reads 1.12% at sf_cold_rclow and 0.87% at sf_cold_rchigh, against 2.36% and
1.98% before, and the LNA output alone reads 1.20% and 0.94% in the same runs, so what remains of
that miss is no longer the buffer's. At the five corners field_swing_peak reads 0.07% and 0.28% at
ss_cold (0.10% and 0.26% before) and still 2.96% and 2.02% at ff_hot.

4. Bias and benches
===================

4.1 Bias ratios from device width
---------------------------------
A W 1 µm sink mirrored from a W 2 µm reference gave 217 nA instead of 250 nA. Every ratio in
posta_bias is now a count of identical units.

4.2 Link resistor in the loop breaks
------------------------------------
The stability benches first renamed the broken node through a 1 mΩ resistor. Beside junctions at
gmin 1e-15 S that conductance ratio stopped every operating point with the LNA reset on, and the
transient fallback gave a phase margin of 20°. The series injection source now drives the network
node directly.

4.3 Change time read from a file
--------------------------------
channel_modes first wrote the time of the range change to a file, and the figure script read the
index column of that file. The script now finds the change on the falling edge of mode.

4.4 Operating point with the bench clock low
--------------------------------------------
sweep_spike stopped at ss, 1.62 V, 0 °C with low passives after gmin stepping, source stepping and
the transient fallback had all failed ("timestep too small"), so f_low_spike had no value. The bench
clock started low, which opens the sampler and leaves its 2 pF held node behind off switches at the
operating point. With the clock low, an operating point alone needed source stepping or the
transient fallback at ss and sf, 0 °C, low passives. With the clock high it converged by dynamic gmin
stepping at all five corners and thirteen crossings. The clock now starts high with the same edges,
and f_low_spike is 288.8 Hz at that crossing.

4.5 Bias ratios set with m
--------------------------
The band-stage tails and the reset-gate level are set with m on kit devices (m of 8, 11, 20, 25,
48 and 200). The kit scales a device's mismatch by the square root of its area times mult, and m
leaves mult at 1, so each group draws the spread of one unit as one value, which overstates the
spread of a ratio. With every unit repeated at the same sizes and counts, the currents at tt are
unchanged (tail_s 78.73 nA, tail_f 5.503 nA, 1.251 nA into vrst), and 30 fixed-seed samples of
ac_field at tt gave an upper field corner of 154 Hz to 179 Hz (σ 6.8 Hz) against 142 Hz to 184 Hz
(σ 10.8 Hz) with m. A version with the reset-level mirror in two steps gave 1.218 nA. In tone_spike
over 30 samples at tt on that version, 29 samples read 60.09 dB to 60.15 dB (σ 0.013 dB) and 0.038%
to 0.22% THD. Sample 8 stayed locked after power-up with the LNA output at 1.78 V and vcm_lna
lifted from 0.76 V to 1.08 V by the LNA output junction in the vcm_lna well (42.8 dB, 79.9%).

With the first-cut LNA, whose inputs settled to a 250 nA replica through 1 GΩ, both repeated
netlists moved operating points onto the transient fallback at the crossings at 0 °C. With the
LNA inputs at vcm and the preset in place, the 1:200 step written out as 200 instances converged
without a note at every crossing of ac_field, ac_spike, noise_field, stab_lna and stab_bpf that
was tried (ss_cold_rclow, sf_cold_rclow, sf_cold_rchigh, ff_hot_rchigh, fs_hot_rclow), but it
doubled the transient time (tone_spike at tt 180 s against 91 s on one core).

Fix: each group stays one instance, written m=n mult=n. The kit's mismatch terms divide by
sqrt(W*L*mult), so the group draws the spread of n units, and nothing else in the device changes.
Over 30 fixed-seed samples of ac_field at tt on the extracted LNA leaves the upper field corner
spread σ 7.2 Hz with mult against 12.0 Hz with m alone, close to the 6.8 Hz of the written-out
units, at the run time of the m form.

4.6 Transient benches past their time-outs
------------------------------------------
A whole sign-off run made while the crossings ran on the other cores stopped tone_spike,
sweep_spike, channel and channel_modes at their time-outs of 4, 5, 5 and 12 minutes. The repeated
bias units of that revision made each transient about twice as long (tone_spike at tt on one core,
180 s against 91 s with m). The bias units went back to m (Section 4.5), and the benches'
minutes were set from timed runs under load (6, 8, 8 and 20), in which the clean CI run finished
the channel's rows in 553 s on 8 cores.

4.7 Transient benches past their time-outs on a slower machine
--------------------------------------------------------------
A clean-clone CI run of revision 268a819 stopped tone_spike, sweep_spike, channel and channel_modes
at their time-outs of 6, 8, 8 and 20 minutes at most corners, and the spec stage took 2394 s. The
circuits were not the cause. The same tone_spike deck at tt, run alone on one core with ngspice,
took 4 min 39 s with the bias units of W 2, L 8 and 4 min 28 s with the former W 1, L 4 units
(23219 and 23206 time points), against 91 s on the machine where the minutes were set. The minutes
of those benches and of tone_swing, whose runs took 4.5 minutes in the same CI run, were raised to
15, 20, 20, 30 and 15.

The next clean-clone run (revision e294804, 2566 s for the spec stage) met every row that ran, but
channel_modes at tt passed the 30 minutes that one signoff run may take, and stab_lna at ss_cold
its 1 minute, which is now 3. channel_modes simulates 66.3 ms of the channel, and on this machine
it needs a shorter deck or a faster machine. Its row function_modes is not measured here.

5. Controller
=============

5.1 Standard-cell controller too slow for the channel benches
-------------------------------------------------------------
The routed controller (rtl/posta_ctrl.sv through flow/run_flow.sh) first held 1450 kit transistors,
and every one of them is a BSIM4 instance with its body resistor network, so the matrix grew to about
7800 equations. A 0.6 ms run of the controller alone took 27.6 s at tt (789 time points, 7.4 Newton
iterations each, two thirds of the time in device loading), and channel at tt with the controller did
not finish within its 8 minutes. KLU cut a run to 18.6 s. The flow now synthesises for area, keeps
the state binary, leaves the ports unbuffered and builds the clock tree from clkbuf_2 without dummy
loads, which brings the block to 1124 transistors.

The solver settings that the cells need (Section 5.2) make the controller dearer still. The first
2.5 ms of channel at tt were run twice on one core, on posta_core as the bench drives it and on
posta_channel with the marked clock, reltol 1e-4 and bypass, both with the extracted LNA leaves and
without KLU. The table gives the solver's counts.

=============================  ===========  =============
2.5 ms of channel, tt          posta_core   posta_channel
=============================  ===========  =============
Run time                       23.9 s       524 s
Accepted time points           4760         15290
Newton iterations              25134        94918
Device loading                 16.4 s       284 s
Matrix factoring               3.8 s        128 s
=============================  ===========  =============

Each iteration loads in 3.0 ms instead of 0.65 ms, and the tighter reltol triples the time points,
so the 15 ms of channel would take about 50 minutes against the bench's 8. The whole channel
bench on posta_core took 148 s at tt on one core (signoff sim, 29140 time points: gain 60.14 dB,
start-up 5.33 ms, lna_release 0.378 mV, 15.46 µW). channel and channel_modes therefore keep
driving posta_core, and the controller's cells are judged by ctrl_cells alone.

5.2 Standard-cell controller restarting its sequence
----------------------------------------------------
In ctrl_cells at tt (23 ms from a supply ramp, one sample), the 1124-transistor netlist released
rst_pre at 4.35 ms instead of 1.80 ms, asserted it again at 5.38 ms and never released rst_lna,
while the same routed netlist passes the model bench in Icarus. The netlist is not at fault. Every
cell pin, VPB and VNB included, is joined by name as the kit's cell netlist orders them, and the tie
cell and every SPEF net are kept. Runs of the deck cut to 0.6 ms, with the internal nodes of the
flops saved, showed two faults of the simulation instead.

First, ngspice drops the breakpoint at the end of some clock edges. At the first corner of each
period a PULSE source counts whole periods with a floor that rounds down at some periods, so it
then asks for a breakpoint within the minimum break of the present time, which is ignored. The bench
clock alone into an RC missed 125 of 2799 falling edges in 70 ms, the first at 275 µs and 425 µs. In
the controller run the step that began at 425 µs lasted 5.98 ns and took the whole 5 ns edge, and
count_2 changed on that falling edge.

Second, where both breakpoints were in place, flops still changed on falling edges at reltol 1e-3.
At 125 µs, 5 µs after rst_n rose, a step of 1.3 ns at the start of a falling edge moved the master
latch of the reset synchroniser from 1.8 V to 0.73 V and its slave from 0 to 0.84 V while the flop's
own clock was still high, and the next steps resolved both the wrong way. The toggling count_0 was
then clocked on every falling edge. The leaf clock's overshoot (1.93 V in these runs) comes from the
same coarse steps at an edge and is not a cause.

Fix: the controller benches take bench_clock_marked (benches/parts/bench_parts.sp), the bench clock
with a second PULSE source whose corners fall on the clock's falling edges in the middle of its own
period, so that every edge keeps both breakpoints. With it the RC missed no edge in 70 ms. The
decks also set reltol 1e-4 and bypass (1e-5 since 5.4). The 0.6 ms runs of the controller alone at tt, with KLU, are
listed below (the run times were taken while other jobs shared the machine).

======================================  ===========  ========  ==============================
Settings                                Time points  Run time  Flop changes on a falling edge
======================================  ===========  ========  ==============================
reltol 1e-4, bench clock                1384         38 s      1 (edge at 425 µs missed)
marked clock                            771          24 s      17
marked clock, gear integration          955          28 s      24
marked clock, trtol 1                   1407         36 s      10
marked clock, bypass                    776          21 s      10
marked clock, reltol 3e-4, bypass       1065         34 s      5
marked clock, reltol 1e-4               1459         38 s      0
marked clock, reltol 1e-4, bypass       1459         24 s      0
======================================  ===========  ========  ==============================

5.3 Band-stage plate on a change to the spike range
---------------------------------------------------
The plate of Cin2 was parked on vcm_lna through every band-stage reset, which rails the stage when
the range changes to spike at a field peak. It is now parked only at power-up and for a change to
the field range (park). The record modes_spike_core (reports/records.toml, schematic leaves, core
driven in the controller's sequence, 5 mVpp at 40 Hz, change at the 31.25 ms peak) gave no held
sample more than 10 mV off the settled response after valid rose, at tt and ss_cold. The band-stage
output stayed within 274 mV (tt) and 267 mV (ss_cold) of vcm between the change and valid, and
within 349 mV and 339 mV after valid, where the 40 Hz tone passes the spike highpass.

5.4 Count bit stuck over mismatch, and the channel on posta_channel
-------------------------------------------------------------------
Over 30 fixed-seed mismatch samples of ctrl_powerup at tt with the settings of 5.2 (marked clock,
reltol 1e-4, bypass, KLU), 19 samples gave the sequence exactly (preset 34 cycles from the rst_n
edge, settle 32), 4 released rst_pre early or late (23, 26 and 33 cycles, one restart) and 7 never
released it. Sample 3 was run again with the count and phase flops saved. At reltol 1e-4 count_0
toggled once and then stuck, so the count held at 1. At reltol 1e-5 the same sample counted 0 to 15
in the first 1 ms, as in the RTL. The failure comes from the solver and not from the cells, and every controller deck now
sets reltol 1e-5 (a 1 ms run of sample 3 in 150 s against 113 s at 1e-4, on one core). Over the same 30
samples at reltol 1e-5 every sample gave preset 34 cycles, settle 32 and no restart (about 9 minutes
a sample on one core). The record prints counts alone, so signoff reads the row as not measured,
because equal counts cannot show that mismatch acted. The samples at 1e-4 differed among themselves
with the same seeds, which shows that it did.

Three settings at reltol 1e-3 were tried on the nominal sample over the first 3.6 ms, because a
charge tolerance below the 1e-14 C default covers the femtocoulomb nodes of the flops without a
tighter reltol. None held the sequence. The table lists them with the run at reltol 1e-4 (four runs together on
8 cores).

=======================================  ==============================  ========
Settings, with the marked clock and KLU  Sequence                        Run time
=======================================  ==============================  ========
reltol 1e-3                              rst_pre never released          211 s
reltol 1e-3, chgtol 1e-16                rst_lna never released          264 s
reltol 1e-3, chgtol 1e-16, bypass        preset 29 cycles instead of 34  210 s
reltol 1e-4, bypass                      exact                           374 s
=======================================  ==============================  ========

The channel bench was run whole on posta_channel as the record channel_ctrl (reports/records.toml,
extracted LNA leaves) at tt with reltol 1e-4, before the change to 1e-5. The controller released
rst_lna 68 cycles after the start of the run and raised valid 64 cycles later, and the sampled gain
at 1 kHz was 60.09 dB. The run took 4320 s on one core (90990 time points) against 148 s for the
bench on posta_core. The held samples in the last 5 ms wandered by up to ±12 mV about the fitted
tone, where the posta_core bench stays within ±5 mV, so start-up within 2% was not reached and the
post reported no start-up time. The cause of that wander is not found.

At that rate channel_modes (66.3 ms) would take over 5 hours, and both benches exceed the 30 minutes
that one signoff run may take and the 30 minutes of the whole CI run. channel and channel_modes
therefore keep driving posta_core, and the controller's cells are judged in the records ctrl_cells,
ctrl_powerup and channel_ctrl outside CI.

5.5 Controller co-simulated in the channel benches
--------------------------------------------------
channel and channel_modes now drive posta_channel. Its posta_ctrl is benches/parts/ctrl_cosim.sp, in
which d_cosim runs the flow's routed gate netlist with the kit's functional cell models in Icarus
(build/ctrl/posta_ctrl.vvp from make ctrl). An adc bridge with its threshold at vdd/2 takes clk,
rst_n and mode, and six dac bridges drive the outputs from 0 to vdd with the Liberty edges of their
flops at tt, each through 3.2 kΩ. The deck names the image as $ROOT/build/ctrl/posta_ctrl.vvp, which
signoff links into every run folder. The transistor-level netlist build/ctrl/posta_ctrl.spice
remains for the controller records. Three faults were met on the way.

The flow writes the ports of posta_ctrl sorted by name (clk, mode, mode_sync, park, rst_bpf, rst_lna,
rst_n, rst_pre, valid), and the Icarus shim joins the top module's inputs and outputs to the bridge
nodes in declared order. Bridges written in the RTL's order would have swapped mode with rst_n and
mixed up four outputs. The image's top is now posta_ctrl_cosim (benches/parts/posta_ctrl_cosim.v),
whose two ascending vectors fix the order. A 23 ms run of the co-simulated controller alone, with
the stimulus of ctrl_cells, gave every phase length of the controller's table exactly.

d_cosim starts its outputs at 0, and the netlist's reset values reach them at the first time step
after 2 ns, with one warning "output scheduled with impossible delay". channel_modes, which starts
from an operating point with the supply up, therefore solves it with every reset off and mode_sync
low. The preset then starts 10 ns into the run and auto-zeroes the LNA from there.

reports/records.toml listed posta_ctrl as a cell, and signoff replaces a deck's own copy of a listed
cell, so the records r4 of channel_modes would have run the routed cells at transistor level, for
about 5 hours each. The benches that need those cells (ctrl_cells, ctrl_powerup, channel_ctrl and
modes_spike) and the row ctrl_powerup_mc moved to reports/records_ctrl.toml, and records.toml now
co-simulates as the sign-off configuration does.

The dac bridges draw nothing from vdd, so p_uw leaves the controller out, as the sources before did.
By Liberty at tt it takes about 0.02 µW (the clock pins of the 20 flops 16 nW, the clock nets 5 nW
and leakage 0.5 nW).

5.6 Analog time step cut by the XSPICE bridges
----------------------------------------------
The first run of channel with the co-simulated controller took 356 s at tt, against 146 s for the
bench on posta_core. ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE
device ("Reducing trtol to 1 for xspice 'A' devices"), so the analog core took 2.4 times as many
steps. Both channel decks now set the control variable xtrtol to 7, the default of every other
bench. The two co-simulated runs agree within 4 nW and 0.01 µV, and valid rises on the same cycle.
The table lists the runs at tt with the extracted LNA leaves, one at a time on one core each.

====================================  ===========  ========  ========  ==========  ===========  ========
channel at tt                         Time points  Run time  Gain      Start-up    lna_release  Power
====================================  ===========  ========  ========  ==========  ===========  ========
posta_core, sources (before)          29153        146 s     60.14 dB  5.33 ms     0.378 mV     15.45 µW
posta_channel, co-simulated, trtol 1  70220        356 s     60.14 dB  6.63 ms     0.381 mV     15.45 µW
posta_channel, co-simulated, trtol 7  29245        144 s     60.14 dB  6.63 ms     0.381 mV     15.45 µW
====================================  ===========  ========  ========  ==========  ===========  ========

Start-up now runs from the supply ramp to valid, or to the settled output if that comes later. In
these runs the held samples settle within 2% at 5.3 ms and valid rises at 6.60 ms, 64 cycles after
the controller releases rst_lna. In the last 5 ms they stay within 0.27 mV of the fitted tone, so
the wander of ±12 mV in the record channel_ctrl (Section 5.4) came with the controller's
transistors.

At ss_cold the co-simulated bench gave 59.99 dB, start-up 6.63 ms, lna_release 0.938 mV and
13.65 µW in 171 s. Over three fixed-seed mismatch samples at tt (signoff sim --samples 3) valid rose
at 6.60 ms in each, with 60.13 dB to 60.17 dB, lna_release 0.086 mV to 0.281 mV and 15.45 µW to
15.93 µW, at 145 s to 162 s a sample.

5.7 channel_modes past its time-out
-----------------------------------
channel_modes simulated 66.3 ms and passed the 30 minutes of one signoff run on this machine
(Section 4.7). With the controller in the loop the mode pin falls 2.5 cycles ahead of the 6.25 ms
peak, the band-stage reset starts on the clock edge of the peak, and valid rises 210.5 cycles after
the pin (10.53 ms). The field gain is now taken over whole tone periods from valid, and the deck
stops one period after it, at t_change + 35.75 ms (42 ms). A run to 67 ms at tt gave these gains
from the same samples, so one period reads the gain within 0.005 dB.

====================================  ==========
Window after valid, 40 Hz             Field gain
====================================  ==========
First period                          39.718 dB
Second period                         39.721 dB
Both periods                          39.720 dB
One period from half a period on      39.716 dB
Before: change + 10 ms to 66.3 ms     39.73 dB
====================================  ==========

The last line is the sign-off run of revision a2ed1e2 on posta_core. On one core at tt the deck of
42 ms ran in 352 s and the deck of 67 ms in 625 s, against 549 s for the former deck of 66.3 ms on
posta_core (39.734 dB).

5.8 Channel over mismatch with the co-simulated controller
----------------------------------------------------------
channel was run over 30 fixed-seed mismatch samples at tt on revision fdef449 (``signoff sim
--samples 30``, extracted LNA leaves, the controller co-simulated). valid rose at 6.60 ms in every
sample, start-up read 6.625 ms in every sample, the gain lay between 60.12 dB and 60.17 dB and the
power between 14.6 µW and 15.9 µW. lna_release ran from 0.004 mV to 1.96 mV (median 0.34 mV), and
4 of the 30 samples exceeded its 1 mV. lna_release is the LNA's input difference 0.1 ms after the
weak reset opens, and in these samples it is the pair's static offset, not a step left by the
release. In the worst sample the difference was −1.94 mV 0.5 ms before the release, −1.96 mV 0.1 ms
after it and −1.94 mV at the end of the record. The same offset misses at
three high-resistance crossings (doc/crossings.rst, Section 4.0). It is listed in signoff/pending.

6. Noise model and its benches
==============================

6.1 Spike band swept short
--------------------------
noise_spike and lna_noise swept ``dec 20 300 5k``, whose last point is 4.76 kHz, so the spike-band
integral stopped short of 5 kHz and read about 1.5% low at tt (3.29 µVrms against 3.34 µVrms). The
model's own band check found the same in its device runs. Every spike-band sweep is now linear in
10 Hz steps from 300 Hz to 5 kHz.

6.2 Model 4 dB below the transistors
------------------------------------
The form of Kim and Kim with the degenerated mirror read 2.09 µVrms against 3.34 µVrms from the
channel's .noise at tt. The LNA's bias sink (the W 1, L 4 units of posta_bias that feed ib_lna)
reaches the output through the LNA's bias mirror, which sets both the tail and the second-stage
current source, and makes about 46% of the noise power. The model now carries the sink's current
noise times the LNA's transimpedance from ib_lna, and agrees within 0.66 dB to 1.01 dB at the five
corners. The circuit is unchanged; larger sink devices or a filtered LNA bias line would lower that
term.

6.3 Model loop deck without the park pins
-----------------------------------------
The model's loop deck instantiates posta_clkgen and posta_bpf itself. When the park pin was added
to both cells, the deck kept the old pin lists, ngspice read an incomplete netlist and the model
bench exited with an error at tt. The deck now passes park and its buffered pair the way the other
benches do (park tied to rst_bpf).

6.4 Bias-sink 1/f noise at fs_hot_rchigh
----------------------------------------
The model at the 13 crossings read snr_50uv 8.53 at fs_hot_rchigh, where the bias-sink term made
5.14 µVrms of the 5.99 µVrms at the tissue. The sink units on ibias were W 1, L 4. Every unit on
ibias is now W 2, L 8, at the same W/L, so each carries the same current with a quarter of the 1/f
drain noise. The supply power at tt is unchanged (15.45 µW, channel at tt).

Fix results, from ``python3 -m posta.crossings --benches model`` on the extracted LNA leaves
(revision 884eae2): snr_50uv 13.17 at fs_hot_rchigh (spice 4.12 µVrms) and 17.8 or more at the
other crossings, agree_db 1.04 dB to 1.39 dB. noise_spike at tt fell from 3.35 µVrms to 2.78 µVrms.

The model now reads low by more than before (1.19 dB at tt against 0.81 dB), because the terms it
leaves out weigh more beside the smaller bias term. A .noise run of noise_spike at tt with
per-device contributions splits the 2.78 µVrms at the tissue as follows.

================================  ===========  ========================================
Source                            Transistors  Model
================================  ===========  ========================================
Input pair, thermal               1.88 µVrms   1.87 µVrms with the mirror and resistors
Input pair, 1/f                   1.05 µVrms   0.92 µVrms with the mirror
Mirror devices, thermal and 1/f   0.34 µVrms   in the rows above
Degeneration and other resistors  0.96 µVrms   in the thermal row
LNA tail, pfet W 2.5 L 4          0.57 µVrms   not modelled
Bias sink and reference           1.25 µVrms   1.23 µVrms
Band-setting stage                0.35 µVrms   not modelled
================================  ===========  ========================================

The resistor figure is the remainder of the total, because ngspice lists no contribution for the
extracted resistors. The tail and the band stage are outside the form of Kim and Kim and are not
added to the model.

6.5 Pair gate capacitance missing from the noise gain
-----------------------------------------------------
The model read 1.10 dB to 1.33 dB below the channel's .noise at the five corners, worst at ff_hot. A
.noise of the model bench's channel deck at tt with per-device contributions showed every
first-stage source 1.25 to 1.32 times the model's figure in power, while the bias sink agreed. The
gain that carries the OTA's input noise to the output was short, not one of the sources. The table
gives the split at the tissue (extracted LNA leaves, revision 56af5b3).

================================  ===========  ===========
Source                            Transistors  Model
================================  ===========  ===========
Input pair, thermal               1.90 µVrms   1.65 µVrms
Input pair, 1/f                   1.04 µVrms   0.91 µVrms
Degeneration resistors            0.96 µVrms   0.84 µVrms
Mirror devices, thermal           0.32 µVrms   0.28 µVrms
Bias sink                         1.24 µVrms   1.23 µVrms
================================  ===========  ===========

ngspice lists the extracted resistors as inoise_total_r entries, and their 0.96 µVrms is the
remainder that note 6.4 assigned to them.

The loop deck measures the noise gain with a source in series with inp. The tail follows that
source, so the pair's gate capacitance (gate to source and to the well, both on the tail) holds its
charge and drops out of the gain. The pair's own noise moves the tail against the gates instead, and
each gate shares that charge with its floating input network. An AC current across the pair's
channel (tail to x, in a copy of the extracted posta_lna_ota) reached the LNA output 1.121 times as
strongly as the series source at tt and 1.142 times at ff_hot, after division by the pair's gm. The
device runs give 1.95 pF from each gate to the tail at tt, and extraction adds 55 fF to 62 fF of
wiring, against 16.6 pF at inp. So 1 + Cg/Cinp is 1.121 at tt and 1.141 at ff_hot. Cg is the Cp
of Kim and Kim's penalty (Cs + Cf + Cp)/Cf on inn, and (Cinp + Cg)/Cinp is its counterpart on inp.

The model now carries a gate term, (P − 1) times the thermal and 1/f power of the first stage, where
P is the mean of (1 + Cg/Cinp)² and (1 + Cg/Cinn)² and Cinn includes Cf. Cg comes from the device
runs (cgg and cgd) and the extracted gate-to-tail capacitors, and Cinp and Cinn from two AC runs
added to the loop deck (1 A into inp and into inn). The MIM capacitors are smallest at ff, so the
term weighs most there. The circuit is unchanged.

Fix results, from ``signoff sim signoff/posta.toml model --corner C`` on the extracted LNA leaves,
before at revision 56af5b3 and after at revision f7d87fa, are given in the table. The gate term and
its share of the model's noise power are from the runs after the fix.

=======  ===============  ==============  ==========  ==========
Corner   agree_db before  agree_db after  Gate term   Gate share
=======  ===============  ==============  ==========  ==========
tt       1.19 dB          0.42 dB         1.07 µVrms  16.2%
ss_cold  1.10 dB          0.49 dB         0.91 µVrms  13.0%
ss_hot   1.19 dB          0.49 dB         1.10 µVrms  14.9%
ff_hot   1.33 dB          0.35 dB         1.31 µVrms  20.1%
ff_cold  1.24 dB          0.37 dB         1.08 µVrms  18.1%
=======  ===============  ==============  ==========  ==========

The model still reads low, because it leaves out the LNA's bias diode (0.50 µVrms at tt), the band
stage (0.35 µVrms), the LNA tail (0.25 µVrms) and the second stage (0.17 µVrms). On copies of the
schematic netlist at tt, run through posta.model directly, the model reads 0.33 dB below the
transistors as drawn, 0.28 dB with the pair halved and 0.23 dB with the degeneration removed,
against 1.20 dB, 0.76 dB and 1.24 dB without the gate term. snr_50uv falls with the larger model
noise, to 18.2 at tt and 16.5 at ff_hot.
