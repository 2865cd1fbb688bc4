# ==============================================================================
# bias.py  PTAT reference, tail references and VCM generator
# ==============================================================================
import math
from dataclasses import dataclass
from pathlib import Path

from coast_sizer import spice
from coast_sizer.cellbench import BenchError, Check, _cell_lines, _finite, below, highest, within
from coast_sizer.design import DesignError
from coast_sizer.filter import cell
from coast_sizer.filter.emit import hbt_instance
from coast_sizer.models import gummel, kitlib

PORTS = "VBN VBI VBC VCM VDD VSS"

# ------------------------------------------------------------------------------
# Reference core
# ------------------------------------------------------------------------------
IREF_UA        = 5.0      # per core leg at tt
AREA_RATIO     = 8
ARRAY_SIDE     = 5        # HBT array with its dummy ring
UNIT_W_UM      = 1.0      # rppd width of Rp and the VCM units
CORE_PMOS      = {"w_um": 30.0, "l_um": 4.0, "ng": 2}
CORE_NMOS      = {"w_um": 25.0, "l_um": 5.0, "ng": 5}
PMOS_FINGER_UM = 15.0

# ------------------------------------------------------------------------------
# VCM generator
# ------------------------------------------------------------------------------
# VCM = k VBE + VCM_MIRROR VCM_PTAT_UNITS Iref Rp, k = 1 + R4/R5, all in Rp units
VCM_MIRROR     = 4
VCM_PTAT_UNITS = 2
VCM_BASE_UNITS = 21       # R5, base to VSS
VCM_VCE_V      = 1.0

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
START_PULLUP   = {"w_um": 0.5, "l_um": 40.0, "ng": 1}
START_SENSE    = {"w_um": 2.0, "l_um": 1.0, "ng": 1}
START_KICK     = {"w_um": 2.0, "l_um": 1.0, "ng": 1}

# ------------------------------------------------------------------------------
# Hand sizing
# ------------------------------------------------------------------------------
LN_RATIO = math.log(AREA_RATIO)


def _hbt_tt():
    return cell.processes()["tt"].hbt


def unit_length(nf):
    """Length of Rp for IREF_UA at tt with the fitted emission coefficient."""
    resistance = nf * cell.thermal_voltage(27.0) * LN_RATIO / (IREF_UA * 1e-6)
    return round(float(cell.rppd_length(resistance, UNIT_W_UM)), 2)


def vcm_top(design, hbt=None):
    """R4 over R5 that puts the hand VCM at the design's output common mode."""
    hbt = hbt or _hbt_tt()
    ptat = VCM_MIRROR * VCM_PTAT_UNITS * hbt.nf * cell.thermal_voltage(27.0) * LN_RATIO
    base_ohm = VCM_BASE_UNITS * hbt.nf * cell.thermal_voltage(27.0) * LN_RATIO / (IREF_UA * 1e-6)
    # VBE of the VCM device at its own current, by fixed point
    vbe = 0.7
    for _ in range(20):
        collector = VCM_MIRROR * IREF_UA * 1e-6 - vbe / base_ohm
        vbe = float(gummel.base_emitter_voltage(hbt, collector, VCM_VCE_V, 27.0))
    ratio = (design.vcm_out_v - ptat) / vbe - 1
    if ratio <= 0:
        raise DesignError(f"VCM of {design.vcm_out_v:g} V is below the PTAT part {ptat:.3f} V plus one VBE")
    return ratio


def top_chain(ratio, unit_l_um):
    """R4 as equal segments no longer than Rp: count and length."""
    total = ratio * VCM_BASE_UNITS * unit_l_um
    count = math.ceil(total / unit_l_um - 1e-9)
    return count, round(total / count, 2)


def mirror(current_ua):
    """PMOS output of the core mirror for a current, same L and finger width."""
    ratio = current_ua / IREF_UA
    width = CORE_PMOS["w_um"] * ratio
    fingers = max(1, round(width / PMOS_FINGER_UM))
    return {"w_um": round(width, 2), "l_um": CORE_PMOS["l_um"], "ng": fingers, "ratio": ratio}


def replicas(design):
    """Diode replicas of every tail, keyed by port: device, degeneration and current."""
    from coast_sizer.cells import node_load

    result = {}
    for port, role in (("VBN", "gm_cell"), ("VBI", "gm_int")):
        sizes = design.cell(role)
        result[port] = {
            "role": role,
            "w_um": sizes.tail_w_um, "l_um": sizes.tail_l_um, "ng": sizes.tail_ng,
            "rs_w_um": sizes.tail_rs_w_um, "rs_l_um": sizes.tail_rs_l_um,
            "current_ua": 2 * sizes.it_ua,
        }
    tail = node_load.cmfb_tail(design)
    result["VBC"] = {"role": "cmfb", **{key: tail[key] for key in
                     ("w_um", "l_um", "ng", "rs_w_um", "rs_l_um", "current_ua")}}
    return result


def sizes(design):
    hbt = _hbt_tt()
    unit = unit_length(hbt.nf)
    ratio = vcm_top(design, hbt)
    return {
        "unit_l_um": unit,
        "top_chain": top_chain(ratio, unit),
        "replicas":  replicas(design),
    }


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _um(value):
    return f"{value:g}u"


def _mos(model, instance, drain, gate, source, bulk, size):
    return (f"{instance} {drain} {gate} {source} {bulk} {model} "
            f"w={_um(size['w_um'])} l={_um(size['l_um'])} ng={size['ng']}")


def _pmos(instance, drain, gate, size):
    return _mos("sg13_hv_pmos", instance, drain, gate, "VDD", "VDD", size)


def _nmos(instance, drain, gate, source, size):
    return _mos("sg13_hv_nmos", instance, drain, gate, source, "VSS", size)


def _chain(prefix, top, bottom, count, length, inner):
    nets = [top] + [f"{inner}{k}" for k in range(1, count)] + [bottom]
    return [f"{prefix}{k} {nets[k - 1]} {nets[k]} VSS rppd w={_um(UNIT_W_UM)} l={_um(length)}"
            for k in range(1, count + 1)]


def lines(design, name="bias"):
    if name != "bias":
        raise DesignError(f"no bias cell '{name}'; the bias cell is 'bias'")
    chosen = sizes(design)
    unit = chosen["unit_l_um"]
    copies = chosen["replicas"]
    top_count, top_length = chosen["top_chain"]
    device = design.gm_cell
    hbt = hbt_instance(device)
    dummies = ARRAY_SIDE**2 - (AREA_RATIO + 1) - 1

    text = [
        f"* {name}.spice  delta-VBE/R reference, tail references and VCM",
        f"* Generated by coast-sizer netlist from {design.path.as_posix()}; do not edit.",
        "",
        f".subckt {name} {PORTS}",
        "",
        "* core mirrors",
        _pmos("XMP1", "NA", "VBP", CORE_PMOS),
        _pmos("XMP2", "VBP", "VBP", CORE_PMOS),
        _nmos("XMN1", "NA", "NA", "S1", CORE_NMOS),
        _nmos("XMN2", "VBP", "NA", "S8", CORE_NMOS),
        "",
        "* HBT core, 1 to 8",
        f"XQ1 S1 S1 VSS VSS {hbt}",
    ]
    text += [f"XQ8{k} C8 C8 VSS VSS {hbt}" for k in range(1, AREA_RATIO + 1)]
    text += [f"XRP S8 C8 VSS rppd w={_um(UNIT_W_UM)} l={_um(unit)}", "",
             f"* dummy ring: {dummies} shorted npn13G2 in the layout only"]

    text += ["", "* tail references"]
    for port, copy in copies.items():
        source = mirror(copy["current_ua"])
        text += [
            _pmos(f"XMO{port[-1]}", port, "VBP", source),
            _nmos(f"XMR{port[-1]}", port, port, f"SR{port[-1]}", copy),
            f"XRR{port[-1]} SR{port[-1]} VSS VSS rppd w={_um(copy['rs_w_um'])} l={_um(copy['rs_l_um'])}",
        ]

    text += ["", "* VCM generator", _pmos("XMOV", "VCM", "VBP", mirror(VCM_MIRROR * IREF_UA))]
    text += _chain("XRV", "VCM", "VX", VCM_PTAT_UNITS, unit, "VP")
    text += _chain("XRT", "VX", "VY", top_count, top_length, "VT")
    text += _chain("XRB", "VY", "VSS", VCM_BASE_UNITS, unit, "VB")
    text += [f"XQV VX VY VSS VSS {hbt}"]

    text += [
        "",
        "* start-up",
        _mos("sg13_hv_pmos", "XMS1", "SU", "VSS", "VDD", "VDD", START_PULLUP),
        _nmos("XMS2", "SU", "NA", "VSS", START_SENSE),
        _nmos("XMS3", "VBP", "SU", "VSS", START_KICK),
        "",
        f".ends {name}",
    ]
    return text


# ==============================================================================
# Benches
# ==============================================================================
BENCHES = Path("benches")

# ------------------------------------------------------------------------------
# Limits and bench conditions
# ------------------------------------------------------------------------------
IREF_PERCENT   = 5.0
TAIL_PERCENT   = 5.0
SUPPLY_PERCENT = 1.0
START_PERCENT  = 1.0
VCM_LOW_V      = 1.40
VCM_HIGH_V     = 1.50
IDD_MAX_UA     = 150.0
TAIL_DRAIN_V   = 0.6
RAMPS          = {"1us": 1e-6, "1ms": 1e-3}
SETTLE_S       = {"1us": 20e-6, "1ms": 100e-6}
START_LATE_S   = 50e-6    # after the ramp's end

DC_FIGURES = ("iref_ua", "iref_one_ua", "tail_vbn_ua", "tail_vbi_ua", "tail_vbc_ua", "idd_ua",
              "vbn", "vbi", "vbc", "vcm", "vna", "vbp", "vcm_vdd_low", "vcm_vdd_high", "iref_vdd_low", "iref_vdd_high",
              "vcm_cold", "vcm_hot", "iref_cold", "iref_hot")
START_FIGURES = ("start_s", "iref_final_ua", "vdd_final", "vbn_final", "vbi_final", "vbc_final", "vcm_final")


def inside(name, measured, low, high):
    measured = _finite(name, measured)
    return Check(name, measured, (low + high) / 2, f"between {low:g} and {high:g}", low <= measured <= high)


# ------------------------------------------------------------------------------
# Core HBT in either netlist
# ------------------------------------------------------------------------------
def _base_net(net):
    return net.lower().split("__")[0]


def core_hbts(netlist, name="bias"):
    """Instances of the 1:8 core: the single diode-connected HBT and the eight."""
    diodes = {}
    for line in _cell_lines(netlist, name):
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 6 and words[-1].lower() == "npn13g2":
            collector, base = _base_net(words[1]), _base_net(words[2])
            if collector == base and collector != "vss":
                diodes.setdefault(collector, []).append(words[0].lower())
    groups = sorted(diodes.values(), key=len)
    if [len(group) for group in groups] != [1, AREA_RATIO]:
        raise BenchError(f"{netlist}: no 1 to {AREA_RATIO} core of diode-connected npn13G2 "
                         f"(groups of {[len(group) for group in groups]})")
    return groups[0][0], sorted(groups[1])


# ------------------------------------------------------------------------------
# Hand values at a corner
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Passives:
    """The terms of cell.tail_current and cell.rppd_at at any corner of the kit."""
    temp_c: float
    rppd_sheet: float
    rppd_tc: tuple

    @property
    def vt(self):
        return cell.thermal_voltage(self.temp_c)


def passives(corner):
    temperature = kitlib.rppd_temperature()
    return Passives(corner.temp, kitlib.rppd_sheet(corner.res),
                    (temperature.tc1, temperature.tc2, temperature.tnom_c))


def hand_iref_ua(corner, unit_l_um):
    """VT ln 8 / Rp with Rp at the corner's sheet and temperature."""
    process = passives(corner)
    return process.vt * LN_RATIO / float(cell.rppd_at(process, UNIT_W_UM, unit_l_um)) * 1e6


def sizer_tails_ua(corner, copies):
    """Tail currents that the sizer assumes at the corner, from their tt values."""
    process = passives(corner)
    return {port: float(cell.tail_current(process, copy["current_ua"])) for port, copy in copies.items()}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _deck(name):
    path = BENCHES / name
    if not path.is_file():
        raise BenchError(f"bench {path} does not exist")
    return path.read_text()


def _named(core):
    single, eight = core
    names = [f"set qone = xdut.{single}"] + [f"set q{k} = xdut.{hbt}" for k, hbt in enumerate(eight, 1)]
    return [".control", *names, ".endc"]


def dc_params(copies):
    params = {"vdrain": f"{TAIL_DRAIN_V:g}"}
    for port, copy in copies.items():
        key = port[-1].lower()
        params.update({
            f"{key}_w":    _um(copy["w_um"]),
            f"{key}_l":    _um(copy["l_um"]),
            f"{key}_ng":   f"{copy['ng']}",
            f"{key}_rs_w": _um(copy["rs_w_um"]),
            f"{key}_rs_l": _um(copy["rs_l_um"]),
        })
    return params


def corner_jobs(netlist, corner, folder, copies, hbt, startup="bias_startup.sp", vsupply=None):
    folder = Path(folder) / corner.name
    jobs = [spice.Run(folder / "dc", _deck("bias_dc.sp"),
                      spice.header_lines(corner, netlist, dc_params(copies)) + _named(hbt), DC_FIGURES)]
    for ramp, seconds in RAMPS.items():
        params = {"tramp": f"{seconds:g}", "tsettle": f"{SETTLE_S[ramp]:g}",
                  "vsupply": f"{corner.vdd if vsupply is None else vsupply:g}"}
        jobs.append(spice.Run(folder / f"start_{ramp}", _deck(startup),
                              spice.header_lines(corner, netlist, params) + _named(hbt), START_FIGURES))
    return jobs


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def corner_checks(corner, values, hand_ua, tails_ua):
    name = corner.name
    checks = [within(f"{name} reference current against VT ln 8 / Rp", values["iref_ua"], hand_ua, IREF_PERCENT)]

    errors = {port: abs(values[f"tail_{port.lower()}_ua"] / tails_ua[port] - 1) for port in tails_ua}
    for port in tails_ua:
        checks.append(within(f"{name} {port} tail current against the sizer", values[f"tail_{port.lower()}_ua"],
                             tails_ua[port], TAIL_PERCENT))
    worst, _ = highest(errors)
    values["worst_tail"] = worst

    checks.append(inside(f"{name} VCM", values["vcm"], VCM_LOW_V, VCM_HIGH_V))
    checks.append(below(f"{name} bias supply current (uA)", values["idd_ua"], IDD_MAX_UA))
    for ramp, seconds in RAMPS.items():
        checks += start_checks(f"{name} {ramp} ramp", values, ramp, seconds, corner.vdd)
    return checks


def start_checks(label, values, ramp, seconds, vdd):
    """The ramp's end state against the operating point of the DC bench."""
    return [
        within(f"{label}: supply reached", values[f"{ramp}_vdd_final"], vdd, SUPPLY_PERCENT),
        within(f"{label}: reference started", values[f"{ramp}_iref_final_ua"], values["iref_ua"], START_PERCENT),
        below(f"{label}: start time after the ramp (s)", values[f"{ramp}_start_s"] - seconds, START_LATE_S),
    ]


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def characterise(design, name, netlist, corners, folder, workers=2):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    hbt = core_hbts(netlist, name)
    chosen = sizes(design)
    copies = chosen["replicas"]

    jobs = []
    for corner in corners.values():
        jobs += corner_jobs(netlist, corner, folder, copies, hbt)
    results = iter(spice.run_all(jobs, workers))

    figures, checks = {}, []
    for corner in corners.values():
        printed = next(results)
        values = {key: printed[key] for key in DC_FIGURES}
        for ramp in RAMPS:
            printed = next(results)
            values.update({f"{ramp}_{key}": printed[key] for key in START_FIGURES})
        hand_ua = hand_iref_ua(corner, chosen["unit_l_um"])
        tails_ua = sizer_tails_ua(corner, copies)
        values["hand_iref_ua"] = hand_ua
        values.update({f"sizer_tail_{port.lower()}_ua": value for port, value in tails_ua.items()})
        checks += corner_checks(corner, values, hand_ua, tails_ua)
        figures[corner.name] = values
    if "tt" in figures:
        for end in ("low", "high"):
            checks.append(inside(f"tt VCM at VDD {end}", figures["tt"][f"vcm_vdd_{end}"], VCM_LOW_V, VCM_HIGH_V))
    return figures, checks


# ------------------------------------------------------------------------------
# Start-up plots
# ------------------------------------------------------------------------------
WAVES = ("v(vdd)", "iref", "v(vcm)")
TIME_UNITS = {"1us": (1e-6, "µs"), "1ms": (1e-3, "ms")}


def plot(design, name, folder, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder, out_dir = Path(folder), Path(out_dir)
    if not folder.is_dir():
        raise BenchError(f"{folder} does not exist; run the benches first")
    corners = sorted(path.name for path in folder.iterdir() if (path / "start_1us" / "startup.txt").is_file())
    if not corners:
        raise BenchError(f"{folder} holds no start-up waveforms; run the benches first")
    out_dir.mkdir(parents=True, exist_ok=True)

    written = []
    for ramp, (scale, unit) in TIME_UNITS.items():
        figure, axes = pyplot.subplots(3, 1, figsize=(5.0, 5.2), sharex=True)
        for corner in corners:
            table = spice.read_table(folder / corner / f"start_{ramp}" / "startup.txt", WAVES)
            for axis, column in zip(axes, (1, 2, 3)):
                axis.plot(table[:, 0] / scale, table[:, column], linewidth=0.9, label=corner)
        for axis, title in zip(axes, ("VDD (V)", "Iref (µA)", "VCM (V)")):
            axis.set_ylabel(title, fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
        axes[2].axhspan(VCM_LOW_V, VCM_HIGH_V, color="0.85", zorder=0)
        axes[2].set_ylim(0, 1.7)
        axes[-1].set_xlabel(f"time ({unit})", fontsize=8)
        axes[0].legend(fontsize=6, ncol=2)
        axes[0].set_title(f"bias start-up, {ramp[:-2]} {unit} supply ramp", fontsize=9)
        figure.tight_layout()
        path = out_dir / f"{name}_startup_{ramp}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)
    return written
