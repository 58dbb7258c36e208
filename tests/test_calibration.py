# ==============================================================================
# test_calibration.py  Known answers for the calibration bench's readings
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

import calibration
import measure


def strobe_data(strobe_times, lo, hi, vdd=1.2):
    t = np.linspace(0, 700e-9, 70001)
    strobe = np.zeros_like(t)
    for moment in strobe_times:
        strobe[(t >= moment) & (t < moment + 10e-9)] = vdd
    return {"time": t, "v(strobe)": strobe, "v(xdut.hold_lo)": lo(t), "v(xdut.hold_hi)": hi(t)}


# ------------------------------------------------------------------------------
# Held difference at each strobe
# ------------------------------------------------------------------------------

def test_held_difference_is_low_minus_high_at_each_strobe():
    strobes = [190e-9, 310e-9, 430e-9, 550e-9, 670e-9]
    # hold_lo steps up 5 mV 20 ns after every strobe, hold_hi stays at 0.3 V
    steps = np.array(strobes) + 20e-9
    lo = lambda t: 0.31 + 0.005 * np.searchsorted(steps, t, side="right")
    hi = lambda t: np.full_like(t, 0.30)
    held = calibration.held_differences(strobe_data(strobes, lo, hi), 1.2)
    assert held == pytest.approx([10.0, 15.0, 20.0, 25.0, 30.0], abs=0.01)

    # the sign follows the holds: swapped holds give negative readings
    swapped = calibration.held_differences(strobe_data(strobes, hi, lo), 1.2)
    assert swapped == pytest.approx([-10.0, -15.0, -20.0, -25.0, -30.0], abs=0.01)


def test_a_missing_strobe_fails():
    strobes = [190e-9, 310e-9, 430e-9, 550e-9]
    flat = lambda t: np.full_like(t, 0.3)
    with pytest.raises(measure.MeasureError):
        calibration.held_differences(strobe_data(strobes, flat, flat), 1.2)


def test_transient_deck_wakes_up_before_start(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.sp")
    text = calibration.transient_deck(Path(__file__).resolve().parents[1], calibration.COMPARATOR_PAIR)
    assert "vwk     wki 0 pwl" in text
    assert calibration.WAKE_END < calibration.START_RISE


# ------------------------------------------------------------------------------
# M1's devices for the mismatch identity
# ------------------------------------------------------------------------------

def core_netlist(m1_lines):
    return "\n".join([
        ".subckt strongarm a b",
        "xdecoy drain gate src vss sg13_lv_nmos w=1u l=0.13u",
        ".ends strongarm",
        ".subckt lna_core rf_in rf_s tank iref wake vdd vss",
        "xbypn iref wake gate vss sg13_lv_nmos w=50u l=0.13u ng=10",
        "xmb iref iref vss vss sg13_lv_nmos w=17.5u l=0.13u ng=7",
        *m1_lines,
        ".ends lna_core",
    ])


def test_m1_units_of_the_schematic():
    units = [f"xm1_{unit:02d} drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=7 rfmode=1" for unit in range(16)]
    devices = calibration.m1_devices(core_netlist(units))
    assert devices[0] == ("xdut.xcore.xm1_00", "nmos")
    assert len(devices) == 16


def test_m1_fingers_of_the_extraction():
    # Magic names devices X0, X1, ... and may swap drain and source
    fingers = [f"X{number} {'rf_s gate drain1' if number % 2 else 'drain1 gate rf_s'} vss sg13_lv_nmos w=2.5u"
               for number in range(112)]
    devices = calibration.m1_devices(core_netlist(fingers))
    assert len(devices) == 112
    assert ("xdut.xcore.x7", "nmos") in devices


def test_m1_fingers_on_a_resistive_gate_net():
    fingers = [f"X{number} rf_s__a gate__a_{number}t9 drain1__b vss sg13_lv_nmos w=2.5u" for number in range(16)]
    assert len(calibration.m1_devices(core_netlist(fingers))) == 16


def test_too_few_m1_devices_fail():
    units = [f"xm1_{unit:02d} drain1 gate rf_s vss sg13_lv_nmos w=17.5u" for unit in range(15)]
    with pytest.raises(measure.MeasureError):
        calibration.m1_devices(core_netlist(units))
    with pytest.raises(measure.MeasureError):
        calibration.m1_devices("garbled\n\x00")
