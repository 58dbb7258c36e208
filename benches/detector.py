# ==============================================================================
# detector.py  Detector step, reading offset and range threshold near balance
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
CYCLE         = 20e-9
LAUNCH        = 70e-9      # rising edge that samples start, as in the calibration bench
OUTPUT_DELAY  = 0.1e-9     # clock to output of the search logic
EDGE          = 100e-12
WAKE_END      = 40e-9
TONE_PEAK     = 0.02       # open circuit, -30 dBm available from 50 ohm
TONE_LOW      = 2.40e9
TONE_HIGH     = 2.48e9
MID_CODE      = 8
TIME_STEP     = 7e-12      # the calibration transient's step, so both read alike
FLIP_STEP     = 10e-12     # range decisions and steps only, which a code-wide shift leaves alone
LEVEL_STEP_DB = 0.5
LEVEL_SPAN_DB = 12.0
PHASES        = (0.0, 90.0)
PHASE_CORNERS = ("tt",)
FLIP_CORNERS  = ("ss_hot", "ss_cold")
# The phase run adds one transient at tt and the flip search up to 26 at
# ss_hot and ss_cold, so the sign-off run leaves them out and
# `make detector_sweeps` runs them with BALSA_DETECTOR_SWEEPS set to 1.
SWEEPS_VARIABLE = "BALSA_DETECTOR_SWEEPS"


def sweeps_wanted():
    """True when the phase and flip sweeps are asked for; a value other
    than 0 or 1 is an error."""
    setting = os.environ.get(SWEEPS_VARIABLE, "0")
    if setting not in ("0", "1"):
        raise measure.MeasureError(f"{SWEEPS_VARIABLE} is {setting!r}, not 0 or 1")
    return setting == "1"

# hold_lo, hold_hi and det are read against the IP's vss, which the holds and
# the comparator share: behind the package, vss_ip moves by about 17 mV at
# the tone against the board's ground, which read as ripple on det
VECTORS = ("hold_lo", "hold_hi", "det", "v(comp_out)", "mirror_vdss")
MIRROR = "@n.xdut.xdet.xnma.nsg13_lv_nmos[vdss]"

# levels of the logic inputs after reset, before start
RESET_LEVELS = {"c3i": 1, "c2i": 0, "c1i": 0, "c0i": 0, "hsi": 1, "rgi": 0, "toi": 0,
                "tli": 0, "thi": 0, "sli": 0, "sti": 0, "cei": 0}


# ------------------------------------------------------------------------------
# Logic schedule
# ------------------------------------------------------------------------------
# Each event is (time, input, level). Rising-edge outputs of cal_sar move at
# a rising clock edge, the others at the falling edge 10 ns later.

def code_events(moment, code):
    return [(moment, name, (code >> (3 - index)) & 1) for index, name in enumerate(("c3i", "c2i", "c1i", "c0i"))]


def range_events(launch):
    """The range step from the launch edge: det at the mid code against thr."""
    events = [(launch, "cei", 1), (launch, "hsi", 0), (launch, "sli", 1), (launch, "tli", 1),
              (launch + 0.5 * CYCLE, "thi", 1),
              (launch + 3 * CYCLE, "tli", 0), (launch + 3.5 * CYCLE, "thi", 0),
              (launch + 4 * CYCLE, "sti", 1), (launch + 5 * CYCLE, "sti", 0),
              (launch + 5 * CYCLE, "sli", 0)]
    return events + code_events(launch, MID_CODE)


def bit_events(start, code, gain):
    """One bit of the search at code and gain, from its cycle 0 edge.

    The 2.40 GHz hold opens at the cycle 2 edge and the tone steps 10 ns
    later with track_hi. The 2.48 GHz hold opens on the cycle 4 falling edge,
    10 ns before the strobe.
    """
    events = [(start, "toi", 0), (start, "tli", 1), (start, "rgi", gain),
              (start + 2 * CYCLE, "tli", 0),
              (start + 2.5 * CYCLE, "toi", 1), (start + 2.5 * CYCLE, "thi", 1),
              (start + 4.5 * CYCLE, "thi", 0),
              (start + 5 * CYCLE, "sti", 1), (start + 6 * CYCLE, "sti", 0)]
    return events + code_events(start, code)


def schedule(measurements):
    """Events of the range step and then one bit for each (code, gain).

    Returns the events, the hold and strobe times of each bit and the end of
    the range step.
    """
    events = range_events(LAUNCH)
    range_end = LAUNCH + 5 * CYCLE
    bits = []
    for number, (code, gain) in enumerate(measurements):
        start = range_end + number * 6 * CYCLE
        events += bit_events(start, code, gain)
        bits.append({"code": code, "gain": gain, "start": start,
                     "hold_low": start + 2 * CYCLE, "hold_high": start + 4.5 * CYCLE,
                     "strobe": start + 5 * CYCLE})
    return events, bits, range_end


def pwl_sources(events):
    """PWL sources for the logic inputs and wki, edges 100 ps long."""
    lines = []
    for name in deck.LOGIC_INPUTS:
        level = RESET_LEVELS[name]
        # a level high at reset follows the supply ramp
        points = [(0.0, 0), (20e-9, level)] if level else [(0.0, 0)]
        for moment, input_name, value in sorted(event for event in events if event[1] == name):
            if value != level:
                moment += OUTPUT_DELAY
                points += [(moment, level), (moment + EDGE, value)]
                level = value
        text = " ".join(f"{moment:.5e} {{{value}*vdd}}" for moment, value in points)
        lines.append(f"v{name}  {name} 0 pwl({text})")
    lines.append(f"vwki  wki 0 pwl(0 0 20n {{vdd}} {WAKE_END:.4e} {{vdd}} {WAKE_END + EDGE:.4e} 0)")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def transient_deck(root, events, stop, level_db=0.0, phase=0.0, step=TIME_STEP, name="detector_tran"):
    peak = TONE_PEAK * 10 ** (level_db / 20)
    return deck.preamble(root, "detector transient") + f"""* Trapezoidal steps of {step * 1e12:g} ps at most. The trapezoidal rule lowers the
* tank's resonance by (w h)^2 / 12, which moved the crossing by about 0.2 step
* at 10 ps. At typical, 5 ps and 2.5 ps gave crossings 0.04 step apart;
* 7 ps is the calibration transient's step, so it reads what the search reads.
* KLU, because the extracted core's fingers make Sparse the larger cost.
.option method=trap klu
vdd     vdd 0 pwl(0 0 20n {{vdd}})
iref    vdd iref pwl(0 0 20n 250u)
btone   src 0 v = {peak:.6e}*(min(max(v(tone_hi)/{{vdd}},0),1)*sin(2*pi*{TONE_HIGH}*time)
+       + (1-min(max(v(tone_hi)/{{vdd}},0),1))*sin(2*pi*{TONE_LOW}*time+{np.radians(phase):.6f}))
{pwl_sources(events)}

.control
save xdut.hold_lo xdut.hold_hi xdut.det vss_ip comp_out {MIRROR}
tran {step:.3e} {stop:.5e} 0 {step:.3e}
let hold_lo = v(xdut.hold_lo) - v(vss_ip)
let hold_hi = v(xdut.hold_hi) - v(vss_ip)
let det = v(xdut.det) - v(vss_ip)
let mirror_vdss = {MIRROR}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(VECTORS)}
.endc
.end
"""


def ac_deck(root):
    """Tilt of every code as the search sees it: cal_en high, half_step low."""
    levels = {name: 0 for name in deck.LOGIC_INPUTS[4:]}
    levels["cei"] = "{vdd}"
    sources = "\n".join(f"v{name}  {name} 0 {level}" for name, level in levels.items())
    return deck.preamble(root, "detector AC sweep") + f"""
.param code=0
vdd     vdd 0 {{vdd}}
iref    vdd iref 250u
vsrc    src 0 dc 0 ac 1
vwki    wki 0 0
{deck.code_sources()}
{sources}

.control
{deck.gain_sweep_control(TONE_LOW, TONE_HIGH)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reductions
# ------------------------------------------------------------------------------

def balance(tilts):
    """The code just below the tilt's zero crossing."""
    tilts = np.asarray(tilts, float)
    for code in range(15):
        if tilts[code] < 0 <= tilts[code + 1]:
            return code
    raise measure.MeasureError("the tilt does not cross zero within the bank")


def crossing(code, below, above):
    """Code at which a quantity read at code and code + 1 passes zero, linearly."""
    if not (np.isfinite(below) and np.isfinite(above)) or below == above:
        raise measure.MeasureError(f"no crossing between {below!r} and {above!r}")
    return code + below / (below - above)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to pick from")
    return max(values, key=abs)


def held_differences(data, bits):
    """hold_lo - hold_hi just before each strobe."""
    t = data["time"]
    difference = data["hold_lo"] - data["hold_hi"]
    return [float(np.interp(bit["strobe"] + OUTPUT_DELAY - 0.1e-9, t, difference)) for bit in bits]


def hold_steps(data, bits):
    """Held level less det at the moment each hold opened, for both holds of each bit."""
    t, det = data["time"], data["det"]
    steps = []
    for bit in bits:
        pair = []
        for moment, hold in ((bit["hold_low"], "hold_lo"), (bit["hold_high"], "hold_hi")):
            opened = float(np.interp(moment + OUTPUT_DELAY, t, det))
            pair.append(float(np.interp(bit["strobe"] + OUTPUT_DELAY - 0.1e-9, t, data[hold])) - opened)
        steps.append(tuple(pair))
    return steps


def det_ripple(data, bits):
    """Peak-to-peak of det in the last 4 ns before each hold of each bit opens."""
    t, det = data["time"], data["det"]
    ripple = []
    for bit in bits:
        for moment in (bit["hold_low"], bit["hold_high"]):
            moment += OUTPUT_DELAY
            ripple.append(measure.ripple_pp(t, det, moment - 4e-9, moment))
    return ripple


def det_floor(data, bits):
    """Lowest det in the last 4 ns before each hold opens, and the output
    mirror's saturation voltage there.

    The first cycles of a bit are left out, because det still recovers
    there from the code or gain before.
    """
    t = data["time"]
    window = np.zeros_like(t, dtype=bool)
    for bit in bits:
        for moment in (bit["hold_low"], bit["hold_high"]):
            moment += OUTPUT_DELAY
            window |= (t >= moment - 4e-9) & (t <= moment)
    if np.count_nonzero(window) < 8:
        raise measure.MeasureError("too few points before the holds open")
    index = np.nonzero(window)[0][np.argmin(data["det"][window])]
    return float(data["det"][index]), float(data["mirror_vdss"][index])


def range_decision(data, range_end, vdd):
    """The range step's decision, read at the end of its strobe."""
    level = float(np.interp(range_end - 0.5e-9, data["time"], data["v(comp_out)"]))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise measure.MeasureError(f"comp_out sits at {level:.3f} V at the end of the range step")
    return int(level > vdd / 2)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(root, folder, name, measurements, level_db=0.0, phase=0.0, step=TIME_STEP):
    events, bits, range_end = schedule(measurements)
    stop = range_end + len(measurements) * 6 * CYCLE + 2e-9
    deck.run(transient_deck(root, events, stop, level_db, phase, step, name), folder, name)
    return measure.read_wrdata(Path(folder) / f"{name}.txt", VECTORS), bits, range_end


def gain_figures(data, bits, gain, below):
    """Step, held-difference crossing, ripple and det floor in one gain."""
    chosen = [bit for bit in bits if bit["gain"] == gain]
    held = held_differences(data, chosen)
    return {"step_mv": abs(held[1] - held[0]) * 1e3,
            "hold_step_mv": worst([low - high for low, high in hold_steps(data, chosen)]) * 1e3,
            "crossing": crossing(below, held[0], held[1]),
            "ripple_mv": max(det_ripple(data, chosen)) * 1e3,
            "floor": det_floor(data, chosen)}


def flip_search(root, folder, vdd, chosen, below):
    """Step the tone by 0.5 dB from the bench tone until the range step flips.

    Returns the levels either side of the threshold and the step of each
    level in the gain that it chose.
    """
    direction = 1 if chosen == 0 else -1
    last = 0.0
    for number in range(1, int(LEVEL_SPAN_DB / LEVEL_STEP_DB) + 1):
        level = direction * number * LEVEL_STEP_DB
        data, _, range_end = simulate(root, folder, f"detector_flip_{number}", [], level_db=level, step=FLIP_STEP)
        if range_decision(data, range_end, vdd) != chosen:
            break
        last = level
    else:
        raise measure.MeasureError(f"the range step did not flip within {LEVEL_SPAN_DB} dB")
    high_level, low_level = (last, level) if chosen == 0 else (level, last)
    figures = {"high_level": high_level, "low_level": low_level}
    for gain, level in ((0, high_level), (1, low_level)):
        data, bits, range_end = simulate(root, folder, f"detector_flip_gain{gain}",
                                         [(below, gain), (below + 1, gain)], level_db=level, step=FLIP_STEP)
        if range_decision(data, range_end, vdd) != gain:
            raise measure.MeasureError(f"the range step at {level:+.1f} dB did not repeat")
        figures[gain] = gain_figures(data, bits, gain, below)
    return figures


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sweeps = sweeps_wanted()

    # AC tilt and its crossing
    log = deck.run(ac_deck(root), folder, "detector_ac")
    values = measure.figures(log, deck.gain_sweep_names())
    tilts = measure.tilt_db(*(np.array([values[f"{edge}_{code}"] for code in range(16)]) for edge in ("glow", "ghigh")))
    below = balance(tilts)
    tilt_crossing = crossing(below, tilts[below], tilts[below + 1])

    # both gains at the bench tone
    measurements = [(below, 0), (below + 1, 0), (below, 1), (below + 1, 1)]
    data, bits, range_end = simulate(root, folder, "detector_tran", measurements)
    chosen = range_decision(data, range_end, vdd)
    gains = [gain_figures(data, bits, gain, below) for gain in (0, 1)]
    figures = gains[chosen]

    # the 2.40 GHz tone a quarter period later, once at typical, because
    # the phase against the clock is the same at every corner
    corner = os.environ.get("SIGNOFF_CORNER", "")
    phase_shift = None
    if sweeps and corner in PHASE_CORNERS:
        crossings = [figures["crossing"]]
        for phase in PHASES[1:]:
            data, bits, _ = simulate(root, folder, f"detector_phase{phase:.0f}", measurements, phase=phase)
            crossings.append(gain_figures(data, bits, chosen, below)["crossing"])
        phase_shift = worst([value - crossings[0] for value in crossings[1:]])

    # the range flip where the tilt per code and the signal are lowest and
    # highest for the threshold
    flip = flip_search(root, folder, vdd, chosen, below) if sweeps and corner in FLIP_CORNERS else None

    print(f"balance_code = {below}")
    print(f"tilt_step_db = {tilts[below + 1] - tilts[below]:.4f}")
    print(f"range = {chosen}")
    print(f"step_high_gain_mv = {gains[0]['step_mv']:.3f}")
    print(f"step_low_gain_mv = {gains[1]['step_mv']:.3f}")
    print(f"step_mv = {figures['step_mv']:.3f}")
    print(f"offset_step = {figures['crossing'] - tilt_crossing:.4f}")
    print(f"offset_high_gain_step = {gains[0]['crossing'] - tilt_crossing:.4f}")
    print(f"offset_low_gain_step = {gains[1]['crossing'] - tilt_crossing:.4f}")
    if phase_shift is not None:
        print(f"phase_shift_step = {phase_shift:.4f}")
    print(f"ripple_mv = {figures['ripple_mv']:.4f}")
    print(f"hold_step_difference_mv = {figures['hold_step_mv']:.3f}")
    print(f"det_min_v = {figures['floor'][0]:.4f}")
    print(f"mirror_vdss_v = {figures['floor'][1]:.4f}")
    if flip is not None:
        print(f"last_high_gain_db = {flip['high_level']:.1f}")
        print(f"first_low_gain_db = {flip['low_level']:.1f}")
        print(f"step_high_flip_mv = {flip[0]['step_mv']:.3f}")
        print(f"step_low_flip_mv = {flip[1]['step_mv']:.3f}")
        print(f"det_min_flip_v = {flip[0]['floor'][0]:.4f}")
        print(f"mirror_vdss_flip_v = {flip[0]['floor'][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"detector: {error}")
