# ==============================================================================
# test_detector.py  Known answers for the detector bench's reductions
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

import deck
import detector
import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

# one bit from t = 0, as schedule() lays it out
BIT = {"code": 6, "gain": 0, "start": 0.0, "hold_low": 40e-9, "hold_high": 90e-9, "strobe": 100e-9}


def ripple_case():
    return measure.read_wrdata(CASES / "detector_ripple.txt", detector.VECTORS)


# ------------------------------------------------------------------------------
# Crossings and worst values
# ------------------------------------------------------------------------------

def test_crossing_falling_quantity():
    assert detector.crossing(6, 10e-3, -30e-3) == pytest.approx(6.25)


def test_crossing_rising_quantity():
    assert detector.crossing(6, -30e-3, 10e-3) == pytest.approx(6.75)


def test_crossing_outside_the_pair_extrapolates():
    assert detector.crossing(3, 0.1, 0.05) == pytest.approx(5.0)
    assert detector.crossing(3, -0.1, -0.05) == pytest.approx(5.0)


def test_crossing_without_a_slope_fails():
    with pytest.raises(MeasureError):
        detector.crossing(6, 0.02, 0.02)
    with pytest.raises(MeasureError):
        detector.crossing(6, float("nan"), 0.02)


def test_offset_is_held_crossing_minus_tilt_crossing():
    tilts = np.linspace(-1.0, 1.0, 16) - 0.1
    below = detector.balance(tilts)
    tilt_crossing = detector.crossing(below, tilts[below], tilts[below + 1])
    # held difference falls with code, half a step later than the tilt
    held = -0.03 * (np.arange(16) - (tilt_crossing + 0.5))
    offset = detector.crossing(below, held[below], held[below + 1]) - tilt_crossing
    assert offset == pytest.approx(0.5)


def test_worst_keeps_sign_in_both_orders():
    assert detector.worst([0.1, -0.3]) == pytest.approx(-0.3)
    assert detector.worst([-0.3, 0.1]) == pytest.approx(-0.3)
    assert detector.worst([0.3, -0.1]) == pytest.approx(0.3)
    assert detector.worst([-0.1, 0.3]) == pytest.approx(0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        detector.worst([])
    with pytest.raises(MeasureError):
        detector.worst([0.1, float("inf")])


def test_balance_finds_the_code_below_the_crossing():
    assert detector.balance(np.linspace(-1.0, 1.0, 16) - 0.1) == 8
    with pytest.raises(MeasureError):
        detector.balance(np.linspace(1.0, -1.0, 16))


# ------------------------------------------------------------------------------
# Waveform reductions
# ------------------------------------------------------------------------------

def test_ripple_is_read_before_each_hold_opens():
    ripple = detector.det_ripple(ripple_case(), [BIT])
    assert ripple == pytest.approx([0.4e-3, 0.9e-3], abs=1e-6)


def test_held_difference_at_the_strobe():
    assert detector.held_differences(ripple_case(), [BIT]) == pytest.approx([0.0497], abs=1e-6)


def test_det_floor_only_before_the_holds_open():
    # the dips at 45 ns and 95 ns lie outside both windows
    level, saturation = detector.det_floor(ripple_case(), [BIT])
    assert (level, saturation) == pytest.approx((0.55, 0.16))


def test_range_decision_reads_the_end_of_the_strobe():
    data = ripple_case()
    assert detector.range_decision(data, 120e-9, 1.2) == 1
    assert detector.range_decision(data, 90e-9, 1.2) == 0


def test_range_decision_between_rails_fails():
    data = ripple_case()
    data["v(comp_out)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(MeasureError):
        detector.range_decision(data, 120e-9, 1.2)


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_bit_edges_follow_the_search_logic():
    events, bits, range_end = detector.schedule([(6, 0), (7, 1)])
    assert range_end == pytest.approx(170e-9)
    assert bits[1]["start"] == pytest.approx(290e-9)
    times = {(name, level): [] for _, name, level in events}
    for moment, name, level in events:
        times[(name, level)].append(moment)
    # second bit: the 2.40 GHz hold opens, the tone and track_hi follow
    # 10 ns later, the 2.48 GHz hold opens 10 ns before the strobe
    assert 330e-9 == pytest.approx(max(times[("tli", 0)]))
    assert 340e-9 == pytest.approx(max(times[("toi", 1)]))
    assert 340e-9 == pytest.approx(max(times[("thi", 1)]))
    assert 380e-9 == pytest.approx(max(times[("thi", 0)]))
    assert 390e-9 == pytest.approx(max(times[("sti", 1)]))
    # range step: track_hi from the first falling edge, strobe in cycle 4
    assert 80e-9 == pytest.approx(min(times[("thi", 1)]))
    assert 150e-9 == pytest.approx(min(times[("sti", 1)]))


def test_half_step_is_low_from_launch():
    events, _, _ = detector.schedule([(6, 0)])
    text = detector.pwl_sources(events)
    line = next(line for line in text.splitlines() if line.startswith("vhsi"))
    assert "7.01000e-08 {1*vdd} 7.02000e-08 {0*vdd}" in line


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------

def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "detector_garbled.txt", detector.VECTORS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "detector_tran.txt", detector.VECTORS)


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "detector_ripple.txt", detector.VECTORS[:4] + ("v(xdut.thr)",))


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (tmp_path / "ngspice").chmod(0o755)
    with pytest.raises(MeasureError):
        deck.run("* empty\n.end\n", tmp_path, "detector_tran")


def test_sweep_log_without_figures_fails():
    with pytest.raises(MeasureError):
        measure.figures("glow_0 = -12.5\n", deck.gain_sweep_names())


def test_hold_steps_from_the_moment_each_hold_opens():
    # det is interpolated to 0.600333 V at 40.1 ns and 0.550767 V at 90.1 ns,
    # and the holds keep 0.6002 V and 0.5505 V
    steps = detector.hold_steps(ripple_case(), [BIT])
    assert steps[0] == pytest.approx((-0.133e-3, -0.267e-3), abs=2e-6)


# ------------------------------------------------------------------------------
# Range threshold search
# ------------------------------------------------------------------------------

def fake_flip_runs(monkeypatch, threshold_db):
    """Runs whose range step picks the lower gain from threshold_db up."""
    def simulate(root, folder, name, measurements, level_db=0.0, phase=0.0, step=0.0):
        return {"level": level_db}, [{"gain": gain} for _, gain in measurements], 0.0

    monkeypatch.setattr(detector, "simulate", simulate)
    monkeypatch.setattr(detector, "range_decision", lambda data, end, vdd: int(data["level"] >= threshold_db))
    monkeypatch.setattr(detector, "gain_figures",
                        lambda data, bits, gain, below: {"step_mv": 10.0 * gain + data["level"]})


def test_flip_search_upward_from_the_higher_gain(monkeypatch):
    fake_flip_runs(monkeypatch, 1.2)
    flip = detector.flip_search(None, None, 1.2, 0, 6)
    assert (flip["high_level"], flip["low_level"]) == (1.0, 1.5)
    assert flip[0]["step_mv"] == pytest.approx(1.0)
    assert flip[1]["step_mv"] == pytest.approx(11.5)


def test_flip_search_downward_from_the_lower_gain(monkeypatch):
    fake_flip_runs(monkeypatch, -1.7)
    flip = detector.flip_search(None, None, 1.2, 1, 6)
    assert (flip["high_level"], flip["low_level"]) == (-2.0, -1.5)
    assert flip[1]["step_mv"] == pytest.approx(8.5)


def test_flip_search_without_a_flip_fails(monkeypatch):
    fake_flip_runs(monkeypatch, 40.0)
    with pytest.raises(MeasureError):
        detector.flip_search(None, None, 1.2, 0, 6)


# ------------------------------------------------------------------------------
# Sweep setting
# ------------------------------------------------------------------------------

def test_sweeps_off_unless_asked(monkeypatch):
    monkeypatch.delenv(detector.SWEEPS_VARIABLE, raising=False)
    assert detector.sweeps_wanted() is False
    monkeypatch.setenv(detector.SWEEPS_VARIABLE, "0")
    assert detector.sweeps_wanted() is False
    monkeypatch.setenv(detector.SWEEPS_VARIABLE, "1")
    assert detector.sweeps_wanted() is True


@pytest.mark.parametrize("value", ["yes", "", "2", " 1"])
def test_garbled_sweep_setting_fails(monkeypatch, value):
    monkeypatch.setenv(detector.SWEEPS_VARIABLE, value)
    with pytest.raises(MeasureError):
        detector.sweeps_wanted()


def test_transient_writes_det_and_holds_against_the_ip_vss(tmp_path, monkeypatch):
    """ngspice runs the deck's own read-out lines on three sources: det at
    0.70 V and the holds at 0.60 and 0.55 V on a vss_ip of 0.05 V read 0.65,
    0.55 and 0.50 V, where the board's ground would leave 0.05 V on each."""
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = detector.transient_deck(tmp_path, [], 2e-9, step=0.1e-9, name="readout")
    control = text[text.index(".control"):]
    control = control.replace(detector.MIRROR, "v(vss_ip)")
    circuit = "\n".join(["* read-out", "vdet xdut.det 0 0.70", "vlo xdut.hold_lo 0 0.60", "vhi xdut.hold_hi 0 0.55",
                         "vss vss_ip 0 0.05", "vout comp_out 0 0", "r1 xdut.det 0 1k", control])
    (tmp_path / "readout.sp").write_text(circuit)
    done = subprocess.run(["ngspice", "-b", "readout.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    data = measure.read_wrdata(tmp_path / "readout.txt", detector.VECTORS)
    assert data["det"] == pytest.approx(0.65)
    assert data["hold_lo"] == pytest.approx(0.55)
    assert data["hold_hi"] == pytest.approx(0.50)
