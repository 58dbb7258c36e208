# ==============================================================================
# ac_post.py  S11 and Rollett K from the ac bench's two excitations
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SOURCE_OHMS = 50.0
VECTORS = ("v(in)", "v(src)", "v(tank)", "i(vport2)")
BAND = (2.40e9, 2.48e9)


def two_port(folder, sweep, code):
    """Y parameters between the source side of Lg and the tank for one code."""
    runs = [measure.read_wrdata(Path(folder) / f"ac_{sweep}_{code}_{run}.txt", VECTORS) for run in "ab"]
    frequency = runs[0]["frequency"]
    if not np.allclose(runs[1]["frequency"], frequency):
        raise measure.MeasureError(f"the two {sweep} runs of code {code} differ in frequency")
    v1 = [run["v(in)"] for run in runs]
    v2 = [run["v(tank)"] for run in runs]
    i1 = [(run["v(src)"] - run["v(in)"]) / SOURCE_OHMS for run in runs]
    i2 = [-run["i(vport2)"] for run in runs]
    return frequency, measure.y_parameters(v1, v2, i1, i2)


def in_band(frequency, y):
    """The points of the near sweep from 2.40 to 2.48 GHz; both edges must be there."""
    keep = (frequency > BAND[0] * (1 - 1e-9)) & (frequency < BAND[1] * (1 + 1e-9))
    if not keep.any() or not np.isclose(frequency[keep].min(), BAND[0], rtol=1e-9) \
            or not np.isclose(frequency[keep].max(), BAND[1], rtol=1e-9):
        raise measure.MeasureError("the near sweep does not reach both band edges")
    return frequency[keep], tuple(part[keep] for part in y)


def open_gain_db(y, source_ohms=SOURCE_OHMS):
    """Gain from the source's available voltage to the tank with port 2 open.

    With I2 = 0, V2 = -y21 V1 / y22, and the source sees the input
    admittance y11 - y12 y21 / y22 through its own resistance.
    """
    y11, y12, y21, y22 = y
    v1 = 1 / (1 + source_ohms * (y11 - y12 * y21 / y22))
    return measure.gain_db(-y21 / y22 * v1, 1.0)


def main(folder):
    s11_worst, k_least = -np.inf, np.inf
    for code in range(16):
        _, y = in_band(*two_port(folder, "near", code))
        s11 = measure.s11_db(measure.input_impedance(*y), SOURCE_OHMS).max()
        frequency, y = two_port(folder, "wide", code)
        k = measure.rollett_k(*y)
        if s11 > s11_worst:
            s11_worst, s11_code = s11, code
        if k.min() < k_least:
            k_least, k_code, k_frequency = k.min(), code, frequency[k.argmin()]
    print(f"s11_db = {s11_worst:.3f}")
    print(f"s11_code = {s11_code}")
    print(f"k_min = {k_least:.4f}")
    print(f"k_code = {k_code}")
    print(f"k_freq_ghz = {k_frequency / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        sys.exit(f"ac_post: {error}")
