"""The spectrum plot reads a run as measure.mixer does: known bins, and a missing run fails."""

import numpy as np
import pytest

from measure import plot_spectrum
from measure.synthetic import make_run, tones


def test_bins_of_a_known_run(tmp_path):
    t0 = 4 / 4e8      # make_run's window starts after 4 periods
    make_run(tmp_path, tones(t0, 4e8, 96, (0.1, 3, 0.0), (0.001, 1, 0.5)),
             tones(t0, 4e8, 96, (0.05, 3, 1.0)))
    _, amps = plot_spectrum.bin_amplitudes(str(tmp_path))
    assert amps["I"][3 - 1] == pytest.approx(0.1, rel=1e-3)
    assert amps["I"][1 - 1] == pytest.approx(0.001, rel=1e-2)
    assert amps["Q"][3 - 1] == pytest.approx(0.05, rel=1e-3)    # not I's 0.1
    png = tmp_path / "s.png"
    assert plot_spectrum.main([str(tmp_path / "mixer.raw"), "--out", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_run_fails(tmp_path):
    assert plot_spectrum.main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1


def test_residue_markers_sit_on_the_bins_that_the_mixer_reads():
    marks = plot_spectrum.marker_bins({"kw": 4, "k3": 2, "k5": -1})
    assert marks == {"wanted": 4, "3rd residue": 2, "5th residue": 1}
