# ==============================================================================
# test_ac_post.py  The ac bench's Y-parameter reduction on a known network
# ==============================================================================

import numpy as np
import pytest

import ac_post
import measure

Y = np.array([[0.02 + 0.01j, -0.001 + 0.0005j], [0.05 - 0.02j, 0.01 + 0.004j]])


def write_run(path, frequency, volts):
    amps = Y @ volts
    source = volts[0] + 50.0 * amps[0]
    columns = [volts[0], source, volts[1], -amps[1]]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in ac_post.VECTORS)]
    for f in frequency:
        words = [f"{f:.10e}"] + [f"{part:.10e}" for value in columns for part in (value.real, value.imag)]
        lines.append(" " + " ".join(words))
    path.write_text("\n".join(lines) + "\n")


def make_folder(folder, skip=None):
    for code in range(16):
        for sweep, frequency in (("band", [2.40e9, 2.44e9, 2.48e9]), ("wide", [1e8, 1e9, 1e10])):
            for run, volts in (("a", np.array([1.0, 0.2 - 0.1j])), ("b", np.array([0.05j, 1.0]))):
                name = f"ac_{sweep}_{code}_{run}.txt"
                if name != skip:
                    write_run(folder / name, frequency, volts)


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
