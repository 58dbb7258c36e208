# ==============================================================================
# detector.py  Detector step per code near balance, and ripple at the comparator
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

CYCLE = 20e-9
EDGE = 100e-12
POWER_UP = 40e-9
TONE_PEAK = 0.02
TONE_LOW = 2.40e9
TONE_HIGH = 2.48e9
MID_CODE = 8
VECTORS = ("v(xdut.hold_lo)", "v(xdut.hold_hi)", "v(xdut.det)", "v(comp_out)", "v(strobe)")

# one measurement, as a bit of the search runs it: the levels of each cycle
MEASURE_CYCLES = (
    {"toi": 0, "tli": 1, "thi": 0, "sti": 0},
    {"toi": 0, "tli": 1, "thi": 0, "sti": 0},
    {"toi": 1, "tli": 0, "thi": 1, "sti": 0},
    {"toi": 1, "tli": 0, "thi": 1, "sti": 0},
    {"toi": 1, "tli": 0, "thi": 0, "sti": 0},
    {"toi": 1, "tli": 0, "thi": 0, "sti": 1},
)
# the range step: 2.40 GHz reading against the threshold, at the mid code,
# after a cycle in which only cal_en has risen
RANGE_CYCLES = (
    {"toi": 0, "tli": 0, "thi": 0, "sli": 0, "sti": 0},
    {"toi": 0, "tli": 1, "thi": 1, "sli": 1, "sti": 0},
    {"toi": 0, "tli": 1, "thi": 1, "sli": 1, "sti": 0},
    {"toi": 0, "tli": 0, "thi": 0, "sli": 1, "sti": 0},
    {"toi": 0, "tli": 0, "thi": 0, "sli": 1, "sti": 1},
)


def schedule(below):
    """Cycle levels of the whole run: the range step, then codes below and above
    balance in the higher gain and then in the lower gain. Returns the cycles and
    the strobe times of the four measurements."""
    cycles, strobes = [], []
    for levels in RANGE_CYCLES:
        cycles.append({"code": MID_CODE, "rgi": 0, **levels})
    for gain_range in (0, 1):
        for code in (below, below + 1):
            for number, levels in enumerate(MEASURE_CYCLES):
                if number == 5:
                    strobes.append(POWER_UP + len(cycles) * CYCLE)
                cycles.append({"code": code, "rgi": gain_range, "sli": 0, **levels})
    return cycles, strobes


def pwl_sources(cycles):
    """PWL sources for the logic inputs, each edge 100 ps long."""
    lines = []
    for name in deck.LOGIC_INPUTS:
        points = [(0.0, 0.0)]
        level = 0
        for number, levels in enumerate(cycles):
            if name in ("c3i", "c2i", "c1i", "c0i"):
                bit = 3 - ("c3i", "c2i", "c1i", "c0i").index(name)
                value = (levels["code"] >> bit) & 1
            elif name == "cei":
                value = 1
            else:
                value = levels.get(name, 0)
            if value != level:
                moment = POWER_UP + number * CYCLE
                points += [(moment, level), (moment + EDGE, value)]
                level = value
        text = " ".join(f"{moment:.4e} {{{value}*vdd}}" for moment, value in points)
        lines.append(f"v{name}  {name} 0 pwl({text})")
    return "\n".join(lines)


def transient_deck(root, cycles):
    stop = POWER_UP + len(cycles) * CYCLE + 2e-9
    return deck.preamble(root, "detector transient") + f"""* Trapezoidal steps of 10 ps at most. The integration offsets the tilt by
* about 0.04 dB at this step, nearly alike at both codes, and the step is their
* difference.
.option method=trap
vdd     vdd 0 pwl(0 0 20n {{vdd}})
iref    vdd iref pwl(0 0 20n 250u)
btone   src 0 v = {TONE_PEAK}*(min(max(v(tone_hi)/{{vdd}},0),1)*sin(2*pi*{TONE_HIGH}*time)
+       + (1-min(max(v(tone_hi)/{{vdd}},0),1))*sin(2*pi*{TONE_LOW}*time))
{pwl_sources(cycles)}

.control
save {" ".join(vector[2:-1] for vector in VECTORS)}
tran 10p {stop:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata detector_tran.txt {" ".join(VECTORS)}
.endc
.end
"""


def ac_deck(root):
    """Tilt of every code with the detector powered, as it sees the tank."""
    sources = "\n".join(f"v{name}  {name} 0 {'{vdd}' if name == 'cei' else 0}" for name in deck.LOGIC_INPUTS[4:])
    return deck.preamble(root, "detector AC sweep") + f"""
.param code=0
vdd     vdd 0 {{vdd}}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 1
{deck.code_sources()}
{sources}

.control
{deck.gain_sweep_control(TONE_LOW, TONE_HIGH)}
.endc
.end
"""


def balance(tilts):
    """The code just below the tilt's zero crossing."""
    tilts = np.asarray(tilts, float)
    for code in range(15):
        if tilts[code] < 0 <= tilts[code + 1]:
            return code
    raise measure.MeasureError("the tilt does not cross zero within the bank")


def differences(data, strobes):
    """Held difference hold_hi - hold_lo just before each strobe, and its ripple."""
    t = data["time"]
    difference = data["v(xdut.hold_hi)"] - data["v(xdut.hold_lo)"]
    held, ripple = [], []
    for moment in strobes:
        held.append(float(np.interp(moment - 0.2e-9, t, difference)))
        ripple.append(measure.ripple_pp(t, difference, moment - 4e-9, moment - 0.1e-9))
    return held, ripple


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    log = deck.run(ac_deck(root), folder, "detector_ac")
    values = measure.figures(log, deck.gain_sweep_names())
    tilts = measure.tilt_db(*(np.array([values[f"{edge}_{code}"] for code in range(16)]) for edge in ("glow", "ghigh")))
    below = balance(tilts)

    cycles, strobes = schedule(below)
    deck.run(transient_deck(root, cycles), folder, "detector_tran")
    data = measure.read_wrdata(folder / "detector_tran.txt", VECTORS)
    held, ripple = differences(data, strobes)

    # the range step's decision, read when its strobe ends
    range_end = POWER_UP + len(RANGE_CYCLES) * CYCLE
    chosen = int(np.interp(range_end - 0.5e-9, data["time"], data["v(comp_out)"]) > vdd / 2)
    steps = [abs(held[1] - held[0]) * 1e3, abs(held[3] - held[2]) * 1e3]

    print(f"balance_code = {below}")
    print(f"step_high_gain_mv = {steps[0]:.3f}")
    print(f"step_low_gain_mv = {steps[1]:.3f}")
    print(f"range = {chosen}")
    print(f"step_mv = {steps[chosen]:.3f}")
    print(f"ripple_mv = {max(ripple[2 * chosen:2 * chosen + 2]) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"detector: {error}")
