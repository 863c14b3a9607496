# ==============================================================================
#  tone_limit.py    Largest tone at 1% THD in each range and corner
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

from posta import runs
from posta.measure import MeasureError

CONFIG = "signoff/posta.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
LIMIT_PCT = 1.0

# bench, tone parameter, THD figure, first grid of tone peaks in volts
RANGES = {
    "spike": ("tone_swing", "tone_peak", "thd_pct", [0.5e-3, 0.7e-3, 1.0e-3]),
    "field": ("field_hot", "field_peak", "field_thd_pct", [2.5e-3, 4.0e-3, 6.0e-3]),
}

# points added between the bracketing tones in the second round
REFINE = 2


# ------------------------------------------------------------------------------
#  Crossing of the limit
# ------------------------------------------------------------------------------

def bracket(points, limit):
    """The last tone within the limit and the first one beyond it, from
    (peak, thd) points in any order. The second is None when no tone
    exceeds the limit."""
    points = sorted(points)
    if not points:
        raise MeasureError("no tones")
    if points[0][1] > limit:
        raise MeasureError(f"the smallest tone, {points[0][0]:g} V, already exceeds {limit:g}%")
    for below, above in zip(points, points[1:]):
        if above[1] > limit:
            return below, above
    return points[-1], None


def crossing(points, limit):
    """Tone peak at which THD reaches the limit, interpolating log THD over
    log peak between the bracketing tones. None when no tone exceeds it."""
    for peak, thd in points:
        if not (peak > 0 and thd > 0 and math.isfinite(peak) and math.isfinite(thd)):
            raise MeasureError(f"tone {peak!r} with THD {thd!r}")
    below, above = bracket(points, limit)
    if above is None:
        return None
    (p0, t0), (p1, t1) = below, above
    share = (math.log(limit) - math.log(t0)) / (math.log(t1) - math.log(t0))
    return math.exp(math.log(p0) + share * (math.log(p1) - math.log(p0)))


def refined(points, limit, count):
    """count tones spaced geometrically between the bracketing ones, or
    none when the limit is not bracketed."""
    below, above = bracket(points, limit)
    if above is None:
        return []
    ratio = (above[0] / below[0]) ** (1 / (count + 1))
    return [below[0] * ratio ** k for k in range(1, count + 1)]


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def tag(range_name, corner, peak):
    return f"{range_name}_{corner}_{peak * 1e6:.0f}uv"


def simulate(entries, out, jobs):
    """THD of each (range, corner, peak) entry, in its own run folder."""
    work = []
    for range_name, corner, peak in entries:
        bench, parameter, _, _ = RANGES[range_name]
        work.append((CONFIG, tag(range_name, corner, peak), bench, corner, out,
                     [f"{parameter}={peak:.6g}"], 0, False))
    results = runs.simulate_all(work, jobs)

    thds = {}
    for (range_name, corner, peak), run in zip(entries, results):
        figure = RANGES[range_name][2]
        if run.error or figure not in run.figures:
            raise MeasureError(f"{run.tag}: {run.error or 'no ' + figure}")
        thds[range_name, corner, peak] = run.figures[figure]
    return thds


def search(ranges, corners, out, jobs):
    first = [(r, c, p) for r in ranges for c in corners for p in RANGES[r][3]]
    thds = simulate(first, out, jobs)

    def points(r, c):
        return [(p, t) for (rr, cc, p), t in thds.items() if (rr, cc) == (r, c)]

    second = [(r, c, p) for r in ranges for c in corners
              for p in refined(points(r, c), LIMIT_PCT, REFINE)]
    thds.update(simulate(second, out, jobs))
    return {(r, c): (crossing(points(r, c), LIMIT_PCT), sorted(points(r, c)))
            for r in ranges for c in corners}


def table(results, ranges, corners):
    lines = ["| Range | Corner | Largest tone at 1% THD | Tones run (peak, THD) |",
             "|---|---|---|---|"]
    for r in ranges:
        for c in corners:
            limit, points = results[r, c]
            text = (f"{limit * 1e6:.0f} uV" if limit is not None
                    else f"above {points[-1][0] * 1e6:.0f} uV")
            tried = ", ".join(f"{p * 1e6:.0f} uV {t:.2f}%" for p, t in points)
            lines.append(f"| {r} | {c} | {text} | {tried} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tone_limit")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--ranges", nargs="*", default=list(RANGES), choices=list(RANGES))
    parser.add_argument("--corners", nargs="*", default=CORNERS)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        results = search(args.ranges, args.corners, out, args.jobs)
    except MeasureError as error:
        print(f"tone_limit: {error}", file=sys.stderr)
        return 1
    text = table(results, args.ranges, args.corners)
    (out / "tone_limit.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
