# ==============================================================================
#  test_plots.py    Field curve and its stopband limit
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from posta import plots

CONFIG = Path(__file__).parent.parent / "signoff" / "posta.toml"


def test_stop_limit_from_the_sign_off_configuration():
    assert plots.stop_limit(CONFIG) == 20


def test_stop_limit_without_its_row_fails(tmp_path):
    config = tmp_path / "posta.toml"
    config.write_text('[[spec]]\nname = "gain_field"\nfigure = "ac_field.gain_db"\nmax = 42\n')
    with pytest.raises(ValueError):
        plots.stop_limit(config)


def test_field_response_draws_the_curve(tmp_path):
    run = tmp_path / "spec" / "ac_field" / "tt"
    run.mkdir(parents=True)
    frequency = np.logspace(-2, 5, 71)
    response = 100 / (1 + 1j * frequency / 150)
    np.savetxt(run / "ac.txt", np.column_stack([frequency, response.real, response.imag]))
    plots.field_response(tmp_path / "spec", tmp_path, CONFIG)
    assert (tmp_path / "field_response.png").stat().st_size > 0
