# ==============================================================================
#  test_tone_limit.py    Largest tone at the THD limit
# ==============================================================================

import math

import pytest

from posta import tone_limit
from posta.measure import MeasureError

# THD in percent rising as the square of the peak, 1% at exactly 1 mV
SQUARE = [(0.5e-3, 0.25), (2e-3, 4.0), (4e-3, 16.0)]


def test_crossing_of_a_known_law():
    assert tone_limit.crossing(SQUARE, 1.0) == pytest.approx(1e-3, rel=1e-9)
    assert tone_limit.crossing(SQUARE, 4.0) == pytest.approx(2e-3, rel=1e-9)


def test_crossing_in_either_order():
    assert tone_limit.crossing(SQUARE[::-1], 1.0) == pytest.approx(1e-3, rel=1e-9)
    assert tone_limit.crossing([SQUARE[1], SQUARE[0]], 1.0) == pytest.approx(1e-3, rel=1e-9)


def test_first_tone_beyond_the_limit_brackets():
    # a dip after the first crossing does not move it
    points = [(1e-3, 0.5), (2e-3, 2.0), (3e-3, 0.8)]
    assert tone_limit.bracket(points, 1.0) == ((1e-3, 0.5), (2e-3, 2.0))
    assert tone_limit.crossing(points, 1.0) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)


def test_no_tone_beyond_the_limit():
    assert tone_limit.crossing([(1e-3, 0.2), (2e-3, 0.5)], 1.0) is None
    assert tone_limit.refined([(1e-3, 0.2), (2e-3, 0.5)], 1.0, 2) == []


def test_refined_tones_between_the_bracket():
    tones = tone_limit.refined([(1e-3, 0.5), (8e-3, 3.0)], 1.0, 2)
    assert tones == pytest.approx([2e-3, 4e-3], rel=1e-9)


@pytest.mark.parametrize("points", [
    [],
    [(1e-3, 1.5), (2e-3, 3.0)],
    [(1e-3, float("nan")), (2e-3, 3.0)],
    [(1e-3, -0.5), (2e-3, 3.0)],
    [(0.0, 0.5), (2e-3, 3.0)],
])
def test_missing_or_garbled_tones_fail(points):
    with pytest.raises(MeasureError):
        tone_limit.crossing(points, 1.0)


def test_a_run_without_its_figure_fails(monkeypatch, tmp_path):
    def fake(work, jobs):
        return [tone_limit.runs.Run(entry[1], entry[2], entry[3], 1, error="ngspice: Error")
                for entry in work]
    monkeypatch.setattr(tone_limit.runs, "simulate_all", fake)
    with pytest.raises(MeasureError):
        tone_limit.simulate([("spike", "tt", 0.5e-3)], tmp_path, 1)


def test_thd_taken_from_the_range_figure(monkeypatch, tmp_path):
    def fake(work, jobs):
        return [tone_limit.runs.Run(entry[1], entry[2], entry[3], 0,
                                    figures={"thd_pct": 0.3, "field_thd_pct": 0.7})
                for entry in work]
    monkeypatch.setattr(tone_limit.runs, "simulate_all", fake)
    thds = tone_limit.simulate([("spike", "tt", 0.5e-3), ("field", "tt", 4e-3)], tmp_path, 1)
    assert thds == {("spike", "tt", 0.5e-3): 0.3, ("field", "tt", 4e-3): 0.7}
