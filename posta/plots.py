# ==============================================================================
#  plots.py    Datasheet curves from a sign-off run at tt
# ==============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from posta import measure, post


SOURCE = "extracted LNA core"


def finish(figure, axis, title, path):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def spike_response(spec, out):
    """Gain of each multitone line from the held samples, beside the AC
    response with the clock held."""
    time, (clock, held, source) = measure.read_wrdata(spec / "sweep_spike" / "tt" / "tran.txt", 3)
    edges, samples = measure.held_samples(time, clock, held, 0.9, post.HOLD_DELAY, 7.7e-3)
    tissue = np.interp(edges, time, source)
    ones = np.ones(post.MULTITONE_HZ.size)
    gains = measure.multitone_gains(edges, samples, post.MULTITONE_HZ, ones) - \
        measure.multitone_gains(edges, tissue, post.MULTITONE_HZ, ones)
    frequency, (gain,) = measure.read_wrdata(spec / "ac_spike" / "tt" / "ac.txt", 1)
    keep = frequency >= 10

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    axis.semilogx(frequency[keep], 20 * np.log10(np.abs(gain[keep])), label="AC, clock held")
    axis.semilogx(post.MULTITONE_HZ, gains, "o", markersize=3, label="sampled multitone")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain from tissue (dB)")
    axis.set_ylim(20, 65)
    axis.legend(fontsize=8)
    finish(figure, axis, f"Spike range at tt ({SOURCE})", out / "spike_response.png")


def stop_limit(config):
    """Limit of the field stopband row in a sign-off configuration."""
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("figure") == "ac_field.gain_stop_db" and "max" in row:
            return row["max"]
    raise ValueError(f"{config} has no limit on ac_field.gain_stop_db")


def field_response(spec, out, config="signoff/posta.toml"):
    frequency, (gain,) = measure.read_wrdata(spec / "ac_field" / "tt" / "ac.txt", 1)
    limit = stop_limit(config)
    keep = frequency >= 0.1
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    axis.semilogx(frequency[keep], 20 * np.log10(np.abs(gain[keep])), label="AC, clock held")
    points = " and ".join(f"{point / 1e3:g} kHz" for point in post.STOP_HZ)
    axis.semilogx(post.STOP_HZ, [limit] * len(post.STOP_HZ), "v-", color="tab:red", markersize=6,
                  label=f"stopband limit, {limit:g} dB at {points}")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain from tissue (dB)")
    axis.set_ylim(-20, 45)
    axis.legend(fontsize=8, loc="lower left")
    finish(figure, axis, f"Field range at tt ({SOURCE})", out / "field_response.png")


def noise_density(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    for bench, label in (("noise_spike", "spike range"), ("noise_field", "field range")):
        frequency, (density,) = measure.read_wrdata(spec / bench / "tt" / "density.txt", 1)
        axis.loglog(frequency, 1e9 * np.abs(density), label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/√Hz)")
    axis.legend(fontsize=8)
    finish(figure, axis, f"Input-referred noise at tt, clock held ({SOURCE})", out / "noise.png")


def modes(spec, out):
    time, values = measure.read_wrdata(spec / "channel_modes" / "tt" / "tran.txt", 5)
    clock, held = values[0], values[1]
    edges, samples = measure.held_samples(time, clock, held, 0.9, post.HOLD_DELAY)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    axis.plot(1e3 * edges, samples, ".", markersize=1.5)
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("Held sample (V)")
    finish(figure, axis, f"Spike-to-field change at a 5 mVpp field peak, tt ({SOURCE})", out / "modes.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/posta/spec")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--config", default="signoff/posta.toml")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    spec = Path(args.spec)
    for plot in (spike_response, noise_density, modes):
        plot(spec, out)
    field_response(spec, out, args.config)
    return 0


if __name__ == "__main__":
    sys.exit(main())
