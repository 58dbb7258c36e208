# ==============================================================================
# model.py  Block runs of the model and its transistor check
# ==============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "model"))
import balsa_model as bm  # noqa: E402
import deck  # noqa: E402
import gate_ohm  # noqa: E402
import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
TONE_PEAK = 0.02          # open circuit, -30 dBm available from 50 ohm
RANGE_CODE = 8            # the range step reads the tank at the mid code
SLOPE_STEP_DB = 0.25      # detector amplitudes either side of the balance
DETECTOR_STOP = 60e-9
DETECTOR_WINDOW = (48e-9, 58e-9)   # 24 periods of 2.40 GHz, after 40 ns of settling
OFFSET_WINDOW_MV = 8.0
OFFSET_TRIALS = 8
M1_PARAMETERS = ("gm", "cgs", "cgsol", "sid", "rg")
CORE = "xcore"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice's show
# ------------------------------------------------------------------------------

def read_show(text, instance, parameters):
    """Values of parameters for each device under instance, from 'show'.

    Returns {device: {parameter: text}} keyed by the device's instance name
    inside instance. ngspice cuts long names, so the device must end inside
    them.
    """
    prefix = f"n.{instance}.".lower()
    values, names = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif names is not None and words[0] in parameters:
            for name, value in zip(names, words[1:]):
                name = name.lower()
                if not name.startswith(prefix):
                    continue
                rest = name[len(prefix):]
                if "." not in rest:
                    raise BenchError(f"device name cut short in show: {name}")
                values.setdefault(rest.split(".")[0], {})[words[0]] = value
    return values


def m1_totals(netlist_text, show_text, instance=CORE):
    """gm, gate-source capacitance with overlap, drain noise and finger count
    summed over M1's fingers, with the gate resistance by gate_ohm."""
    try:
        _, fingers, _ = gate_ohm.parse(gate_ohm.read_cell(netlist_text))
        _, gate, _ = gate_ohm.gate_and_source(netlist_text, show_text, instance)
    except gate_ohm.NetlistError as error:
        raise BenchError(str(error)) from None
    values = read_show(show_text, instance, M1_PARAMETERS)
    totals = dict.fromkeys(("gm", "cgs", "sid"), 0.0)
    for name, _, _ in fingers:
        device = values.get(name)
        if device is None or set(device) != set(M1_PARAMETERS):
            raise BenchError(f"show gives no full set of {M1_PARAMETERS} for {name}")
        try:
            numbers = {key: float(text) for key, text in device.items()}
        except ValueError:
            raise BenchError(f"show gives a value that is not a number for {name}") from None
        totals["gm"] += numbers["gm"]
        totals["cgs"] += numbers["cgs"] + numbers["cgsol"]
        totals["sid"] += numbers["sid"]
    totals["rg"] = gate
    totals["fingers"] = len(fingers)
    return totals


# ------------------------------------------------------------------------------
# Core block
# ------------------------------------------------------------------------------
# lna_core alone at bias with the tank at AC ground, driven first at rf_in
# with rf_s grounded and then at rf_s with rf_in grounded, at each frequency
# of the band. show gives M1's
# channel noise and gate resistance. Its quasi-static gm and cgs are printed
# only: over M1's 32 rf fingers it reports 10 fF of intrinsic cgs, while the
# two runs give about 300 fF between gate and source, most likely because
# the RF model's non-quasi-static nodes carry the channel charge.

CORE_SIGNALS = ("i_in", "i_source", "v_gate", "i_tank")
DRIVES = ((1, 0), (0, 1))


def core_figure(run, signal, part, f):
    return f"core{run}_{signal}_{part}_{f / 1e6:.0f}"


def core_deck(temp, coil_scale):
    board = bm.Board()
    r_ls = bm.bond_coil_impedance(0.0, board.ls, board).real
    r_coil = bm.tank_coil_resistance(bm.Coil(), coil_scale, temp)
    runs = []
    for run, (drive_in, drive_source) in enumerate(DRIVES):
        lines = [f"alter vin acmag={drive_in}", f"alter vrfs acmag={drive_source}",
                 f"ac lin {len(bm.BAND)} {bm.F_LOW} {bm.F_HIGH}",
                 "let i_in = -i(vin)", "let i_source = -i(vrfs)", f"let v_gate = v({CORE}.gate)",
                 "let i_tank = -i(vtank)"]
        for index, f in enumerate(bm.BAND):
            for signal in CORE_SIGNALS:
                for part, function in (("re", "real"), ("im", "imag")):
                    name = core_figure(run, signal, part, f)
                    lines.append(f"let {name} = {function}({signal}[{index}])")
                    lines.append(f'echo "{name} = $&{name}"')
        runs.append("\n".join(lines))
    return f"""* model core block
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option klu
vdd     vdd 0 {{vdd}}
iref    vdd iref 250u
vin     rf_in 0 dc 0 ac 1
vwake   wake 0 0
* Ls and the tank coil carry M1's current, so their resistances set the DC
* levels of rf_s and the tank; 1 F shorts each of them at AC. With rf_s at
* 0 V the core ran 2 % more current to the tank.
vrfs    rfs_port 0 dc 0 ac 0
rrfs    rf_s rfs_port {r_ls:.6g}
crfs    rf_s rfs_port 1
vtank   tank_port vdd dc 0
rtank   tank tank_port {r_coil:.6g}
ctank   tank tank_port 1
{CORE}   rf_in rf_s tank iref wake vdd 0 lna_core

.control
save {CORE}.gate vin#branch vrfs#branch vtank#branch
op
show n : {" ".join(M1_PARAMETERS)} > core_show.txt
{chr(10).join(runs)}
.endc
.end
"""


def core_names():
    return [core_figure(run, signal, part, f) for run in range(len(DRIVES)) for f in bm.BAND
            for signal in CORE_SIGNALS for part in ("re", "im")]


def core_runs(values, f):
    """The two runs of the core deck at f, as core_from_excitations takes them."""
    runs = []
    for run, (drive_in, drive_source) in enumerate(DRIVES):
        entry = {"v_in": drive_in, "v_source": drive_source}
        for signal in CORE_SIGNALS:
            entry[signal] = complex(values[core_figure(run, signal, "re", f)],
                                    values[core_figure(run, signal, "im", f)])
        runs.append(entry)
    return runs


# ------------------------------------------------------------------------------
# Tank block
# ------------------------------------------------------------------------------
# The board and the IP without the mixer input, which the model adds, at
# each frequency of the band. A second coil alone gives the coil's
# admittance, which is taken off the tank's to leave the rest. The search state is read with range low, because
# the range is chosen later from these figures; range only switches the
# detector's output mirror, far from the tank.

def board_without_mixer(root):
    """benches/fixture.sp less its mixer load."""
    lines = (Path(root) / "benches" / "fixture.sp").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xmix")]
    if len(kept) != len(lines) - 1:
        raise BenchError("the bench board has no single mixer load to leave out")
    return "\n".join(kept) + "\n"


TANK_STATES = {"amplify": {"hsi": 1, "cei": 0}, "search": {"hsi": 0, "cei": 1}}


def tank_deck(root):
    loops = []
    for state, levels in TANK_STATES.items():
        loops.append(f"""let level_hsi = {levels['hsi']}*@vdd[dc]
let level_cei = {levels['cei']}*@vdd[dc]
alter vhsi dc = $&level_hsi
alter vcei dc = $&level_cei
let code = 0
while code < {bm.CODES}
  set code_now = "$&code"
{deck.code_alter_lines()}
  ac lin {len(bm.BAND)} {bm.F_LOW} {bm.F_HIGH}
  let y_rest = 1/v(tank) + i(vcoil)
  let c_rest = imag(y_rest)/(2*pi*frequency)
  let g_rest = real(y_rest)
{tank_echo_lines(state)}
  let code = $code_now + 1
end""")
    sources = "\n".join(f"v{name}  {name} 0 0" for name in deck.LOGIC_INPUTS[4:])
    return f"""* model tank block
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {root}/benches/board.sp
.include {root}/cells/balsa.sp
.option klu
.param code=0
vdd     vdd 0 {{vdd}}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 0
itank   0 tank dc 0 ac 1
vcoil   coilref 0 dc 0 ac 1
xcoilref coilref 0 tank_coil
vwki    wki 0 0
{deck.code_sources()}
{sources}
{board_without_mixer(root)}
.control
save tank vcoil#branch
{chr(10).join(loops)}
.endc
.end
"""


def tank_echo_lines(state):
    lines = []
    for index, f in enumerate(bm.BAND):
        for prefix, vector in (("c", "c_rest"), ("g", "g_rest")):
            name = bm.tank_figure(prefix, state, f, "$code_now")
            lines += [f"  let value = real({vector}[{index}])", f'  echo "{name} = $&value"']
    return "\n".join(lines)


def tank_names():
    return [bm.tank_figure(prefix, state, f, code) for prefix in "cg" for state in TANK_STATES for f in bm.BAND
            for code in range(bm.CODES)]


# ------------------------------------------------------------------------------
# Detector block
# ------------------------------------------------------------------------------
# The detector alone on an ideal tank at vdd with a 2.40 GHz tone. Instance
# 0 reads the range step's amplitude in the higher gain, 1 to 4 the
# balance amplitude 0.25 dB either side in each gain.

def detector_amplitudes(range_amplitude, balance_amplitude):
    step = 10 ** (SLOPE_STEP_DB / 20)
    below, above = balance_amplitude / step, balance_amplitude * step
    return [(range_amplitude, 0), (below, 0), (above, 0), (below, 1), (above, 1)]


def detector_deck(instances):
    lines = []
    for number, (amplitude, gain) in enumerate(instances):
        lines.append(f"vt{number}  t{number} 0 dc {{vdd}} sin({{vdd}} {amplitude:.6e} {bm.F_LOW})")
        lines.append(f"xd{number}  t{number} d{number} thr{number} r{gain} cal_en vdd 0 env_detector")
    measures = []
    for number in range(len(instances)):
        measures.append(f"meas tran det_{number} avg v(d{number}) from={DETECTOR_WINDOW[0]} to={DETECTOR_WINDOW[1]}")
        measures.append(f'echo "det_v_{number} = $&det_{number}"')
    return f"""* model detector block
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option method=trap klu
vdd     vdd 0 {{vdd}}
vcal    cal_en 0 {{vdd}}
vr0     r0 0 0
vr1     r1 0 {{vdd}}
{chr(10).join(lines)}

.control
save {" ".join(f"d{number}" for number in range(len(instances)))} thr0
tran 10p {DETECTOR_STOP} 0 10p
{chr(10).join(measures)}
meas tran thr avg v(thr0) from={DETECTOR_WINDOW[0]} to={DETECTOR_WINDOW[1]}
echo "thr_v = $&thr"
.endc
.end
"""


def detector_figures(values, instances):
    """Range of the search, detector level and slope near balance.

    The range step compares det at the mid code with thr in the higher
    gain, and a det below thr (a large signal) sends the search to the lower
    gain.
    """
    chosen = 1 if values["det_v_0"] < values["thr_v"] else 0
    below, above = (1, 2) if chosen == 0 else (3, 4)
    for index in (below, above):
        if instances[index][1] != chosen:
            raise BenchError("detector instances out of order")
    slope = (values[f"det_v_{below}"] - values[f"det_v_{above}"]) * 1e3 / (2 * SLOPE_STEP_DB)
    level = (values[f"det_v_{below}"] + values[f"det_v_{above}"]) / 2
    return {"range": chosen, "slope_mv_db": slope, "level_v": level, "thr_v": values["thr_v"]}


# ------------------------------------------------------------------------------
# Comparator block
# ------------------------------------------------------------------------------
# Both track-and-holds on 10 kohm copies of a held difference at the
# detector's level, then one strobe. comp_out starts low, because cal_en
# low forces it so.

def comparator_deck(level, difference):
    return f"""* model comparator block
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option method=gear reltol=1e-4
vdd      vdd 0 {{vdd}}
vcal     cal_src 0 pwl(0 0 2n 0 2.1n {{vdd}})
vtrack   trk_src 0 pwl(0 0 3n 0 3.1n {{vdd}} 40n {{vdd}} 40.1n 0)
vstrobe  stb_src 0 pwl(0 0 50n 0 50.1n {{vdd}} 70n {{vdd}} 70.1n 0)
xbcal    cal_en   cal_src vdd 0 sg13g2_buf_2
xbtlo    track_lo trk_src vdd 0 sg13g2_buf_2
xbthi    track_hi trk_src vdd 0 sg13g2_buf_2
xbstb    strobe   stb_src vdd 0 sg13g2_buf_2
vhi      src_hi 0 {level + difference / 2:.6e}
vlo      src_lo 0 {level - difference / 2:.6e}
vthr     src_th 0 {level:.6e}
xrhi     det_hi src_hi 0 rppd w=1u l=38.7u
xrlo     det_lo src_lo 0 rppd w=1u l=38.7u
xrthi    thr_hi src_th 0 rppd w=1u l=38.7u
xrtlo    thr_lo src_th 0 rppd w=1u l=38.7u
xhlo     det_lo thr_lo 0 track_lo cal_en hold_lo vdd 0 track_hold
xhhi     det_hi thr_hi 0 track_hi cal_en hold_hi vdd 0 track_hold
xcomp    hold_hi hold_lo strobe cal_en comp_out vdd 0 strongarm
xload    comp_load comp_out vdd 0 sg13g2_buf_2

.control
save hold_hi hold_lo comp_out
tran 20p 72n 0 100p
meas tran m_out find v(comp_out) at=69.5n
meas tran m_hi find v(hold_hi) at=49.9n
meas tran m_lo find v(hold_lo) at=49.9n
echo "out_v = $&m_out"
echo "hi_v = $&m_hi"
echo "lo_v = $&m_lo"
.endc
.end
"""


def decision(out, vdd):
    if out > 0.8 * vdd:
        return 1
    if out < 0.2 * vdd:
        return 0
    raise BenchError(f"comp_out sits at {out:.3f} V after the strobe")


def comparator_figures(folder, level, vdd):
    """Offset by bisection of the held difference, and one hold's step."""
    low, high = -OFFSET_WINDOW_MV * 1e-3, OFFSET_WINDOW_MV * 1e-3
    held = {0: None, 1: None}
    step = None
    for trial in range(OFFSET_TRIALS):
        difference = (low + high) / 2
        log = deck.run(comparator_deck(level, difference), folder, f"model_comparator_{trial}")
        values = measure.figures(log, ("out_v", "hi_v", "lo_v"))
        out = decision(values["out_v"], vdd)
        held[out] = values["hi_v"] - values["lo_v"]
        if step is None:
            step = values["hi_v"] - (level + difference / 2)
        if out:
            high = difference
        else:
            low = difference
    if held[0] is None or held[1] is None:
        raise BenchError(f"the offset lies outside +-{OFFSET_WINDOW_MV} mV")
    return {"offset_mv": (held[0] + held[1]) / 2 * 1e3, "hold_step_mv": step * 1e3}


# ------------------------------------------------------------------------------
# Transistors' AC sweep
# ------------------------------------------------------------------------------

def ac_deck(root, range_level):
    levels = {name: 0 for name in deck.LOGIC_INPUTS[4:]}
    levels["hsi"] = "{vdd}"
    levels["rgi"] = "{vdd}" if range_level else 0
    sources = "\n".join(f"v{name}  {name} 0 {level}" for name, level in levels.items())
    return deck.preamble(root, "model check AC sweep") + f"""
.option klu
.param code=0
vdd     vdd 0 {{vdd}}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 1
vwki    wki 0 0
{deck.code_sources()}
{sources}

.control
{deck.gain_sweep_control(bm.F_LOW, bm.F_HIGH)}
.endc
.end
"""


def ac_figures(values):
    low, mid, high = (np.array([values[f"{edge}_{code}"] for code in range(bm.CODES)])
                      for edge in ("glow", "gmid", "ghigh"))
    return measure.tilt_db(low, high), mid


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def crossing_or_none(tilts):
    try:
        return bm.crossing_code(tilts)
    except bm.ModelError:
        return None


def print_crossing(name, crossing, code=None):
    if crossing is None:
        print(f"# {name}: the tilt does not cross zero within the bank")
        return
    print(f"{name} = {crossing:.3f}")
    if code is not None:
        print(f"model_centring_step = {code - crossing:.4f}")


def write_draws(path, codes, tilts):
    """The mismatch draws' codes and calibrated tilts, for the datasheet's histogram."""
    lines = ["draw code tilt_db"] + [f"{number} {code} {tilt:.5f}"
                                     for number, (code, tilt) in enumerate(zip(codes, tilts))]
    path.write_text("\n".join(lines) + "\n")


def main():
    began = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    coil_scale = float(os.environ.get("SIGNOFF_COIL", "1.0"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")

    # M1 at bias
    log = deck.run(core_deck(temp, coil_scale), folder, "model_core")
    m1 = m1_totals(netlist, (folder / "core_show.txt").read_text(errors="replace"))
    values = measure.figures(log, core_names())
    cores = {f: bm.core_from_excitations(core_runs(values, f), m1["rg"], m1["sid"], f) for f in bm.BAND}
    core = cores[bm.F_MID]

    # tank per code in both states
    log = deck.run(tank_deck(ROOT), folder, "model_tank")
    tank = bm.Tank.from_figures(measure.figures(log, tank_names()))
    circuit = bm.Circuit(core=cores, tank=tank, temp=temp, coil_scale=coil_scale)

    # tank amplitudes of the range step and near balance in the search
    search_tilts = bm.tilts_db(circuit, "search")
    balance = bm.least_tilt_code(search_tilts)
    range_amplitude = TONE_PEAK * abs(bm.tank_voltage(bm.F_LOW, circuit, RANGE_CODE, "search"))
    balance_amplitude = TONE_PEAK * abs(bm.tank_voltage(bm.F_LOW, circuit, balance, "search"))

    # detector slope and level
    instances = detector_amplitudes(range_amplitude, balance_amplitude)
    log = deck.run(detector_deck(instances), folder, "model_detector")
    names = [f"det_v_{number}" for number in range(len(instances))] + ["thr_v"]
    detector = detector_figures(measure.figures(log, names), instances)

    # comparator offset at the detector's level
    comparator = comparator_figures(folder, detector["level_v"], vdd)
    search = bm.Search(slope_mv_db=detector["slope_mv_db"], offset_mv=comparator["offset_mv"],
                       hold_step_mv=comparator["hold_step_mv"])

    # the model's calibration, gain, noise, match and mismatch yield
    code, tilt = bm.calibrate(circuit, search)
    amplify_tilts = bm.tilts_db(circuit, "amplify")
    model_gain = float(bm.gain_db(bm.F_MID, circuit, code))
    codes, tilts = bm.calibrated_draws(circuit, search)
    yield_pct, worst_tilt = bm.yield_of_tilts(tilts)
    write_draws(folder / "model_draws.txt", codes, tilts)

    # the transistors at the model's code
    log = deck.run(ac_deck(ROOT, detector["range"]), folder, "model_ac")
    ac_tilts, ac_gains = ac_figures(measure.figures(log, deck.gain_sweep_names()))

    per_code = (amplify_tilts[-1] - amplify_tilts[0]) / (bm.CODES - 1)
    print(f"m1_fingers = {m1['fingers']}")
    print(f"m1_show_gm_ms = {m1['gm'] * 1e3:.4f}")
    print(f"m1_show_cgs_ff = {m1['cgs'] * 1e15:.3f}")
    print(f"m1_gm_ms = {abs(core.gm) * 1e3:.4f}")
    print(f"m1_cgs_ff = {core.cgs * 1e15:.3f}")
    print(f"m1_gate_ohm = {core.rg:.4f}")
    print(f"m1_drain_noise_a2hz = {core.drain_noise:.4e}")
    print(f"gate_shunt_ff = {core.shunt_c * 1e15:.3f}")
    print(f"source_shunt_ff = {core.source_c * 1e15:.3f}")
    print(f"dc_block_pf = {core.block_c * 1e12:.4f}")
    print(f"core_gm_tank_ms = {abs(core.transconductance) * 1e3:.4f}")
    print(f"cascode_gain = {abs(core.cascode):.4f}")
    print(f"tank_lsb_ff = {tank.lsb() * 1e15:.3f}")
    print(f"model_loaded_q = {bm.loaded_q(circuit, code):.3f}")
    print(f"model_range = {detector['range']}")
    print(f"detector_slope_mv_db = {search.slope_mv_db:.3f}")
    print(f"model_step_mv = {search.slope_mv_db * per_code:.3f}")
    print(f"comparator_offset_mv = {search.offset_mv:.4f}")
    print(f"hold_step_mv = {search.hold_step_mv:.3f}")
    print(f"comparator_sigma_mv = {bm.comparator_sigma_mv():.4f}")
    print(f"model_offset_step = {bm.offset_steps(search_tilts, search):.4f}")
    print_crossing("model_crossing", crossing_or_none(amplify_tilts), code)
    print_crossing("ac_crossing", crossing_or_none(ac_tilts))
    print(f"model_code = {code}")
    print(f"model_best_code = {bm.least_tilt_code(amplify_tilts)}")
    print(f"best_code = {measure.least_tilt_code(ac_tilts)}")
    print(f"model_tilt_db = {abs(tilt):.4f}")
    print(f"ac_tilt_db = {abs(ac_tilts[code]):.4f}")
    print(f"ac_gain_db = {ac_gains[code]:.3f}")
    print(f"model_gain_db = {model_gain:.3f}")
    print(f"gain_error_db = {abs(model_gain - ac_gains[code]):.3f}")
    print(f"model_nf_db = {bm.noise_figure_db(bm.F_MID, circuit, code):.3f}")
    print(f"model_s11_db = {bm.s11_db(circuit):.3f}")
    print(f"worst_draw_tilt_db = {worst_tilt:.4f}")
    print(f"tilt_yield_pct = {yield_pct:.1f}")
    print(f"bench_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bm.ModelError, measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
