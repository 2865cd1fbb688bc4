# ==============================================================================
# cap_array.py  integrating capacitor arrays with the 5-bit trim
# ==============================================================================
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coast_sizer.design import DesignError

PORTS = "OUTP OUTN B0 B1 B2 B3 B4 VSS"
BITS  = 5
CODES = 2 ** BITS

# array name to its biquad and node in the design file
ARRAYS = {
    "cap_array_a1": ("A", "array1_pf"),
    "cap_array_a2": ("A", "array2_pf"),
    "cap_array_b1": ("B", "array1_pf"),
    "cap_array_b2": ("B", "array2_pf"),
}

# ------------------------------------------------------------------------------
# Sizing rules
# ------------------------------------------------------------------------------
FREQUENCY_HZ  = 1e6
FLOATING      = 8       # fixed units between the outputs
RON_REF_OHM   = 230.0   # sg13_hv_nmos at ss, source at VSS, gate at VDD
RON_REF_W_UM  = 10.0
SWITCH_L_UM   = 0.45
SWITCH_MARGIN = 3.0     # switch resistance at a third of its limit
SWITCH_MIN_UM = 0.5
SIDE_GRID_UM  = 0.01
MIM_MAX_UM    = 28.0    # plate below the 30 um slit width
PLATE_UM      = 0.6     # Metal5 plate beyond the MIM

# The wiring that does not switch (plates to the shields, spines, floating
# units' plates) is read back from the extracted array by the sizer, which
# sizes the array net of it. The fixed part is therefore drawn at the design
# value, and the positions it leaves free hold spare units, whose plates are
# both on one output.

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One quadrant of the active array, seen from the array centre: rows outward
# from the horizontal axis, columns outward from the vertical axis. The upper
# right quadrant holds P units, the upper left is its mirror image with N
# units, and the lower half is the point image of the upper half. Digits are
# trim bits, G a unit from the output to VSS, F a floating unit. The single
# bit-0 unit of each side sits in the upper half, and its image below is a
# G unit, so every bit but bit 0 has its centroid at the array centre. The
# floating units sit next to the axis, where the output spines run, and so
# does the G unit that a spare replaces (third row).
QUADRANT = (
    "F4G3G40G",
    "4G3G42GG",
    "G42G3G4G",
    "FG34G41G",
)
ROWS_HALF    = len(QUADRANT)
COLUMNS_HALF = len(QUADRANT[0])

# G units that spares replace, in order: row, column and half of the quadrant
SPARE_PLACES = ((2, 0, "upper"), (2, 0, "lower"), (3, 1, "upper"), (3, 1, "lower"))
SPARES_MAX   = len(SPARE_PLACES)


@dataclass(frozen=True)
class Unit:
    row: int       # 0 at the top
    column: int    # 0 at the left
    kind: str      # "G", "F", "S" (spare) or the bit
    side: str      # "P" or "N", the output of the top plate
    bottom: str    # net of the bottom plate


@dataclass(frozen=True)
class ArraySizes:
    name: str
    array_pf: float
    lsb_pf: float
    unit_pf: float
    side_um: float
    fixed_lsb: int
    floating: int
    grounded: int
    spares: int
    switch_w_um: float
    switch_l_um: float
    code0_scale: float
    lsb_scale: float

    @property
    def drawn_code0_scale(self):
        return self.fixed_lsb * self.lsb_scale

    @property
    def unit_area_um2(self):
        return self.side_um ** 2


def _other(side):
    return "N" if side == "P" else "P"


def inner_net(side, bit, row, column):
    """Inner node of one trim unit half, named by side, bit, row and column."""
    return f"{side}{bit}_{row}_{column}"


def units(spares=0):
    """Every active unit of the array, row by row from the top left.

    Each spare replaces a G unit on each side, at the places of
    SPARE_PLACES in turn.
    """
    if not 0 <= spares <= SPARES_MAX:
        raise DesignError(f"the floorplan holds 0 to {SPARES_MAX} spares, not {spares}")
    result = []
    for row in range(2 * ROWS_HALF):
        upper = row < ROWS_HALF
        local_row = ROWS_HALF - 1 - row if upper else row - ROWS_HALF
        for column in range(2 * COLUMNS_HALF):
            right = column >= COLUMNS_HALF
            local_column = column - COLUMNS_HALF if right else COLUMNS_HALF - 1 - column
            kind = QUADRANT[local_row][local_column]
            if kind == "0" and not upper:
                kind = "G"
            if (local_row, local_column, "upper" if upper else "lower") in SPARE_PLACES[:spares]:
                kind = "S"
            side = "P" if right == upper else "N"
            if kind == "S":
                bottom = "OUT" + side
            elif kind == "G":
                bottom = "VSS"
            elif kind == "F":
                bottom = "OUT" + _other(side)
            else:
                bottom = inner_net(side, int(kind), row, column)
            result.append(Unit(row, column, kind, side, bottom))
    return result


def _fixed_positions():
    """LSBs of the fixed part with no spare: a floating unit counts two, a G unit of each side one."""
    placed = units(0)
    return sum(unit.kind == "G" and unit.side == "P" for unit in placed) + 2 * sum(unit.kind == "F" for unit in placed)


def switches(spares=0):
    """Inner node and bit of every switch, one under each trim unit half."""
    return [(unit.bottom, int(unit.kind)) for unit in units(spares) if unit.kind.isdigit()]


FIXED_POSITIONS = _fixed_positions()


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
def fixed_part(code0_scale, lsb_scale):
    """Drawn LSBs of the fixed part and the spares that fill its free positions.

    Works on arrays too, for the sizer's floorplan bound.
    """
    fixed_lsb = np.round(np.asarray(code0_scale) / np.asarray(lsb_scale))
    if fixed_lsb.ndim == 0:
        fixed_lsb = int(fixed_lsb)
    return fixed_lsb, FIXED_POSITIONS - fixed_lsb


def unit_side(unit_ff, area_ff_um2, fringe_ff_um):
    """Side of a square MIM unit of a given capacitance, um."""
    perimeter = 4 * fringe_ff_um
    return (-perimeter + np.sqrt(perimeter ** 2 + 4 * area_ff_um2 * np.asarray(unit_ff))) / (2 * area_ff_um2)


def _design_value(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{where}: '{key}' is missing or not a positive number")
    return float(value)


def sizes(design, name):
    if name not in ARRAYS:
        raise DesignError(f"no capacitor array '{name}'; the arrays are {', '.join(ARRAYS)}")
    from coast_sizer.models import kitlib

    biquad, key = ARRAYS[name]
    where = f"{design.path}: filter"
    biquads = design.filter.get("biquads", {})
    trim = design.filter.get("trim")
    if not isinstance(trim, dict):
        raise DesignError(f"{where}: section 'trim' is missing")
    if trim.get("bits") != BITS:
        raise DesignError(f"{where}.trim: the array is drawn for {BITS} bits, not {trim.get('bits')!r}")
    array_pf = _design_value(biquads.get(biquad), key, f"{where}.biquads.{biquad}")
    code0_scale = _design_value(trim, "code0_scale", f"{where}.trim")
    lsb_scale = _design_value(trim, "lsb_scale", f"{where}.trim")

    mim = kitlib.mim("typ", design.kit)
    lsb_pf = lsb_scale * array_pf
    unit_pf = 2 * lsb_pf
    unit_ff = unit_pf * 1e3
    perimeter = 4 * mim.fringe_ff_um
    side = float(unit_side(unit_ff, mim.area_ff_um2, mim.fringe_ff_um))
    side = round(side / SIDE_GRID_UM) * SIDE_GRID_UM
    if side > MIM_MAX_UM:
        raise DesignError(f"{name}: a unit of {side:.2f} um exceeds {MIM_MAX_UM} um")

    fixed_lsb, spares = fixed_part(code0_scale, lsb_scale)
    if not 0 <= spares <= SPARES_MAX:
        raise DesignError(f"{name}: the fixed part takes {fixed_lsb} LSBs, and the floorplan holds "
                          f"{FIXED_POSITIONS - SPARES_MAX} to {FIXED_POSITIONS}")
    grounded = fixed_lsb - 2 * FLOATING
    placed = units(spares)
    if sum(unit.kind == "G" and unit.side == "P" for unit in placed) != grounded \
            or sum(unit.kind == "F" for unit in placed) != FLOATING:
        raise DesignError(f"{name}: the floorplan does not hold {grounded} grounded units a side "
                          f"and {FLOATING} floating units")

    slow = kitlib.mim("wcs", design.kit)
    slow_ff = slow.area_ff_um2 * side ** 2 + perimeter * side
    reactance = 1 / (2 * math.pi * FREQUENCY_HZ * slow_ff * 1e-15)
    target = 0.01 * reactance / SWITCH_MARGIN
    width = math.ceil(RON_REF_OHM * RON_REF_W_UM / target / SIDE_GRID_UM) * SIDE_GRID_UM
    return ArraySizes(name=name, array_pf=array_pf, lsb_pf=lsb_pf, unit_pf=unit_pf, side_um=round(side, 2),
                      fixed_lsb=fixed_lsb, floating=FLOATING, grounded=grounded, spares=spares,
                      switch_w_um=round(max(width, SWITCH_MIN_UM), 2), switch_l_um=SWITCH_L_UM,
                      code0_scale=code0_scale, lsb_scale=lsb_scale)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _um(value):
    return f"{value:g}u"


def lines(design, name):
    size = sizes(design, name)
    cap = f"cap_cmim w={_um(size.side_um)} l={_um(size.side_um)}"
    placed = units(size.spares)
    text = [
        f"* {name}.spice  capacitor array, {size.array_pf:g} pF with a 5-bit trim",
        "* Generated by coast-sizer netlist from design/lpf.json; do not edit.",
        "",
        f".subckt {name} {PORTS}",
        "",
        "* fixed units between the outputs",
    ]
    for index, unit in enumerate((u for u in placed if u.kind == "F"), 1):
        text.append(f"XCF{index} OUT{unit.side} {unit.bottom} {cap}")
    text += ["", "* fixed units to VSS"]
    for index, unit in enumerate((u for u in placed if u.kind == "G"), 1):
        text.append(f"XCG{index} OUT{unit.side} VSS {cap}")
    text += ["", "* trim units"]
    for index, unit in enumerate((u for u in placed if u.kind.isdigit()), 1):
        text.append(f"XCT{index} OUT{unit.side} {unit.bottom} {cap}")
    text += ["", "* trim switches, one a unit half"]
    for net, bit in switches(size.spares):
        text.append(f"XM{net} {net} B{bit} VSS VSS sg13_hv_nmos w={_um(size.switch_w_um)} "
                    f"l={_um(size.switch_l_um)} ng=1")
    text += ["", f".ends {name}"]
    return text


# ------------------------------------------------------------------------------
# Bench evaluation
# ------------------------------------------------------------------------------
STEP_PERCENT    = 10.0
HAND_PERCENT    = 5.0
RANGE_LOW       = 0.80
RANGE_HIGH      = 1.27
SWITCH_LIMIT    = 0.01
SWITCH_HAND_PCT = 45.0    # a factor of two either way fails
CM_CODES        = (0, 16, 31)
V5_CODES        = range(4)


def above(name, measured, limit):
    from coast_sizer.cellbench import Check, _finite
    measured = _finite(name, measured)
    return Check(name, measured, limit, f"above {limit:g}", measured > limit)


def hand_pf(size, code, area_ff_um2=1.5, fringe_ff_um=0.0):
    """Differential capacitance of the MIM alone at one code."""
    unit = (area_ff_um2 * size.side_um ** 2 + 4 * fringe_ff_um * size.side_um) * 1e-3
    return unit * (size.floating + size.grounded / 2 + code / 2)


def corner_nominal_pf(size, corner, kit_name):
    """The untrimmed array at a corner: nominal times the corner's MIM density."""
    from coast_sizer.models import kitlib
    return size.array_pf * kitlib.mim(corner.cap, kit_name).area_ff_um2 / kitlib.mim("typ", kit_name).area_ff_um2


def worst_step(steps, lsb):
    """Code and relative error of the step farthest from lsb."""
    from coast_sizer.cellbench import highest
    errors = {code: abs(step - lsb) / lsb for code, step in steps.items()}
    code, error = highest(errors)
    return code, error


def evaluate(size, corner, printed, kit_name):
    """Figures and checks of one corner from the printed figures of the bench."""
    from coast_sizer.cellbench import BenchError, Check, below, within

    def figure(key):
        if key not in printed:
            raise BenchError(f"{size.name} {corner.name}: the bench printed no {key}")
        return printed[key]

    name = corner.name
    cdiff = [figure(f"cdiff_{code}") for code in range(CODES)]
    gdiff = [figure(f"gdiff_{code}") for code in range(CODES)]
    steps = {code: cdiff[code] - cdiff[code - 1] for code in range(1, CODES)}
    lsb = (cdiff[-1] - cdiff[0]) / (CODES - 1)
    if not lsb > 0:
        raise BenchError(f"{size.name} {name}: code 31 is not above code 0")
    step_code, step_error = worst_step(steps, lsb)
    lowest_code = min(steps, key=steps.get)
    nominal = corner_nominal_pf(size, corner, kit_name)

    # The bit-4 units are the only ones that switch between codes 0 and 16,
    # so their conductance over their susceptance is R/X of that switch.
    omega = 2 * math.pi * FREQUENCY_HZ
    delta_c = (cdiff[16] - cdiff[0]) * 1e-12
    ratio = (gdiff[16] - gdiff[0]) * 1e-6 / (omega * delta_c)

    figures = {f"cdiff_{code}_pf": cdiff[code] for code in range(CODES)}
    figures.update({f"ccm_{code}_pf": figure(f"ccm_{code}") for code in CM_CODES})
    figures.update({
        "lsb_pf":            lsb,
        "design_lsb_pf":     size.lsb_pf * nominal / size.array_pf,
        "worst_step_code":   step_code,
        "worst_step_error":  step_error,
        "lowest_step_pf":    steps[lowest_code],
        "lowest_step_code":  lowest_code,
        "nominal_pf":        nominal,
        "range_low":         cdiff[0] / nominal,
        "range_high":        cdiff[-1] / nominal,
        "switch_ratio":      ratio,
    })

    checks = [
        below(f"{name} worst step error against the mean step (code {step_code})", step_error,
              STEP_PERCENT / 100),
        above(f"{name} least step (code {lowest_code}), monotonic", steps[lowest_code], 0.0),
        below(f"{name} code 0 over the corner's nominal", figures["range_low"], RANGE_LOW),
        above(f"{name} code 31 over the corner's nominal", figures["range_high"], RANGE_HIGH),
    ]
    if corner.process == "ss":
        checks.append(below(f"{name} bit-4 switch R over its unit's reactance", ratio, SWITCH_LIMIT))
    if name == "tt":
        for code in (0, CODES - 1):
            checks.append(within(f"tt code {code} against the MIM area at 1.5 fF/um2", cdiff[code],
                                 hand_pf(size, code), HAND_PERCENT))
    return figures, checks


def off_state(size, corner, figures, kit_name):
    """Capacitance of the off trim units, and the lift over the sizer's array, codes 0 to 3."""
    from coast_sizer.models import kitlib
    mim = kitlib.mim(corner.cap, kit_name)
    scale = mim.area_ff_um2 / kitlib.mim("typ", kit_name).area_ff_um2
    result = {}
    for code in V5_CODES:
        measured = figures[f"cdiff_{code}_pf"]
        model = hand_pf(size, code, mim.area_ff_um2, mim.fringe_ff_um)
        sizer = size.array_pf * (size.code0_scale + code * size.lsb_scale) * scale
        result[f"off_{code}_ff"] = (measured - model) * 1e3
        result[f"over_sizer_{code}_pct"] = (measured / sizer - 1) * 100
    return result


def switch_hand(size, corner, kit_name):
    """R/X of a unit switch from the 10/0.45 um reference, at the corner's MIM."""
    from coast_sizer.models import kitlib
    mim = kitlib.mim(corner.cap, kit_name)
    unit_f = (mim.area_ff_um2 * size.side_um ** 2 + 4 * mim.fringe_ff_um * size.side_um) * 1e-15
    resistance = RON_REF_OHM * RON_REF_W_UM / size.switch_w_um
    return resistance * 2 * math.pi * FREQUENCY_HZ * unit_f


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
BENCH = Path("benches") / "cap_array_ac.sp"
EXPECT = tuple(f"cdiff_{code}" for code in range(CODES)) + tuple(f"gdiff_{code}" for code in range(CODES)) \
    + tuple(f"ccm_{code}" for code in CM_CODES)


def _wrapper(name):
    # the bench instantiates one generic name for every array
    return ["* array under test", f".subckt cap_array {PORTS}", f"XARRAY {PORTS} {name}", ".ends cap_array"]


def jobs(design, name, netlist, corners, folder):
    from coast_sizer import spice
    from coast_sizer.cellbench import BenchError
    if not BENCH.is_file():
        raise BenchError(f"bench {BENCH} does not exist")
    body = BENCH.read_text()
    params = {"vcm": f"{design.vcm_out_v:g}"}
    return [spice.Run(Path(folder) / corner.name, body,
                      spice.header_lines(corner, netlist, params) + _wrapper(name), EXPECT)
            for corner in corners.values()]


def characterise(design, name, netlist, corners, folder, workers=2):
    from coast_sizer import spice
    from coast_sizer.cellbench import BenchError, within
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    size = sizes(design, name)
    results = spice.run_all(jobs(design, name, netlist.resolve(), corners, folder), workers)

    figures, checks = {}, []
    for corner, printed in zip(corners.values(), results):
        values, found = evaluate(size, corner, printed, design.kit)
        values.update(off_state(size, corner, values, design.kit))
        values["switch_ratio_hand"] = switch_hand(size, corner, design.kit)
        if corner.process == "ss":
            found.append(within(f"{corner.name} bit-4 switch R/X against the 10/0.45 um reference",
                                values["switch_ratio"], values["switch_ratio_hand"], SWITCH_HAND_PCT))
        figures[corner.name] = values
        checks += found
    (Path(folder) / "figures.json").write_text(json.dumps(figures, indent=1))
    return figures, checks


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot(design, name, folder, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from coast_sizer.cellbench import BenchError
    source = Path(folder) / "figures.json"
    if not source.is_file():
        raise BenchError(f"{source} does not exist; run the bench first")
    figures = json.loads(source.read_text())
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    codes = list(range(CODES))
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True, dpi=100,
                                       gridspec_kw={"height_ratios": [2, 1]})
    for corner, values in figures.items():
        cdiff = [values[f"cdiff_{code}_pf"] for code in codes]
        lsb = values["lsb_pf"]
        upper.plot(codes, cdiff, marker=".", label=corner)
        lower.plot(codes[1:], [((cdiff[c] - cdiff[c - 1]) / lsb - 1) * 100 for c in codes[1:]],
                   marker=".", label=corner)
    upper.set_ylabel("C differential (pF)")
    view = Path(folder).name.removeprefix(f"{name}_")
    upper.set_title(f"{name}, {view}, 1 MHz")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhline(STEP_PERCENT, color="grey", linewidth=0.8)
    lower.axhline(-STEP_PERCENT, color="grey", linewidth=0.8)
    lower.set_ylabel("step error (%)")
    lower.set_xlabel("trim code")
    lower.grid(alpha=0.3)
    fig.tight_layout()
    path = out_dir / f"{Path(folder).name}_codes.png"
    fig.savefig(path)
    plt.close(fig)
    return [path]
