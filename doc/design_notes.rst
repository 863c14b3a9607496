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

3. Buffer
=========

3.1 Tail in triode at vcm − 0.45 V
----------------------------------
With a 40/1 pair the tail's Vds − Vdsat was −12 mV at vcm − 0.45 V, ss_cold, because the pair's
Vgs at 125 nA is 0.35 V there. The pair is now 80/1, which lowers Vgs by 16 mV and gives +3.8 mV
(buf_range record).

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

Both repeated netlists moved operating points onto the transient fallback at the crossings at
0 °C (Posta Crossing Corners, Section 4.1), so the netlist with m stands until the operating point
is robust.
