# ==============================================================================
# iip3_post.py  Intercept and third-order slope from the two-tone runs
# ==============================================================================
# Run after the iip3 bench (three levels, in CI) or, with the argument
# "sweep", after the iip3_sweep bench (-45 to -15 dBm a tone and a repeat of
# -30 dBm at half the time step, outside CI).

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVELS_DBM = (-40, -35, -30)
SWEEP_LEVELS_DBM = (-45, -40, -35, -30, -25, -20, -15)
# The slope is fitted where the products are small against the tones.
SWEEP_FIT_DBM = (-45, -30)
HALF_STEP_LEVEL_DBM = -30
TONES = (2.43e9, 2.45e9)
PRODUCTS = (2.41e9, 2.47e9)
WINDOW = 100e-9


def spectrum_lines(time, voltage, frequencies):
    """Peak amplitude of voltage at each frequency, over a whole-cycle window."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    keep = time < time[0] + WINDOW - 1e-15
    time, voltage = time[keep], voltage[keep]
    step = np.diff(time)
    if len(time) < 1000 or not np.allclose(step, step[0], rtol=1e-6):
        raise measure.MeasureError("the record is not on a uniform grid of 1000 points or more")
    if abs(len(time) * step[0] - WINDOW) > step[0] / 2:
        raise measure.MeasureError("the record is shorter than the analysis window")
    spectrum = np.fft.rfft(voltage) / len(voltage) * 2
    bins = [round(frequency * WINDOW) for frequency in frequencies]
    return np.abs(spectrum[bins])


def intercept_dbm(level_dbm, fundamental, product):
    """Input intercept from the output fundamental and third-order product."""
    return level_dbm + 10 * np.log10(fundamental / product)


def slope(levels_dbm, amplitudes):
    """Least-squares slope of 20 log10(amplitude) against the level in dB."""
    levels = np.asarray(levels_dbm, float)
    amplitudes = np.asarray(amplitudes, float)
    if len(levels) < 2 or len(levels) != len(amplitudes) or np.ptp(levels) == 0:
        raise measure.MeasureError("a slope needs two or more distinct levels")
    if not np.all(amplitudes > 0):
        raise measure.MeasureError("an amplitude is zero or negative")
    return np.polyfit(levels, 20 * np.log10(amplitudes), 1)[0]


def lines_of(folder, name):
    """Weaker tone and stronger product of one run's record."""
    data = measure.read_wrdata(Path(folder) / name, ["v(tank)"])
    amplitudes = spectrum_lines(data["time"], data["v(tank)"], TONES + PRODUCTS)
    return amplitudes[:2].min(), amplitudes[2:].max()


def reduce(folder, levels):
    """Fundamental, product and intercept at each level."""
    rows = []
    for level in levels:
        fundamental, product = lines_of(folder, f"iip3_{level}.txt")
        rows.append((level, fundamental, product, intercept_dbm(level, fundamental, product)))
    return rows


def main(folder):
    rows = reduce(folder, LEVELS_DBM)
    for level, _, _, intercept in rows:
        print(f"iip3_dbm_at{abs(level)} = {intercept:.2f}")
    print(f"im3_slope = {slope([r[0] for r in rows], [r[2] for r in rows]):.3f}")
    # the lowest level lies furthest inside the weakly nonlinear region
    print(f"iip3_dbm = {rows[0][3]:.2f}")


def main_sweep(folder):
    rows = reduce(folder, SWEEP_LEVELS_DBM)
    for level, fundamental, product, intercept in rows:
        print(f"fund_dbv_at{abs(level)} = {20 * np.log10(fundamental):.2f}")
        print(f"im3_dbv_at{abs(level)} = {20 * np.log10(product):.2f}")
        print(f"iip3_dbm_at{abs(level)} = {intercept:.2f}")
    for (low, _, p_low, _), (high, _, p_high, _) in zip(rows, rows[1:]):
        print(f"im3_slope_{abs(low)}_{abs(high)} = {slope([low, high], [p_low, p_high]):.3f}")
    fit = [r for r in rows if SWEEP_FIT_DBM[0] <= r[0] <= SWEEP_FIT_DBM[1]]
    print(f"im3_slope = {slope([r[0] for r in fit], [r[2] for r in fit]):.3f}")
    print(f"fund_slope = {slope([r[0] for r in fit], [r[1] for r in fit]):.3f}")
    fundamental, product = lines_of(folder, f"iip3_{abs(HALF_STEP_LEVEL_DBM)}_half_step.txt")
    reference = next(r for r in rows if r[0] == HALF_STEP_LEVEL_DBM)
    print(f"im3_half_step_diff_db = {20 * np.log10(product / reference[2]):.3f}")
    print(f"iip3_half_step_diff_db = "
          f"{intercept_dbm(HALF_STEP_LEVEL_DBM, fundamental, product) - reference[3]:.3f}")


if __name__ == "__main__":
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        if sys.argv[1:] == ["sweep"]:
            main_sweep(folder)
        elif sys.argv[1:]:
            raise measure.MeasureError(f"unknown arguments {sys.argv[1:]}")
        else:
            main(folder)
    except measure.MeasureError as error:
        sys.exit(f"iip3_post: {error}")
