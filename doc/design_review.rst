==========================
Posta Design Review Record
==========================

1. Scope
========

The plan of the channel was reviewed before design work by reviewers who had no part in it. They
worked failing cases through the plan by hand (headroom, range, stability and start-up at the worst
corner, the reset and range-change sequences, and the CPU time of the longest run) and reported
eleven findings, R1 to R11. A second reading of the plan and the specification later gave three more
cases, R12 to R14, and reviews of the first cut and of the revised plan gave R15 to R25, and later reviews R26 to R36, of which the table carries those acted on so far. This record carries every finding with its failing case, its severity,
the fix now in the design or the reason for none, and the test or run that covers it, with that
run's result.

2. Runs
=======

A row that names a sign-off row or bench was measured by ``signoff run signoff/posta.toml`` of this
revision, at every corner unless a corner is named. The LNA leaves posta_lna_ota and posta_lna_fb are
simulated from their extracted layout there, and the other blocks from their schematics with
junction areas and estimated wire loads. ``signoff run signoff/posta_lna.toml`` judges DRC, LVS and
extraction of the drawn core. A row that names a crossing was run by ``make crossings``
(``reports/crossings.toml``, recorded in doc/crossings.rst, which says which netlists it used). A row that names
a record was run by ``make records`` (``posta/records.py``, configurations in ``reports/``) on the
schematic of the first cut and was not rerun on this revision. ``make oppoint`` is summarised in
``doc/oppoint.rst``. Rows R1 to R14 give the figures measured on the first cut, when they were
recorded, and R15 to R25 those of this revision. The sign-off rows that R1 to R14 name are met in
this revision's run too, with the figures of the README's results table. Failures are recorded as
they were measured.

3. Findings
===========

The table gives each finding in the project's words. Severity is the reviewers' rating.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - R1
     - A reverse-biased junction on a teraohm node, or ngspice's default gmin of 1e-12 S across every
       junction, carries more than a 1 TΩ pseudo-resistor, so the LNA inputs sit far from vcm_lna and
       f_low_field moves up.
     - Serious
     - Every junction on the LNA inputs and the band stage's summing node sits at zero bias to its body
       (wells on vcm_lna or vcm). gmin is 1e-15 S in the configuration, with its reason.
     - Rows dc_lna_inn/inp and dc_bpf_sn in both ranges (≤ 20 mV): worst 0.79 mV, met at every corner.
       Records r1_*: ac_field and noise_field at ss_hot and ff_hot give the same gain, corners and
       noise at gmin 1e-15 and 1e-16 S (f_low 0.1041/0.1042 Hz and 0.7757/0.7759 Hz, noise 2.619/2.619
       and 2.422/2.422 µVrms).
   * - R2
     - A plain mirror at gm3/gm1 of 0.1 needs 0.7 V of overdrive, which leaves the LNA pair no Vds at
       1.62 V and 70 °C.
     - Serious
     - Degenerated lvt mirror (196 kΩ res_high_po) at an effective gm3/gm1 of 0.14, plain long-channel
       tail, second-stage Vdsat ≤ 0.14 V. The pair is now pfet_01v8_lvt with its inputs at vcm (R22).
       The sizing script quotes the ratio missed.
     - make oppoint: smallest LNA margin 0.253 V (tail, ss_cold), 0.277 V (mirror) at ff_hot and at
       ff, 1.62 V, 70 °C. stab_lna prints the open-loop gain as a0_rst_db (loop gain with the reset on
       at 0.1 µHz): 88.0 dB to 88.5 dB. gain_spike and gain_field at ss_hot: 59.79 dB and 39.70 dB.
   * - R3
     - One band-stage pair cannot set both ranges, as a weak-inversion pair slews too slowly at the
       field corner.
     - Serious
     - A separate field pair (stacked lvt devices, gm/ID near 17, 5.5 nA tail) selected by mode, beside
       the spike pair (80 nA tail).
     - ac_spike and ac_field rows met at every corner. Records r3_*: 5 mVpp at 100 Hz in the field
       range, THD 0.71% (ss_cold) and 0.63% (ss_hot), gain 38.0 dB and 37.6 dB near the upper corner.
   * - R4
     - A change to the field range stores the live field potential on Cin2, so the output is centred up
       to 0.25 V off vcm.
     - Serious
     - A range change resets the band stage alone, and its reset switches Cin2's input plate to
       vcm_lna. The spike tail stays on for the pulse.
     - function_modes (channel_modes at tt, change at a peak): 39.73 dB, met. Records r4_*: peak and
       zero crossing give 39.73/39.72 dB at tt and 39.44/39.44 dB at ss_cold, THD ≤ 0.17%.
   * - R5
     - An NMOS buffer pair with its body at vss does not reach vcm − 0.3 V at ss_cold.
     - Minor
     - nfet_01v8_lvt pair (80/1) in an isolated p-well tied to its tail, plain tail.
     - Record r5_ss_cold (buf_range): tail margin 147 mV at vcm − 0.3 V and 4 mV at vcm − 0.45 V,
       follower error within 0.6 mV. thd_spike at ss_cold 0.10%.
   * - R6
     - Tones that stop at 1 kHz read a 420 Hz highpass as 361 Hz.
     - Minor
     - Multitone on a 100 Hz grid to 3 kHz, corner taken from the peak gain.
     - tests/test_measure.py: a 420 Hz highpass reads above 400 Hz (passes). f_low_spike 288 Hz to 293
       Hz, met.
   * - R7
     - The CI run exceeds its time with the controller in every transient.
     - Minor
     - channel and channel_modes drive posta_channel with the routed controller co-simulated in
       Icarus (doc/design_notes.rst, 5.5 to 5.7). The spike highpass takes one multitone run, and
       channel_modes stops one tone period after valid, at 42 ms of simulated time.
     - Whole sign-off run of about 5 min on 8 cores (5.6 min and 4.8 min in two runs) when the
       benches drove posta_core. With the co-simulated controller, signoff sim at tt on one core:
       channel 144 s (146 s on posta_core), channel_modes 352 s.
   * - R8
     - The gain error reaches 0.9 dB to 1.5 dB with a band OTA of 40 dB to 46 dB.
     - Minor
     - Band-stage self-cascode pairs and Cf2 trimmed to 0.958 pF to absorb the highpass at 1 kHz.
     - stab_bpf a0 (loop gain at 0.1 µHz, the open-loop gain): 69.3 dB spike and 59.9 dB field at
       ss_cold. gain_spike 59.81 dB to 60.41 dB, gain_field 39.71 dB to 40.20 dB.
   * - R9
     - A 500 µV spike reaches about 0.5 V at vout, beyond the planned swing, and no row tests it.
     - Minor
     - The band-stage output is driven by mirrors alone (doc/design_notes.rst, 2.6), and the buffer
       input is a complementary pair (R22).
     - Row thd_spike_swing (tone_swing, 500 µV at 1 kHz, ≤ 1% at every corner): 0.28% worst
       (ss_cold). Records r9_* of the first cut: 500 µV gave THD 2.1% (tt), 1.0% (ss_cold), 3.2%
       (ss_hot) and 5.0% (ff_hot), and 350 µV gave 0.46% or less (section 4).
   * - R10
     - A hard LNA reset switch closes a unity loop around an OTA compensated for a feedback factor of
       0.0075, which rings and releases with its input difference multiplied by 130.
     - Serious
     - A weak reset switch at about 1 GΩ, its gate level vrst from a replica of 48 switches in
       posta_bias.
     - Row pm_lna_reset (≥ 45°): 78.8° worst, met. Row lna_release (≤ 1 mV): 0.78 mV worst (ff_hot,
       the pair's systematic offset), met. startup 5.3 ms worst, met.
   * - R11
     - THD on the continuous vout counts the sampler's kick-back, which lands on harmonics 19 and 21.
     - Minor
     - THD is taken from harmonics 2 to 9 of the held samples.
     - Records r11_*: held-sample THD 0.044% with the sampler and 0.036% without it at tt (section 4).
   * - R12
     - The reset switch's p-well tied to the LNA output forward-biases against the summing node at a
       +0.25 V field swing at 70 °C, shifting the output and clipping the negative peak.
     - Serious
     - Already handled in the cells: the reset switches' p-well and every pseudo-resistor well sit on
       vcm_lna. A shift remains from the asymmetry of the pseudo-resistor's body effect under a 0.25 V
       swing.
     - Row field_swing_hot (≤ 1% at ss_hot and ff_hot): 0.46% and 0.54%. Records c1_*: the LNA output
       mean moves −22 mV (ss_hot) and −82 mV (ff_hot, also at 1.62 V), the negative peak reaches −0.34
       V, and the output stays linear.
   * - R13
     - Pseudo-resistor n-wells tied to inner stack nodes leak to the substrate, which the pfet model
       leaves out, and pull the gate nodes below vcm_lna.
     - Serious
     - Already handled: every LNA pseudo-resistor well sits on vcm_lna or vrefel, and the band stage's
       on vcm or out. The kit's well diodes are added to the LNA network.
     - Rows dc_lna_inn/inp as in R1. The n-well diodes (diode_ps2dn estimates) are in posta_lna (R25).
       The p-well to deep n-well diode is left out (doc/design_notes.rst, 1.5).
   * - R14
     - An LNA reset released at a field peak leaves its output off-centre by up to 0.25 V for R·Cf,
       which is minutes at cold corners, so half of each cycle clips.
     - Serious
     - Open. The LNA, band stage and buffer now swing ±0.5 V (R22), which holds the stored peak
       beside the live one at the cold corners. At 70 °C the stored step decays through the LNA's
       pseudo-resistors by about 50 mV inside the fit window, and the row field_swing_peak misses at
       ff_hot. The pfet pair carries that decay after a positive-peak release and the nfet chain
       after a negative one, each through forward body bias against its vcm_lna well. A linear
       element would need about 20 TΩ at 70 °C, which the junctions on inn rule out (R17). Two
       element changes (pfets of L 0.55 µm, out-side wells on out) and a hold with a kit nfet pair
       did not meet the row. An ideal balanced hold meets it at ss_cold and ff_hot, and so does a
       complementary hold of kit nfet and pfet pairs with floating gate drives from the deck, whose
       balance is set at ff_hot and fails at the skewed processes. Either needs gate drives that
       are not built and valid held low for about 170 ms (doc/design_notes.rst, 1.13 to 1.15).
       With the distortion fitted over a straight baseline (R26) the row is met at every corner,
       and its misses at the 70 °C crossings are listed in signoff/pending (crossings).
     - Records c3_*: release at the positive peak centres the output 242 mV high (THD 0.53%, ss_cold);
       release at the negative peak clips (THD 4.0% at ss_cold, 3.6% at ff_hot). With the
       low-threshold pair of R22, field_hot released at the negative peak (t_reset 75 ms) gives 0.09%
       at ss_cold, with the LNA output 0.48 V below vcm and linear. At 70 °C the pseudo-resistors
       conduct on the stored 0.23 V, and the THD is 3.43% (ss_hot) and 3.90% (ff_hot) at vout and
       0.74% and 1.38% at the LNA output. Listed as lna_reset_field in signoff/pending. Row
       field_swing_peak (field_hot released at either peak, ss_cold and ff_hot) on this revision:
       0.10% and 0.26% at ss_cold, but 2.96% and 2.02% at ff_hot, where the LNA output itself reads
       2.84% and 1.88% while the stored offset decays through the LNA's pseudo-resistors within
       the fit window. With the baseline fit of R26 it reads 0.96% and 0.82% at ff_hot and 0.42% and
       0.81% at ss_hot (``signoff sim`` of field_hot, revision 135aa89). Records c4_* (an ideal balanced hold across
       Cf until 195 ms, schematic leaves of this revision): 0.12% and 0.04% at ss_cold, 0.78% and
       0.31% at ff_hot. Records c5_* (a balanced nfet_01v8 hold pair with a floating gate drive
       from the deck): 1.87% and 1.48% at ff_hot, with the output left 105 mV to 116 mV above vcm.
       Records c6_* (a pfet pair beside it, its drive 0.3 V further on): 0.04% and 0.04% at ss_cold,
       0.46% and 0.67% at ff_hot, and on the same deck 0.93% to 1.68% at sf_hot_rclow and
       fs_hot_rclow. On the extracted core at ff_hot the c4 deck reads 0.92% and 1.24% and the c6
       deck 1.66% and 0.88%.
       Over 30 fixed-seed mismatch samples of field_hot at ff_hot (positive peak, extracted core)
       the row reads 2.31% to 3.58%.
   * - R15
     - Each LNA input (about 19 pF) reaches vcm only through a 1 GΩ switch that carries at most
       26 pA, so after a supply ramp the inputs are still tens of millivolts short when the reset ends.
     - Serious
     - A preset phase of 32 cycles after the ramp closes inn to the output and inp to vcm through
       low-threshold switches, then 32 cycles of the weak reset settle the switches' charge. The
       preset loop keeps the run bias and has its own compensation (a switched 26 pF Miller
       capacitor and a second-stage copy of 14 units).
     - Row lna_center_mc (lna_reset, 30 samples at tt and ss_cold, ≤ 50 mV): 1.67 mV worst (tt,
       sample 17). Row pm_lna_preset (≥ 45°): 61.6° worst (ss_hot). pm_lna_reset 78.8°, lna_release
       0.78 mV (ff_hot), startup 5.0 ms to 5.3 ms, all met.
   * - R16
     - The output-side diffusion of the LNA pseudo-resistor sits in an n-well on vcm_lna, a 250 nA
       replica. With the output at the top rail it forward-biases and lifts vcm_lna, and the LNA
       stays pinned.
     - Serious
     - Every LNA well and the reset-gate level sit on the mid-rail reference vcm, which the bench
       drives through 1 kΩ. A forward-biased output junction carries at most the 1 µA of the
       second-stage source at the top, and the p-well junction clamps the output 0.7 V below vcm at
       the bottom, so vcm moves by about a millivolt.
     - Rows lna_rail_high and lna_rail_low (lna_rail, ≤ 50 mV at every corner): 1.13 mV and 1.19 mV
       worst (ff_hot). The output reaches 1.47 V to 1.79 V at the top and 0.04 V to 0.28 V at the
       bottom before the sequence.
   * - R17
     - At fs, 1.62 V, 70 °C with res and cap low, f_low_field is 5.28 Hz, because each 0.42/0.4 pfet
       pseudo-resistor device shows 10.5 pS.
     - Serious
     - Fixed in the fourth attempt. The cause is the pfet threshold itself. At 70 °C one 0.42/0.4
       device shows 9.2 pS at fs, 1.2 pS at ff, 0.21 pS at ss and 0.01 pS at sf, and each diffusion
       on inn conducts about 2 pS, so a weaker feedback path multiplies the OTA offset at the
       output. L 0.45 µm gave 2.13 Hz at the fs crossing with the output 244 mV off at sf, 70 °C,
       L 0.5 µm gave 0.96 Hz with the output 285 mV off at ss_hot, and an nfet in series stopped the
       operating point converging at ss_cold (doc/design_notes.rst, 1.9). The feedback
       pseudo-resistor is now a balanced pfet pair of 0.42/0.47 beside a balanced nfet chain in an
       isolated p-well on vcm_lna. Each half of the chain is a 0.5/20 device in series with a
       0.42/16 one, and the reference side carries the same network to vcm_lna. The pfet leaks most
       at fs and the nfet most at sf, so each holds the skewed corner where the other is weak. The
       failures met on the way are in doc/design_notes.rst, 1.10 to 1.12.
     - Crossing runs of ac_field and lna_reset (section 5) and every LNA bench at the five corners,
       on the schematic and on the extracted core. On the extracted core f_low_field is 1.77 Hz
       worst (fs, 1.62 V, 70 °C, res and cap low) and 0.18 Hz at ss_hot, the teraohm nodes sit
       within 1.5 mV of their level, field_swing_hot reads 0.56% and 0.93% (ss_hot, ff_hot),
       lna_release 0.93 mV (ss_cold, as before the change), lna_center_mc 1.54 mV over 30 samples at
       tt, and no run falls back to a transient operating point. Over ten mismatch samples of the
       ac_field operating point the LNA output at ss_hot lies within σ 36 mV of vcm, against
       125 mV with the 0.42/0.4 pair.
   * - R18
     - sweep_spike at ss, 1.62 V, 0 °C with res and cap low stops with "timestep too small", so
       f_low_spike has no value, and stab_lna converges only by ngspice's transient fallback at five
       of six crossings.
     - Serious
     - The bench clock started low, which leaves the sampler's 2 pF node behind off switches at the
       operating point. Every bench clock now starts high with the same edges
       (doc/design_notes.rst, 4.4). The LNA inputs now rest at vcm, which the bench drives, and the
       preset of R15 replaces the settling through 1 GΩ (doc/design_notes.rst, 1.6 to 1.12).
     - make crossings: every bench at the thirteen crossings, with each ngspice log read for a
       fallback or a stop (doc/crossings.rst, Section 3, schematic LNA leaves), and the whole
       sign-off run on the extracted core: no fallback note in either.
   * - R19
     - posta_bias sets the band-stage tails and the reset-gate level with m on kit devices, and
       copies made with m share one mismatch draw.
     - Minor
     - Closed. Each group of n units is one instance with m=n mult=n. The kit divides a device's
       mismatch by sqrt(W*L*mult), so mult gives the group the spread of n independent units, while
       m alone gave it the spread of one unit (overstating the spread of a ratio). The nominal
       circuit is unchanged: mult enters the mismatch terms alone. Units written out one instance
       each gave the same spread but doubled the transient time (tone_spike at tt 180 s against
       91 s on one core), so that form was not kept (doc/design_notes.rst, 4.5).
     - 30 fixed-seed samples of ac_field at tt (``signoff sim`` with a probe row of 30 samples on
       f_high_hz, seed left at its default), on the extracted LNA leaves: f_high_field 128.8 Hz to
       156.1 Hz (σ 7.2 Hz) with m and mult, against 123.9 Hz to 174.6 Hz (σ 12.0 Hz) with m alone
       on the same netlist; the earlier repeated-unit netlist gave σ 6.8 Hz. lna_reset over 30
       samples at tt and at ss_cold with m and mult: lna_center_mv 1.57 mV worst (limit 50 mV).
   * - R20
     - A preset that straps both LNA inputs to vcm leaves the OTA open loop, so its offset rails the
       output and Cf keeps a charge that the weak phase cannot remove.
     - Serious
     - The preset is an auto-zero: inp to vcm and inn to the output. No path holds the output at vcm.
     - lna_reset prints the output's distance from vcm at the end of the preset: 1.55 mV worst over
       60 samples. Rows as in R15.
   * - R21
     - A change to the spike range with the band stage's input plate parked on vcm_lna, at a 5 mVpp
       field peak, asks the stage for −2.6 V, so it rails and is still off when valid rises.
     - Serious
     - The controller's park output parks the plate only at power-up and for a change to the field
       range. For a change to the spike range the plate stays on the LNA output (doc/design_notes.rst,
       5.3).
     - Record modes_spike_core (reports/records.toml; core driven in the controller's sequence, 5 mVpp
       at 40 Hz, change at the 31.25 ms peak, schematic leaves): no held sample more than 10 mV off
       the settled response after valid rose, at tt and ss_cold. The band-stage output stayed within
       274 mV (tt) and 267 mV (ss_cold) of vcm between the change and valid.
   * - R22
     - vcm_lna is 0.49 V at ss_cold, so the LNA output falls only 0.30 V before its floor, while a
       field potential stored at a reset needs ±0.5 V. The buffer's lvt pair keeps 4 mV of tail
       margin at vcm − 0.45 V and is in triode at vcm − 0.5 V.
     - Serious
     - The swing route: a pfet_01v8_lvt pair (480/2, sized by posta/sizing.py from fresh tables)
       whose inputs rest at vcm (vdd/2). Its source-gate voltage of 0.1 V to 0.55 V leaves the tail at least
       0.28 V, where a replica of the pair would move vcm_lna by the same 0.45 V. The buffer input
       is a complementary pair of 125 nA each (doc/design_notes.rst, 3.2), and the band-stage
       output is driven by mirrors alone (2.6).
     - Rows lna_swing_peak and lna_swing_thd (lna_swing at ss_cold and ss_hot): 509.7 mV with 0.53%
       THD at ss_hot and 512.5 mV with 0.02% at ss_cold. noise_spike 3.39 µVrms and noise_field
       2.09 µVrms worst, power 13.6 µW at tt. Row thd_spike_swing (500 µV, every corner): 0.28%
       worst (ss_cold). Row field_swing_peak at ss_cold (LNA reset released at the positive and the
       negative peak): 0.10% and 0.26%. Record buf_range at ss_cold: follower error 0.51 mV at
       vcm − 0.5 V and −1.77 mV at vcm + 0.5 V.
   * - R23
     - The band stage's pseudo-resistor middle node pm follows the lower of sn and out, and the out
       half sat in a p-well on out. With out at vcm + 0.5 V at 70 °C that well forward-biases pm's
       diffusion and drives current into sn, which recentres the field output.
     - Serious
     - Both halves share one isolated p-well on pm, which can never forward-bias either diffusion
       (doc/design_notes.rst, 2.7).
     - field_hot, release at a zero crossing: the band-stage output moves 0.2 mV (ff_hot) and
       0.1 mV (ss_hot) in 0.1 s beyond the LNA's own drift, against 6.4 mV and 3.7 mV with the
       former wells. Row field_swing_hot: 0.76% (ss_hot) and 0.89% (ff_hot).
   * - R24
     - The noise model fed the operating point's gm3 (about 42 µS against gm1 31 µS) ignores the
       mirror's 191 kΩ degeneration and reads about 2.3 dB high.
     - Serious
     - posta/model.py takes Gm3 = gm3/(1 + (gm3 + gmbs3)·R) with R from the same operating point,
       adds the resistors' 4kT/R and scales the mirror's 1/f term by (Gm3/gm1)². The model also
       carries the noise of the LNA's bias sink through the tail, which Kim and Kim leave out and
       which is about 46% of the channel's noise power at tt.
     - tests/test_model.py holds a degenerated mirror of known answer. Row model_agree: 0.66 dB to
       0.98 dB over the five corners (model 3.06 µVrms against 3.34 µVrms at tt), 0.71 dB to 0.85 dB
       over 30 samples at tt, and 0.55 dB to 1.03 dB at the thirteen crossings (``signoff sim`` of
       the model bench, extracted LNA leaves). With the bias units of W 2, L 8 (doc/design_notes.rst, 6.4) the
       model reads 2.42 µVrms against 2.78 µVrms at tt (1.19 dB) and 1.33 dB at ff_hot (``signoff
       sim`` of the model bench, revision 884eae2), and 1.04 dB to 1.39 dB at the thirteen
       crossings, with snr_50uv 13.2 or more (``python3 -m posta.crossings --benches model``). Most
       of that difference was the pair's gate capacitance, which the loop deck's series source left
       out of the noise gain. With it the model reads 0.35 dB to 0.49 dB low over the five corners
       (revision f7d87fa, doc/design_notes.rst, 6.5).
   * - R25
     - The diode_ps2dn well estimates in posta_lna_fb are not extracted by Magic, so LVS of the drawn
       leaf fails on four devices.
     - Minor
     - The estimates are in the parent posta_lna, sized from the drawn wells: 11.1 µm² (13.5 µm of
       edge) for each feedback pseudo-resistor n-well, 10.7 µm² for the electrode's, and 1058 µm²
       (389 µm) of deep n-well under the isolated p-wells.
     - signoff run signoff/posta_lna.toml: LVS of posta_lna_fb and posta_lna_ota match, DRC clean in
       both decks.
   * - R26
     - field_hot's THD fitted a constant and harmonics 2 to 5 over 200 ms in which the LNA output
       still drifts, so a linear drift of 50 mV alone read about 2%.
     - Serious
     - The fit carries a straight baseline, the LNA output's centre and drift rate are figures of
       their own, and the plain fit stays printed as field_thd_raw_pct, judged by no row. A new row,
       field_lna_center, holds the centre within 25 mV of vcm with the release at a zero crossing,
       and field_swing_hot and field_swing_peak now run at every corner (doc/design_notes.rst, 1.16).
     - tests/test_measure.py and tests/test_post.py: a tone over a ramp reads no distortion, 1% of
       third harmonic over a ramp reads 1%, a record too short for the fit fails. ``signoff sim``
       of field_hot, revision 135aa89: field_swing_hot 0.17% to 1.00% (ff_hot), field_swing_peak
       0.03% to 0.96% (ff_hot), field_lna_center 0.6 mV to 11.7 mV. Over 30 mismatch samples at
       ff_hot 12 miss 1% and 3 miss 25 mV, and the fs crossings at 70 °C miss both rows
       (doc/crossings.rst, 4.6). Listed in signoff/pending.
   * - R27
     - The LNA pseudo-resistors across Cf rectified a 5 mVpp field potential at 70 °C: at the skewed
       crossings the field output missed 1% (1.5% to 2.2%), the LNA centre sat up to 94 mV from
       vcm, and f_low_field spanned 0.005 Hz cold to 1.8 Hz hot.
     - Serious
     - A continuous-time DC servo, posta_lna_sv, sets the field highpass: a 31 pA weak-inversion
       pair with 16 to 1 mirrors (28 pS) into 20 pF, returning to inn through four units of Cf and,
       for DC, through two diode-connected pfets in antiparallel. Nothing else sits across Cf.
       The leaf is drawn with posta_lna_fb redrawn, and a planted fault draws its Cint a quarter
       size (doc/design_notes.rst, 1.17 to 1.23).
     - ``signoff run signoff/posta_lna.toml``: DRC, LVS and extraction clean on the three leaves,
       lna_noise 2.70 µVrms to 3.10 µVrms. Over the thirteen crossings (``make crossings`` on
       revision 098e6df, doc/crossings.rst, 4.9) f_low_field 0.45 Hz to 1.04 Hz, field_hot 0.17%
       to 0.30% released at a zero crossing and up to 0.70% at either peak, LNA centre 22.3 mV or
       less, lna_swing 0.83% or less, the output's steady DC within 4.1 mV of vcm, and the servo
       margin 59° or more. Over 30 samples at ff_hot field_hot read 0.17% to 0.27%, centre 23.4 mV
       or less. The five corners are in the README's table.
   * - R28
     - In the field range the gain flattened near 28 dB above 1 kHz (12 dB under the passband),
       where the band stage's capacitive feedthrough into its load took over from its gm-C pole, so
       spikes reached the field output and folded at the 20 kHz sampler.
     - Serious
     - The field load is split into 1.3 pF on the band-stage output and 4 pF behind 74 MΩ of
       poly, and the buffer takes the node between them, a second pole near 540 Hz. In the spike
       range the RC is opened at both ends and parked on vcm (doc/design_notes.rst, 2.8 to 2.10).
       A new row, field_stop, holds the gain from the tissue at 5 kHz and 10 kHz at 20 dB or
       less, and the field_response curve shows it.
     - tests/test_post.py: a falling stopband, one rising to a resonance at 10 kHz, and a sweep
       short of 10 kHz that fails. ``signoff sim`` of ac_field, revision b09d3d2, extracted LNA
       leaves: 10.9 dB to 15.7 dB at 5 kHz and 4.0 dB to 9.2 dB at 10 kHz over the five corners,
       13.2 dB to 13.3 dB at 5 kHz over 30 samples at tt, and 15.6 dB or less at the thirteen
       crossings. The spike rows moved by 0.3% or less.
   * - R29
     - The routed controller at transistor level in the channel benches made channel about 30
       times slower (4320 s against 148 s at tt) and restarted its sequence in 11 of 30 mismatch
       samples at reltol 1e-4.
     - Serious
     - channel and channel_modes drive posta_channel with the flow's routed gate netlist
       co-simulated by d_cosim in Icarus, behind bridges with the kit drivers' edges and a 3.2 kΩ
       drive (doc/design_notes.rst, 5.5 to 5.7). The benches take their figures once valid is
       high. The routed cells at transistor level keep the bench ctrl_powerup at reltol 1e-5.
     - ``signoff sim`` on one core, merged revision: channel at tt 60.14 dB, start-up 6.63 ms,
       lna_release 0.381 mV, 15.45 µW in 144 s; at ss_cold 59.99 dB in 171 s; three mismatch
       samples at tt 60.13 dB to 60.17 dB. channel_modes at tt 39.72 dB in 352 s. Row
       ctrl_powerup at tt and ss_cold in the sign-off run: the power-up sequence with no edge off
       its cycle (4.3 min and 4.6 min a run). Over 30 mismatch samples at tt every sample was exact
       (``signoff sim`` on revision 75bb99a, which ``make ctrl-mc`` repeats; doc/design_notes.rst,
       5.4).
   * - R30
     - The noise model read below the transistors by about the same amount on changed copies of
       the LNA whose ratio it followed, so a term was missing. model_agree read 1.10 dB to 1.33 dB
       over the five corners on the extracted core.
     - Serious
     - The missing term is the input pair's gate capacitance, which the loop deck's source in series
       with inp left out of the noise gain (doc/design_notes.rst, 6.5). The model adds it as
       (1 + Cg/Cin)² on each input, prints each term's share, and carries the DC servo's noise
       current into vint as a term of its own (doc/design_notes.rst, 1.17).
     - tests/test_model.py: the gate term and the servo term of known answers, shares summing to
       one. ``signoff sim`` of the model bench on revision f7d87fa, extracted LNA leaves:
       model_agree 0.35 dB to 0.49 dB over the five corners. With the servo (schematic leaves,
       revision 035ce0e and later) 0.33 dB at tt, and the servo term is 3 nVrms of 2.77 µVrms.
   * - R31
     - Area. The LNA's preset-only compensation capacitor is 26 pF, about a quarter of the OTA's
       drawn box, and the area a channel is a headline figure for a multichannel chip.
     - Minor
     - Not yet acted on. The servo leaf adds 0.018 mm² to the drawn core (0.124 mm² against
       0.108 mm²), its 20 pF integrator lying over its devices, and the field lowpass adds a
       9968 µm strip of poly and 4 pF to the band stage, which is not drawn yet. The floorplan and
       the area a channel are left to the drawing of every leaf.
     - The drawn leaf areas of ``signoff run signoff/posta_lna.toml`` (doc/datasheet.rst).
   * - R32
     - A servo that returns through a capacitor alone cannot carry DC, so an ideal integrator
       ramps to supply the pseudo-resistors' current and rails within about a minute at a hot
       skewed corner.
     - Serious
     - The servo's return element carries the DC of inn and no element sits across Cf, so the
       integrator has nothing to ramp for. Its DC gain is bounded by the junctions on vint and
       its mirrors' output conductance: 47 dB at tt and ss_cold, 32 dB at sf_hot_rclow and 29 dB
       at ff_hot (schematic, doc/design_notes.rst, 1.17). The integrator is preset to vcm_lna with
       the LNA.
     - field_hot's LNA centre and drift at every corner and at the crossings, and ac_field's
       dc_lna_out_mv, the true steady state, at every corner and crossing.
   * - R33
     - A switched servo is frozen when the field benches hold the clock, so ac_field would read the
       pseudo-resistors' corner, and a transient measure of a 1 Hz corner costs over an hour.
     - Serious
     - The servo is continuous-time, its Gm a weak-inversion pair biased from ib, so .ac and
       .noise describe it exactly: f_low_field is ac_field's corner and the field noise
       noise_field's (doc/design_notes.rst, 1.17).
     - ac_field and noise_field at every corner, and stab_lna's servo loop in each state of the
       reset sequence (row pm_lna_servo).
   * - R36
     - The clean-clone sign-off run took up to 43 minutes on a slower machine, the transistor-level
       power-up bench takes minutes a sample, and a multiplexed version with every row on each
       channel would cost eight times posta_core.
     - Serious
     - The power-up cells run once at tt and once at ss_cold in CI, and over 30 samples as
       ``make ctrl-mc`` outside it. channel_modes stops one tone period after valid (42 ms of
       simulated time instead of 66.3 ms).
     - ``.ci/run`` on a clean clone of revision 30c62cd with an empty HOME: 25.6 minutes on 8 cores,
       the channel's rows 1105 s and its three planted faults 296 s. The longest run was
       channel_modes at tt, 420 s, and ctrl_powerup took 253 s at tt and 247 s at ss_cold. On a
       clean clone of revision cc50776 (DC servo, field lowpass, four faults) it took 36.4 minutes,
       the rows 1618 s and the faults 466 s, with channel_modes at tt 628 s, over the 30 minutes
       aimed at.

4. Records of section 3
=======================

The tone records below come from the tone_spike bench, which starts from a supply ramp, at the
corner named and with no mismatch, in the run ``make records``. The THD is from harmonics 2 to 9 of
the held samples, except r11_direct_tt, which reads vout at the sampling edges with no sampler
connected.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Tone peak
     - Gain (dB)
     - THD (%)
   * - r9_tt
     - tt
     - 500 µV
     - 59.99
     - 2.08
   * - r9_ss_cold
     - ss_cold
     - 500 µV
     - 59.80
     - 1.04
   * - r9_ss_hot
     - ss_hot
     - 500 µV
     - 59.58
     - 3.22
   * - r9_ff_hot
     - ff_hot
     - 500 µV
     - 59.97
     - 4.99
   * - r9_350_ss_hot
     - ss_hot
     - 350 µV
     - 59.80
     - 0.21
   * - r9_350_ff_hot
     - ff_hot
     - 350 µV
     - 60.33
     - 0.46
   * - r9_300_ss_hot
     - ss_hot
     - 300 µV
     - 59.81
     - 0.11
   * - r9_300_ff_hot
     - ff_hot
     - 300 µV
     - 60.35
     - 0.16
   * - r11_sampler_tt
     - tt
     - 250 µV
     - 60.12
     - 0.044
   * - r11_direct_tt
     - tt
     - 250 µV
     - 59.97
     - 0.036

The largest tone that passes at 1% THD at every corner lies between 350 µV and 500 µV peak, so a
500 µV spike does not yet pass (R9 stays open as a figure for the datasheet). With and without the
sampler the held-sample THD differs by less than 0.01%, so the sampler's kick-back does not reach
harmonics 2 to 9.

5. Crossings of the LNA
=======================

ac_field and lna_reset were run once outside CI at the crossings below, all at 1.62 V, with no
mismatch, from a configuration that adds these corners to the sign-off one. Res and cap move
together. With the 0.42/0.4 pfet pair of that revision f_low_field missed its 2 Hz limit at fs and
70 °C (R17). No run fell back to a transient operating point.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (°C)
     - Res and cap
     - f_low_field (Hz)
     - gain_field (dB)
     - LNA output from vcm after the sequence (mV)
   * - fs
     - 70
     - low
     - 5.41
     - 38.93
     - 1.53
   * - fs
     - 70
     - high
     - 3.98
     - 38.99
     - 0.24
   * - fs
     - 0
     - low
     - 0.0083
     - 40.17
     - 1.21
   * - fs
     - 0
     - high
     - 0.0061
     - 39.71
     - 0.14
   * - sf
     - 70
     - low
     - 0.177
     - 40.16
     - 1.12
   * - sf
     - 70
     - high
     - 0.132
     - 39.70
     - 0.10
   * - sf
     - 0
     - low
     - 0.0032
     - 40.17
     - 1.00
   * - sf
     - 0
     - high
     - 0.0025
     - 39.71
     - 0.03
   * - ff
     - 70
     - low
     - 0.888
     - 40.13
     - 1.22

The crossings were run again on the pseudo-resistor of the fourth attempt (R17), on the schematic
and on the extracted LNA core, from the same kind of configuration. The LNA output distance is that
of lna_reset on the extracted core. f_low_field meets its limit everywhere, and no run fell back to
a transient operating point.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (°C)
     - Res and cap
     - f_low_field, schematic (Hz)
     - f_low_field, extracted (Hz)
     - gain_field, extracted (dB)
     - LNA output from vcm after the sequence (mV)
   * - fs
     - 70
     - low
     - 1.59
     - 1.77
     - 39.84
     - 1.51
   * - fs
     - 70
     - high
     - 1.04
     - 1.23
     - 39.76
     - 0.58
   * - fs
     - 0
     - low
     - 0.0070
     - 0.0066
     - 40.05
     - 1.09
   * - fs
     - 0
     - high
     - 0.0055
     - 0.0053
     - 39.87
     - 0.38
   * - sf
     - 70
     - low
     - 1.22
     - 1.23
     - 40.29
     - 1.29
   * - sf
     - 70
     - high
     - 1.06
     - 1.10
     - 40.04
     - 0.06
   * - sf
     - 0
     - low
     - 0.0704
     - 0.0630
     - 40.04
     - 1.16
   * - sf
     - 0
     - high
     - 0.0546
     - 0.0507
     - 39.88
     - 0.09
   * - ss
     - 0
     - low
     - 0.0142
     - 0.0131
     - 40.04
     - 1.26
   * - ff
     - 70
     - low
     - 0.565
     - 0.703
     - 40.10
     - 1.22
   * - ff
     - 70
     - high
     - 0.515
     - 0.630
     - 39.94
     - 0.28
