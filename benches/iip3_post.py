# ==============================================================================
# iip3_post.py  Intercept from the two-tone runs of the iip3 bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVELS_DBM = (-40, -35, -30)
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


def main(folder):
    intercepts = []
    for level in LEVELS_DBM:
        data = measure.read_wrdata(Path(folder) / f"iip3_{level}.txt", ["v(tank)"])
        amplitudes = spectrum_lines(data["time"], data["v(tank)"], TONES + PRODUCTS)
        fundamental, product = amplitudes[:2].min(), amplitudes[2:].max()
        intercepts.append(intercept_dbm(level, fundamental, product))
        print(f"iip3_dbm_at{abs(level)} = {intercepts[-1]:.2f}")
    # the lowest level lies furthest inside the weakly nonlinear region
    print(f"iip3_dbm = {intercepts[0]:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        sys.exit(f"iip3_post: {error}")
