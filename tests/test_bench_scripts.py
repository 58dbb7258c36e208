# ==============================================================================
# test_bench_scripts.py  Known answers for the iip3 reduction
# ==============================================================================

import numpy as np
import pytest

import iip3_post
import measure


# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

def two_tone(fundamental, product):
    t = 20e-9 + np.arange(10001) * 10e-12
    v = 1.2 + fundamental * (np.cos(2 * np.pi * 2.43e9 * t) + np.cos(2 * np.pi * 2.45e9 * t))
    v += product * np.cos(2 * np.pi * 2.41e9 * t + 0.3) + 0.5 * product * np.cos(2 * np.pi * 2.47e9 * t)
    return t, v


def test_spectrum_lines_of_known_tones():
    t, v = two_tone(0.1, 1e-4)
    lines = iip3_post.spectrum_lines(t, v, iip3_post.TONES + iip3_post.PRODUCTS)
    assert lines == pytest.approx([0.1, 0.1, 1e-4, 0.5e-4], rel=1e-6)


def test_intercept_is_half_the_gap_above_the_level():
    # 60 dB between fundamental and product at -40 dBm puts IIP3 at -10 dBm
    assert iip3_post.intercept_dbm(-40, 1.0, 1e-3) == pytest.approx(-10.0)
    assert iip3_post.intercept_dbm(-40, 1e-3, 1.0) == pytest.approx(-70.0)


def test_spectrum_needs_a_whole_window():
    t, v = two_tone(0.1, 1e-4)
    with pytest.raises(measure.MeasureError):
        iip3_post.spectrum_lines(t[:5000], v[:5000], iip3_post.TONES)
