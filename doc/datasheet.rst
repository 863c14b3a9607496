==========================================
Posta Two-Range Neural Recording Channel
==========================================

1. Description
==============

Posta amplifies the signal of one probe electrode for the chip's shared SAR sampler, on SKY130 1.8 V
devices. The mode pin selects the spike range (60 dB from about 300 Hz to beyond 5 kHz) or the
field-potential range (40 dB from below 2 Hz to about 150 Hz). The input-referred noise in the spike
band is about 3.5 µVrms. The channel runs from 1.62 V to 1.98 V over 0 °C to 70 °C, and takes its
bias current, mid-rail reference and sampling clock from the chip.

The signal path has three stages. A low-noise amplifier (LNA) of 40 dB is a PMOS-pair two-stage
Miller OTA in capacitive feedback (Cin 16.3 pF, Cf 0.15 pF), whose field-range highpass is set by
a DC servo around it. A
band-setting stage adds 20 dB in the spike range, where a switched-capacitor resistor clocked by the
sampling clock sets the highpass, or 0 dB in the field range. A two-stage buffer with complementary
inputs drives the sampling capacitor. A controller sequences the resets at power-up and at every
change of range. The LNA core is drawn, and every figure of the channel below is simulated with the
LNA's three leaves extracted from that layout.

2. Block diagram
================

The figure below shows the blocks and the signals between them.

::

   tissue ─┤200 pF├─ vin ─[ LNA 40 dB ]─ lna_out ─[ band stage 20/0 dB ]─[ buffer ]─ vout ─/TG─┬─ 2 pF
                    vrefel    ▲   ▲                  ▲     ▲      ▲                        clk
                           rstg  pre                mode  ph1/2  rst_bpf, park
   ibias ─[ posta_bias ]─ tails, vrst, vcm_lna        [ posta_clkgen ]
   clk, rst_n, mode ─[ posta_ctrl ]─ rst_pre, rst_lna, rst_bpf, park, mode_sync, valid

3. Pins
=======

The table lists the pins of posta_channel, the channel with its controller.

==========  =========  ==========================================================================
Pin         Direction  Function
==========  =========  ==========================================================================
vin         input      Electrode, through its 200 pF coupling
vrefel      input      Electrode reference
vout        output     Buffered output to the sampler, about vcm
mode        input      1 selects the spike range, 0 the field range, synchronised to clk
rst_n       input      Active-low reset, asynchronous assertion
clk         input      Sampling clock, 20 kHz, also clocks the spike-range highpass
ibias       input      Bias current, 500 nA into the pin
vcm         input      Mid-rail reference, vdd/2
valid       output     High when the output has settled after the last reset
vdd, vss    supply     1.62 V to 1.98 V
==========  =========  ==========================================================================

posta_core is the same channel without its controller. Its pins mode, rst_pre, rst_lna, rst_bpf and
park take the controller's outputs, and the analog benches drive them directly.

4. Reset and valid timing
=========================

The controller synchronises rst_n and mode to clk and runs the phases in the table.

======  ===========================================  =======  =======  =======  =========  ========
Phase   Length                                       rst_pre  rst_lna  rst_bpf  park       valid
======  ===========================================  =======  =======  =======  =========  ========
Preset  rst_n low, then 32 cycles after its release  1        1        1        1          0
Settle  32 cycles                                    0        1        1        1          0
Band    16 cycles after a change of range            0        0        1        1 (field)  0
                                                                                0 (spike)
Run     until rst_n or mode changes                  0        0        0        0          1 after
                                                                                           the wait
======  ===========================================  =======  =======  =======  =========  ========

In the preset the LNA auto-zeroes: strong switches join inp to vcm and inn to the LNA output, and
the preset's own compensation keeps that unity loop stable. The settle phase leaves only the weak
reset switches of about 1 GΩ across Cf, which remove the charge that the preset switches leave. A
change of range resets the band stage alone. The band-stage input plate is parked on vcm_lna (park
high) for a change to the field range, and stays on the LNA output for a change to the spike range,
so that a field potential present at the change is taken up by the stage's input capacitor. valid
rises 64 cycles after the last reset in the spike range and 192 cycles after it in the field range.
A change of mode or rst_n during a sequence restarts it from the phase that the change calls for.

A field potential present when the LNA reset ends is stored on Cf and decays with the LNA's R·Cf,
over minutes at 0 °C and within a second at 70 °C.

5. Electrical characteristics
=============================

The figures below are the sign-off run's, at the five corners of the table.

=======  =======  ======  ======  ===============
Corner   Process  Supply  Temp.   Res. and cap.
=======  =======  ======  ======  ===============
tt       tt       1.8 V   27 °C   typical
ss_cold  ss       1.62 V  0 °C    high
ss_hot   ss       1.62 V  70 °C   high
ff_hot   ff       1.98 V  70 °C   low
ff_cold  ff       1.98 V  0 °C    low
=======  =======  ======  ======  ===============

.. datasheet tables start

Table 5.1 lists the channel's rows, generated by ``posta.datasheet`` from ``signoff run signoff/posta.toml`` on revision cc50776. Its netlists: extracted posta_lna_fb and posta_lna_ota and posta_lna_sv, other blocks schematic. A range over mismatch samples gives the sample count in parentheses.

=========================================================================  ===================  =======================  ======================  ====================  ==================  ===================  =========================================
Row                                                                        Limit                tt                       ss_cold                 ss_hot                ff_hot              ff_cold              Source
=========================================================================  ===================  =======================  ======================  ====================  ==================  ===================  =========================================
Input noise, 300 Hz to 5 kHz, spike range                                  ≤ 7 uVrms            2.841                    2.726                   3.091                 3.122               2.716                extracted LNA
Input noise, 300 Hz to 5 kHz, spike range, stretch                         ≤ 4 uVrms (stretch)  2.841                    2.726                   3.091                 3.122               2.716                extracted LNA
Input noise, 1 Hz to 100 Hz, field range                                   ≤ 9 uVrms            1.846                    1.929                   1.946                 1.816               1.792                extracted LNA
Gain at 1 kHz, spike range                                                 58 to 62 dB          59.99                    59.86                   59.81                 60.08               60.12                extracted LNA
Gain at 10 Hz, field range                                                 38 to 42 dB          39.98                    39.87                   39.82                 39.97               40.08                extracted LNA
Upper corner, spike range                                                  ≥ 5000 Hz            8277                     7837                    6844                  8672                9778                 extracted LNA
Lower corner, spike range                                                  150 to 400 Hz        289.8                    292.3                   289.5                 287                 289.4                extracted LNA
Lower corner, field range                                                  ≤ 2 Hz               0.8811                   0.8131                  0.5255                0.5727              1.115                extracted LNA
Upper corner, field range                                                  100 to 300 Hz        177.3                    154.4                   142.3                 206.6               221.4                extracted LNA
THD at 250 uV peak and 1 kHz, spike range                                  ≤ 1 %                0.05238                  0.08556                 0.06279               0.06572             0.03566              extracted LNA
Supply power with the bias reference, typical corner                       ≤ 24 uW              15.62                    –                       –                     –                   –                    extracted LNA, controller gates in Icarus
Sampled gain at 1 kHz after power-up, spike range                          58 to 62 dB          59.98                    59.86                   59.81                 60.08               60.13                extracted LNA, controller gates in Icarus
Sampled field-range gain after a change from the spike range               38 to 42 dB          39.69                    –                       –                     –                   –                    extracted LNA, controller gates in Icarus
Start-up from the supply ramp to a settled output                          ≤ 20 ms              6.625                    6.625                   6.625                 6.625               6.625                extracted LNA, controller gates in Icarus
Phase margin, low-noise amplifier                                          ≥ 45 deg             85.78                    86.17                   86.19                 85.45               85.39                extracted LNA
Phase margin, band-setting stage, spike range                              ≥ 45 deg             91.53                    91.87                   91.77                 91.38               91.45                extracted LNA
Phase margin, band-setting stage, field range                              ≥ 45 deg             96.72                    97.8                    97.06                 95.4                96.08                extracted LNA
Phase margin, output buffer with the sampling load                         ≥ 45 deg             66.21                    67.74                   68.46                 66.55               64.41                extracted LNA
Gain at 1 kHz, spike range, over mismatch                                  58 to 62 dB          59.97 to 60 (10)         –                       –                     –                   –                    extracted LNA
THD at 250 uV peak and 1 kHz, spike range, over mismatch                   ≤ 1 %                0.03768 to 0.05837 (10)  0.06639 to 0.1429 (10)  –                     –                   –                    extracted LNA
Model spike-band noise against the transistors                             ≤ 1.5 dB             0.4263                   0.4949                  0.4906                0.3565              0.3732               model
Model SNR of 50 uV spikes through the electrode, stretch                   ≥ 10 (stretch)       17.83                    18.71                   16.43                 16.1                18.6                 model
Controller bench failures against its model                                ≤ 0                  0                        –                       –                     –                   –                    RTL and gates, Icarus
Unknown controller outputs after reset, Icarus                             ≤ 0                  0                        –                       –                     –                   –                    RTL and gates, Icarus
Worst setup slack at the slow and fast corners                             ≥ 0 ns               39997                    –                       –                     –                   –                    OpenROAD flow
Worst hold slack at the slow and fast corners                              ≥ 0 ns               0.1317                   –                       –                     –                   –                    OpenROAD flow
Routing violations after the flow                                          ≤ 0                  0                        –                       –                     –                   –                    OpenROAD flow
LNA inverting input from vcm, field range                                  ≤ 20 mV              0.3753                   0.9923                  0.7552                0.2955              0.001693             extracted LNA
LNA non-inverting input from vcm, field range                              ≤ 20 mV              0.00781                  0.06862                 0.002145              0.00374             0.1051               extracted LNA
Band-stage summing node from vcm, field range                              ≤ 20 mV              0.3949                   0.2957                  0.4307                0.5366              0.4098               extracted LNA
LNA inverting input from vcm, spike range                                  ≤ 20 mV              0.3765                   1.067                   0.7551                0.2956              0.02951              extracted LNA
LNA non-inverting input from vcm, spike range                              ≤ 20 mV              0.008937                 0.1433                  0.002025              0.003691            0.07385              extracted LNA
Band-stage summing node from vcm, spike range                              ≤ 20 mV              0.1238                   0.08153                 0.128                 0.1834              0.1306               extracted LNA
Gain at 5 kHz and at 10 kHz, field range, larger of the two                ≤ 20 dB              13.09                    10.89                   10.82                 15.45               15.52                extracted LNA
Phase margin, low-noise amplifier in preset                                ≥ 45 deg             58.74                    57.49                   54.95                 59.69               59.81                extracted LNA
Phase margin, low-noise amplifier with its reset on                        ≥ 45 deg             81.98                    82.38                   82.65                 81.62               81.24                extracted LNA
Phase margin, LNA DC servo loop                                            ≥ 45 deg             88.61                    88.82                   84.35                 80.93               88.48                extracted LNA
LNA input difference 0.1 ms after its reset is released                    ≤ 1 mV               0.381                    0.938                   0.7688                0.2864              0.09188              extracted LNA, controller gates in Icarus
THD of a 5 mVpp, 10 Hz field potential, field range                        ≤ 1 %                0.263                    0.2334                  0.171                 0.2178              0.321                extracted LNA
LNA output centre from vcm with a 5 mVpp, 10 Hz field potential            ≤ 25 mV              7.209                    5.804                   9.887                 2.467               8.385                extracted LNA
THD at 500 uV peak and 1 kHz, spike range                                  ≤ 1 %                0.09413                  0.262                   0.1195                0.1027              0.08849              extracted LNA
THD of a 5 mVpp, 10 Hz field potential, LNA reset released at either peak  ≤ 1 %                0.5232 to 0.5686 (2)     0.4647 to 0.5028 (2)    0.3752 to 0.4941 (2)  0.473 to 0.598 (2)  0.636 to 0.7228 (2)  extracted LNA
LNA output tone in the swing test, peak                                    ≥ 500 mV             –                        513.3                   511.2                 –                   –                    extracted LNA
THD of the LNA output at 0.5 V peak, harmonics 2 to 9                      ≤ 1 %                –                        0.04014                 0.5318                –                   –                    extracted LNA
LNA output from vcm after the reset sequence, over mismatch                ≤ 50 mV              0.0578 to 2.333 (30)     0.1227 to 2.683 (30)    –                     –                   –                    extracted LNA
LNA output from vcm after the reset sequence, from the top rail            ≤ 50 mV              0.5953                   0.9958                  0.7994                0.0047              0.2595               extracted LNA
LNA output from vcm after the reset sequence, from the bottom rail         ≤ 50 mV              0.5253                   0.9607                  0.678                 0.1253              0.1889               extracted LNA
Controller cells, power-up edges off their expected cycle                  ≤ 0                  0                        0                       –                     –                   –                    routed cells, transistors
=========================================================================  ===================  =======================  ======================  ====================  ==================  ===================  =========================================

Table 5.2 lists the drawn core's rows, generated by ``posta.datasheet`` from ``signoff run signoff/posta_lna.toml`` on revision cc50776. Its netlists: extracted posta_lna_fb and posta_lna_ota and posta_lna_sv, other blocks schematic. A range over mismatch samples gives the sample count in parentheses.

================================================  =========  =====  =======  ======  ======  =======  =============
Row                                               Limit      tt     ss_cold  ss_hot  ff_hot  ff_cold  Source
================================================  =========  =====  =======  ======  ======  =======  =============
LNA input noise, 300 Hz to 5 kHz, extracted core  ≤ 7 uVrms  2.818  2.704    3.065   3.098   2.695    extracted LNA
================================================  =========  =====  =======  ======  ======  =======  =============

.. datasheet tables end

The noise, AC and stability rows hold the sampling clock still. ngspice has no periodic noise
analysis, so the spike-range noise is an estimate of the clocked circuit from .noise with the
switched-capacitor resistor frozen in one phase. Gain, THD, the spike highpass, start-up and the
range change are transient runs with the clock running, measured on the held samples.

The whole-channel rows (power, function, function_modes, startup and lna_release) come from
posta_channel with its controller co-simulated: d_cosim runs the flow's routed gate netlist in
Icarus behind bridges with the kit drivers' edges, and the figures are taken once valid is high.
The bridges draw no supply current, so the power row leaves the controller out. By the kit's
Liberty data at tt the controller takes about 0.02 µW. Its routed cells at transistor level are
judged by the power-up row at tt and ss_cold.

In the field range the band stage's capacitive feedthrough would hold the gain near 28 dB above
1 kHz. A lowpass of 74 MΩ and 4 pF between the band stage and the buffer filters it, and the row
field_stop holds the gain from the tissue at 5 kHz and at 10 kHz to 20 dB or less. The table gives
ac_field from the sign-off run of Section 5.

=========  =============  ==============  =============
Corner     Gain, 5 kHz    Gain, 10 kHz    f_high_field
=========  =============  ==============  =============
tt         13.09 dB       6.38 dB         177.3 Hz
ss_cold    10.89 dB       4.09 dB         154.4 Hz
ss_hot     10.82 dB       3.88 dB         142.3 Hz
ff_hot     15.45 dB       8.82 dB         206.6 Hz
ff_cold    15.52 dB       8.99 dB         221.4 Hz
=========  =============  ==============  =============

6. Noise model against the transistors
======================================

The model (posta/model.py) evaluates the LNA's output noise in the form of Kim and Kim (Noise
Performance Design of CMOS Preamplifier for the Active Semiconductor Neural Probe, Sections II-B and
II-C): a two-pole, one-zero response whose thermal and 1/f terms are integrated separately over the
band, referred to the tissue through the electrode divider. The bench ``model`` takes every
parameter from block runs at the corner: device noise runs of the input pair and mirror devices at
their operating point for K_p and K_n, the LNA's operating point for gm1, gm3 and the degeneration R,
and its loop response for the poles and the zero. The mirror enters as Gm3 = gm3/(1 + (gm3 +
gmbs3)·R) with the resistors' own 4kT/R. The model also carries the current noise of the LNA's bias
sink, which reaches the output through the LNA's bias mirror and which the paper's form leaves out.
The pair's gate capacitance Cg enters the noise gain as the Cp of the paper's (Cs + Cf + Cp)/Cf on
inn and as (Cinp + Cg)/Cinp on inp, with Cg from the device runs and the extracted gate-to-tail
wiring, and the two input networks from AC runs of the loop (doc/design_notes.rst, 6.5). The rows
model_agree and model_snr_stretch of Table 5.1 give its figures at the five corners.

The table gives the model's terms at tt and their shares of the model's noise power, from ``signoff
sim signoff/posta.toml model --corner tt`` with the LNA leaves extracted (revision f7d87fa).

==================================  ==========================  ======
Term                                Value at tt                 Share
==================================  ==========================  ======
Pair and mirror, thermal            1.87 µVrms                  50.1%
Pair and mirror, 1/f                0.92 µVrms                  12.1%
Pair gate capacitance               1.07 µVrms                  16.2%
Bias sink                           1.23 µVrms                  21.6%
Model total                         2.65 µVrms
Transistors (.noise of channel)     2.78 µVrms
gm1, gm3, degenerated Gm3           31.1, 42.0, 4.03 µS
Degeneration R                      191 kΩ
K_p, K_n                            1.12e-24, 2.69e-25
Cg, Cinp, Cinn                      2.00 pF, 16.6 pF, 16.1 pF
Closed-loop poles, zero             17.2 kHz, 399 kHz, 356 kHz
Electrode divider                   0.909
==================================  ==========================  ======

The bias sink units on ibias are W 2, L 8, which leaves the sink's noise about a fifth of the noise
power at tt (1.24 µVrms of 2.78 µVrms in a .noise run with per-device contributions). The model
reads 0.35 dB to 0.49 dB below the transistors over the five corners, because it leaves out the
LNA's bias diode (about 0.50 µVrms at tt), its tail (about 0.25 µVrms), its second-stage devices,
the band stage (about 0.35 µVrms) and the buffer.

The SNR figures are peak over rms noise of a biphasic spike arriving through the electrode and
filtered by the channel's AC response with the clock held, so signal and noise both see the spike
band of 300 Hz to 5 kHz. At tt the model gives an SNR of 18.2, 36.5, 72.9 and 182 for spikes of 50,
100, 200 and 500 µV (same run).

7. Largest signals
==================

The rows thd_spike (250 µV) and thd_spike_swing (500 µV) of Table 5.1 give the THD of a 1 kHz tone in
the spike range, and field_swing_hot and field_swing_peak that of a 5 mVpp, 10 Hz field potential.
The table gives the largest tone peak at the tissue with 1% THD in each range, from ``make
tone-limit`` on revision 098e6df (extracted LNA leaves, other blocks from schematic). It runs
tone_swing (1 kHz) and field_hot (10 Hz, LNA reset released at a zero crossing) at three peaks and
two more between the last two that bracket 1%, and interpolates the THD on logarithmic scales. The
field THD is fitted over a straight baseline, as in the sign-off rows.

=======  ==================  ==================
Corner   Spike range, 1 kHz  Field range, 10 Hz
=======  ==================  ==================
tt       809 µV              above 6 mV
ss_cold  724 µV              above 6 mV
ss_hot   714 µV              5.92 mV
ff_hot   846 µV              5.90 mV
ff_cold  895 µV              above 6 mV
=======  ==================  ==================

In the field range the 2.5 mV peak of a 5 mVpp field potential reads 0.17% to 0.32%, and at 70 °C
the THD rises past 1% only between 5.2 mV and 6 mV peak, where the LNA output swings 0.6 V about
vcm. The largest tone tried in the field range was 6 mV peak. The spike range reaches 1% between
714 µV (ss_hot) and 895 µV (ff_cold).

8. Curves
=========

The curves come from the tt runs of the sign-off run of Section 5, drawn by ``posta.plots``, with the
LNA leaves extracted and the other blocks from their schematics. The field-range curve shows the
field lowpass and its stopband limit.

.. image:: plots/spike_response.png

.. image:: plots/field_response.png

.. image:: plots/noise.png

.. image:: plots/modes.png

.. image:: plots/lna_layout.png

The last figure is the drawn LNA core from ``make layout`` on revision cc50776, with posta_lna_ota
on the left, posta_lna_fb in the middle and posta_lna_sv on the right. The table gives the bounding
box of each drawn leaf. The areas are the area_um2 figures of ``signoff run signoff/posta_lna.toml``.

=============  =========  =========  ============
Leaf           Width      Height     Area
=============  =========  =========  ============
posta_lna_ota  157.3 µm   362.3 µm   57002 µm²
posta_lna_fb   285.4 µm   173.2 µm   49423 µm²
posta_lna_sv   142.0 µm   124.7 µm   17705 µm²
Core                                 124130 µm²
=============  =========  =========  ============
