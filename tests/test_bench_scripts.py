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


# ------------------------------------------------------------------------------
# Third-order slope and the level sweep
# ------------------------------------------------------------------------------

def test_slope_of_a_cubic_product_is_three():
    levels = np.array([-45.0, -40.0, -35.0, -30.0])
    amplitude = 10 ** (levels / 20)
    assert iip3_post.slope(levels, amplitude ** 3) == pytest.approx(3.0)
    assert iip3_post.slope(levels, amplitude) == pytest.approx(1.0)
    # a falling product reads as a negative slope, not as its size
    assert iip3_post.slope(levels, amplitude ** -3) == pytest.approx(-3.0)
    # the order of the points does not matter
    assert iip3_post.slope(levels[::-1], (amplitude ** 3)[::-1]) == pytest.approx(3.0)


def test_slope_rejects_too_few_or_bad_points():
    with pytest.raises(measure.MeasureError):
        iip3_post.slope([-40], [1e-3])
    with pytest.raises(measure.MeasureError):
        iip3_post.slope([-40, -40], [1e-3, 2e-3])
    with pytest.raises(measure.MeasureError):
        iip3_post.slope([-40, -35], [1e-3, 0.0])


def write_record(path, fundamental, product):
    t, v = two_tone(fundamental, product)
    lines = ["time v(tank)"] + [f"{a:.15e} {b:.15e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reduces_a_known_third_order_law(tmp_path, capsys):
    # gain 10 (20 dB) and IIP3 of -5 dBm: the product is 2 (P - IIP3) below
    gain, iip3 = 10.0, -5.0
    for level in iip3_post.SWEEP_LEVELS_DBM:
        fundamental = gain * np.sqrt(8 * 50 * 10 ** ((level - 30) / 10)) / 2
        product = fundamental * 10 ** (2 * (level - iip3) / 20)
        write_record(tmp_path / f"iip3_{level}.txt", fundamental, product)
        if level == iip3_post.HALF_STEP_LEVEL_DBM:
            write_record(tmp_path / "iip3_30_half_step.txt", fundamental, 1.1 * product)
    iip3_post.main_sweep(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["im3_slope"]) == pytest.approx(3.0, abs=1e-3)
    assert float(printed["fund_slope"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["iip3_dbm_at30"]) == pytest.approx(-5.0, abs=0.01)
    # the repeat's product is 10% larger: +0.83 dB, and the intercept 0.41 dB lower
    assert float(printed["im3_half_step_diff_db"]) == pytest.approx(0.828, abs=0.002)
    assert float(printed["iip3_half_step_diff_db"]) == pytest.approx(-0.414, abs=0.002)


def test_sweep_with_a_level_missing_fails(tmp_path):
    for level in iip3_post.SWEEP_LEVELS_DBM[1:]:
        write_record(tmp_path / f"iip3_{level}.txt", 0.1, 1e-4)
    with pytest.raises(measure.MeasureError):
        iip3_post.main_sweep(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "iip3_-40.txt").write_text("time v(tank)\n1e-9 0.5\n2e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        iip3_post.lines_of(tmp_path, "iip3_-40.txt")
