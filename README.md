# Posta

Posta is a two-range neural recording channel on SKY130 1.8 V devices. A probe electrode drives a
low-noise amplifier (LNA) of 40 dB, a band-setting stage adds 20 dB in the spike range or 0 dB in
the field range, and a two-stage buffer drives the chip's SAR sampler. The mode pin selects 60 dB
from about 300 Hz to 5 kHz (spike range) or 40 dB from about 1 Hz to 100 Hz (field range). Supply
is 1.62 V to 1.98 V over 0 °C to 70 °C. The bias current, the mid-rail reference and the sampling
clock come from the chip.

## 1. Block diagram

```
 tissue ─┤200 pF├─ vin ─┬─[ LNA 40 dB ]──[ band stage 20/0 dB ]──[ buffer 0 dB ]── vout ─/ TG ─┬─ 2 pF
                 vrefel ─┘    ▲     ▲        ▲    ▲     ▲             ▲                    clk
                          rstg pre  vcm     mode ph1/ph2 rst_bpf     vcm
 ibias ─[ posta_bias ]─ tails, vrst    clk, mode, rst_lna, rst_bpf, rst_pre ─[ posta_clkgen ]
```

The LNA is a PMOS-pair two-stage Miller OTA in capacitive feedback (Cin 16.3 pF, Cf 0.15 pF) and
a weak reset switch of about 1 GΩ. Its low-threshold pair rests at the mid-rail reference vcm, which
leaves the output ±0.5 V of room at 1.62 V. Nothing but Cf and the switches sits across Cf. A DC
servo (posta_lna_sv) compares the LNA output with vcm_lna in a weak-inversion pair of 31 pA whose
16-to-1 mirrors give 28 pS, integrates into 20 pF and returns to inn through Csv (four units of Cf)
and, for DC, through two diode-connected pfets in antiparallel that carry only the leakage of inn.
It sets the field-range corner, (Csv/Cf)·Gm/(2π·Cint), 0.4 Hz to 1.2 Hz over process and
temperature, and since the return element sees only millivolts the field swing is no longer
rectified. After power-up a preset auto-zeroes the OTA through strong switches (inn to the output,
inp to vcm) with a loop compensation of its own and ties the servo's integrator to vcm, and the
weak reset then settles the switches' charge. The pair and mirror are sized in
closed form from the noise integrals of Kim and Kim (Noise Performance Design of CMOS Preamplifier
for the Active Semiconductor Neural Probe, Sections II-B and II-C), with the device tables that
`posta/tables.py` sweeps from the kit. The spike-range highpass is a switched-capacitor resistor
clocked by the sampling clock, so its corner is fs·Cs/(2π·Cf2) and holds across process and
temperature. In the field range that resistor is gated off and the servo sets the corner. The
band stage's OTA drives its output through mirrors alone, and the buffer has complementary input
pairs, so both swing ±0.5 V about vcm at 1.62 V, which a 500 µV spike at 60 dB needs. In the field
range the buffer takes the band stage's output through a lowpass of 74 MΩ and 4 pF near 540 Hz,
which the spike range bypasses, so spikes are filtered ahead of the sampler in that range.

The LNA core is drawn. `layout/posta_lna.py` (gdstk) draws posta_lna_ota, posta_lna_fb and the
servo posta_lna_sv with its own device drawings and hand-placed wiring: the OTA's input pair as
2 × 12 two-finger units per side in a common-centroid ABBA pattern with dummies at both ends, the
mirror and its degeneration resistors matched the same way, Cin and Cf of both inputs as 8.5 µm MIM units
interleaved about the centre inside a ring of dummies, and the switches and the nfet pseudo-resistor
of inp in isolated p-wells over deep n-well. In the servo the pair is an ABBA row of single fingers,
the two 16-unit load mirrors and their output units share one common centroid over three rows, and
the 100 µm integrating capacitor lies over the devices with the four Csv units beside it. The return
pair XRP1/XRP2 shares one vint diffusion in an n-well on vcm_lna. The degeneration resistors are drawn
as 0.5 µm wide res_high_po segments, because Magic extracts a 0.35 µm one as the behavioural
res_high_po_0p35, which makes no noise. At 0.5 µm it extracts as res_high_po with its width, and a
.noise run of one extracted segment gave 19.9 nV/√Hz, exactly √(4kTR). `signoff/posta_lna.toml`
judges DRC (the kit's KLayout deck and Magic), LVS and extraction of the three leaves and the LNA's
spike-band noise on the extracted core.

![The drawn LNA core, posta_lna_ota (left), posta_lna_fb (middle) and posta_lna_sv (right)](doc/plots/lna_layout.png)

## 2. Results

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot,
ff_hot, ff_cold), from the sign-off runs that `.ci/run` made on a clean clone (revision 30c62cd).
`python3 -m posta.datasheet` writes it, and the tables of `doc/datasheet.rst`, from those runs'
`spec/values.csv`. The source column says where each figure comes from: in the channel's benches
the LNA leaves (posta_lna_ota, posta_lna_fb) are simulated from their extracted layout, and the
bias, clock generator, band stage and buffer from their schematics with junction areas and
estimated wire loads. The whole-channel rows run the controller's routed gates in Icarus, and the
power-up row its routed cells as transistors. The model rows come from the noise model, and the
logic rows from Icarus and the OpenROAD flow. The mismatch rows use fixed-seed samples at the
corners that the limits name.

<!-- results table start -->

| Row | Limit | Worst | Corner | Result | Source |
|---|---|---|---|---|---|
| Input noise, 300 Hz to 5 kHz, spike range | ≤ 7 uVrms | 3.122 uVrms | ff_hot | met | extracted LNA |
| Input noise, 300 Hz to 5 kHz, spike range, stretch | ≤ 4 uVrms (stretch) | 3.122 uVrms | ff_hot | stretch met | extracted LNA |
| Input noise, 1 Hz to 100 Hz, field range | ≤ 9 uVrms | 1.946 uVrms | ss_hot | met | extracted LNA |
| Gain at 1 kHz, spike range | 58 to 62 dB | 59.81 to 60.12 dB | ss_hot, ff_cold | met | extracted LNA |
| Gain at 10 Hz, field range | 38 to 42 dB | 39.82 to 40.08 dB | ss_hot, ff_cold | met | extracted LNA |
| Upper corner, spike range | ≥ 5000 Hz | 6844 Hz | ss_hot | met | extracted LNA |
| Lower corner, spike range | 150 to 400 Hz | 287 to 292.3 Hz | ff_hot, ss_cold | met | extracted LNA |
| Lower corner, field range | ≤ 2 Hz | 1.115 Hz | ff_cold | met | extracted LNA |
| Upper corner, field range | 100 to 300 Hz | 142.3 to 221.4 Hz | ss_hot, ff_cold | met | extracted LNA |
| THD at 250 uV peak and 1 kHz, spike range | ≤ 1 % | 0.08556 % | ss_cold | met | extracted LNA |
| Supply power with the bias reference, typical corner | ≤ 24 uW | 15.62 uW | tt | met | extracted LNA, controller gates in Icarus |
| Sampled gain at 1 kHz after power-up, spike range | 58 to 62 dB | 59.81 to 60.13 dB | ss_hot, ff_cold | met | extracted LNA, controller gates in Icarus |
| Sampled field-range gain after a change from the spike range | 38 to 42 dB | 39.69 dB | tt | met | extracted LNA, controller gates in Icarus |
| Start-up from the supply ramp to a settled output | ≤ 20 ms | 6.625 ms | tt | met | extracted LNA, controller gates in Icarus |
| Phase margin, low-noise amplifier | ≥ 45 deg | 85.39 deg | ff_cold | met | extracted LNA |
| Phase margin, band-setting stage, spike range | ≥ 45 deg | 91.38 deg | ff_hot | met | extracted LNA |
| Phase margin, band-setting stage, field range | ≥ 45 deg | 95.4 deg | ff_hot | met | extracted LNA |
| Phase margin, output buffer with the sampling load | ≥ 45 deg | 64.41 deg | ff_cold | met | extracted LNA |
| Gain at 1 kHz, spike range, over mismatch | 58 to 62 dB | 59.97 to 60 dB | tt | met | extracted LNA |
| THD at 250 uV peak and 1 kHz, spike range, over mismatch | ≤ 1 % | 0.1429 % | ss_cold | met | extracted LNA |
| Model spike-band noise against the transistors | ≤ 1.5 dB | 0.4949 dB | ss_cold | met | model |
| Model SNR of 50 uV spikes through the electrode, stretch | ≥ 10 (stretch) | 16.1 | ff_hot | stretch met | model |
| Controller bench failures against its model | ≤ 0 | 0 | tt | met | RTL and gates, Icarus |
| Unknown controller outputs after reset, Icarus | ≤ 0 | 0 | tt | met | RTL and gates, Icarus |
| Worst setup slack at the slow and fast corners | ≥ 0 ns | 39997 ns | tt | met | OpenROAD flow |
| Worst hold slack at the slow and fast corners | ≥ 0 ns | 0.1317 ns | tt | met | OpenROAD flow |
| Routing violations after the flow | ≤ 0 | 0 | tt | met | OpenROAD flow |
| LNA inverting input from vcm, field range | ≤ 20 mV | 0.9923 mV | ss_cold | met | extracted LNA |
| LNA non-inverting input from vcm, field range | ≤ 20 mV | 0.1051 mV | ff_cold | met | extracted LNA |
| Band-stage summing node from vcm, field range | ≤ 20 mV | 0.5366 mV | ff_hot | met | extracted LNA |
| LNA inverting input from vcm, spike range | ≤ 20 mV | 1.067 mV | ss_cold | met | extracted LNA |
| LNA non-inverting input from vcm, spike range | ≤ 20 mV | 0.1433 mV | ss_cold | met | extracted LNA |
| Band-stage summing node from vcm, spike range | ≤ 20 mV | 0.1834 mV | ff_hot | met | extracted LNA |
| Gain at 5 kHz and at 10 kHz, field range, larger of the two | ≤ 20 dB | 15.52 dB | ff_cold | met | extracted LNA |
| Phase margin, low-noise amplifier in preset | ≥ 45 deg | 54.95 deg | ss_hot | met | extracted LNA |
| Phase margin, low-noise amplifier with its reset on | ≥ 45 deg | 81.24 deg | ff_cold | met | extracted LNA |
| Phase margin, LNA DC servo loop | ≥ 45 deg | 80.93 deg | ff_hot | met | extracted LNA |
| LNA input difference 0.1 ms after its reset is released | ≤ 1 mV | 0.938 mV | ss_cold | met | extracted LNA, controller gates in Icarus |
| THD of a 5 mVpp, 10 Hz field potential, field range | ≤ 1 % | 0.321 % | ff_cold | met | extracted LNA |
| LNA output centre from vcm with a 5 mVpp, 10 Hz field potential | ≤ 25 mV | 9.887 mV | ss_hot | met | extracted LNA |
| THD at 500 uV peak and 1 kHz, spike range | ≤ 1 % | 0.262 % | ss_cold | met | extracted LNA |
| THD of a 5 mVpp, 10 Hz field potential, LNA reset released at either peak | ≤ 1 % | 0.7228 % | ff_cold | met | extracted LNA |
| LNA output tone in the swing test, peak | ≥ 500 mV | 511.2 mV | ss_hot | met | extracted LNA |
| THD of the LNA output at 0.5 V peak, harmonics 2 to 9 | ≤ 1 % | 0.5318 % | ss_hot | met | extracted LNA |
| LNA output from vcm after the reset sequence, over mismatch | ≤ 50 mV | 2.683 mV | ss_cold | met | extracted LNA |
| LNA output from vcm after the reset sequence, from the top rail | ≤ 50 mV | 0.9958 mV | ss_cold | met | extracted LNA |
| LNA output from vcm after the reset sequence, from the bottom rail | ≤ 50 mV | 0.9607 mV | ss_cold | met | extracted LNA |
| Controller cells, power-up edges off their expected cycle | ≤ 0 | 0 | tt | met | routed cells, transistors |
| LNA input noise, 300 Hz to 5 kHz, extracted core | ≤ 7 uVrms | 3.098 uVrms | ff_hot | met | extracted LNA |

<!-- results table end -->

The drawn core's own row, the LNA's spike-band noise alone on the extracted core (lna_noise in
`signoff/posta_lna.toml`), is the last line of the table. The datasheet (`doc/datasheet.rst`) gives
every row at every corner, the reset timing, the noise model's terms and the curves below, which
`python3 -m posta.plots` draws from the tt runs of the same sign-off run.

![Spike range from the sampled multitone and from AC](doc/plots/spike_response.png)
![Field range](doc/plots/field_response.png)
![Input-referred noise density](doc/plots/noise.png)
![Held samples through a spike-to-field change](doc/plots/modes.png)

The noise, AC and stability rows hold the sampling clock still, so in the spike range they are
estimates of a clocked circuit (ngspice has no periodic noise analysis). Gain, THD, the spike
highpass, start-up and the range change are transients with the clock running and are taken from
the held samples. In the field range the band stage's capacitive feedthrough would hold the gain
near 28 dB above 1 kHz. The field lowpass filters it, and the row field_stop holds the gain at
5 kHz and at 10 kHz to 20 dB or less. The sign-off run reads 10.8 dB to 15.5 dB at 5 kHz and
3.9 dB to 9.0 dB at 10 kHz over the five corners, and make crossings 15.5 dB at 5 kHz at worst
(doc/design_notes.rst, Section 2.8).

channel and channel_modes drive posta_channel with its controller co-simulated. ngspice's d_cosim
runs the flow's routed gate netlist with the kit's cell models in Icarus, behind XSPICE bridges with
the kit drivers' edges (benches/parts/ctrl_cosim.sp, doc/design_notes.rst, Section 5.5), and the
benches take their figures once valid is high. The routed cells at transistor level are judged by
ctrl_powerup, the power-up sequence with every output edge on its cycle, at tt and ss_cold.

The field rows fit the tone's harmonics together with a straight baseline, because a field peak
stored at a reset release and the rectified centre still drift in the fit window. The LNA output's
centre is judged by a row of its own (doc/design_notes.rst, Section 1.16). The servo's own loop is
judged in stab_lna with the LNA's loop closed, broken at its sense input in each state of the reset
sequence (row pm_lna_servo).

What is not met stands in `signoff/pending`, which CI prints. Every row of the table is met at
the five corners. The open items are misses outside them: the LNA's static input offset, which
lna_release reads at three high-resistance crossings and in 4 of 30 mismatch samples, and the
stretch noise row at fs_hot_rchigh (doc/crossings.rst, Sections 4.0 and 4.9). With the DC servo
every field_hot and lna_swing figure is met at the thirteen crossings and over 30 mismatch samples
at ff_hot.

The controller (`rtl/posta_ctrl.sv`) synchronises rst_n and mode to clk and drives the resets of
the core. The table below gives its phases in clock cycles.

| Phase | Length | rst_pre | rst_lna | rst_bpf | park | valid |
|---|---|---|---|---|---|---|
| Preset | from rst_n low to 32 cycles after the synchronised release | 1 | 1 | 1 | 1 | 0 |
| Settle | 32 cycles | 0 | 1 | 1 | 1 | 0 |
| Change to the field range | 16 cycles | 0 | 0 | 1 | 1 | 0 |
| Change to the spike range | 16 cycles | 0 | 0 | 1 | 0 | 0 |
| Run | until rst_n or mode changes | 0 | 0 | 0 | 0 | 1 after 64 cycles (spike) or 192 (field) |

park holds the band stage's input plate on vcm_lna. It is left low for a change to the spike range,
because a plate parked at a field peak would ask the stage for ten times that peak. A change of mode
during a band-stage reset restarts it. The project rows of the logic are ctrl_bench (the model bench
and the reset test in Icarus, on the RTL and on a gate netlist of the typical library, with no
failure and no unknown output) and ctrl_flow (the stock OpenROAD flow for sky130hd, timed at the
ss −40 °C 1.60 V and ff −40 °C 1.95 V libraries with a 5% derate). In the first run the routed block
met setup with 39997 ns of slack and hold with 0.13 ns, with no routing or antenna violation.

## 3. Use

The main job simulates the whole channel at the typical corner, from a supply ramp through reset
into a sampled 1 kHz tone:

    make channel

The tests are the unit tests of the project's measurements and sizing scripts, then the sign-off
of every configuration in `signoff/`:

    make test

`.ci/run` installs what the project uses and runs `make test`. On a clean clone of revision cc50776
with an empty HOME it took 36.4 minutes on 8 cores: the channel's rows 1618 s and its four planted
faults 466 s. The longest bench is channel_modes, 10.5 minutes for its one run at tt on the extracted
LNA leaves with the co-simulated controller. The 30 minutes aimed at are exceeded.

Further make targets:

| Target | What it does |
|---|---|
| `make ctrl` | The controller through the OpenROAD flow (build/flow), and its routed netlist as kit standard cells for ngspice and as an Icarus image for the channel benches (build/ctrl) |
| `make tables` | Device tables of pfet_01v8, pfet_01v8_lvt, nfet_01v8 and nfet_01v8_lvt at the five corners, in build/tables |
| `make sizing` | Closed-form LNA sizing from the tables, printing sizes and predicted noise |
| `make oppoint` | Vds − Vdsat of every transistor at ss_cold, ss_hot, ff_hot and ff at 1.62 V, 70 °C |
| `make records` | The recorded runs of the design review cases, in build/records |
| `make ctrl-mc` | The power-up sequence of the controller cells at transistor level over 30 mismatch samples at tt, in build/ctrl_mc |
| `make crossings` | Every bench at the 13 crossing corners of reports/crossings.toml, tables in build/crossings (doc/crossings.rst) |
| `make tone-limit` | Largest tone at 1% THD in each range at the five corners, table in build/tone_limit |
| `make datasheet` | The datasheet's tables, the README's results table and the curves, from the sign-off runs in build/signoff |

## 4. Tools

The project needs ngspice 45 with its Icarus shim for d_cosim (ivlng), the SKY130 kit under
`PDK_ROOT` (sky130A), Magic, Netgen and KLayout for the drawn core, Yosys, Icarus Verilog, Verilator
and OpenROAD with its flow under `FLOW_HOME` for the controller, Python 3 with numpy, scipy,
matplotlib, pytest and gdstk, GNU make, and `signoff`, the sign-off command. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | One subcircuit per file: the leaves, the parents posta_lna, posta_bpf, posta_buf, posta_core and posta_channel |
| rtl/ | The controller, posta_ctrl |
| flow/ | The script and settings that run the stock OpenROAD flow on the controller |
| layout/ | The gdstk script that draws the LNA leaves, and the script that renders its picture |
| benches/ | ngspice testbenches, with shared sources, electrode, sampler and the co-simulated controller in benches/parts |
| posta/ | Device tables, LNA sizing, bench measurements, the noise model, operating-point report, recorded runs, datasheet tables and curves |
| signoff/ | The sign-off configurations of the channel and of the drawn core, the copies of the locked limits and the pending list |
| reports/ | Configurations of the recorded runs and of the crossings, which CI does not make |
| doc/ | The datasheet, design review, design failure notes, the operating-point summary and the crossing corners |
| tests/ | Unit tests, with their inputs in tests/cases, and the planted faults in tests/faults |
