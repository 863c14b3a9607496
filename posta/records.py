# ==============================================================================
#  records.py    Recorded runs of the review cases, outside CI
# ==============================================================================

import argparse
import sys
from pathlib import Path

from posta import runs

RECORDS = "reports/records.toml"
GMIN16 = "reports/records_gmin16.toml"
CTRL = "reports/records_ctrl.toml"

# tag, configuration, bench, corner, parameters, what it shows
RUNS = [
    ("r1_ac_15_ss_hot",   RECORDS, "ac_field",      "ss_hot",  [], "R1, gmin 1e-15"),
    ("r1_ac_16_ss_hot",   GMIN16,  "ac_field",      "ss_hot",  [], "R1, gmin 1e-16"),
    ("r1_ac_15_ff_hot",   RECORDS, "ac_field",      "ff_hot",  [], "R1, gmin 1e-15"),
    ("r1_ac_16_ff_hot",   GMIN16,  "ac_field",      "ff_hot",  [], "R1, gmin 1e-16"),
    ("r1_nz_15_ss_hot",   RECORDS, "noise_field",   "ss_hot",  [], "R1, gmin 1e-15"),
    ("r1_nz_16_ss_hot",   GMIN16,  "noise_field",   "ss_hot",  [], "R1, gmin 1e-16"),
    ("r1_nz_15_ff_hot",   RECORDS, "noise_field",   "ff_hot",  [], "R1, gmin 1e-15"),
    ("r1_nz_16_ff_hot",   GMIN16,  "noise_field",   "ff_hot",  [], "R1, gmin 1e-16"),
    ("r3_ss_cold",        RECORDS, "field_hot",     "ss_cold", ["field_hz=100"], "R3, 5 mVpp at 100 Hz"),
    ("r3_ss_hot",         RECORDS, "field_hot",     "ss_hot",  ["field_hz=100"], "R3, 5 mVpp at 100 Hz"),
    ("r4_peak_tt",        RECORDS, "channel_modes", "tt",      [], "R4, change at a peak"),
    ("r4_peak_ss_cold",   RECORDS, "channel_modes", "ss_cold", [], "R4, change at a peak"),
    ("r4_zero_tt",        RECORDS, "channel_modes", "tt",      ["t_change=12.5m"], "R4, change at a zero crossing"),
    ("r4_zero_ss_cold",   RECORDS, "channel_modes", "ss_cold", ["t_change=12.5m"], "R4, change at a zero crossing"),
    ("ctrl_cells_tt",     CTRL,    "ctrl_cells",    "tt",      [], "controller standard cells, sequence"),
    ("r21_peak_tt",       CTRL,    "modes_spike",   "tt",      [], "R21, field-to-spike change at a peak"),
    ("r21_peak_ss_cold",  CTRL,    "modes_spike",   "ss_cold", [], "R21, field-to-spike change at a peak"),
    ("r5_ss_cold",        RECORDS, "buf_range",     "ss_cold", [], "R5, buffer input range"),
    ("r9_tt",             RECORDS, "tone_spike",    "tt",      ["tone_peak=500u"], "R9, 500 uV tone"),
    ("r9_ss_cold",        RECORDS, "tone_spike",    "ss_cold", ["tone_peak=500u"], "R9, 500 uV tone"),
    ("r9_ss_hot",         RECORDS, "tone_spike",    "ss_hot",  ["tone_peak=500u"], "R9, 500 uV tone"),
    ("r9_ff_hot",         RECORDS, "tone_spike",    "ff_hot",  ["tone_peak=500u"], "R9, 500 uV tone"),
    ("r9_350_ss_hot",     RECORDS, "tone_spike",    "ss_hot",  ["tone_peak=350u"], "R9, 350 uV tone"),
    ("r9_350_ff_hot",     RECORDS, "tone_spike",    "ff_hot",  ["tone_peak=350u"], "R9, 350 uV tone"),
    ("r9_300_ss_hot",     RECORDS, "tone_spike",    "ss_hot",  ["tone_peak=300u"], "R9, 300 uV tone"),
    ("r9_300_ff_hot",     RECORDS, "tone_spike",    "ff_hot",  ["tone_peak=300u"], "R9, 300 uV tone"),
    ("r11_sampler_tt",    RECORDS, "tone_spike",    "tt",      [], "R11, with the sampler"),
    ("r11_direct_tt",     RECORDS, "tone_direct",   "tt",      [], "R11, without the sampler"),
    ("c1_ss_hot",         RECORDS, "field_hot",     "ss_hot",  [], "field 10 Hz, release at a zero crossing"),
    ("c1_ff_hot",         RECORDS, "field_hot",     "ff_hot",  [], "field 10 Hz, release at a zero crossing"),
    ("c1_ff_hot_162",     RECORDS, "field_hot",     "ff_hot",  ["vdd=1.62"], "field 10 Hz, release at a zero crossing"),
    ("c3_pos_ss_cold",    RECORDS, "field_hot",     "ss_cold", ["t_reset=25m"], "field 10 Hz, release at the positive peak"),
    ("c3_neg_ss_cold",    RECORDS, "field_hot",     "ss_cold", ["t_reset=75m"], "field 10 Hz, release at the negative peak"),
    ("c3_neg_ff_hot",     RECORDS, "field_hot",     "ff_hot",  ["t_reset=75m"], "field 10 Hz, release at the negative peak"),
    ("c4_pos_ss_cold",    RECORDS, "field_hold",    "ss_cold", ["t_reset=25m"], "R14, ideal hold after a positive-peak release"),
    ("c4_neg_ss_cold",    RECORDS, "field_hold",    "ss_cold", ["t_reset=75m"], "R14, ideal hold after a negative-peak release"),
    ("c4_pos_ff_hot",     RECORDS, "field_hold",    "ff_hot",  ["t_reset=25m"], "R14, ideal hold after a positive-peak release"),
    ("c4_neg_ff_hot",     RECORDS, "field_hold",    "ff_hot",  ["t_reset=75m"], "R14, ideal hold after a negative-peak release"),
    ("c5_pos_ff_hot",     RECORDS, "field_hold_mos", "ff_hot", ["t_reset=25m"], "R14, nfet hold pair after a positive-peak release"),
    ("c5_neg_ff_hot",     RECORDS, "field_hold_mos", "ff_hot", ["t_reset=75m"], "R14, nfet hold pair after a negative-peak release"),
    ("c6_pos_ss_cold",    RECORDS, "field_hold_cmos", "ss_cold", ["t_reset=25m"], "R14, complementary hold after a positive-peak release"),
    ("c6_neg_ss_cold",    RECORDS, "field_hold_cmos", "ss_cold", ["t_reset=75m"], "R14, complementary hold after a negative-peak release"),
    ("c6_pos_ff_hot",     RECORDS, "field_hold_cmos", "ff_hot",  ["t_reset=25m"], "R14, complementary hold after a positive-peak release"),
    ("c6_neg_ff_hot",     RECORDS, "field_hold_cmos", "ff_hot",  ["t_reset=75m"], "R14, complementary hold after a negative-peak release"),
]


def figures_text(run, out):
    if run.bench == "buf_range":
        logs = list((out / run.tag).glob("spec/buf_range/*/run.log"))
        found = [l for l in logs[0].read_text().splitlines() if l.startswith("buffer input")] if logs else []
        if found:
            return "; ".join(found)
    if run.error:
        return run.error
    text = ", ".join(f"{name}={value:.5g}" for name, value in run.figures.items()) or "no figures"
    return "; ".join([text, *run.notes])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="run tags that start with these")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    chosen = [entry for entry in RUNS if not args.only or entry[0].startswith(tuple(args.only))]
    results = runs.simulate_all(
        [(config, tag, bench, corner, out, parameters) for tag, config, bench, corner, parameters, _ in chosen],
        args.jobs)

    lines = ["| run | bench | corner | parameters | case | exit | figures |", "|---|---|---|---|---|---|---|"]
    failed = 0
    for entry, run in zip(chosen, results):
        tag, _, bench, corner, parameters, case = entry
        lines.append(f"| {tag} | {bench} | {corner} | {' '.join(parameters)} | {case} | {run.code} | "
                     f"{figures_text(run, out)} |")
        failed += run.code != 0
    (out / "records.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
