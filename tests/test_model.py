# ==============================================================================
# test_model.py  Known answers for the model and its bench's reductions
# ==============================================================================

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
import balsa_model as bm  # noqa: E402
from balsa_model import ModelError  # noqa: E402

# benches/model.py shares its name with the model folder, so load it by path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

W0 = 2 * math.pi * bm.F_MID
KELVIN_290 = bm.SOURCE_KELVIN - bm.CELSIUS
LOSSLESS = bm.Board(bond_q=math.inf)


def near(value, rel=1e-6):
    """pytest.approx without its default absolute tolerance of 1e-12, which
    would pass any comparison of femtofarads."""
    return pytest.approx(value, rel=rel, abs=0)


def read_case(name):
    """'name = value' lines of a case file, values left as text."""
    figures = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        key, value = (word.strip() for word in line.split("=", 1))
        figures[key] = value
    return figures


def ideal_core(**changes):
    """A core with nothing but M1's gate-source branch and gm, and a DC block
    so large that it is a short."""
    values = dict(block_r=0.0, block_c=1e-6, shunt_g=0.0, shunt_c=0.0, rg=1e-6, cgs_g=0.0, cgs=300e-15,
                  source_g=0.0, source_c=0.0, gm=40e-3, transconductance=40e-3, feedthrough=0.0,
                  drain_noise=1e-40)
    values.update(changes)
    return bm.Core(**values)


def linear_tank(first=1.60e-12, step=40e-15, conductance=2.58e-3, search_shift=-20e-15):
    codes = np.arange(bm.CODES)
    amplify = first + step * codes
    return bm.Tank(capacitance={"amplify": amplify, "search": amplify + search_shift},
                   conductance={"amplify": np.full(bm.CODES, conductance), "search": np.full(bm.CODES, conductance)})


def resonant_tank(circuit_board, coil, conductance=0.0):
    """One tank value for every code, resonant with the coil at F_MID."""
    coil_admittance = 1 / bm.tank_coil_impedance(bm.F_MID, coil, 1.0, 27.0)
    total = -coil_admittance.imag / W0
    c = np.full(bm.CODES, total - circuit_board.mixer_c)
    g = np.full(bm.CODES, conductance)
    return bm.Tank(capacitance={"amplify": c, "search": c}, conductance={"amplify": g, "search": g})


def case_circuit(temp=27.0):
    figures = bm.join_complex(read_case("model_blocks.txt"))
    core = bm.Core.from_figures(figures)
    return bm.Circuit(core=core, tank=linear_tank(), temp=temp), bm.Search.from_figures(figures)


# ------------------------------------------------------------------------------
# Coils and tank
# ------------------------------------------------------------------------------

def test_tank_coil_has_q_8_at_27_c_and_less_when_hot():
    coil = bm.Coil()
    z = bm.tank_coil_impedance(bm.F_MID, coil, 1.0, 27.0)
    assert z.imag / z.real == near(8.0)
    z = bm.tank_coil_impedance(bm.F_MID, coil, 1.0, 85.0)
    assert z.imag / z.real == near(8.0 / (1 + 3.9e-3 * 58))


def test_bond_coils_have_q_15():
    board = bm.Board()
    for inductance in (board.lg, board.ls):
        z = bm.bond_coil_impedance(bm.F_MID, inductance, board)
        assert z.imag / z.real == near(15.0)


def test_loaded_q_of_a_coil_alone_is_its_own_q():
    board = bm.Board(mixer_r=math.inf)
    tank = resonant_tank(board, bm.Coil())
    circuit = bm.Circuit(core=ideal_core(), tank=tank, board=board)
    assert bm.loaded_q(circuit, 8) == near(8.0)


def test_loaded_q_halves_when_the_rest_matches_the_coil_loss():
    board = bm.Board(mixer_r=math.inf)
    coil = bm.Coil()
    parallel = (1 / bm.tank_coil_impedance(bm.F_MID, coil, 1.0, 27.0)).real
    circuit = bm.Circuit(core=ideal_core(), tank=resonant_tank(board, coil, parallel), board=board)
    assert bm.loaded_q(circuit, 3) == near(4.0)
    z = bm.tank_impedance(bm.F_MID, circuit.tank.at(bm.F_MID, "amplify")[0][3], parallel, circuit)
    assert z == near(1 / (2 * parallel))


def test_mixer_load_is_on_the_tank():
    board = bm.Board()
    circuit = bm.Circuit(core=ideal_core(), tank=linear_tank(conductance=0.0), board=board,
                         coil=bm.Coil(q=math.inf))
    admittance = bm.tank_admittance(bm.F_MID, 1e-12, 0.0, circuit)
    assert admittance.real == near(1 / 2e3)
    assert admittance.imag == near(W0 * 1.15e-12 - 1 / (W0 * 2e-9))


# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------

def test_input_is_a_series_rlc_without_gm():
    board = bm.Board()
    core = ideal_core(gm=1e-12, rg=3.0)
    circuit = bm.Circuit(core=core, tank=linear_tank(), board=board)
    expected = (bm.bond_coil_impedance(bm.F_MID, board.lg, board) + 3.0 + 1 / (1j * W0 * core.cgs)
                + bm.bond_coil_impedance(bm.F_MID, board.ls, board))
    assert bm.input_impedance(bm.F_MID, circuit) == near(expected)


def test_degeneration_adds_gm_ls_over_cgs():
    core = ideal_core()
    circuit = bm.Circuit(core=core, tank=linear_tank(), board=LOSSLESS)
    impedance = bm.input_impedance(bm.F_MID, circuit)
    assert impedance.real == near(40e-3 * LOSSLESS.ls / 300e-15)
    assert impedance.imag == near(W0 * (LOSSLESS.lg + LOSSLESS.ls) - 1 / (W0 * 300e-15))


def matched_circuit(conductance=1e-3, **core_changes):
    """Lossless coils, gm Ls / Cgs of 50 ohm and the input resonant at F_MID."""
    cgs = 40e-3 * 0.55e-9 / 50
    board = bm.Board(bond_q=math.inf, lg=1 / (W0 ** 2 * cgs) - 0.55e-9, ls=0.55e-9)
    coil = bm.Coil(q=math.inf)
    core = ideal_core(cgs=cgs, **core_changes)
    return bm.Circuit(core=core, tank=resonant_tank(board, coil, conductance), board=board, coil=coil,
                      temp=KELVIN_290)


def test_matched_input_reflects_nothing():
    circuit = matched_circuit()
    # the DC block's 1 uF leaves 65 uohm of reactance
    assert bm.input_impedance(bm.F_MID, circuit) == pytest.approx(50.0, abs=1e-4)
    assert bm.reflection_db(bm.input_impedance(bm.F_MID, circuit)) < -90


def test_gain_at_resonance_is_gm_over_2_w_cgs_rs_times_the_load():
    circuit = matched_circuit()
    load = 1 / (1e-3 + 1 / 2e3)
    # the loop current is Vs / 2 Rs, so the gate sees Vs / (2 Rs j w Cgs)
    expected = 40e-3 / (2 * 50 * W0 * circuit.core.cgs) * load / 0.5
    assert bm.gain_db(bm.F_MID, circuit, 5) == pytest.approx(20 * math.log10(expected), abs=1e-6)


def test_cascode_share_scales_the_gain():
    full = matched_circuit()
    lossy = matched_circuit(transconductance=20e-3)
    assert bm.gain_db(bm.F_MID, full, 5) - bm.gain_db(bm.F_MID, lossy, 5) == near(20 * math.log10(2))


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [KELVIN_290, 85.0])
def test_series_losses_add_their_resistance_over_rs_at_their_temperature(temp):
    # every loss sits in the source's loop, and the source stays at 290 K
    cgs = 40e-3 * 0.55e-9 / 50
    board = bm.Board(lg=1 / (W0 ** 2 * cgs) - 0.55e-9, ls=0.55e-9)
    coil = bm.Coil(q=math.inf)
    circuit = bm.Circuit(core=ideal_core(cgs=cgs, rg=2.0), tank=resonant_tank(board, coil), board=board,
                         coil=coil, temp=temp)
    series = (bm.bond_coil_impedance(bm.F_MID, board.lg, board).real + 2.0
              + bm.bond_coil_impedance(bm.F_MID, board.ls, board).real)
    expected = 1 + series / 50 * (temp + bm.CELSIUS) / bm.SOURCE_KELVIN
    assert 10 ** (bm.noise_figure_db(bm.F_MID, circuit, 0) / 10) == near(expected)


@pytest.mark.parametrize("gm", [40e-3, 20e-3])
def test_channel_noise_at_input_resonance_is_gamma_gm_rs_w_over_wt_squared(gm):
    # at resonance F - 1 = sid Rs (w Cgs / gm)^2 / 4kT whatever gm Ls / Cgs is;
    # with 20 mS the input is not matched and the channel noise reaches the
    # tank partly through rf_s
    four_kt = 4 * bm.BOLTZMANN * bm.SOURCE_KELVIN
    circuit = matched_circuit(conductance=0.0, gm=gm, transconductance=gm, drain_noise=four_kt * gm)
    ratio = W0 * circuit.core.cgs / gm
    expected = 1 + gm * 50 * ratio ** 2
    assert 10 ** (bm.noise_figure_db(bm.F_MID, circuit, 0) / 10) == near(expected)


def test_tank_loss_noise_is_referred_through_the_stage_gain():
    # tank noise 4kT g |Z|^2 against the source's 4kT Rs |gm / (2 Rs w Cgs)|^2 |Z|^2
    circuit = matched_circuit(conductance=1e-3)
    expected = 1 + 1e-3 * 4 * 50 * (W0 * circuit.core.cgs) ** 2 / 40e-3 ** 2
    assert 10 ** (bm.noise_figure_db(bm.F_MID, circuit, 0) / 10) == near(expected)
    weak = matched_circuit(conductance=1e-3, transconductance=20e-3)
    assert 10 ** (bm.noise_figure_db(bm.F_MID, weak, 0) / 10) - 1 == near(4 * (expected - 1))


# ------------------------------------------------------------------------------
# Tilt and search
# ------------------------------------------------------------------------------

def test_tilt_rises_with_code_and_changes_sign():
    circuit, _ = case_circuit()
    tilts = bm.tilts_db(circuit)
    assert np.all(np.diff(tilts) > 0)
    assert tilts[0] < 0 < tilts[-1]


def test_high_code_favours_the_low_band_edge():
    circuit, _ = case_circuit()
    assert bm.gain_db(bm.F_LOW, circuit, 15) > bm.gain_db(bm.F_HIGH, circuit, 15)
    assert bm.tilt_db(circuit, 15) == near(bm.gain_db(bm.F_LOW, circuit, 15) - bm.gain_db(bm.F_HIGH, circuit, 15))


@pytest.mark.parametrize("offset_mv", [-40.0, -5.0, 0.0, 3.0, 27.0])
def test_search_returns_the_largest_code_that_reads_below_the_offset(offset_mv):
    tilts = 0.2 * (np.arange(bm.CODES) - 7.5)
    search = bm.Search(slope_mv_db=100.0, offset_mv=offset_mv, hold_step_mv=0.0)
    below = [code for code in range(bm.CODES) if 100.0 * tilts[code] <= offset_mv]
    assert bm.successive_approximation(tilts, search) == (max(below) if below else 0)


@pytest.mark.parametrize("crossing, nearest", [(7.3, 7), (7.7, 8), (2.2, 2), (12.6, 13)])
def test_search_without_the_half_step_lands_on_the_nearest_code(crossing, nearest):
    codes = np.arange(bm.CODES)
    search_tilts = 0.3 * (codes - 0.5 - crossing)
    search = bm.Search(slope_mv_db=100.0, offset_mv=0.0, hold_step_mv=0.0)
    assert bm.successive_approximation(search_tilts, search) == nearest


def test_comparator_offset_moves_the_code_by_its_share_of_a_step():
    tilts = 0.3 * (np.arange(bm.CODES) - 0.5 - 7.4)
    quiet = bm.Search(slope_mv_db=100.0, offset_mv=0.0, hold_step_mv=0.0)
    # 24 mV at 100 mV/dB is 0.8 of a 0.3 dB step
    offset = bm.Search(slope_mv_db=100.0, offset_mv=24.0, hold_step_mv=0.0)
    assert bm.offset_steps(tilts, offset) == near(0.8)
    assert bm.successive_approximation(tilts, offset) == bm.successive_approximation(tilts, quiet) + 1


def test_least_tilt_code_in_both_orders():
    tilts = np.linspace(-1.0, 1.0, bm.CODES) + 0.01
    assert bm.least_tilt_code(tilts) == 7
    assert bm.least_tilt_code(-tilts[::-1]) == 8


def test_least_tilt_code_takes_the_lower_code_on_a_tie():
    tilts = 0.2 * (np.arange(bm.CODES) - 7.5)
    assert bm.least_tilt_code(tilts) == 7


def test_worst_reflection_in_both_orders():
    assert bm.worst_reflection_db([-12.0, -9.0, -15.0]) == -9.0
    assert bm.worst_reflection_db([-15.0, -9.0, -12.0][::-1]) == -9.0
    assert bm.worst_reflection_db([-9.0, -12.0]) == -9.0


def test_crossing_code_interpolates():
    tilts = 0.2 * (np.arange(bm.CODES) - 7.25)
    assert bm.crossing_code(tilts) == near(7.25)


def test_tilt_that_never_crosses_fails():
    with pytest.raises(ModelError):
        bm.crossing_code(np.linspace(0.1, 1.0, bm.CODES))


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_pair_offset_follows_the_kit_coefficient():
    # one 5 x 0.8 um device: 3.9 mV / 2; eight a side and two sides
    assert bm.pair_offset_sigma_mv(8, 5.0, 0.8, 3.9) == near(1.95 * math.sqrt(2) / math.sqrt(8))
    assert bm.comparator_sigma_mv() == near(math.hypot(1.95 / 2, 2.2 / math.sqrt(6) / math.sqrt(2)))


def test_cmim_spread_and_value():
    assert bm.cmim_sigma(6.0) == near(0.01 / 6)
    assert bm.cmim_farad(10.0) == near(150e-15 + 1.6e-15)


def test_bank_draw_moves_each_code_by_its_units():
    generator = np.random.default_rng(1)
    moves = bm.bank_draw(generator)
    search, amplify = moves["search"], moves["amplify"]
    half = amplify[0] - search[0]
    assert np.allclose(amplify - search, half)
    # code 15 holds every bit, so its move is the sum of the four bits' moves
    bits = [search[1 << bit] - search[0] for bit in range(4)]
    assert search[15] - search[0] == near(sum(bits))
    assert search[5] - search[0] == near(bits[0] + bits[2])


def test_half_step_unit_moves_the_amplify_state_only():
    # a 1 um fixed capacitor, so that the half-step unit's spread stands out
    drawn = bm.Drawn(fixed_um=1.0)
    generator = np.random.default_rng(7)
    draws = [bm.bank_draw(generator, drawn) for _ in range(400)]
    search = np.array([draw["search"][0] for draw in draws])
    amplify = np.array([draw["amplify"][0] for draw in draws])
    half = bm.cmim_farad(drawn.half_um) * bm.cmim_sigma(drawn.half_um)
    assert np.std(amplify - search) == near(half, 0.15)
    assert np.std(search) == near(bm.cmim_farad(1.0) * bm.cmim_sigma(1.0), 0.15)


def test_yield_is_full_for_a_centred_bank():
    circuit, search = case_circuit()
    yield_pct, codes, worst = bm.tilt_yield_pct(circuit, search, draws=50)
    assert yield_pct == 100.0
    assert worst < bm.TILT_LIMIT_DB
    assert len(codes) == 50


def test_yield_is_empty_when_the_search_state_sits_five_steps_away():
    circuit, search = case_circuit()
    tank = linear_tank(search_shift=-200e-15)
    shifted = bm.Circuit(core=circuit.core, tank=tank, temp=circuit.temp)
    yield_pct, codes, worst = bm.tilt_yield_pct(shifted, search, draws=50)
    assert yield_pct == 0.0
    assert worst > bm.TILT_LIMIT_DB


def test_yield_of_tilts_counts_both_signs_in_either_order():
    inside, outside = 0.5 * bm.TILT_LIMIT_DB, -2.0 * bm.TILT_LIMIT_DB
    assert bm.yield_of_tilts([inside, outside, inside, inside]) == (75.0, -outside)
    assert bm.yield_of_tilts([outside, inside, inside, inside]) == (75.0, -outside)
    assert bm.yield_of_tilts([-inside, inside]) == (100.0, inside)


def test_yield_draws_repeat_with_the_seed():
    circuit, search = case_circuit()
    assert bm.tilt_yield_pct(circuit, search, draws=20) == bm.tilt_yield_pct(circuit, search, draws=20)


# ------------------------------------------------------------------------------
# Core from its two runs
# ------------------------------------------------------------------------------

def test_core_round_trips_through_its_two_runs():
    core, _ = case_circuit()
    core = core.core
    runs = []
    for v_in, v_source in ((1, 0), (0, 1)):
        run = bm.core_port_response(core, bm.F_MID, v_in, v_source)
        run.update(v_in=v_in, v_source=v_source)
        runs.append(run)
    found = bm.core_from_excitations(runs, core.rg, core.drain_noise)
    for name in ("block_c", "shunt_g", "shunt_c", "cgs_g", "cgs", "source_g", "source_c", "gm",
                 "transconductance", "feedthrough"):
        assert getattr(found, name) == near(getattr(core, name), 1e-9), name
    assert found.block_r == pytest.approx(core.block_r, abs=1e-12)


def test_core_needs_two_independent_runs():
    core, _ = case_circuit()
    run = bm.core_port_response(core.core, bm.F_MID, 1, 0)
    run.update(v_in=1, v_source=0)
    with pytest.raises(ModelError):
        bm.core_from_excitations([run], 2.0, 1e-22)
    with pytest.raises(ModelError):
        bm.core_from_excitations([run, dict(run)], 2.0, 1e-22)
    partial = {name: value for name, value in run.items() if name != "i_tank"}
    with pytest.raises(ModelError):
        bm.core_from_excitations([run, partial], 2.0, 1e-22)


# ------------------------------------------------------------------------------
# Missing and garbled block figures
# ------------------------------------------------------------------------------

def test_case_figures_read_through_the_bench_parser():
    text = (CASES / "model_blocks.txt").read_text()
    names = list(read_case("model_blocks.txt"))
    assert measure.figures(text, names)["cgs"] == near(3.08e-13)


def test_garbled_case_fails_in_the_bench_parser_and_the_model():
    text = (CASES / "model_blocks_garbled.txt").read_text()
    with pytest.raises(measure.MeasureError):
        measure.figures(text, list(read_case("model_blocks.txt")))
    with pytest.raises(ModelError):
        bm.Core.from_figures(bm.join_complex(read_case("model_blocks_garbled.txt")))


def test_missing_case_figure_fails():
    with pytest.raises(ModelError):
        bm.Core.from_figures(bm.join_complex(read_case("model_blocks_missing.txt")))
    figures = bm.join_complex(read_case("model_blocks.txt"))
    del figures["slope_mv_db"]
    with pytest.raises(ModelError):
        bm.Search.from_figures(figures)


@pytest.mark.parametrize("name, value", [("cgs", float("nan")), ("cgs", -1e-13), ("rg", 0.0),
                                         ("gm", complex(-0.04, 0)), ("block_c", "2p"),
                                         ("drain_noise", float("inf"))])
def test_unphysical_core_figures_fail(name, value):
    figures = bm.join_complex(read_case("model_blocks.txt"))
    figures[name] = value
    with pytest.raises(ModelError):
        bm.Core.from_figures(figures)


def test_tank_needs_every_code_of_both_states_at_each_frequency():
    figures = {}
    for state in bm.STATES:
        for index, f in enumerate(bm.BAND):
            for code in range(bm.CODES):
                figures[bm.tank_figure("c", state, f, code)] = 1.6e-12 + (40e-15 + index * 1e-15) * code
                figures[bm.tank_figure("g", state, f, code)] = 2.5e-3
    tank = bm.Tank.from_figures(figures)
    assert tank.lsb() == near(41e-15)
    assert tank.at(bm.F_HIGH, "search")[0][1] == near(1.6e-12 + 42e-15)
    with pytest.raises(ModelError):
        tank.at(2.42e9, "search")
    del figures["c_search_2480_15"]
    with pytest.raises(ModelError):
        bm.Tank.from_figures(figures)
    with pytest.raises(ModelError):
        bm.Tank(capacitance={"amplify": np.ones(15), "search": np.ones(16)},
                conductance={"amplify": np.ones(16), "search": np.ones(16)})
    with pytest.raises(ModelError):
        bm.Tank(capacitance={"amplify": -np.ones(16), "search": np.ones(16)},
                conductance={"amplify": np.ones(16), "search": np.ones(16)})


def test_search_needs_a_falling_detector():
    with pytest.raises(ModelError):
        bm.Search(slope_mv_db=-3.0, offset_mv=0.0, hold_step_mv=1.0)
    with pytest.raises(ModelError):
        bm.Search(slope_mv_db="fast", offset_mv=0.0, hold_step_mv=1.0)


def test_half_a_complex_pair_fails():
    with pytest.raises(ModelError):
        bm.join_complex({"gm_re": 0.04})


# ------------------------------------------------------------------------------
# The bench's reductions
# ------------------------------------------------------------------------------

def test_m1_totals_sum_the_fingers_only():
    netlist = (CASES / "model_lna_core.spice").read_text()
    totals = bench.m1_totals(netlist, (CASES / "model_show.txt").read_text())
    assert totals["fingers"] == 2
    assert totals["gm"] == near(2.9e-3)
    assert totals["cgs"] == near(6.5e-15)
    assert totals["sid"] == near(3e-23)
    assert totals["rg"] == near(70 * 30 / 100)


def test_m1_totals_fail_on_garbled_or_cut_show():
    netlist = (CASES / "model_lna_core.spice").read_text()
    for name in ("model_show_garbled.txt", "model_show_cut.txt"):
        with pytest.raises(bench.BenchError):
            bench.m1_totals(netlist, (CASES / name).read_text())
    with pytest.raises(bench.BenchError):
        bench.m1_totals(netlist.replace("X6 rf_s gate", "X6 rf_s net9"), "")


def test_detector_slope_and_range_in_both_orders():
    instances = bench.detector_amplitudes(0.2, 0.15)
    assert instances[2][0] / instances[1][0] == near(10 ** (0.5 / 20))
    values = {"det_v_0": 0.40, "det_v_1": 0.500, "det_v_2": 0.450, "det_v_3": 0.600, "det_v_4": 0.560,
              "thr_v": 0.35}
    higher = bench.detector_figures(values, instances)
    assert higher["range"] == 0
    assert higher["slope_mv_db"] == near(100.0)
    assert higher["level_v"] == near(0.475)
    lower = bench.detector_figures(dict(values, det_v_0=0.30), instances)
    assert lower["range"] == 1
    assert lower["slope_mv_db"] == near(80.0)


def test_comparator_decision_needs_a_rail():
    assert bench.decision(1.15, 1.2) == 1
    assert bench.decision(0.02, 1.2) == 0
    with pytest.raises(bench.BenchError):
        bench.decision(0.6, 1.2)


def test_core_runs_pair_up_the_echoed_parts():
    values = {name: float(number) for number, name in enumerate(bench.core_names())}
    assert len(values) == 2 * 3 * 4 * 2
    runs = bench.core_runs(values, bm.F_HIGH)
    assert runs[0]["v_in"] == 1 and runs[0]["v_source"] == 0
    assert runs[1]["i_tank"] == complex(values["core1_i_tank_re_2480"], values["core1_i_tank_im_2480"])


def test_circuit_takes_one_core_or_one_for_each_band_frequency():
    core = ideal_core()
    other = ideal_core(cgs=200e-15)
    circuit = bm.Circuit(core={bm.F_LOW: other, bm.F_MID: core, bm.F_HIGH: other}, tank=linear_tank())
    assert circuit.core_at(bm.F_MID) is core and circuit.core_at(bm.F_LOW) is other
    with pytest.raises(ModelError):
        bm.Circuit(core={bm.F_MID: core}, tank=linear_tank())
    with pytest.raises(ModelError):
        circuit.core_at(2.3e9)


# ------------------------------------------------------------------------------
# Design constants against the cells and the board
# ------------------------------------------------------------------------------

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnuk]?)", text)
    return float(match[1]) * scale.get(match[2], 1.0)


def test_board_constants_match_the_bench_board():
    board = bm.Board()
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    assert spice_value(re.search(r"^xlg .* l=(\S+)", fixture, re.M)[1]) == near(board.lg)
    assert spice_value(re.search(r"^xls .* l=(\S+)", fixture, re.M)[1]) == near(board.ls)
    assert spice_value(re.search(r"^rs\s+src in (\S+)", fixture, re.M)[1]) == board.source_ohm
    text = (ROOT / "benches" / "board.sp").read_text()
    assert re.search(r"\{6\.2832\*2\.44e9\*l/(\d+)\}", text)[1] == f"{board.bond_q:g}"
    assert spice_value(re.search(r"^c1 tank vss (\S+)", text, re.M)[1]) == near(board.mixer_c)
    assert spice_value(re.search(r"^r1 tank vss (\S+)", text, re.M)[1]) == near(board.mixer_r)
    board_text = bench.board_without_mixer(ROOT)
    assert "mixer_load" not in board_text and "balsa" in board_text


def test_coil_constants_match_the_top_level():
    coil = bm.Coil()
    text = (ROOT / "cells" / "balsa.sp").read_text()
    assert "l1 a mid {2n*coil}" in text
    assert coil.inductance == 2e-9
    assert re.search(r"\{6\.2832\*2\.44e9\*2n\*coil/(\d+)\} tc1=(\S+)", text).groups() == (f"{coil.q:g}", "3.9e-3")
    assert coil.tc == 3.9e-3


def test_drawn_sizes_match_the_cells():
    drawn = bm.Drawn()
    bank = (ROOT / "cells" / "tune_bank.sp").read_text()
    assert re.search(r"^xcu0_0 .* cap_cmim w=(\S+)u l=\S+", bank, re.M)[1] == f"{drawn.unit_um:.1f}"
    assert re.search(r"^xcuh .* cap_cmim w=(\S+)u", bank, re.M)[1] == f"{drawn.half_um:g}"
    assert re.search(r"^xcfix .* cap_cmim w=(\S+)u", bank, re.M)[1] == f"{drawn.fixed_um:g}"
    hold = (ROOT / "cells" / "track_hold.sp").read_text()
    assert re.search(r"^xchold .* cap_cmim w=(\S+)u", hold, re.M)[1] == f"{drawn.hold_um:g}"
    comparator = (ROOT / "cells" / "strongarm.sp").read_text()
    nmos = re.findall(r"^xinn_p\d .* w=(\S+)u\s+l=(\S+)u", comparator, re.M)
    pmos = re.findall(r"^xinp_p\d .* w=(\S+)u\s+l=(\S+)u", comparator, re.M)
    assert (len(nmos), *map(float, nmos[0])) == drawn.nmos_pair
    assert (len(pmos), *map(float, pmos[0])) == drawn.pmos_pair
    assert bm.BIT_UNITS == tuple(len(re.findall(rf"^xcu{bit}_\d", bank, re.M)) for bit in range(4))
