# ==============================================================================
# calibration.py  Whole-circuit calibration transient and 16-code AC sweep
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CLOCK_PERIOD = 20e-9
CLOCK_DELAY = 10e-9
RESET_RELEASE = 25e-9
WAKE_END = 40e-9          # start-up bypass of the gate feed, as the datasheet gives
START_RISE = 62e-9        # sampled by the clock edge at 70 ns, after wake-up
START_FALL = 102e-9
STOP = 670e-9             # done comes 29 cycles after the sampling edge, at 650 ns
TONE_PEAK = 0.02          # open circuit, -30 dBm available from 50 ohm
TONE_LOW = 2.40e9
TONE_HIGH = 2.48e9
MID_CODE = 8

TRANSIENT_VECTORS = ("v(clk)", "v(start)", "v(cal_en)", "v(code3)", "v(code2)", "v(code1)",
                     "v(code0)", "v(range)", "v(comp_out)", "v(done)", "v(strobe)",
                     "v(xdut.hold_lo)", "v(xdut.hold_hi)")
READING_NAMES = ("range", "bit3", "bit2", "bit1", "bit0")

# devices whose mismatch draw both decks must share: every M1 device (units
# in the schematic, fingers once extracted) and the comparator's input pair,
# compared by the parameters that the kit's mismatch models draw
COMPARATOR_PAIR = ([(f"xdut.xcomp.xinn_{side}{unit}", "nmos") for side in "pn" for unit in range(1, 9)]
                   + [(f"xdut.xcomp.xinp_{side}{unit}", "pmos") for side in "pn" for unit in range(1, 5)])
IDENTITY_PARAMETERS = ("delvto", "factuo", "w", "l")
M1_GATE_NET = "gate"


def m1_devices(netlist_text):
    """Instances of lna_core whose gate is M1's gate net, as ngspice names them.

    The schematic's units and the extraction's fingers both qualify, because
    only M1 has its gate on that net. A resistive extraction splits the net
    into pieces named gate__*.
    """
    devices, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lna_core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and words[5] == "sg13_lv_nmos" \
                and words[2].split("__")[0] == M1_GATE_NET:
            devices.append((f"xdut.xcore.{keyword}", "nmos"))
    if len(devices) < 16:
        raise measure.MeasureError(f"found {len(devices)} M1 devices in the netlist, at least 16 expected")
    return devices


def identity_devices():
    return m1_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")) + COMPARATOR_PAIR


def identity_lines(devices):
    """Control lines that echo each device's drawn parameters."""
    lines = []
    for number, (device, kind) in enumerate(devices):
        for parameter in IDENTITY_PARAMETERS:
            lines.append(f"let id_{parameter}_{number} = @n.{device}.nsg13_lv_{kind}[{parameter}]")
            lines.append(f'echo "id_{parameter}_{number} = $&id_{parameter}_{number}"')
    return "\n".join(lines)


def identity_names(devices):
    return [f"id_{parameter}_{number}" for number in range(len(devices)) for parameter in IDENTITY_PARAMETERS]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def transient_deck(root, devices):
    """Power-up, start and the whole search with cal_sar co-simulated."""
    edge = 100e-12
    return deck.preamble(root, "calibration transient") + deck.cosim(root) + f"""
* Trapezoidal steps of 7 ps at most: gear at 10 ps moved the tank's
* resonance in the transient by a code against the AC sweep, and on a lone
* RLC tank 7 ps leaves 0.02 dB of tilt error. The default
* reltol is kept, because 1e-4 made the run 2.6 times slower. KLU, because
* Sparse took 46% of each step on the extracted core's fingers; a 60 ns
* slice took 136 s with KLU against 202 s.
.option method=trap klu

* supply and bias reference ramp up from zero together, with the wake pulse
vdd     vdd 0 pwl(0 0 20n {{vdd}})
iref    vdd iref pwl(0 0 20n 250u)
vwk     wki 0 pwl(0 0 20n {{vdd}} {WAKE_END} {{vdd}} {WAKE_END + edge} 0)

* tone generator that steps between the band edges at tone_hi
btone   src 0 v = {TONE_PEAK}*(min(max(v(tone_hi)/{{vdd}},0),1)*sin(2*pi*{TONE_HIGH}*time)
+       + (1-min(max(v(tone_hi)/{{vdd}},0),1))*sin(2*pi*{TONE_LOW}*time))

* 50 MHz clock, power-on reset and start
vclk    clk 0 pulse(0 {{vdd}} {CLOCK_DELAY} {edge} {edge} {CLOCK_PERIOD / 2 - edge} {CLOCK_PERIOD})
vrst    rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + edge} {{vdd}})
vstart  start 0 pwl(0 0 {START_RISE} 0 {START_RISE + edge} {{vdd}} {START_FALL} {{vdd}} {START_FALL + edge} 0)

xsar    clk rst_n start comp_out {" ".join(deck.LOGIC_INPUTS)} done vdd 0 cal_sar_cosim

.control
* no operating point before the transient: d_cosim's Icarus image runs once
save {" ".join(vector[2:-1] for vector in TRANSIENT_VECTORS)}
tran 7p {STOP} 0 7p
{identity_lines(devices)}
set wr_singlescale
set wr_vecnames
wrdata calibration_tran.txt {" ".join(TRANSIENT_VECTORS)}
.endc
.end
"""


def ac_deck(root, levels, devices):
    """The same netlist with the logic held at levels, swept over the 16 codes."""
    sources = "\n".join(f"v{name}  {name} 0 {levels[name]}" for name in deck.LOGIC_INPUTS[4:])
    return deck.preamble(root, "calibration AC sweep") + f"""
.param code=0
vdd     vdd 0 {{vdd}}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 1
{deck.code_sources()}
{sources}
vwk     wki 0 0

.control
op
{identity_lines(devices)}
{deck.gain_sweep_control(TONE_LOW, TONE_HIGH)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def analyse_transient(data, vdd):
    """Chosen code, range, cycles of the search and the logic's final levels."""
    t = data["time"]
    half = vdd / 2
    start = measure.edges(t, data["v(start)"], half)
    cal_en_fall = measure.edges(t, data["v(cal_en)"], half, rising=False)
    if len(start) != 1:
        raise measure.MeasureError("start did not rise exactly once")
    cal_en_fall = cal_en_fall[cal_en_fall > start[0]]
    if len(cal_en_fall) == 0:
        raise measure.MeasureError("cal_en never fell after start")
    end = cal_en_fall[0]
    cycles = measure.search_cycles(measure.edges(t, data["v(clk)"], half), start[0], end)

    # the code must be held from the end of the search to the end of the run
    settled = t > end + 2e-9
    if not np.any(settled):
        raise measure.MeasureError("the run stops too soon after the search")
    codes = {measure.code_from_levels([data[f"v(code{bit})"][index] for bit in (3, 2, 1, 0)], vdd)
             for index in np.nonzero(settled)[0][::200]}
    if len(codes) != 1:
        raise measure.MeasureError(f"the code moved after the search: {sorted(codes)}")
    if data["v(done)"][-1] < 0.8 * vdd:
        raise measure.MeasureError("done is not high at the end of the run")
    search = (t > start[0] + 6 * CLOCK_PERIOD) & (t < end)
    range_level = np.median(data["v(range)"][search])
    return {"code": codes.pop(), "search_cycles": cycles, "range": int(range_level > half),
            "levels": {"rgi": vdd if range_level > half else 0},
            "held_mv": held_differences(data, vdd)}


def held_differences(data, vdd):
    """hold_lo minus hold_hi at each strobe's rising edge, in mV."""
    t = data["time"]
    strobes = measure.edges(t, data["v(strobe)"], vdd / 2)
    if len(strobes) != len(READING_NAMES):
        raise measure.MeasureError(f"{len(strobes)} strobes, not {len(READING_NAMES)}")
    difference = data["v(xdut.hold_lo)"] - data["v(xdut.hold_hi)"]
    return [1e3 * float(np.interp(moment, t, difference)) for moment in strobes]


def analyse_ac(values):
    low, mid, high = (np.array([values[f"{edge}_{code}"] for code in range(16)]) for edge in ("glow", "gmid", "ghigh"))
    return measure.tilt_db(low, high), mid


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    devices = identity_devices()
    log = deck.run(transient_deck(root, devices), folder, "calibration_tran")
    identity_tran = measure.figures(log, identity_names(devices))
    transient = analyse_transient(measure.read_wrdata(folder / "calibration_tran.txt", TRANSIENT_VECTORS), vdd)

    # amplify mode: calibration blocks off, range held as chosen
    levels = {"hsi": vdd, "rgi": transient["levels"]["rgi"], "toi": 0, "tli": 0, "thi": 0, "sli": 0, "sti": 0,
              "cei": 0}
    log = deck.run(ac_deck(root, levels, devices), folder, "calibration_ac")
    identity_ac = measure.figures(log, identity_names(devices))
    tilts, g244 = analyse_ac(measure.figures(log, deck.gain_sweep_names()))

    identity = measure.mismatch_identity(identity_tran, identity_ac)
    if identity > 1e-6:
        raise measure.MeasureError(f"the two decks drew different mismatch (relative {identity:.2e})")

    code = transient["code"]
    best = measure.least_tilt_code(tilts)
    for number, tilt in enumerate(tilts):
        print(f"tilt_db_code{number} = {tilt:.4f}")
    print(f"search_cycles = {transient['search_cycles']}")
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"code_error_lsb = {measure.code_error_lsb(code, best)}")
    print(f"tilt_db = {abs(tilts[code]):.4f}")
    print(f"mid_tilt_db = {tilts[MID_CODE]:.4f}")
    print(f"gain_db = {g244[code]:.3f}")
    print(f"range = {transient['range']}")
    print(f"identity_rel = {identity:.3e}")
    for name, held in zip(READING_NAMES, transient["held_mv"]):
        print(f"held_mv_{name} = {held:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"calibration: {error}")
