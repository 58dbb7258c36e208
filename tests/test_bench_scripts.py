# ==============================================================================
# test_bench_scripts.py  Known answers for the detector and iip3 reductions
# ==============================================================================

import numpy as np
import pytest

import detector
import iip3_post
import measure


# ------------------------------------------------------------------------------
# Detector bench
# ------------------------------------------------------------------------------

def test_balance_finds_the_code_below_the_crossing():
    tilts = np.linspace(-1.0, 1.0, 16) - 0.1
    assert detector.balance(tilts) == 8
    assert detector.balance(np.linspace(-1.0, 1.0, 16) + 0.3) == 5


def test_balance_without_a_crossing_fails():
    with pytest.raises(measure.MeasureError):
        detector.balance(np.linspace(0.1, 1.0, 16))
    # a tilt falling with code is the wrong sign of the bank
    with pytest.raises(measure.MeasureError):
        detector.balance(np.linspace(1.0, -1.0, 16))


def test_schedule_measures_below_and_above_in_both_ranges():
    cycles, strobes = detector.schedule(6)
    measured = [(cycle["code"], cycle["rgi"]) for cycle in cycles if cycle["sti"] == 1][1:]
    assert measured == [(6, 0), (7, 0), (6, 1), (7, 1)]
    assert len(strobes) == 4
    assert strobes[1] - strobes[0] == pytest.approx(6 * detector.CYCLE)


def test_differences_read_the_held_levels_before_each_strobe():
    t = np.linspace(0, 400e-9, 40001)
    hold_lo = np.full_like(t, 0.6)
    hold_hi = np.where(t < 200e-9, 0.61, 0.58) + 0.2e-3 * np.sin(2 * np.pi * 2.44e9 * t)
    data = {"time": t, "v(xdut.hold_lo)": hold_lo, "v(xdut.hold_hi)": hold_hi}
    held, ripple = detector.differences(data, [150e-9, 350e-9])
    assert held == pytest.approx([0.01, -0.02], abs=0.25e-3)
    assert ripple == pytest.approx([0.4e-3, 0.4e-3], rel=0.05)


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
