# ==============================================================================
# measure.py  Measurements on ngspice output for the BALSA benches
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A simulation output that is missing, garbled or cannot be judged."""


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

_FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such (variable|vector|command)|cannot compute|undefined parameter",
                    re.IGNORECASE)


def figures(text, names):
    """The values echoed as 'name = number' for each of names, from an ngspice log.

    Any ngspice error, a missing name, a name given twice or a value that is
    not a number fails.
    """
    for line in text.splitlines():
        if _ERROR.search(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"{match[1]} printed twice")
        if not _NUMBER.match(match[2]):
            raise MeasureError(f"{match[1]} is not a number: {match[2]!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and one array for each name, complex where the file
    holds a real and an imaginary column. The header must name exactly the
    vectors asked for, in order, and every row must be complete.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no data")
    header = lines[0].split()
    scale, columns = header[0], header[1:]
    order = []
    for column in columns:
        if not order or order[-1][0] != column or order[-1][1] == 2:
            order.append([column, 1])
        else:
            order[-1][1] += 1
    if [entry[0] for entry in order] != list(names):
        raise MeasureError(f"{path.name} holds {[entry[0] for entry in order]}, not {list(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} has incomplete or non-finite rows")
    result, index = {scale: data[:, 0]}, 1
    for name, width in order:
        result[name] = data[:, index] + 1j * data[:, index + 1] if width == 2 else data[:, index]
        index += width
    return result


# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------

def y_parameters(v1, v2, i1, i2):
    """Y parameters from two excitations, a and b, of a two-port.

    Each argument is a pair (a, b) of arrays over frequency: the port
    voltages and the currents into the ports. Y = I V^-1 at every frequency.
    """
    volts = np.array([[v1[0], v1[1]], [v2[0], v2[1]]], dtype=complex).transpose(2, 0, 1)
    amps = np.array([[i1[0], i1[1]], [i2[0], i2[1]]], dtype=complex).transpose(2, 0, 1)
    if np.any(np.abs(np.linalg.det(volts)) < 1e-30):
        raise MeasureError("the two excitations are not independent")
    y = amps @ np.linalg.inv(volts)
    return y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]


def rollett_k(y11, y12, y21, y22):
    """Rollett's stability factor from Y parameters."""
    product = y12 * y21
    if np.any(np.abs(product) == 0):
        raise MeasureError("y12 y21 is zero, so K is undefined")
    return (2 * y11.real * y22.real - product.real) / np.abs(product)


def input_impedance(y11, y12, y21, y22, load_admittance=0):
    """Impedance at port 1 with port 2 loaded by load_admittance."""
    return 1 / (y11 - y12 * y21 / (y22 + load_admittance))


def s11_db(impedance, reference=50.0):
    """Input reflection in dB against a real reference impedance."""
    return 20 * np.log10(np.abs((impedance - reference) / (impedance + reference)))


def gain_db(v_out, v_source):
    """Voltage gain from half the open-circuit source voltage to v_out."""
    return 20 * np.log10(np.abs(v_out) / (np.abs(v_source) / 2))


# ------------------------------------------------------------------------------
# Calibration figures
# ------------------------------------------------------------------------------

def tilt_db(gain_low, gain_high):
    """Tilt G(2.40 GHz) - G(2.48 GHz); it rises with code."""
    return gain_low - gain_high


def least_tilt_code(tilts):
    """The code of least |tilt| in a sweep of all codes, the lower one on a tie."""
    tilts = np.asarray(tilts, dtype=float)
    if tilts.ndim != 1 or len(tilts) != 16 or not np.all(np.isfinite(tilts)):
        raise MeasureError("the sweep must give one finite tilt for each of the 16 codes")
    return int(np.argmin(np.abs(tilts)))


def code_error_lsb(code, best_code):
    """Distance of the chosen code from the least-tilt code."""
    for value in (code, best_code):
        if not (isinstance(value, (int, np.integer)) and 0 <= value <= 15):
            raise MeasureError(f"{value!r} is not a 4-bit code")
    return abs(int(code) - int(best_code))


def code_from_levels(levels, vdd):
    """A 4-bit code from the voltages of code3 to code0, each within 20% of a rail."""
    if len(levels) != 4:
        raise MeasureError("a code needs four bits")
    code = 0
    for level in levels:
        if level > 0.8 * vdd:
            code = code * 2 + 1
        elif level < 0.2 * vdd:
            code = code * 2
        else:
            raise MeasureError(f"a code bit sits at {level:.3f} V, between the rails")
    return code


def edges(time, voltage, threshold, rising=True):
    """Times at which voltage crosses threshold in one direction, interpolated."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    above = voltage > threshold
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def search_cycles(clock_rises, start_time, end_time):
    """Clock cycles from the first rising edge that samples start to end_time.

    The count is the number of rising clock edges after start rose, up to and
    including the last one before end_time, so a search that ends inside
    cycle N counts N + 1 cycles.
    """
    clock_rises = np.asarray(clock_rises, float)
    if end_time <= start_time:
        raise MeasureError("the search ends before it starts")
    after = clock_rises[(clock_rises > start_time) & (clock_rises <= end_time)]
    if len(after) == 0:
        raise MeasureError("no clock edge between start and the end of the search")
    return len(after)


def ripple_pp(time, voltage, start, stop):
    """Peak-to-peak of voltage over the window from start to stop."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasureError("too few points in the ripple window")
    return float(voltage[window].max() - voltage[window].min())


def mismatch_identity(first, second):
    """Largest relative difference between two decks' values of the same devices.

    Both decks must report the same names. The values are device parameters
    drawn by the mismatch models, so the same draw gives them to the
    simulator's precision.
    """
    if set(first) != set(second) or not first:
        raise MeasureError("the two decks report different devices")
    worst = 0.0
    for name in first:
        a, b = first[name], second[name]
        if not (math.isfinite(a) and math.isfinite(b)):
            raise MeasureError(f"{name} is not finite")
        scale = max(abs(a), abs(b), 1e-12)
        worst = max(worst, abs(a - b) / scale)
    return worst
