# ==============================================================================
# problem.py  filter sizing problem at every corner
# ==============================================================================
import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coast_sizer import kit
from coast_sizer.filter import butterworth, cell, gmc, loop

# ------------------------------------------------------------------------------
# Filter and interface
# ------------------------------------------------------------------------------
F0_HZ       = 1.0e6
ORDER       = 4
VCM_IN      = (1.35, 1.45, 1.55)
VCM_OUT     = 1.45
VCM_OUT_TOL = 0.05
SWING_DIFF  = 0.1       # V peak differential at the input, 200 mVpp
LOAD_PF     = 1.0       # each output to VSS
CODES       = 32

# ------------------------------------------------------------------------------
# Targets and margins
# ------------------------------------------------------------------------------
# Each binding row of the specification becomes a target with a margin.
# Noise and offset carry the margins of the plan's budgets (125 of 150 uVrms,
# 1.6 of 2 mV, because a sigma from 50 samples has an upper 90 % bound of
# about 1.2 times its value), the gain half its window for the model's ro
# error, and the I/Q gain the same factor as the offset.
SPEC_FIGURES = {
    "f3db_khz":   ("ac.f3db_i_khz",            1.0),
    "gain_db":    ("ac.gain_i_db",             0.5),
    "offset_mv":  ("mc.offset_i_mv",           0.8),
    "iq_gain_db": ("mc.iq_gain_db",            0.8),
    "noise_uv":   ("noise.vn_i_uv",            125 / 150),
    "idd_ma":     ("op.idd_per_channel_ma",    1.0),
    "vce_max_v":  ("vce.vce_max_v",            1.0),
}
TRIM_SPARE    = 0.03
TRIM_STEP_PCT = 2.0
TRIM_HIGH_KHZ = F0_HZ / 1e3 * (1 + TRIM_SPARE)
TRIM_LOW_KHZ  = F0_HZ / 1e3 / (1 + TRIM_SPARE)
TRIM_GUARD    = 0.003   # on the scaling estimate of the array range

# Fitted ranges of models/fits.json and the cell's linear range.
HBT_CURRENT_A         = (0.1e-6, 50e-6)
HBT_VCE_V             = (0.25, 1.2)
MOS_OVERDRIVE         = (0.15, 0.8)
MOS_SATURATION_MARGIN = 0.1
SIGNAL_SHARE          = 0.6     # peak signal current over It

# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------
# The currents and capacitances of the built cells come from their extracted
# netlists (coast-sizer characterise). A figure measured at the built size
# is carried to a candidate's size by the model's own trend, so it holds
# exactly at the built point and a new sizing is characterised again.
CELLS = Path("models/cells.json")
ARRAYS = ("cap_array_a1", "cap_array_a2", "cap_array_b1", "cap_array_b2")
LOAD_CELLS = {"load1": "node_load1", "load2": "node_load2"}
CMFB_CODES = (0, 31)
CMFB_PHASE_DEG = 45.0
CMFB_MODEL_DEG = 5.0      # the loop model's tolerance against the node_load bench
CMFB_UGF_MIN_MHZ = 1.0
CMFB_UGF_TARGET_MHZ = 5.0
ARRAY_ITERATIONS = 6

CELL_AREA_FIXED_UM2   = 2400.0
HBT_AREA_UM2          = 40.0    # per instance, dummies included
ROUTING               = 1.3

RE_HALF_LENGTH_MAX_UM = 120.0

# The kit's DRC allows at most 4000 npn13G2 emitters on a chip (npn13G2.bR).
# The two channels keep 1000 of them for the bias and the trim oscillator.
FILTER_HBT_LIMIT = 3000


# ------------------------------------------------------------------------------
# Variables
# ------------------------------------------------------------------------------
def _grid(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


ROLE_VARIABLES = {
    "n":            _grid(8, 128, 1),
    "it_ua":        _grid(1.0, 20.0, 0.25),
    "re_kohm":      _grid(2.0, 40.0, 0.1),
    "re_w_um":      np.array([1.0, 2.0, 3.0, 4.0]),
    "tail_w_um":    _grid(5, 40, 5),
    "tail_l_um":    np.array(cell.MOS_LENGTHS["sg13_hv_nmos"]),
    "tail_drop_v":  _grid(0.02, 0.30, 0.01),
}
LOAD_VARIABLES = {
    "w_um":         _grid(2, 100, 1),
    "l_um":         np.array(cell.MOS_LENGTHS["sg13_hv_pmos"]),
    "drop_v":       _grid(0.05, 0.60, 0.01),
    "cmfb_ua":      _grid(10, 80, 5),
    "steer":        _grid(0.0, 0.8, 0.1),
}
FILTER_VARIABLES = {
    "gq_A":         _grid(0.20, 2.00, 0.01),
    "gq_B":         _grid(0.20, 2.00, 0.01),
}
ROLES = ("gm_cell", "gm_int")
LOADS = ("load1", "load2")
TAIL_RS_W_UM = 1.0
LOAD_RS_W_UM = 2.0
DAMPING_W_UM = 2.0


def variables():
    """Names and value grids, in the order of the optimiser's vector."""
    table = [(f"{role}.{key}", values) for role in ROLES for key, values in ROLE_VARIABLES.items()]
    table += [(f"{load}.{key}", values) for load in LOADS for key, values in LOAD_VARIABLES.items()]
    table += [(f"filter.{key}", values) for key, values in FILTER_VARIABLES.items()]
    return table


def decode(indices):
    """Index vectors, shape (P, V), to value arrays by name."""
    indices = np.atleast_2d(np.asarray(indices))
    return {name: values[np.clip(np.round(indices[:, k]).astype(int), 0, len(values) - 1)]
            for k, (name, values) in enumerate(variables())}


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Worst:
    corner: str
    value: float
    margin: float       # positive inside the bound


def margin(value, low=None, high=None):
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise ValueError("a bound needs a low or a high side")
    return min(sides)


def worst(values, low=None, high=None):
    """Corner with the least margin to the bound; NaN counts as worst."""
    if not values:
        raise ValueError("no corner values")
    picks = []
    for corner, value in values.items():
        room = margin(value, low, high) if math.isfinite(value) else -math.inf
        picks.append((room, corner, value))
    room, corner, value = min(picks, key=lambda pick: pick[0])
    return Worst(corner=corner, value=value, margin=room)


# ------------------------------------------------------------------------------
# Sizes derived at tt
# ------------------------------------------------------------------------------
@functools.cache
def _q_values():
    return tuple(float(q) for q in butterworth.sections(ORDER))


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
def _role(x, role):
    return {key: x[f"{role}.{key}"] for key in ROLE_VARIABLES}


def synthesise(x, processes, damping_cell):
    """Cell G at tt, node capacitances and damping resistors of each candidate."""
    typical = processes["tt"]
    q_values = _q_values()
    omega = 2 * math.pi * F0_HZ
    sizes = {}
    for role in ROLES:
        r = _role(x, role)
        it = r["it_ua"] * 1e-6
        re_ohm = r["re_kohm"] * 1e3
        vbe = cell.hbt_point(typical, r["n"], it, 0.7)[2]
        sizes[role] = {"g": cell.cell_g(typical, r["n"], it, re_ohm, vbe), "vce": vbe}

    g1, g2 = sizes["gm_cell"]["g"], sizes["gm_int"]["g"]
    caps, damping = [], {}
    for biquad, q in zip("AB", q_values):
        gq = g1 if damping_cell else x[f"filter.gq_{biquad}"] * g1
        c1 = q * gq / omega
        c2 = g1 * g2 / (omega**2 * c1)
        caps += [c1, c2]
        damping[biquad] = gq
    return sizes, np.stack(caps, axis=-1), damping


# ------------------------------------------------------------------------------
# Characterisation of the built cells
# ------------------------------------------------------------------------------
@functools.cache
def _characterisation(path):
    import hashlib

    from coast_sizer import readback

    data = readback.load(path)
    stamp = {"path": Path(path).as_posix(), "sha256": hashlib.sha256(Path(path).read_bytes()).hexdigest(),
             "design_sha256": data["design"]["sha256"]}
    return {**data, "stamp": stamp}


def characterisation(path=CELLS):
    """The cells file that the sizer reads, checked once per path."""
    return _characterisation(str(path))


def _built(characterised, corner):
    try:
        return characterised["corners"][corner], characterised["sizes"]
    except KeyError as error:
        raise SizingError(f"cells file holds no corner {error}") from None


def _gm_output(built, sizes, role, n):
    """Differential and per-side capacitance of a cell's outputs at N instances, F."""
    figures, n_built = built[role], sizes[role]["n"]
    extra = (np.asarray(n) - n_built) * figures["hbt_collector_ff"]
    return (figures["output_c_diff_ff"] + extra / 2) * 1e-15, (figures["output_c_vss_ff"] + extra) * 1e-15


def _gm_input(built, sizes, role, n):
    """Differential and per-side capacitance of a cell's inputs, F; the bases scale with N."""
    figures, ratio = built[role], np.asarray(n) / sizes[role]["n"]
    return figures["input_c_diff_ff"] * ratio * 1e-15, figures["input_c_vss_ff"] * ratio * 1e-15


def _array_ratio(sizes, node, array_capacitance):
    return np.maximum(array_capacitance[..., node], 0) / (sizes[ARRAYS[node]]["array_pf"] * 1e-12)


# ------------------------------------------------------------------------------
# Node parasitics
# ------------------------------------------------------------------------------
def parasitic_capacitance(x, cells, array_capacitance, built, sizes, mim_scale):
    """Capacitance of each node outside its array's ideal value, differential, F.

    The array's own excess is what its extracted netlist holds at code 0
    beyond its drawn MIM units, carried in proportion to the array. Taken
    against the drawn units rather than the design value, it keeps the
    rounding of the fixed part to whole units out of the next sizing, which
    would otherwise move an array at a rounding edge by a unit each round.
    """
    result = np.zeros(array_capacitance.shape)
    for node in range(len(gmc.NODES)):
        for element in gmc.cells_at(node, cells):
            result[..., node] += _gm_output(built, sizes, element.role, x[f"{element.role}.n"])[0]
        for element in cells:
            if element.source == node:
                result[..., node] += _gm_input(built, sizes, element.role, x[f"{element.role}.n"])[0]
        result[..., node] += built[LOAD_CELLS[LOADS[node % 2]]]["port_c_diff_ff"] * 1e-15

        array, drawn = built[ARRAYS[node]], sizes[ARRAYS[node]]
        excess = array["code0_c_diff_ff"] * 1e-15 - mim_scale * drawn["drawn_code0_pf"] * 1e-12
        result[..., node] += excess * _array_ratio(sizes, node, array_capacitance)
    result[..., gmc.OUTPUT] += LOAD_PF * 1e-12 / 2
    return result


def common_mode_capacitance(x, cells, array_tt, built, sizes, node, code):
    """Capacitance of one side of a node to VSS at a code, without its load, F."""
    result = np.zeros(array_tt.shape[:-1])
    for element in gmc.cells_at(node, cells):
        result = result + _gm_output(built, sizes, element.role, x[f"{element.role}.n"])[1]
    for element in cells:
        if element.source == node:
            result = result + _gm_input(built, sizes, element.role, x[f"{element.role}.n"])[1]
    array = built[ARRAYS[node]]
    side = array["code0_c_vss_ff"] + (array["code31_c_vss_ff"] - array["code0_c_vss_ff"]) * code / (CODES - 1)
    result = result + side * 1e-15 * _array_ratio(sizes, node, array_tt)
    if node == gmc.OUTPUT:
        result = result + LOAD_PF * 1e-12
    return result


# ------------------------------------------------------------------------------
# Frequency grids
# ------------------------------------------------------------------------------
NOISE_FREQ  = np.geomspace(10e3, 1e6, 61)
CORNER_FREQ = np.geomspace(0.5e6, 2.0e6, 64)
GAIN_FREQ   = 10e3
IQ_FREQ     = 500e3


# ------------------------------------------------------------------------------
# Corner state
# ------------------------------------------------------------------------------
@dataclass
class State:
    process: object
    cells: list
    role: dict
    gains: dict
    loads: dict
    conductance: np.ndarray
    damping: dict
    array_tt: np.ndarray
    parasitic: np.ndarray
    mim_scale: float
    x: dict
    built: dict
    sizes: dict
    bias_current: np.ndarray

    @property
    def count(self):
        return self.conductance.shape[0]

    def capacitance(self, scale):
        """Node capacitances with every array at scale times its nominal value."""
        return self.array_tt * (np.asarray(scale) * self.mim_scale)[..., None] + self.parasitic

    def parasitic_share(self):
        total = self.capacitance(np.ones(self.count))
        return self.parasitic.sum(-1) / total.sum(-1)


def _cell_role(x, process, name, vce):
    r = _role(x, name)
    it = cell.tail_current(process, r["it_ua"] * 1e-6)
    half_length = cell.rppd_length(r["re_kohm"] * 1e3 / 2, r["re_w_um"])
    re_ohm = 2 * cell.rppd_at(process, r["re_w_um"], half_length)
    alpha, _, vbe, _, _ = cell.hbt_point(process, r["n"], it, vce)
    return {
        "it": it, "it_tt": r["it_ua"] * 1e-6, "re": re_ohm, "n": r["n"], "vbe": vbe, "alpha": alpha,
        "re_w": r["re_w_um"], "re_l": half_length,
        "g": cell.cell_g(process, r["n"], it, re_ohm, vce),
        "go": cell.cell_output_conductance(process, r["n"], it, re_ohm, vce),
    }


def _load_model(process, w, l, drop_typical, current, typical):
    """Bias, mismatch and small-signal terms of one load source from the fitted models."""
    rs_typical = drop_typical / typical
    rs = rs_typical * cell.rppd_scale(process)
    drop = current * rs
    vsd = process.corner.vdd - drop - VCM_OUT
    overdrive = cell.overdrive_for(process, "sg13_hv_pmos", w, l, current, vsd)
    rs_length = cell.rppd_length(rs_typical, LOAD_RS_W_UM)
    sigma, gm = cell.source_sigma(process, "sg13_hv_pmos", w, l, current, overdrive, rs, LOAD_RS_W_UM, rs_length)
    gds = cell.source_output_conductance(process, "sg13_hv_pmos", w, l, overdrive, current, vsd, rs, gm)
    return {"current": current, "rs": rs, "drop": drop, "overdrive": overdrive,
            "sigma": sigma, "gm": gm, "gds": gds, "w": w, "l": l, "rs_length": rs_length}


def _gate_pole(load, replica_share):
    """Gate-line pole of a load, up to a factor common to every size.

    The replica runs at the load's current density and degeneration drop,
    so its degenerated transconductance is the load's times the current
    ratio, and the gate line carries both load gates and the replica's.
    """
    degenerated = load["gm"] / (1 + load["gm"] * load["rs"])
    return degenerated * replica_share / (load["w"] * load["l"] * (2 + replica_share))


def _node_load(x, process, name, current, typical, built, sizes):
    cmfb_typical = x[f"{name}.cmfb_ua"] * 1e-6
    steer = x[f"{name}.steer"]
    result = {"name": name, **_load_model(process, x[f"{name}.w_um"], x[f"{name}.l_um"], x[f"{name}.drop_v"],
                                          current, typical),
              "cmfb": cell.tail_current(process, cmfb_typical), "cmfb_tt": cmfb_typical, "steer": steer}

    # read-back at the built size: output resistance, loop gain and its shape
    cell_name = LOAD_CELLS[name]
    measured, drawn = built[cell_name], sizes[cell_name]
    drawn_typical = drawn["load_current_ua"] * 1e-6
    drawn_current = cell.tail_current(process, drawn_typical)
    reference = _load_model(process, drawn["w_um"], drawn["l_um"], drawn["drop_v"], drawn_current, drawn_typical)
    result["gds"] = result["gds"] * (2 / (measured["rout_diff_mohm"] * 1e6)) / reference["gds"]

    def loop_strength(load_typical, share, tail):
        return load_typical * (1 + share) / (1 - share), (1 - share) * tail / load_typical

    strength, replica_share = loop_strength(typical, steer, cmfb_typical)
    drawn_strength, drawn_share = loop_strength(drawn_typical, drawn["steer"], drawn["cmfb_ua"] * 1e-6)
    result["gcm"] = measured["loop_gm_us"] * 1e-6 * strength / drawn_strength
    result["pole_ratio"] = _gate_pole(reference, drawn_share) / _gate_pole(result, replica_share)
    result["port_c"] = measured["port_c_vss_ff"] * 1e-15
    result["response"] = measured["loop_response"]
    return result


def prepare(x, process, synthesis, damping_cell, characterised=None):
    """Bias, cell values, node conductances and capacitances at one corner."""
    characterised = characterised or characterisation()
    built, sizes = _built(characterised, process.corner.name)
    built_tt, _ = _built(characterised, "tt")
    sizes_tt, total_tt, damping_tt = synthesis
    cells = gmc.elements(damping_cell)
    role = {name: _cell_role(x, process, name, sizes_tt[name]["vce"]) for name in ROLES}
    gains = {element.name: role[element.role]["g"] for element in cells}

    # each node load supplies It per side for every cell at the node
    loads = {}
    for node in range(len(gmc.NODES)):
        here = gmc.cells_at(node, cells)
        current = sum(role[element.role]["it"] for element in here)
        typical = sum(role[element.role]["it_tt"] for element in here)
        loads[node] = _node_load(x, process, LOADS[node % 2], current, typical, built, sizes)

    # damping resistors track rppd like every Re
    damping = {biquad: damping_tt[biquad] / cell.rppd_scale(process) for biquad in "AB"}

    conductance = np.zeros(total_tt.shape)
    for node in range(len(gmc.NODES)):
        conductance[:, node] += loads[node]["gds"] / 2
        for element in gmc.cells_at(node, cells):
            conductance[:, node] += role[element.role]["go"] / 2
        for element in cells:
            if element.source == node:
                conductance[:, node] += gains[element.name] / process.hbt.bf
    if not damping_cell:
        conductance[:, 0] += damping["A"]
        conductance[:, 2] += damping["B"]

    # the drawn array is sized at tt, net of the tt parasitics, part of which grows with the array
    mim_scale = process.mim.area_ff_um2 / 1.5
    array_tt = total_tt
    for _ in range(ARRAY_ITERATIONS):
        array_tt = total_tt - parasitic_capacitance(x, cells, array_tt, built_tt, sizes, 1.0)
    return State(process=process, cells=cells, role=role, gains=gains, loads=loads,
                 conductance=conductance, damping=damping if not damping_cell else {},
                 array_tt=array_tt, parasitic=parasitic_capacitance(x, cells, array_tt, built, sizes, mim_scale),
                 mim_scale=mim_scale, x=x, built=built, sizes=sizes,
                 bias_current=bias_current(x, process, built, sizes))


def bias_current(x, process, built, sizes):
    """Supply current of the shared bias cell: its measured core plus the replica of every tail."""
    drawn = sum(sizes["bias"]["replica_ua"].values()) * 1e-6
    core = built["bias"]["supply_current_ua"] * 1e-6 - cell.tail_current(process, drawn)
    replicas = 2 * x["gm_cell.it_ua"] + 2 * x["gm_int.it_ua"] + np.maximum(x["load1.cmfb_ua"], x["load2.cmfb_ua"])
    return core + cell.tail_current(process, replicas * 1e-6)


def corner_at(state, scale):
    """-3 dB corner in kHz with the arrays at a scale of their nominal value."""
    freq = np.concatenate([[GAIN_FREQ], CORNER_FREQ])
    voltages, _ = gmc.solve(state.cells, state.gains, state.conductance, state.capacitance(scale), freq)
    response = gmc.transfer(voltages)
    return gmc.corner_frequency(CORNER_FREQ, response[:, 1:], response[:, 0]) / 1e3


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
@dataclass
class Trim:
    low: np.ndarray     # array scale at code 0
    lsb: np.ndarray     # array scale per code

    def scale(self, code):
        return self.low + np.asarray(code) * self.lsb

    @property
    def nominal_code(self):
        return (1 - self.low) / self.lsb


def design_trim(states, untrimmed):
    """Smallest code range that puts 1 MHz inside every corner's reach.

    The corner moves as 1/((1 - p) k + p) with the array scale k, where p is
    the share of fixed capacitance at the node, so the two ends follow from
    the untrimmed corners. Code 0 must lift the slowest corner to the upper
    spare and code 31 pull the fastest down to the lower one.
    """
    lows, highs = [], []
    for name, state in states.items():
        share = state.parasitic_share()
        lows.append((untrimmed[name] / TRIM_HIGH_KHZ - share) / (1 - share))
        highs.append((untrimmed[name] / TRIM_LOW_KHZ - share) / (1 - share))
    low = np.min(lows, axis=0) * (1 - TRIM_GUARD)
    high = np.max(highs, axis=0) * (1 + TRIM_GUARD)
    return Trim(low=low, lsb=(high - low) / (CODES - 1))


def choose_code(state, trim, untrimmed):
    """Code whose estimated corner lies nearest 1 MHz."""
    share = state.parasitic_share()[:, None]
    scales = trim.low[:, None] + np.arange(CODES)[None, :] * trim.lsb[:, None]
    estimate = untrimmed[:, None] / ((1 - share) * scales + share)
    return np.argmin(np.abs(np.nan_to_num(estimate, nan=1e12) - F0_HZ / 1e3), axis=-1)


# ------------------------------------------------------------------------------
# Figures at the chosen code
# ------------------------------------------------------------------------------
def figures(state, trim, untrimmed):
    """Every figure of the candidates at one corner, at the trimmed code."""
    cells, role, gains = state.cells, state.role, state.gains
    count = state.count
    code = choose_code(state, trim, untrimmed)
    capacitance = state.capacitance(trim.scale(code))

    freq = np.concatenate([[0.0, GAIN_FREQ, IQ_FREQ], NOISE_FREQ, CORNER_FREQ])
    voltages, transimpedance = gmc.solve(cells, gains, state.conductance, capacitance, freq)
    response = gmc.transfer(voltages)
    pick = {"dc": slice(0, 1), "iq": slice(2, 3), "noise": slice(3, 3 + len(NOISE_FREQ))}

    def part(key):
        return voltages[:, pick[key]], transimpedance[:, pick[key]]

    result = {
        "f3db_untrimmed_khz": untrimmed,
        "f3db_khz":           gmc.corner_frequency(CORNER_FREQ, response[:, -len(CORNER_FREQ):], response[:, 1]) / 1e3,
        "f3db_code0_khz":     corner_at(state, trim.scale(np.zeros(count))),
        "f3db_code31_khz":    corner_at(state, trim.scale(np.full(count, CODES - 1))),
        "code":               code.astype(float),
        "gain_db":            DB * np.log(np.abs(response[:, 1])),
        "idd_ma":             supply_current(state) * 1e3,
    }
    result["offset_mv"] = offset(state, *part("dc"))[0] * 1e3
    noise, contributions = noise_figure(state, *part("noise"))
    result["noise_uv"] = noise * 1e6
    gain_sigma, phase_sigma = iq_mismatch(state, capacitance, *part("iq"))
    result["iq_gain_db"] = math.sqrt(2) * gain_sigma
    result["iq_phase_deg"] = math.sqrt(2) * phase_sigma

    peak = np.abs(voltages[:, 1:]).max(axis=1)
    for vcm_in in VCM_IN:
        for key, value in bias_figures(state, peak, vcm_in).items():
            result[key] = value if key not in result else _worse(key, result[key], value)
    loops = common_mode_loops(state)
    result["cm_ugf_mhz"] = loop_least(loops, 0) / 1e6
    result["cm_pm_deg"] = loop_least(loops, 1)
    result["cm_ugf_code31_mhz"] = loop_least(loops, 0, CODES - 1) / 1e6
    result["loops"] = loops
    result["contributions"] = contributions
    result["g_us"] = {name: role[name]["g"] * 1e6 for name in ROLES}
    return result


DB = 20 / math.log(10)
LOWER_IS_WORSE = ("vce_min_v", "hbt_ic_min_a", "tail_room_v", "load_room_v", "overdrive_min_v",
                  "cm_ugf_mhz", "cm_pm_deg", "cm_ugf_code31_mhz")


def _worse(key, first, second):
    return np.minimum(first, second) if key in LOWER_IS_WORSE else np.maximum(first, second)


def supply_current(state):
    """One channel: its tails, two CMFB tails a node and half the shared bias cell."""
    tails = sum(2 * state.role[element.role]["it"] for element in state.cells)
    feedback = sum(2 * load["cmfb"] for load in state.loads.values())
    return tails + feedback + state.bias_current / 2


# ------------------------------------------------------------------------------
# Common-mode loops
# ------------------------------------------------------------------------------
def loop_least(loops, part, code=None):
    """Least UGF (part 0) or phase margin (part 1) over the nodes, at one code or every code.

    A NaN, a loop that never falls below one, counts as least.
    """
    values = [figures[part] for (_, at), figures in loops.items() if code is None or at == code]
    if not values:
        raise SizingError(f"no common-mode loop at code {code}")
    stacked = np.stack(values)
    return np.where(np.isnan(stacked).any(axis=0), np.nan, np.min(stacked, axis=0))


def common_mode_loops(state, freq=loop.FREQ):
    """Unity-gain frequency and phase margin of every node's loop at codes 0 and 31.

    The loop is broken at the load's port, as the node_load bench breaks it.
    The load's measured response is stretched in frequency by the ratio of
    its gate-line pole at the built size to that at the candidate's.
    """
    result = {}
    for node, load in state.loads.items():
        shape = loop.response(load["response"], np.outer(load["pole_ratio"], freq))
        for code in CMFB_CODES:
            c_node = common_mode_capacitance(state.x, state.cells, state.array_tt, state.built, state.sizes,
                                             node, code)
            gain = loop.loop_gain(load["gcm"], shape, c_node, np.broadcast_to(load["port_c"], c_node.shape), freq)
            result[gmc.NODES[node], code] = loop.crossing(freq, gain)
    return result


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------
def offset_sources(state):
    """Sigma of each cell's input voltage and each node's differential current."""
    cells = {}
    for element in state.cells:
        r = state.role[element.role]
        cells[element.name] = cell.cell_offset(state.process, r["n"], r["it"], r["re"], r["re_w"], r["re_l"])

    # a current mismatch dI between the two sources is dI/2 per side
    nodes = {node: load["current"] * math.sqrt(2) * load["sigma"] / 2 for node, load in state.loads.items()}
    return cells, nodes


def offset(state, voltages, transimpedance):
    cell_weight = gmc.cell_weights(state.cells, state.gains, voltages, transimpedance)
    node_weight = gmc.node_weights(voltages, transimpedance)
    cells, nodes = offset_sources(state)
    variance = sum(cells[name] ** 2 * cell_weight[name][:, 0] for name in cells)
    variance = variance + sum(nodes[node] ** 2 * node_weight[:, 0, node] for node in nodes)
    return np.sqrt(variance), cells, nodes


def offset_groups(state):
    """Input-referred offset sigma of each device group, V.

    The groups are those of the block's share study: the HBT pair of each
    cell, the Re halves of every cell and the load sources of every node.
    """
    freq = np.array([0.0])
    voltages, transimpedance = gmc.solve(state.cells, state.gains, state.conductance,
                                         state.capacitance(np.ones(state.count)), freq)
    cell_weight = gmc.cell_weights(state.cells, state.gains, voltages, transimpedance)
    node_weight = gmc.node_weights(voltages, transimpedance)
    _, nodes = offset_sources(state)
    result, resistors = {}, 0.0
    for element in state.cells:
        r = state.role[element.role]
        hbt, halves = cell.cell_offset_parts(state.process, r["n"], r["it"], r["re"], r["re_w"], r["re_l"])
        result[f"hbt_{element.name}"] = hbt * np.sqrt(cell_weight[element.name][:, 0])
        resistors = resistors + halves**2 * cell_weight[element.name][:, 0]
    result["degeneration"] = np.sqrt(resistors)
    result["load_sources"] = np.sqrt(sum(nodes[node] ** 2 * node_weight[:, 0, node] for node in nodes))
    return result


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_sources(state, freq):
    """Input voltage density of each cell, differential current density of each node."""
    process = state.process
    cells = {}
    for element in state.cells:
        r = state.role[element.role]
        cells[element.name] = cell.cell_noise(process, r["it"][:, None], r["re"][:, None],
                                              r["re_w"][:, None], r["re_l"][:, None], freq)
    nodes = {}
    for node, load in state.loads.items():
        single = cell.source_noise(process, "sg13_hv_pmos", load["w"][:, None], load["l"][:, None],
                                   load["gm"][:, None], load["rs"][:, None], load["drop"][:, None],
                                   LOAD_RS_W_UM, load["rs_length"][:, None], freq)
        nodes[f"load_{gmc.NODES[node]}"] = (node, single / 2)
    for biquad, node in (("A", 0), ("B", 2)):
        if biquad in state.damping:
            nodes[f"rq_{biquad}"] = (node, process.kt4 * state.damping[biquad][:, None] * np.ones(len(freq)))
    return cells, nodes


def noise_figure(state, voltages, transimpedance):
    cell_weight = gmc.cell_weights(state.cells, state.gains, voltages, transimpedance)
    node_weight = gmc.node_weights(voltages, transimpedance)
    cells, nodes = noise_sources(state, NOISE_FREQ)
    parts = {name: density * cell_weight[name] for name, density in cells.items()}
    parts.update({name: density * node_weight[..., node] for name, (node, density) in nodes.items()})
    total = sum(parts.values())
    contributions = {name: np.sqrt(gmc.integrate(NOISE_FREQ, part)) * 1e6 for name, part in parts.items()}
    return np.sqrt(gmc.integrate(NOISE_FREQ, total)), contributions


# ------------------------------------------------------------------------------
# I/Q mismatch
# ------------------------------------------------------------------------------
def iq_mismatch(state, capacitance, voltages, transimpedance):
    """Sigma of one channel's gain (dB) and phase (degrees) at 500 kHz."""
    process = state.process
    sensitivity = gmc.sensitivities(state.cells, state.gains, capacitance, voltages, transimpedance, [IQ_FREQ])
    terms = []
    for element in state.cells:
        r = state.role[element.role]
        share = r["re"] * state.gains[element.name] / r["alpha"]
        re_sigma = cell.rppd_sigma_array(r["re_w"], r["re_l"]) / math.sqrt(2)
        tail = tail_sigma(process, state.x, element.role)
        terms.append((sensitivity[element.name][:, 0], np.hypot(share * re_sigma, (1 - share) * tail)))
    response = gmc.transfer(voltages)[:, 0]
    for biquad, node in (("A", 0), ("B", 2)):
        if biquad in state.damping:
            length = cell.rppd_length(1 / (state.damping[biquad] * cell.rppd_scale(process)), DAMPING_W_UM)
            change = state.damping[biquad] * voltages[:, 0, node] * transimpedance[:, 0, node] / response
            terms.append((change, cell.rppd_sigma_array(DAMPING_W_UM, length)))
    for node, name in enumerate(gmc.NODES):
        area = capacitance[:, node] / (process.mim.area_ff_um2 * 1e-15)
        terms.append((sensitivity[f"C_{name}"][:, 0], process.mim.sigma_pct_um / 100 / np.sqrt(area)))
    gain = np.sqrt(sum((change.real * sigma) ** 2 for change, sigma in terms))
    phase = np.sqrt(sum((change.imag * sigma) ** 2 for change, sigma in terms))
    return DB * gain, 180 / math.pi * phase


def tail_sigma(process, x, role):
    """Current sigma of a tail against the shared reference, relative.

    The reference's own error is common to every tail of both channels, so
    only the tail's part differs between I and Q.
    """
    t = _role(x, role)
    typical = 2 * t["it_ua"] * 1e-6
    tail = cell.tail_current(process, typical)
    rs_typical = t["tail_drop_v"] / typical
    overdrive = cell.overdrive_for(process, "sg13_hv_nmos", t["tail_w_um"], t["tail_l_um"], tail, 0.6)
    sigma, _ = cell.source_sigma(process, "sg13_hv_nmos", t["tail_w_um"], t["tail_l_um"], tail, overdrive,
                                 rs_typical * cell.rppd_scale(process), TAIL_RS_W_UM,
                                 cell.rppd_length(rs_typical, TAIL_RS_W_UM))
    return sigma


# ------------------------------------------------------------------------------
# Swing, headroom and VCE
# ------------------------------------------------------------------------------
def bias_figures(state, peak, vcm_in):
    """Headroom, VCE, HBT current range and overdrives at one input common mode.

    peak holds the largest |V(node)/Vin| of each node over frequency.
    """
    process, x = state.process, state.x
    node_swing = SWING_DIFF * peak / 2
    count = state.count
    result = {key: np.full(count, np.inf if key in LOWER_IS_WORSE else -np.inf)
              for key in ("vce_max_v", "vce_min_v", "hbt_ic_max_a", "hbt_ic_min_a", "signal_share",
                          "tail_room_v", "load_room_v", "overdrive_min_v", "overdrive_max_v")}

    def update(key, value):
        result[key] = _worse(key, result[key], value)

    for element in state.cells:
        r = state.role[element.role]
        if element.source is None:
            swing_in, low, high = np.full(count, SWING_DIFF / 2), vcm_in, vcm_in
        else:
            swing_in = node_swing[:, element.source]
            low, high = VCM_OUT - VCM_OUT_TOL, VCM_OUT + VCM_OUT_TOL
        swing_out = node_swing[:, element.target]
        signal = state.gains[element.name] * 2 * swing_in
        vbe_high = cell.hbt_point(process, r["n"], r["it"] + signal, 0.7)[2]
        vbe_low = cell.hbt_point(process, r["n"], np.maximum(r["it"] - signal, 1e-12), 0.7)[2]
        update("vce_max_v", VCM_OUT + VCM_OUT_TOL + swing_out - (low - swing_in - vbe_high))
        update("vce_min_v", VCM_OUT - VCM_OUT_TOL - swing_out - (high + swing_in - vbe_low))
        update("hbt_ic_max_a", r["alpha"] * (r["it"] + signal) / r["n"])
        update("hbt_ic_min_a", r["alpha"] * np.maximum(r["it"] - signal, 0) / r["n"])
        update("signal_share", signal / r["it"])

        # tail at the lowest common mode of its inputs
        t = _role(x, element.role)
        mid = low - r["vbe"] - r["it"] * r["re"] / 2
        tail = 2 * r["it"]
        source = t["tail_drop_v"] * tail / (2 * r["it_tt"]) * cell.rppd_scale(process)
        overdrive = cell.overdrive_for(process, "sg13_hv_nmos", t["tail_w_um"], t["tail_l_um"], tail,
                                       mid - source, -source)
        update("tail_room_v", mid - source - overdrive - MOS_SATURATION_MARGIN)
        update("overdrive_min_v", overdrive)
        update("overdrive_max_v", overdrive)

    for node, load in state.loads.items():
        drain = VCM_OUT + VCM_OUT_TOL + node_swing[:, node]
        update("load_room_v", process.corner.vdd - load["drop"] - drain - load["overdrive"] - MOS_SATURATION_MARGIN)
        update("overdrive_min_v", load["overdrive"])
        update("overdrive_max_v", load["overdrive"])
    return result


# ------------------------------------------------------------------------------
# Operating point as .op sees it
# ------------------------------------------------------------------------------
OP_VCE_INSTANCES = {"in": "XIN", "fb": "XFB", "int": "XINT", "q": "XQ"}


def operating_point(state, vcm_in=VCM_IN[1]):
    """VCE of every cell, headroom of every load and common mode of every node, at rest.

    The bounds of bias_figures add the signal swing and the common-mode
    tolerance; these are the values at the nominal interface without signal,
    for candidate 0, as an operating point of the schematic gives them. A
    load's headroom is its source-drain voltage beyond its overdrive, which
    the sizer takes for the saturation voltage.
    """
    vce, vsd, headroom, common_mode = {}, {}, {}, {}
    for element in state.cells:
        base = vcm_in if element.source is None else VCM_OUT
        r = state.role[element.role]
        vbe = cell.hbt_point(state.process, r["n"], r["it"], 0.7)[2][0]
        role, biquad = element.name.split("_")
        vce[OP_VCE_INSTANCES[role] + biquad] = float(VCM_OUT - (base - vbe))
    for node, load in state.loads.items():
        name = gmc.NODES[node]
        vsd[name] = float(state.process.corner.vdd - load["drop"][0] - VCM_OUT)
        headroom[name] = vsd[name] - float(load["overdrive"][0])
        common_mode[name] = VCM_OUT
    return {"vce_v": vce, "load_vsd_v": vsd, "load_headroom_v": headroom, "node_cm_v": common_mode}


OP_BOUNDS = {
    # figure                low                      high
    "op_vce_max_v":        (None,                    HBT_VCE_V[1]),
    "op_vce_min_v":        (HBT_VCE_V[0],            None),
    "op_load_headroom_v":  (MOS_SATURATION_MARGIN,   None),
    "op_node_cm_v":        (VCM_OUT - VCM_OUT_TOL,   VCM_OUT + VCM_OUT_TOL),
}


def operating_figures(point):
    """The extremes of an operating point that the sizer's bounds judge."""
    return {
        "op_vce_max_v":        max(point["vce_v"].values()),
        "op_vce_min_v":        min(point["vce_v"].values()),
        "op_load_headroom_v":  min(point["load_headroom_v"].values()),
        "op_node_cm_v":        max(point["node_cm_v"].values(), key=lambda value: abs(value - VCM_OUT)),
    }


# ------------------------------------------------------------------------------
# Every corner
# ------------------------------------------------------------------------------
def evaluate(x, processes, damping_cell, characterised=None):
    """Figures by corner and the trim of each candidate."""
    characterised = characterised or characterisation()
    synthesis = synthesise(x, processes, damping_cell)
    states = {name: prepare(x, process, synthesis, damping_cell, characterised)
              for name, process in processes.items()}
    untrimmed = {name: corner_at(state, np.ones(state.count)) for name, state in states.items()}
    trim = design_trim(states, untrimmed)
    by_corner = {name: figures(state, trim, untrimmed[name]) for name, state in states.items()}
    return by_corner, trim, synthesis, states


# ------------------------------------------------------------------------------
# Targets from the specification
# ------------------------------------------------------------------------------
class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    name: str
    figure: str
    low: float | None
    high: float | None
    scale: float
    source: str

    def violation(self, value):
        """Positive where the bound is broken, relative to its scale; NaN counts as broken."""
        parts = []
        if self.low is not None:
            parts.append((self.low - value) / self.scale)
        if self.high is not None:
            parts.append((value - self.high) / self.scale)
        worst_part = np.max(np.stack(parts), axis=0)
        return np.where(np.isfinite(worst_part), worst_part, 10.0)


def _spec_rows(limits_path):
    data = kit.read_limits(limits_path)
    return {row.get("figure"): row for row in data.get("spec", []) if isinstance(row, dict)}


def _number(row, key, where):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def bounds(limits_path=kit.LIMITS):
    """Every constraint of the sizer, from the specification and the fitted ranges."""
    rows = _spec_rows(limits_path)
    result = []
    for name, (figure, factor) in SPEC_FIGURES.items():
        if figure not in rows:
            raise SizingError(f"limits file {limits_path}: no row for {figure}")
        row = rows[figure]
        where = f"limits file {limits_path}: row {row.get('name', figure)}"
        low, high = _number(row, "min", where), _number(row, "max", where)
        if low is None and high is None:
            raise SizingError(f"{where}: neither min nor max")
        if low is not None and high is not None:
            centre, half = (low + high) / 2, (high - low) / 2 * factor
            low, high = centre - half, centre + half
        elif high is not None:
            high *= factor
        else:
            low *= factor
        scale = max(abs(value) for value in (low, high) if value is not None) or 1.0
        result.append(Bound(name, name, low, high, scale, f"row {row.get('name', figure)}"))

    result += [
        Bound("trim_code0",   "f3db_code0_khz",  TRIM_HIGH_KHZ, None, 1000.0, "trim range, 3 % spare"),
        Bound("trim_code31",  "f3db_code31_khz", None, TRIM_LOW_KHZ, 1000.0, "trim range, 3 % spare"),
        Bound("vce_fitted",   "vce_max_v",       None, HBT_VCE_V[1], 1.0, "fitted HBT range"),
        Bound("vce_min",      "vce_min_v",       HBT_VCE_V[0], None, 1.0, "fitted HBT range"),
        Bound("hbt_ic_min",   "hbt_ic_min_a",    HBT_CURRENT_A[0], None, 1e-6, "fitted HBT range"),
        Bound("hbt_ic_max",   "hbt_ic_max_a",    None, HBT_CURRENT_A[1], 50e-6, "fitted HBT range"),
        Bound("linearity",    "signal_share",    None, SIGNAL_SHARE, 1.0, "cell linear range"),
        Bound("tail_room",    "tail_room_v",     0.0, None, 1.0, "tail headroom"),
        Bound("load_room",    "load_room_v",     0.0, None, 1.0, "load headroom"),
        Bound("overdrive_min", "overdrive_min_v", MOS_OVERDRIVE[0], None, 1.0, "fitted MOS range"),
        Bound("overdrive_max", "overdrive_max_v", None, MOS_OVERDRIVE[1], 1.0, "fitted MOS range"),
        Bound("cm_phase",     "cm_pm_deg",       CMFB_PHASE_DEG + CMFB_MODEL_DEG, None, CMFB_PHASE_DEG,
              "common-mode loop, codes 0 and 31, with the loop model's 5°"),
        Bound("cm_ugf",       "cm_ugf_mhz",      CMFB_UGF_MIN_MHZ, None, CMFB_UGF_MIN_MHZ, "common-mode loop, codes 0 and 31"),
    ]
    return result


def violations(by_corner, sizes, bound_list):
    """Violation of every bound at every corner, shape (P, bounds x corners), and the size bounds."""
    columns = [bound.violation(figures[bound.figure]) for bound in bound_list for figures in by_corner.values()]
    columns += [size_violation for size_violation in sizes]
    return np.stack(columns, axis=-1)


SIZE_LIMITS = ("array_above_parasitics", "re_half_length_gm_cell", "re_half_length_gm_int", "hbt_count",
               "array_floorplan")


def size_limits(x, states, trim):
    """Bounds on sizes alone: arrays above their parasitics, Re halves of drawable length, HBT count
    and fixed parts that the array floorplan holds."""
    state = next(iter(states.values()))
    result = [(1e-15 - state.array_tt.min(axis=-1)) / 1e-12]
    for role in ROLES:
        result.append((state.role[role]["re_l"] - RE_HALF_LENGTH_MAX_UM) / RE_HALF_LENGTH_MAX_UM)
    result.append((hbt_count(state) - FILTER_HBT_LIMIT) / FILTER_HBT_LIMIT)
    result.append(array_floorplan(state, trim))
    return result


def _significant(values, digits=4):
    """Values rounded as the design file writes them."""
    return np.array([float(f"{value:.{digits}g}") for value in np.ravel(values)]).reshape(np.shape(values))


def array_floorplan(state, trim):
    """How far the arrays' fixed part lies outside what the floorplan holds, in LSBs.

    The drawn arrays take the trim from the design file, so the fit is judged
    as the arrays' netlist writer judges it, on the written values. Outside
    the floorplan the violation is the distance of the unrounded ratio from
    the edge, so that a repair of the sizes sees it shrink.
    """
    from coast_sizer.cells import cap_array

    low, lsb = _significant(trim.low), _significant(trim.lsb)
    _, spares = cap_array.fixed_part(low, lsb)
    unrounded = cap_array.FIXED_POSITIONS - low / lsb
    inside = (spares >= 0) & (spares <= cap_array.SPARES_MAX)
    outside = np.maximum(unrounded - (cap_array.SPARES_MAX + 0.5), -0.5 - unrounded)
    distance = np.minimum(unrounded + 0.5, cap_array.SPARES_MAX + 0.5 - unrounded)
    return np.where(inside, -np.abs(distance), np.maximum(outside, 0.01))


def hbt_count(state):
    """npn13G2 instances of both channels, dummies included."""
    return 2 * sum(np.array([_devices(n) for n in state.role[element.role]["n"]]) for element in state.cells)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------
@functools.cache
def _devices(n):
    from coast_sizer import floorplan

    return sum(floorplan.device_counts(floorplan.hbt_array(int(n))).values())


def area(x, states, trim, damping_cell):
    """Block area estimate, both channels, um2."""
    state = states["tt"]
    cells = state.cells
    mim = ((trim.low + 4 * (CODES - 1) * trim.lsb)[:, None] * state.array_tt).sum(-1) / 1.5e-15

    devices = 0.0
    for element in cells:
        r = state.role[element.role]
        count = np.array([_devices(n) for n in r["n"]])
        resistors = 2 * 2 * r["re_w"] * r["re_l"]
        devices = devices + CELL_AREA_FIXED_UM2 + HBT_AREA_UM2 * count + resistors
    for load in state.loads.values():
        devices = devices + 2 * (2 * load["w"] * load["l"] + 2 * LOAD_RS_W_UM * load["rs_length"])
    if not damping_cell:
        for biquad, conductance in state.damping.items():
            devices = devices + 2 * DAMPING_W_UM * cell.rppd_length(1 / conductance, DAMPING_W_UM)
    return 2 * ROUTING * (mim + devices)


# ------------------------------------------------------------------------------
# Optimisation
# ------------------------------------------------------------------------------
@dataclass
class Outcome:
    damping_cell: bool
    x: dict                 # chosen point, one value per name
    by_corner: dict
    trim: Trim
    front: np.ndarray       # idd (mA), area (um2) of the feasible front
    evaluations: int
    feasible: bool
    violations: dict        # bound name -> largest violation at the chosen point
    seed: int
    population: int
    generations: int
    runs: list = None       # seed, feasible, current, area, evaluations of every run behind it
    characterised: dict = None
    fresh: object = None    # NSGA-II's own choice, where the point resumes from the built sizes
    ends: dict = None       # index vectors of the front's least current and least area


def _problem_class():
    from pymoo.core.problem import Problem

    class Sizing(Problem):
        def __init__(self, processes, damping_cell, bound_list, characterised):
            grids = variables()
            super().__init__(n_var=len(grids), n_obj=2,
                             n_ieq_constr=len(bound_list) * len(processes) + len(SIZE_LIMITS),
                             xl=0, xu=np.array([len(values) - 1 for _, values in grids]), vtype=int)
            self.processes, self.damping_cell, self.bound_list = processes, damping_cell, bound_list
            self.characterised = characterised
            self.evaluations = 0

        def _evaluate(self, indices, out, *args, **kwargs):
            x = decode(indices)
            by_corner, trim, _, states = evaluate(x, self.processes, self.damping_cell, self.characterised)
            self.evaluations += len(indices)
            out["F"] = np.stack([by_corner["tt"]["idd_ma"], area(x, states, trim, self.damping_cell)], axis=-1)
            out["G"] = violations(by_corner, size_limits(x, states, trim), self.bound_list)

    return Sizing


def optimise(processes, damping_cell, bound_list, seed=1, population=80, generations=60, characterised=None):
    """NSGA-II over the index grids; the chosen point is the front's knee."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.operators.sampling.rnd import IntegerRandomSampling
    from pymoo.optimize import minimize

    characterised = characterised or characterisation()
    problem = _problem_class()(processes, damping_cell, bound_list, characterised)
    algorithm = NSGA2(pop_size=population, sampling=IntegerRandomSampling(),
                      crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                      mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
                      eliminate_duplicates=True)
    result = minimize(problem, algorithm, ("n_gen", generations), seed=seed, verbose=False)

    population_x = result.pop.get("X")
    constraint = result.pop.get("G")
    objective = result.pop.get("F")
    total = np.maximum(constraint, 0).sum(axis=-1)
    feasible = total <= 0
    if feasible.any():
        front_mask = _front(objective, feasible)
        front = objective[front_mask]
        chosen = np.flatnonzero(front_mask)[_knee(front)]
    else:
        front = np.zeros((0, 2))
        chosen = int(np.argmin(total))

    start = population_x[chosen].copy()
    if feasible.any():
        members = population_x[front_mask]
        start, polished = polish(problem, start, objective[chosen])
        front = np.vstack([front, polished[None, :]])
        members = np.vstack([members, start[None, :]])
        kept = _front(front, np.ones(len(front), dtype=bool))
        front, members = front[kept], members[kept]
    else:
        # no feasible member: the ends of the front that ignores the bounds
        kept = _front(objective, np.ones(len(objective), dtype=bool))
        front_all, members = objective[kept], population_x[kept]
    ends_from = front if feasible.any() else front_all
    ends = {"least_current": members[int(np.argmin(ends_from[:, 0]))].copy(),
            "least_area": members[int(np.argmin(ends_from[:, 1]))].copy()}
    outcome = _outcome(problem, start, front, bool(feasible.any()), seed, population, generations)
    outcome.ends = ends
    return outcome


def point_outcome(processes, damping_cell, bound_list, characterised, index):
    """The outcome of one point of the index grids, feasible or not."""
    problem = _problem_class()(processes, damping_cell, bound_list, characterised)
    _, constraint = problem.evaluate(np.asarray(index)[None, :], return_values_of=["F", "G"])
    feasible = bool(np.maximum(constraint, 0).sum() <= 0)
    return _outcome(problem, np.asarray(index), np.zeros((0, 2)), feasible, seed=0, population=0, generations=0)


def _outcome(problem, start, front, feasible, seed, population, generations):
    processes, damping_cell, bound_list = problem.processes, problem.damping_cell, problem.bound_list
    x = decode(start[None, :])
    by_corner, trim, _, states = evaluate(x, processes, damping_cell, problem.characterised)
    constraint_chosen = problem.evaluate(start[None, :], return_values_of=["G"])[0]
    names = [f"{bound.name}@{corner}" for bound in bound_list for corner in processes]
    names += list(SIZE_LIMITS)
    broken = {name: float(value) for name, value in zip(names, constraint_chosen) if value > 0}
    return Outcome(damping_cell=damping_cell, x={name: float(value[0]) for name, value in x.items()},
                   by_corner=by_corner, trim=trim, front=front[np.argsort(front[:, 0])] if len(front) else front,
                   evaluations=problem.evaluations, feasible=feasible, violations=broken,
                   seed=seed, population=population, generations=generations,
                   characterised=problem.characterised)


def encode(values):
    """Index vector of a point given by name, each value on its grid."""
    index = []
    for name, grid in variables():
        if name not in values:
            raise SizingError(f"the point to resume from has no variable {name}")
        value = float(values[name])
        nearest = int(np.argmin(np.abs(grid - value)))
        if not math.isclose(grid[nearest], value, rel_tol=1e-6, abs_tol=1e-9):
            raise SizingError(f"{name} = {value:g} of the point to resume from lies off its grid")
        index.append(nearest)
    return np.array(index)


def resume(processes, damping_cell, bound_list, characterised, values, rounds=60):
    """Least move of the sizes the characterised cells were built at that meets every bound.

    A read-back is exact at the built sizes and drifts with distance from
    them, so a sizing round moves the built point only as far as its bounds
    need, by single and paired grid steps of least total violation, and a
    built point that meets every bound stays as it is.
    """
    problem = _problem_class()(processes, damping_cell, bound_list, characterised)
    best = encode(values)
    _, constraint = problem.evaluate(best[None, :], return_values_of=["F", "G"])
    best_violation = float(np.maximum(constraint, 0).sum())
    for _ in range(rounds):
        if best_violation <= 0:
            break
        moved = False
        for neighbours in (_single_steps(best, problem.xu), _pair_steps(best, problem.xu)):
            values_f, constraint = problem.evaluate(neighbours, return_values_of=["F", "G"])
            total = np.maximum(constraint, 0).sum(-1)
            pick = int(np.lexsort((values_f[:, 1], total))[0])
            if total[pick] < best_violation * (1 - 1e-9):
                best, best_violation, moved = neighbours[pick], float(total[pick]), True
                break
        if not moved:
            break
    if best_violation > 0:
        raise SizingError(f"no single or paired grid steps from the built point meet every bound (total violation "
                          f"{best_violation:.3g} after {rounds} rounds); size it afresh with --fresh")
    objective = problem.evaluate(best[None, :], return_values_of=["F"])[0]
    return _outcome(problem, best, objective[None, :], True, seed=0, population=0, generations=0)


def polish(problem, start, objective, rounds=10):
    """Step single variables up or down while the area falls and nothing else breaks.

    NSGA-II leaves the knee a few grid steps from the best nearby point. Each
    round tries every single-step neighbour at once and keeps the one of
    least area that stays feasible and draws no more current.
    """
    best, best_objective = start.copy(), np.asarray(objective, dtype=float).copy()
    for _ in range(rounds):
        moved = False
        for neighbours in (_single_steps(best, problem.xu), _pair_steps(best, problem.xu)):
            values, constraint = problem.evaluate(neighbours, return_values_of=["F", "G"])
            allowed = (np.maximum(constraint, 0).sum(-1) <= 0) & (values[:, 0] <= best_objective[0] + 1e-12) \
                & (values[:, 1] < best_objective[1] * (1 - 1e-6))
            if allowed.any():
                pick = np.flatnonzero(allowed)[np.argmin(values[allowed, 1])]
                best, best_objective, moved = neighbours[pick], values[pick], True
                break
        if not moved:
            break
    return best, best_objective


def _single_steps(point, upper):
    result = []
    for index in range(len(point)):
        for step in (-1, 1):
            candidate = point.copy()
            candidate[index] = min(max(candidate[index] + step, 0), upper[index])
            if candidate[index] != point[index]:
                result.append(candidate)
    return np.array(result)


def _pair_steps(point, upper):
    result = []
    for first in range(len(point)):
        for second in range(first + 1, len(point)):
            for step_first in (-1, 1):
                for step_second in (-1, 1):
                    candidate = point.copy()
                    candidate[first] = min(max(candidate[first] + step_first, 0), upper[first])
                    candidate[second] = min(max(candidate[second] + step_second, 0), upper[second])
                    if candidate[first] != point[first] and candidate[second] != point[second]:
                        result.append(candidate)
    return np.array(result)


def _front(objective, feasible):
    mask = np.zeros(len(objective), dtype=bool)
    for index in np.flatnonzero(feasible):
        others = objective[feasible]
        dominated = np.any(np.all(others <= objective[index], axis=1) & np.any(others < objective[index], axis=1))
        mask[index] = not dominated
    return mask


def _knee(front):
    """Front point nearest the ideal corner, each objective scaled to its span."""
    low, high = front.min(axis=0), front.max(axis=0)
    span = np.where(high > low, high - low, 1.0)
    return int(np.argmin(np.hypot(*((front - low) / span).T)))
