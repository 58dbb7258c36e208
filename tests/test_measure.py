# ==============================================================================
# test_measure.py  Known answers for the bench measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_figures_reads_echoed_values():
    text = (CASES / "ngspice_echo.log").read_text()
    values = measure.figures(text, ["g240_0", "g248_0", "id_delvto_0"])
    assert values == {"g240_0": 21.3125, "g248_0": 22.274, "id_delvto_0": -0.00123}


def test_figures_missing_name_fails():
    text = (CASES / "ngspice_echo.log").read_text()
    with pytest.raises(MeasureError, match="g240_1"):
        measure.figures(text, ["g240_0", "g240_1"])


def test_figures_garbled_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.figures("gain_db = 21.3.4\n", ["gain_db"])
    with pytest.raises(MeasureError):
        measure.figures("gain_db = \n", ["gain_db"])


def test_figures_empty_value_from_failed_vector_fails():
    text = "Error: &g_low: no such variable.\ng240_3 = \n"
    with pytest.raises(MeasureError, match="ngspice reported"):
        measure.figures(text, ["g240_3"])


def test_figures_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        measure.figures("code = 5\ncode = 6\n", ["code"])


def test_figures_timestep_failure_fails():
    with pytest.raises(MeasureError):
        measure.figures("doAnalyses: TRAN:  Timestep too small\ncode = 5\n", ["code"])


def test_read_wrdata_complex_columns():
    data = measure.read_wrdata(CASES / "wrdata_complex.txt", ["v(in)", "i(vport2)"])
    assert data["frequency"][1] == pytest.approx(2.44e9)
    assert data["v(in)"][0] == pytest.approx(0.5 - 0.025j)
    assert data["i(vport2)"][1] == pytest.approx(-0.002 + 0j)


def test_read_wrdata_wrong_vectors_fails():
    with pytest.raises(MeasureError, match="holds"):
        measure.read_wrdata(CASES / "wrdata_complex.txt", ["v(in)", "v(tank)"])


def test_read_wrdata_short_row_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_short_row.txt", ["v(clk)", "v(start)"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(clk)"])


# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------

def known_two_port():
    y = np.array([[0.02 + 0.01j, -0.001 + 0.0005j], [0.05 - 0.02j, 0.01 + 0.004j]])
    return y


def test_y_parameters_recovered_from_two_excitations():
    y = known_two_port()
    volts_a, volts_b = np.array([1.0, 0.3 - 0.1j]), np.array([0.2j, 1.0])
    amps_a, amps_b = y @ volts_a, y @ volts_b
    pairs = [np.array([[volts_a[0]], [volts_b[0]]]), np.array([[volts_a[1]], [volts_b[1]]])]
    found = measure.y_parameters(pairs[0], pairs[1],
                                 [np.array([amps_a[0]]), np.array([amps_b[0]])],
                                 [np.array([amps_a[1]]), np.array([amps_b[1]])])
    assert np.allclose([value[0] for value in found], y.flatten(), rtol=1e-12)


def test_y_parameters_dependent_excitations_fail():
    one = [np.array([1.0]), np.array([2.0])]
    with pytest.raises(MeasureError, match="independent"):
        measure.y_parameters(one, one, one, one)


def test_rollett_k_known_value_and_sign():
    k = measure.rollett_k(np.array([0.02]), np.array([-0.001]), np.array([0.05]), np.array([0.01]))
    assert k[0] == pytest.approx(9.0)
    k_flipped = measure.rollett_k(np.array([0.02]), np.array([0.001]), np.array([0.05]), np.array([0.01]))
    assert k_flipped[0] == pytest.approx(7.0)


def test_rollett_k_agrees_with_s_parameter_form():
    y = known_two_port()
    z0 = 50.0
    identity = np.eye(2)
    s = (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)
    delta = np.linalg.det(s)
    k_s = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    k_y = measure.rollett_k(*(np.array([value]) for value in y.flatten()))[0]
    assert k_y == pytest.approx(k_s, rel=1e-9)


def test_input_impedance_of_unilateral_and_loaded_two_port():
    assert measure.input_impedance(0.02, 0, 0.05, 0.01) == pytest.approx(50.0)
    # y12 y21 = -1e-4 with y22 + YL = 0.02 leaves y11 + 0.005
    assert measure.input_impedance(0.02, 0.01, -0.01, 0.01, 0.01) == pytest.approx(1 / 0.025)


def test_s11_db_both_sides_of_the_reference():
    assert measure.s11_db(150.0) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.s11_db(50.0 / 3) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.s11_db(100.0) == pytest.approx(20 * np.log10(1 / 3))


def test_gain_db_is_against_half_the_source():
    assert measure.gain_db(1.0, 2.0) == pytest.approx(0.0)
    assert measure.gain_db(10.0, 2.0) == pytest.approx(20.0)


# ------------------------------------------------------------------------------
# Calibration figures
# ------------------------------------------------------------------------------

def test_tilt_sign():
    assert measure.tilt_db(20.0, 19.0) == pytest.approx(1.0)
    assert measure.tilt_db(19.0, 20.0) == pytest.approx(-1.0)


def sweep(values):
    tilts = np.linspace(-1.0, 1.0, 16) * 5
    for code, value in values.items():
        tilts[code] = value
    return tilts


def test_least_tilt_code_picks_the_smaller_magnitude_in_both_orders():
    assert measure.least_tilt_code(sweep({3: -0.2, 4: 0.1})) == 4
    assert measure.least_tilt_code(sweep({3: 0.1, 4: -0.2})) == 3


def test_least_tilt_code_tie_takes_the_lower_code():
    assert measure.least_tilt_code(sweep({6: -0.05, 7: 0.05})) == 6


def test_least_tilt_code_needs_sixteen_finite_tilts():
    with pytest.raises(MeasureError):
        measure.least_tilt_code(np.zeros(15))
    tilts = np.zeros(16)
    tilts[2] = np.nan
    with pytest.raises(MeasureError):
        measure.least_tilt_code(tilts)


def test_code_error_both_orders_and_range():
    assert measure.code_error_lsb(9, 7) == 2
    assert measure.code_error_lsb(7, 9) == 2
    with pytest.raises(MeasureError):
        measure.code_error_lsb(16, 7)
    with pytest.raises(MeasureError):
        measure.code_error_lsb(7.0, 7)


def test_code_from_levels_msb_first():
    assert measure.code_from_levels([1.2, 0.0, 0.0, 1.19], 1.2) == 9
    assert measure.code_from_levels([0.01, 1.2, 1.2, 0.0], 1.2) == 6
    with pytest.raises(MeasureError, match="between the rails"):
        measure.code_from_levels([1.2, 0.6, 0.0, 0.0], 1.2)


def test_edges_of_a_known_sine():
    t = np.linspace(0, 1e-6, 100001)
    v = 0.6 - 0.6 * np.cos(2 * np.pi * 2e6 * t)
    rises = measure.edges(t, v, 0.6)
    falls = measure.edges(t, v, 0.6, rising=False)
    assert rises == pytest.approx([125e-9, 625e-9], abs=1e-11)
    assert falls == pytest.approx([375e-9, 875e-9], abs=1e-11)


def test_search_cycles_counts_edges_from_start():
    clock = 10e-9 + 20e-9 * np.arange(40)
    assert measure.search_cycles(clock, 62e-9, 650.3e-9) == 30
    assert measure.search_cycles(clock, 62e-9, 690.3e-9) == 32
    with pytest.raises(MeasureError):
        measure.search_cycles(clock, 650e-9, 62e-9)


def test_ripple_of_a_known_sine():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.7 + 0.5e-3 * np.sin(2 * np.pi * 2.44e9 * t)
    assert measure.ripple_pp(t, v, 2e-9, 8e-9) == pytest.approx(1.0e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, v, 2e-9, 2.0001e-9)


def test_mismatch_identity_both_orders():
    first = {"id_delvto_0": 1.2e-3, "id_ids_m1": 2.5e-4}
    second = {"id_delvto_0": 1.2e-3, "id_ids_m1": 2.6e-4}
    assert measure.mismatch_identity(first, first) == 0.0
    assert measure.mismatch_identity(first, second) == pytest.approx(0.1e-4 / 2.6e-4)
    assert measure.mismatch_identity(second, first) == pytest.approx(0.1e-4 / 2.6e-4)


def test_mismatch_identity_needs_the_same_devices():
    with pytest.raises(MeasureError):
        measure.mismatch_identity({"id_delvto_0": 1.0}, {"id_delvto_1": 1.0})
    with pytest.raises(MeasureError):
        measure.mismatch_identity({}, {})
