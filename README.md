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
leaves the output ±0.5 V of room at 1.62 V. Across each Cf a balanced pfet pseudo-resistor sits beside
a balanced nfet chain in an isolated p-well. The pfet leaks most at the fs process and the nfet at
sf, so the field-range corner stays below 2 Hz over the skewed processes too. After power-up a preset
auto-zeroes the OTA through strong switches (inn to the output, inp to vcm) with a loop compensation
of its own, and the weak reset then settles the switches' charge. The pair and mirror are sized in
closed form from the noise integrals of Kim and Kim (Noise Performance Design of CMOS Preamplifier
for the Active Semiconductor Neural Probe, Sections II-B and II-C), with the device tables that
`posta/tables.py` sweeps from the kit. The spike-range highpass is a switched-capacitor resistor
clocked by the sampling clock, so its corner is fs·Cs/(2π·Cf2) and holds across process and
temperature. In the field range that resistor is gated off and the pseudo-resistors set the corner. The
band stage's OTA drives its output through mirrors alone, and the buffer has complementary input
pairs, so both swing ±0.5 V about vcm at 1.62 V, which a 500 µV spike at 60 dB needs.

The LNA core is drawn. `layout/posta_lna.py` (gdstk) draws posta_lna_ota and posta_lna_fb with its
own device drawings and hand-placed wiring: the input pair as 2 × 12 two-finger units per side in a
common-centroid ABBA pattern with dummies at both ends, the mirror and its degeneration resistors
matched the same way, Cin and Cf of both inputs as 8.5 µm MIM units interleaved about the centre
inside a ring of dummies, and the switches and nfet pseudo-resistors in isolated p-wells over deep
n-well. The degeneration resistors are drawn as 0.5 µm wide res_high_po segments, because Magic
extracts a 0.35 µm one as the behavioural res_high_po_0p35, which makes no noise. At 0.5 µm it
extracts as res_high_po with its width, and a .noise run of one extracted segment gave 19.9 nV/√Hz,
exactly √(4kTR). `signoff/posta_lna.toml` judges DRC (the kit's KLayout deck and Magic), LVS and
extraction of both leaves and the LNA's spike-band noise on the extracted core.

![The drawn LNA core, posta_lna_ota (left) and posta_lna_fb (right)](doc/plots/lna_layout.png)

## 2. Results

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot,
ff_hot, ff_cold), from a run of `signoff run signoff/posta.toml` on this revision (on 4 cores, not
yet repeated by `.ci/run` on a clean clone). In that run the LNA leaves (posta_lna_ota,
posta_lna_fb) are simulated from their extracted layout, and the bias, clock generator, band stage
and buffer from their schematics with junction areas and estimated wire loads. The mismatch rows
use fixed-seed samples at the corners that the limits name.

<!-- results table start -->

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Input noise, 300 Hz to 5 kHz | ≤ 7 µVrms (stretch 4) | 3.60 µVrms | ss_hot |
| Input noise, 1 Hz to 100 Hz | ≤ 9 µVrms | 2.65 µVrms | ss_cold |
| Gain at 1 kHz, spike range | 58 dB to 62 dB | 59.90 dB to 60.30 dB | ss_hot, ff_cold |
| Gain at 10 Hz, field range | 38 dB to 42 dB | 39.88 dB to 40.11 dB | ss_hot, ff_hot |
| Upper corner, spike range | ≥ 5 kHz | 7.46 kHz | ss_hot |
| Lower corner, spike range | 150 Hz to 400 Hz | 290 Hz to 294 Hz | ff_hot, ss_cold |
| Lower corner, field range | ≤ 2 Hz | 0.71 Hz | ff_hot |
| Upper corner, field range | 100 Hz to 300 Hz | 127 Hz to 178 Hz | ss_cold, ff_hot |
| THD, 250 µV at 1 kHz | ≤ 1% | 0.08% | ss_cold |
| Supply power, tt | ≤ 24 µW | 15.5 µW | tt |
| Sampled gain after power-up | 58 dB to 62 dB | 59.90 dB to 60.31 dB | ss_hot, ff_cold |
| Field gain after a range change | 38 dB to 42 dB | 39.74 dB | tt |
| Start-up | ≤ 20 ms | 5.4 ms | ff_cold |
| Phase margin, LNA / with reset on / in preset | ≥ 45° | 85.2° / 80.8° / 55.5° | ff_cold / ff_cold / ss_hot |
| Phase margin, band stage spike / field | ≥ 45° | 91.4° / 89.4° | ff_hot / ff_cold |
| Phase margin, buffer | ≥ 45° | 65.2° | ff_cold |
| Gain at 1 kHz over mismatch, 10 samples | 58 dB to 62 dB | 60.13 dB to 60.15 dB | tt |
| THD over mismatch, 10 samples | ≤ 1% | 0.10% | ss_cold |

<!-- results table end -->

The drawn core's own row, the LNA's spike-band noise alone on the extracted core (lna_noise in
`signoff/posta_lna.toml`), reads 3.10 µVrms to 3.56 µVrms over the five corners.

The curves below come from the tt runs of ac_spike, ac_field and channel_modes in the same sign-off
run (`python3 -m posta.plots` draws them from its run folders). In the field range the response
flattens near 28 dB above 1 kHz, where the band stage's capacitive feedthrough into its 10 pF load
takes over from its gm-C pole. No row covers that region.

![Gain from the tissue source in both ranges](doc/plots/response.png)
![Held samples through a spike-to-field change](doc/plots/modes.png)

The noise, AC and stability rows hold the sampling clock still, so in the spike range they are
estimates of a clocked circuit (ngspice has no periodic noise analysis). Gain, THD, the spike
highpass, start-up and the range change are transients with the clock running and are taken from
the held samples. The noise and error model is not built yet, and the controller is not yet simulated in the channel benches. Both are listed in `signoff/pending`, which CI prints, so the run ends in SIGNOFF OPEN. The
project's own rows are in `signoff/posta.toml`. Besides the DC levels of the teraohm nodes (1.08 mV
worst), the LNA's margins with its reset on and in preset and the field swing at 70 °C (0.89% at
ff_hot), they hold the LNA alone at 0.5 V peak (517 mV with 0.82% THD at ss_hot), its output after
the reset sequence over 30 mismatch samples at tt and ss_cold (1.57 mV from vcm at most), and its
recovery from either rail (1.34 mV at most). A 500 µV spike tone reads 0.28% THD at worst
(ss_cold). A field potential stored at the LNA's release at either peak reads 0.10% and 0.26% at
ss_cold, but 2.96% and 2.02% at ff_hot, where the LNA output itself distorts while the stored
offset decays. That row is on the pending list.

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

`.ci/run` installs what the project uses and runs `make test`. A whole sign-off run of the channel
took 9.2 minutes on 8 cores in .ci/run on a clean clone, and that of the drawn core 30 s. The longest bench is channel_modes,
about 7 minutes for its one run at tt on the extracted core.

Further make targets:

| Target | What it does |
|---|---|
| `make ctrl` | The controller through the OpenROAD flow (build/flow) and its routed netlist as kit standard cells for ngspice (build/ctrl) |
| `make tables` | Device tables of pfet_01v8, pfet_01v8_lvt, nfet_01v8 and nfet_01v8_lvt at the five corners, in build/tables |
| `make sizing` | Closed-form LNA sizing from the tables, printing sizes and predicted noise |
| `make oppoint` | Vds − Vdsat of every transistor at ss_cold, ss_hot, ff_hot and ff at 1.62 V, 70 °C |
| `make records` | The recorded runs of the design review cases, in build/records |
| `make crossings` | Every bench at the 13 crossing corners of reports/crossings.toml, tables in build/crossings (doc/crossings.rst) |
| `make tone-limit` | Largest tone at 1% THD in each range at the five corners, table in build/tone_limit |

## 4. Tools

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), Magic, Netgen and KLayout
for the drawn core, Python 3 with numpy, scipy, matplotlib, pytest and gdstk, GNU make, and
`signoff`, the sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | One subcircuit per file: the leaves, the parents posta_lna, posta_bpf, posta_buf and posta_core |
| layout/ | The gdstk script that draws the LNA leaves, and the script that renders its picture |
| benches/ | ngspice testbenches, with shared sources, electrode and sampler in benches/parts |
| posta/ | Device tables, LNA sizing, bench measurements, operating-point report, recorded runs |
| signoff/ | The sign-off configurations of the channel and of the drawn core, the copies of the locked limits and the pending list |
| reports/ | Configurations of the recorded runs and of the crossings, which CI does not make |
| doc/ | Design review, design failure notes, the operating-point summary and the crossing corners |
| tests/ | Unit tests, with their inputs in tests/cases, and the planted layout fault in tests/faults |
