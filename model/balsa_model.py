# ==============================================================================
# balsa_model.py  Gain, noise and centring error of BALSA
# ==============================================================================

import math
from dataclasses import dataclass, field, fields

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
CELSIUS = 273.15

F_LOW = 2.40e9
F_MID = 2.44e9
F_HIGH = 2.48e9
BAND = (F_LOW, F_MID, F_HIGH)

CODES = 16
BIT_UNITS = (1, 2, 4, 8)
STATES = ("amplify", "search")
TILT_LIMIT_DB = 0.4
DRAWS = 500
SEED = 2440


class ModelError(Exception):
    """A block figure that is missing, garbled or not physical."""


# ------------------------------------------------------------------------------
# Kit mismatch figures
# ------------------------------------------------------------------------------
# The threshold spread of one sg13_lv device is this coefficient over
# sqrt(W L in um2), from the IHP SG13G2 ngspice MOS models (library
# SG13G2_dev, PSP 103.6), section "ngspice mismatch parameters". The form
# sigma = k / sqrt(area) is that of SG13G2 Process Specification Rev. 1.2,
# Attachment A, A.am "MOS Transistor Matching Coefficient". The same section
# gives a current-factor spread (0.5 % um for nMOS), which adds about 0.06 mV
# to the comparator's offset at 0.1 V of overdrive and is left out.
NMOS_VT_MV_UM = 3.9
PMOS_VT_MV_UM = 2.2

# A cap_cmim deviates by 1 % over sqrt(area in um2), from the IHP SG13G2
# ngspice capacitor models, section "cmim" (cap_carea_mm). The process
# specification lists KCMIM in section 2.12 "MIM Capacitor" without a value.
CMIM_PCT_UM = 1.0
# Specific capacitance, SG13G2 Process Specification Rev. 1.2, section 2.12
# "MIM Capacitor" (CMIMA target, CMIMP)
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_PERIMETER_F_UM = 40e-18


# ------------------------------------------------------------------------------
# Design constants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Board:
    """Source, bondwire coils and mixer input of the bench board."""
    source_ohm: float = 50.0
    lg: float = 9.3e-9
    ls: float = 0.55e-9
    bond_q: float = 15.0
    q_frequency: float = 2.44e9
    mixer_c: float = 150e-15
    mixer_r: float = 2e3


@dataclass(frozen=True)
class Coil:
    """Tank coil: L with a series R for its Q at q_frequency and tnom."""
    inductance: float = 2e-9
    q: float = 8.0
    tc: float = 3.9e-3
    tnom: float = 27.0
    q_frequency: float = 2.44e9


@dataclass(frozen=True)
class Drawn:
    """Sizes of the bank's capacitors, the hold capacitor and the comparator
    pairs, as cells/ draws them."""
    unit_um: float = 6.5
    half_um: float = 4.7
    fixed_um: float = 28.0
    hold_um: float = 13.4
    # input pairs of the comparator, each side: (instances, W um, L um)
    nmos_pair: tuple = (8, 5.0, 0.8)
    pmos_pair: tuple = (4, 6.0, 1.0)


def cmim_farad(side_um):
    return CMIM_AREA_F_UM2 * side_um ** 2 + CMIM_PERIMETER_F_UM * 4 * side_um


def cmim_sigma(side_um):
    """Relative spread of one square cap_cmim."""
    return CMIM_PCT_UM / 100 / side_um


def pair_offset_sigma_mv(instances, width_um, length_um, vt_mv_um):
    """Threshold offset of a differential pair, each side repeated instances."""
    one = vt_mv_um / math.sqrt(width_um * length_um)
    return math.sqrt(2) * one / math.sqrt(instances)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def _finite(name, value, positive=False):
    try:
        number = complex(value) if isinstance(value, complex) else float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and not number.real > 0:
        raise ModelError(f"{name} must be positive, got {value!r}")
    return number


def join_complex(figures):
    """Figures with each NAME_re and NAME_im pair joined into a complex NAME."""
    joined = {name: value for name, value in figures.items() if not name.endswith(("_re", "_im"))}
    for name in {name[:-3] for name in figures if name.endswith(("_re", "_im"))}:
        if f"{name}_re" not in figures or f"{name}_im" not in figures:
            raise ModelError(f"{name} lacks its real or imaginary part")
        real, imaginary = (_finite(f"{name}{part}", figures[f"{name}{part}"]) for part in ("_re", "_im"))
        joined[name] = complex(real, imaginary)
    return joined


def _from_figures(kind, figures):
    missing = [item.name for item in fields(kind) if item.name not in figures]
    if missing:
        raise ModelError(f"{kind.__name__} misses {', '.join(missing)}")
    return kind(**{item.name: figures[item.name] for item in fields(kind)})


@dataclass(frozen=True)
class Core:
    """lna_core at bias, as its block run gives it at one frequency.

    The DC block (block_r in series with block_c) joins rf_in to the gate,
    which has a shunt to ground (shunt_g, shunt_c) and M1's gate resistance
    rg to M1's inner gate. The gate-source branch is cgs_g + j w cgs, and
    rf_s has its own shunt (source_g, source_c). M1's channel carries
    gm (v_inner - v_source) from the drain into rf_s. The current drawn from
    the tank is transconductance (v_inner - v_source) + feedthrough v_source,
    and drain_noise (A2/Hz) is M1's channel noise.
    """
    block_r: float
    block_c: float
    shunt_g: float
    shunt_c: float
    rg: float
    cgs_g: float
    cgs: float
    source_g: float
    source_c: float
    gm: complex
    transconductance: complex
    feedthrough: complex
    drain_noise: float

    def __post_init__(self):
        for item in fields(self):
            positive = item.name in ("block_c", "rg", "cgs", "drain_noise")
            object.__setattr__(self, item.name, _finite(item.name, getattr(self, item.name), positive))
        for name in ("gm", "transconductance", "feedthrough"):
            object.__setattr__(self, name, complex(getattr(self, name)))
        if not self.gm.real > 0 or abs(self.transconductance) == 0:
            raise ModelError("M1 must have a positive gm and a transconductance to the tank")

    @classmethod
    def from_figures(cls, figures):
        return _from_figures(cls, figures)

    @property
    def cascode(self):
        """Share of M1's channel current that reaches the tank."""
        return self.transconductance / self.gm


def core_port_response(core, f, v_in, v_source):
    """Currents into rf_in and rf_s, the gate voltage and the current drawn
    from the tank, with the tank held at AC ground and both ports forced."""
    matrix, _ = input_matrix(f, core, Board(), with_board=False)
    forced, free = [RF_IN, SOURCE], [GATE, INNER]
    ports = np.array([v_in, v_source], complex)
    inner = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, forced)] @ ports)
    voltages = np.zeros(4, complex)
    voltages[forced], voltages[free] = ports, inner
    currents = matrix @ voltages
    return {"i_in": currents[RF_IN], "i_source": currents[SOURCE], "v_gate": voltages[GATE],
            "i_tank": tank_current(voltages, core)}


def core_from_excitations(runs, rg, drain_noise, f=F_MID):
    """Core from two runs of the core with the tank at AC ground.

    Each run gives the forced port voltages v_in and v_source, the currents
    into the ports i_in and i_source, the gate voltage v_gate and the
    current drawn from the tank i_tank. Run 0 drives rf_in and run 1 rf_s,
    so the gate's shunt and the gate-source branch, the channel's gm and
    rf_s's shunt, and the tank current's two terms are each two equations
    in two unknowns. M1's gate resistance comes from the netlist.
    """
    if len(runs) != 2:
        raise ModelError("the core needs exactly two runs")
    names = ("v_in", "v_source", "i_in", "i_source", "v_gate", "i_tank")
    runs = [{name: complex(_finite(name, run[name])) if name in run else None for name in names} for run in runs]
    for run in runs:
        if None in run.values():
            raise ModelError(f"a core run misses one of {names}")
    rg = _finite("rg", rg, positive=True)
    try:
        return _solve_core(runs, rg, drain_noise, 2 * math.pi * f)
    except (ZeroDivisionError, np.linalg.LinAlgError):
        raise ModelError("the two core runs do not determine the core") from None


def _solve_core(runs, rg, drain_noise, w):
    first = runs[0]
    block = (first["v_in"] - first["v_gate"]) / first["i_in"]

    # gate: i_in = v_gate shunt + (v_gate - v_inner)/rg, (v_gate - v_inner)/rg = y_gs (v_inner - v_source)
    inner = [run["v_gate"] for run in runs]
    for _ in range(50):
        matrix = np.array([[run["v_gate"], inner[k] - run["v_source"]] for k, run in enumerate(runs)])
        shunt, y_gs = np.linalg.solve(matrix, np.array([run["i_in"] for run in runs]))
        inner = [(run["v_gate"] + rg * y_gs * run["v_source"]) / (1 + rg * y_gs) for run in runs]
    drive = [inner[k] - run["v_source"] for k, run in enumerate(runs)]

    # source: i_source = v_source y_s - (y_gs + gm) (v_inner - v_source)
    matrix = np.array([[run["v_source"], -drive[k]] for k, run in enumerate(runs)])
    source, gm = np.linalg.solve(matrix, np.array([run["i_source"] + y_gs * drive[k] for k, run in enumerate(runs)]))

    # tank: i_tank = transconductance (v_inner - v_source) + feedthrough v_source
    matrix = np.array([[drive[k], run["v_source"]] for k, run in enumerate(runs)])
    transconductance, feedthrough = np.linalg.solve(matrix, np.array([run["i_tank"] for run in runs]))

    return Core(block_r=block.real, block_c=-1 / (w * block.imag), shunt_g=shunt.real, shunt_c=shunt.imag / w,
                rg=rg, cgs_g=y_gs.real, cgs=y_gs.imag / w, source_g=source.real, source_c=source.imag / w,
                gm=gm, transconductance=transconductance, feedthrough=feedthrough, drain_noise=drain_noise)


def band_index(f):
    """Index of f in BAND; the block runs give their figures there only."""
    for index, frequency in enumerate(BAND):
        if abs(f - frequency) < 1.0:
            return index
    raise ModelError(f"no block figures at {f / 1e9:.4f} GHz")


@dataclass(frozen=True)
class Tank:
    """Capacitance and conductance on the tank of everything but the coil and
    the mixer, per code, in both states (amplify: half_step high and cal_en
    low; search: half_step low and cal_en high).

    Each table holds one row of CODES values for each frequency of BAND, or
    a single row that holds at all three. Both are the admittance at that
    frequency over j w and its real part, so a part of the tank whose
    admittance is not a plain capacitance still reads right at each band
    frequency.
    """
    capacitance: dict
    conductance: dict

    def __post_init__(self):
        for name in ("capacitance", "conductance"):
            table = getattr(self, name)
            if not isinstance(table, dict) or set(table) != set(STATES):
                raise ModelError(f"tank {name} needs the states {STATES}")
            checked = {}
            for state in STATES:
                rows = np.array(table[state], dtype=object)
                if rows.ndim == 1:
                    rows = np.array([table[state]] * len(BAND), dtype=object)
                if rows.shape != (len(BAND), CODES):
                    raise ModelError(f"tank {name} {state} needs {CODES} codes at each of {len(BAND)} frequencies")
                values = np.array([[_finite(f"{name} {state}", value) for value in row] for row in rows], float)
                if np.any(values < 0) or (name == "capacitance" and np.any(values == 0)):
                    raise ModelError(f"tank {name} {state} has a negative or zero value")
                checked[state] = values
            object.__setattr__(self, name, checked)

    @classmethod
    def from_figures(cls, figures):
        tables = {"capacitance": {}, "conductance": {}}
        for quantity, prefix in (("capacitance", "c"), ("conductance", "g")):
            for state in STATES:
                rows = []
                for f in BAND:
                    names = [tank_figure(prefix, state, f, code) for code in range(CODES)]
                    missing = [name for name in names if name not in figures]
                    if missing:
                        raise ModelError(f"tank misses {', '.join(missing[:3])}")
                    rows.append([figures[name] for name in names])
                tables[quantity][state] = rows
        return cls(**tables)

    def at(self, f, state):
        """Capacitance and conductance of every code at f."""
        index = band_index(f)
        return self.capacitance[state][index], self.conductance[state][index]

    def lsb(self, state="amplify"):
        c = self.at(F_MID, state)[0]
        return (c[-1] - c[0]) / (CODES - 1)


def tank_figure(prefix, state, f, code):
    """Name of one tank figure: c or g, the state, MHz and the code."""
    return f"{prefix}_{state}_{f / 1e6:.0f}_{code}"


@dataclass(frozen=True)
class Search:
    """Detector slope and comparator offset, from their block runs.

    slope_mv_db is the detector output's fall per dB of tank amplitude near
    balance in the chosen gain, offset_mv the comparator's input offset
    (comp_out high when hold_hi - hold_lo exceeds it), hold_step_mv the hold
    step of one track-and-hold.
    """
    slope_mv_db: float
    offset_mv: float
    hold_step_mv: float

    def __post_init__(self):
        object.__setattr__(self, "slope_mv_db", _finite("slope_mv_db", self.slope_mv_db, positive=True))
        object.__setattr__(self, "offset_mv", _finite("offset_mv", self.offset_mv))
        object.__setattr__(self, "hold_step_mv", _finite("hold_step_mv", self.hold_step_mv))

    @classmethod
    def from_figures(cls, figures):
        return _from_figures(cls, figures)


@dataclass(frozen=True)
class Circuit:
    """The core (one Core, or one for each frequency of BAND), the tank, the
    corner's temperature and coil scale, and the design constants."""
    core: object
    tank: Tank
    temp: float = 27.0
    coil_scale: float = 1.0
    board: Board = field(default_factory=Board)
    coil: Coil = field(default_factory=Coil)

    def __post_init__(self):
        if isinstance(self.core, Core):
            return
        if not isinstance(self.core, dict) or len(self.core) != len(BAND) \
                or sorted(band_index(f) for f in self.core) != list(range(len(BAND))) \
                or not all(isinstance(core, Core) for core in self.core.values()):
            raise ModelError(f"the circuit needs one Core or one at each of {BAND}")

    @property
    def kelvin(self):
        return self.temp + CELSIUS

    def core_at(self, f):
        if isinstance(self.core, Core):
            return self.core
        for frequency, core in self.core.items():
            if band_index(frequency) == band_index(f):
                return core


# ------------------------------------------------------------------------------
# Coils and tank
# ------------------------------------------------------------------------------

def bond_coil_impedance(f, inductance, board):
    resistance = 0.0 if math.isinf(board.bond_q) else 2 * math.pi * board.q_frequency * inductance / board.bond_q
    return resistance + 2j * math.pi * np.asarray(f) * inductance


def tank_coil_resistance(coil, scale, temp):
    if math.isinf(coil.q):
        return 0.0
    return 2 * math.pi * coil.q_frequency * coil.inductance * scale / coil.q * (1 + coil.tc * (temp - coil.tnom))


def tank_coil_impedance(f, coil, scale, temp):
    return tank_coil_resistance(coil, scale, temp) + 2j * math.pi * np.asarray(f) * coil.inductance * scale


def tank_admittance(f, capacitance, conductance, circuit):
    """Coil, the IP's own capacitance and loss, and the mixer input."""
    board = circuit.board
    w = 2 * math.pi * np.asarray(f)
    coil = 1 / tank_coil_impedance(f, circuit.coil, circuit.coil_scale, circuit.temp)
    return coil + conductance + 1 / board.mixer_r + 1j * w * (capacitance + board.mixer_c)


def tank_impedance(f, capacitance, conductance, circuit):
    return 1 / tank_admittance(f, capacitance, conductance, circuit)


# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------
# Nodes: 0 rf_in, 1 gate, 2 M1's inner gate (behind rg), 3 rf_s. The source
# and Lg form a Norton branch at rf_in and Ls with its loss goes from rf_s to
# ground.
RF_IN, GATE, INNER, SOURCE = range(4)


def _stamp(matrix, a, b, admittance):
    matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def input_branches(f, core, board):
    w = 2 * math.pi * f
    return {"source": 1 / (board.source_ohm + bond_coil_impedance(f, board.lg, board)),
            "block": 1 / (core.block_r + 1 / (1j * w * core.block_c)),
            "shunt": core.shunt_g + 1j * w * core.shunt_c,
            "gate": 1 / core.rg,
            "cgs": core.cgs_g + 1j * w * core.cgs,
            "rf_s": core.source_g + 1j * w * core.source_c,
            "ls": 1 / bond_coil_impedance(f, board.ls, board)}


def input_matrix(f, core, board, with_source=True, with_board=True):
    branches = input_branches(f, core, board)
    matrix = np.zeros((4, 4), complex)
    if with_board and with_source:
        _stamp(matrix, RF_IN, None, branches["source"])
    if with_board:
        _stamp(matrix, SOURCE, None, branches["ls"])
    _stamp(matrix, RF_IN, GATE, branches["block"])
    _stamp(matrix, GATE, None, branches["shunt"])
    _stamp(matrix, GATE, INNER, branches["gate"])
    _stamp(matrix, INNER, SOURCE, branches["cgs"])
    _stamp(matrix, SOURCE, None, branches["rf_s"])
    # channel current gm (v_inner - v_source) enters rf_s
    matrix[SOURCE, INNER] -= core.gm
    matrix[SOURCE, SOURCE] += core.gm
    return matrix, branches


def tank_current(voltages, core, channel_noise=0.0):
    """Current drawn from the tank; channel noise reaches it as the channel
    current does."""
    drive = voltages[INNER] - voltages[SOURCE]
    return core.transconductance * drive + core.feedthrough * voltages[SOURCE] + core.cascode * channel_noise


def input_impedance(f, circuit):
    """Impedance into Lg from the 50 ohm source."""
    matrix, _ = input_matrix(f, circuit.core_at(f), circuit.board, with_source=False)
    injection = np.zeros(4, complex)
    injection[RF_IN] = 1.0
    voltages = np.linalg.solve(matrix, injection)
    return bond_coil_impedance(f, circuit.board.lg, circuit.board) + voltages[RF_IN]


def reflection_db(impedance, reference=50.0):
    return 20 * np.log10(np.abs((impedance - reference) / (impedance + reference)))


def worst_reflection_db(values):
    """The highest reflection of a set, in dB."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite reflections to pick from")
    return float(values.max())


def s11_db(circuit, frequencies=BAND):
    return worst_reflection_db([reflection_db(input_impedance(f, circuit), circuit.board.source_ohm)
                                for f in frequencies])


# ------------------------------------------------------------------------------
# Voltage gain
# ------------------------------------------------------------------------------

def drive_current(f, circuit):
    """Current drawn from the tank for 1 V of open-circuit source voltage."""
    core = circuit.core_at(f)
    matrix, branches = input_matrix(f, core, circuit.board)
    injection = np.zeros(4, complex)
    injection[RF_IN] = branches["source"]
    return tank_current(np.linalg.solve(matrix, injection), core)


def tank_voltage(f, circuit, code, state="amplify", move=0.0):
    """Tank voltage for 1 V of open-circuit source voltage; code may be an
    array of codes, and move shifts their capacitance."""
    capacitance, conductance = circuit.tank.at(f, state)
    return -drive_current(f, circuit) * tank_impedance(f, capacitance[code] + move, conductance[code], circuit)


def gain_db(f, circuit, code, state="amplify", move=0.0):
    """Tank voltage over half the open-circuit source voltage."""
    return 20 * np.log10(np.abs(tank_voltage(f, circuit, code, state, move)) / 0.5)


def tilt_db(circuit, code, state="amplify", move=0.0):
    """G(2.40 GHz) - G(2.48 GHz); it rises with code."""
    return gain_db(F_LOW, circuit, code, state, move) - gain_db(F_HIGH, circuit, code, state, move)


def tilts_db(circuit, state="amplify", move=0.0):
    return tilt_db(circuit, np.arange(CODES), state, move)


def loaded_q(circuit, code, state="amplify"):
    """Coil susceptance over the whole tank conductance at F_MID."""
    coil = 1 / tank_coil_impedance(F_MID, circuit.coil, circuit.coil_scale, circuit.temp)
    capacitance, conductance = circuit.tank.at(F_MID, state)
    total = tank_admittance(F_MID, capacitance[code], conductance[code], circuit)
    return float(-coil.imag / total.real)


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_contributions(f, circuit, code, state="amplify"):
    """Tank noise voltage density (V2/Hz) of each source of noise.

    The 50 ohm source sits at 290 K and everything else at the corner's
    temperature. The mixer's resistor is noiseless, because its noise
    belongs to the mixer. The gate's shunt conductance is counted as thermal
    although only the feed resistor's share of it is, so its term is an
    upper bound. rf_s's shunt conductance is left noiseless, because it
    stands for the channel and the cascode rather than a resistor, and the
    channel's noise is in drain_noise.
    """
    core, board = circuit.core_at(f), circuit.board
    matrix, branches = input_matrix(f, core, board)
    four_kt = 4 * BOLTZMANN * circuit.kelvin
    capacitance, conductance = circuit.tank.at(f, state)
    z_tank = tank_impedance(f, capacitance[code], conductance[code], circuit)

    def through(node_currents, channel_noise=0.0):
        injection = np.zeros(4, complex)
        for node, current in node_currents:
            injection[node] += current
        voltages = np.linalg.solve(matrix, injection)
        return abs(tank_current(voltages, core, channel_noise) * z_tank) ** 2

    r_lg = bond_coil_impedance(f, board.lg, board).real
    r_ls = bond_coil_impedance(f, board.ls, board).real
    r_coil = tank_coil_resistance(circuit.coil, circuit.coil_scale, circuit.temp)
    z_coil = tank_coil_impedance(f, circuit.coil, circuit.coil_scale, circuit.temp)
    # a series noise voltage e drives its Norton current e y into the node
    per_source_volt = through([(RF_IN, branches["source"])])
    return {
        "source": 4 * BOLTZMANN * SOURCE_KELVIN * board.source_ohm * per_source_volt,
        "lg": four_kt * r_lg * per_source_volt,
        "block": four_kt * max(core.block_r, 0.0) * through([(RF_IN, -branches["block"]), (GATE, branches["block"])]),
        "shunt": four_kt * max(core.shunt_g, 0.0) * through([(GATE, 1.0)]),
        "gate": four_kt / core.rg * through([(GATE, 1.0), (INNER, -1.0)]),
        "ls": four_kt * r_ls * through([(SOURCE, branches["ls"])]),
        "channel": core.drain_noise * through([(SOURCE, 1.0)], channel_noise=1.0),
        "tank": four_kt * conductance[code] * abs(z_tank) ** 2,
        "coil": four_kt * r_coil * abs(z_tank / z_coil) ** 2,
    }


def noise_figure_db(f, circuit, code, state="amplify"):
    parts = noise_contributions(f, circuit, code, state)
    return float(10 * np.log10(sum(parts.values()) / parts["source"]))


# ------------------------------------------------------------------------------
# Search and centring error
# ------------------------------------------------------------------------------

def comparator_high(tilt, search):
    """comp_out of one trial: the held difference against the offset."""
    return search.slope_mv_db * tilt > search.offset_mv


def successive_approximation(tilts, search):
    """The 4-bit search: a trial bit is cleared when comp_out is high."""
    tilts = np.asarray(tilts, float)
    if tilts.shape != (CODES,) or not np.all(np.isfinite(tilts)):
        raise ModelError(f"the search needs {CODES} finite tilts")
    code = 0
    for bit in (8, 4, 2, 1):
        if not comparator_high(tilts[code | bit], search):
            code |= bit
    return code


def least_tilt_code(tilts):
    """Code of least |tilt|, the lower one on a tie."""
    tilts = np.asarray(tilts, float)
    if tilts.shape != (CODES,) or not np.all(np.isfinite(tilts)):
        raise ModelError(f"need {CODES} finite tilts")
    return int(np.argmin(np.abs(tilts)))


def crossing_code(tilts):
    """Fractional code at which a rising tilt passes zero, linearly."""
    tilts = np.asarray(tilts, float)
    for code in range(CODES - 1):
        if tilts[code] < 0 <= tilts[code + 1]:
            return code + tilts[code] / (tilts[code] - tilts[code + 1])
    raise ModelError("the tilt does not cross zero within the bank")


def offset_steps(tilts, search):
    """Comparator offset referred to the bank's code steps."""
    tilts = np.asarray(tilts, float)
    per_code = (tilts[-1] - tilts[0]) / (CODES - 1)
    return search.offset_mv / search.slope_mv_db / per_code


# ------------------------------------------------------------------------------
# Mismatch of the calibration
# ------------------------------------------------------------------------------

def comparator_sigma_mv(drawn=Drawn()):
    """Both input pairs' threshold spread, summed as if both conducted."""
    nmos = pair_offset_sigma_mv(*drawn.nmos_pair, NMOS_VT_MV_UM)
    pmos = pair_offset_sigma_mv(*drawn.pmos_pair, PMOS_VT_MV_UM)
    return math.hypot(nmos, pmos)


def hold_sigma_mv(search, drawn=Drawn()):
    """Hold-step difference from the two hold capacitors' spread."""
    return abs(search.hold_step_mv) * math.sqrt(2) * cmim_sigma(drawn.hold_um)


def bank_draw(generator, drawn=Drawn()):
    """Capacitance moves of one draw, per code in both states.

    Each code bit moves by the sum of its units, the half-step unit moves
    the amplify state only, and the fixed capacitor moves every code. An
    off unit moves its branch by under a tenth of its capacitor's move,
    through the switch's off capacitance, and is left out.
    """
    unit = cmim_farad(drawn.unit_um) * cmim_sigma(drawn.unit_um)
    bits = [unit * generator.standard_normal(count).sum() for count in BIT_UNITS]
    half = cmim_farad(drawn.half_um) * cmim_sigma(drawn.half_um) * generator.standard_normal()
    fixed = cmim_farad(drawn.fixed_um) * cmim_sigma(drawn.fixed_um) * generator.standard_normal()
    per_code = np.array([fixed + sum(move for bit, move in enumerate(bits) if code >> bit & 1)
                         for code in range(CODES)])
    return {"search": per_code, "amplify": per_code + half}


def calibrate(circuit, search, moves=None, offset_mv=None):
    """The search's code and the amplify-state tilt there, for one draw."""
    moves = moves or {state: 0.0 for state in STATES}
    trial = search if offset_mv is None else Search(search.slope_mv_db, offset_mv, search.hold_step_mv)
    code = successive_approximation(tilts_db(circuit, "search", moves["search"]), trial)
    amplify = tilts_db(circuit, "amplify", moves["amplify"])
    return code, float(amplify[code])


def calibrated_draws(circuit, search, draws=DRAWS, seed=SEED, drawn=Drawn()):
    """Code chosen and amplify-state tilt after calibration, for each draw."""
    generator = np.random.default_rng(seed)
    sigma = math.hypot(comparator_sigma_mv(drawn), hold_sigma_mv(search, drawn))
    codes, tilts = [], []
    for _ in range(draws):
        moves = bank_draw(generator, drawn)
        offset = search.offset_mv + sigma * generator.standard_normal()
        code, tilt = calibrate(circuit, search, moves, offset)
        codes.append(code)
        tilts.append(tilt)
    return codes, tilts


def yield_of_tilts(tilts):
    """Share of calibrated tilts under TILT_LIMIT_DB, and the largest tilt."""
    passed = sum(abs(tilt) < TILT_LIMIT_DB for tilt in tilts)
    return 100.0 * passed / len(tilts), max(abs(tilt) for tilt in tilts)


def tilt_yield_pct(circuit, search, draws=DRAWS, seed=SEED, drawn=Drawn()):
    """Share of mismatch draws whose calibrated tilt is under TILT_LIMIT_DB,
    with the codes chosen and the largest tilt."""
    codes, tilts = calibrated_draws(circuit, search, draws, seed, drawn)
    yield_pct, worst = yield_of_tilts(tilts)
    return yield_pct, codes, worst
