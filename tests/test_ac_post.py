# ==============================================================================
# test_ac_post.py  The ac bench's Y-parameter reduction on a known network
# ==============================================================================

import numpy as np
import pytest

import ac_post
import measure

Y = np.array([[0.02 + 0.01j, -0.001 + 0.0005j], [0.05 - 0.02j, 0.01 + 0.004j]])


def write_run(path, frequency, volts, y_at=lambda f: Y):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in ac_post.VECTORS)]
    for f in frequency:
        amps = y_at(f) @ volts
        source = volts[0] + 50.0 * amps[0]
        columns = [volts[0], source, volts[1], -amps[1]]
        words = [f"{f:.10e}"] + [f"{part:.10e}" for value in columns for part in (value.real, value.imag)]
        lines.append(" " + " ".join(words))
    path.write_text("\n".join(lines) + "\n")


# A network matched worse outside the band, which the s11 figure must ignore
Y_OUTSIDE = np.array([[0.002 + 0.01j, -0.001 + 0.0005j], [0.05 - 0.02j, 0.01 + 0.004j]])


def y_near(f):
    return Y if 2.40e9 <= f <= 2.48e9 else Y_OUTSIDE


def make_folder(folder, skip=None, near=(2.0e9, 2.40e9, 2.44e9, 2.48e9, 2.9e9)):
    for code in range(16):
        for sweep, frequency in (("near", near), ("wide", [1e8, 1e9, 1e10])):
            for run, volts in (("a", np.array([1.0, 0.2 - 0.1j])), ("b", np.array([0.05j, 1.0]))):
                name = f"ac_{sweep}_{code}_{run}.txt"
                if name != skip:
                    write_run(folder / name, frequency, volts, y_near if sweep == "near" else (lambda f: Y))


def test_known_network(tmp_path, capsys):
    make_folder(tmp_path)
    ac_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    k = measure.rollett_k(*(np.array([value]) for value in Y.flatten()))[0]
    z = 1 / (Y[0, 0] - Y[0, 1] * Y[1, 0] / Y[1, 1])
    assert float(printed["k_min"]) == pytest.approx(k, abs=1e-4)
    assert float(printed["s11_db"]) == pytest.approx(measure.s11_db(z), abs=1e-3)


def test_missing_run_fails(tmp_path):
    make_folder(tmp_path, skip="ac_wide_7_b.txt")
    with pytest.raises(measure.MeasureError, match="ac_wide_7_b"):
        ac_post.main(tmp_path)


def test_near_sweep_without_a_band_edge_fails(tmp_path):
    make_folder(tmp_path, near=(2.0e9, 2.40e9, 2.44e9, 2.9e9))
    with pytest.raises(measure.MeasureError, match="band edges"):
        ac_post.main(tmp_path)


def test_open_gain_of_a_known_network():
    # a unilateral stage: y12 = 0, input 50 ohm (y11 = 0.02 S), V2 = -y21/y22 V1
    y = tuple(np.array([value]) for value in (0.02 + 0j, 0j, 0.1 + 0j, 0.01 + 0j))
    # matched input puts half the source on V1, the available voltage, so the
    # gain is |y21 / y22| = 10, 20 dB
    assert ac_post.open_gain_db(y)[0] == pytest.approx(20.0, abs=1e-9)
    # a 100 ohm input takes 2/3 of the source, 4/3 of the available voltage
    y = tuple(np.array([value]) for value in (0.01 + 0j, 0j, 0.1 + 0j, 0.01 + 0j))
    assert ac_post.open_gain_db(y)[0] == pytest.approx(20 + 20 * np.log10(4 / 3), abs=1e-9)
