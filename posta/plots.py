# ==============================================================================
#  plots.py    Datasheet curves from a sign-off run at tt
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from posta import measure


def response(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for bench, label in (("ac_spike", "spike range"), ("ac_field", "field range")):
        frequency, (gain,) = measure.read_wrdata(spec / bench / "tt" / "ac.txt", 1)
        keep = frequency >= 0.1
        axis.semilogx(frequency[keep], 20 * np.log10(np.abs(gain[keep])), label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain from tissue (dB)")
    axis.set_ylim(0, 70)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Posta response at tt, clock held (schematic)")
    figure.tight_layout()
    figure.savefig(out / "response.png")


def modes(spec, out):
    time, values = measure.read_wrdata(spec / "channel_modes" / "tt" / "tran.txt", 4)
    clock, held = values[0], values[1]
    edges, samples = measure.held_samples(time, clock, held, 0.9, 10e-6)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    axis.plot(1e3 * edges, samples, ".", markersize=1.5)
    axis.axvline(6.25, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("Held sample (V)")
    axis.set_title("Spike-to-field change at a 5 mVpp field peak, tt (schematic)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "modes.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/posta/spec")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    response(Path(args.spec), out)
    modes(Path(args.spec), out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
