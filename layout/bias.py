# ==============================================================================
# bias.py  bias cell layout, HBT core, mirrors and channel
# ==============================================================================
import re

import klayout.db as db

from coast_sizer.drawing import (ACTIV, CONT, CUT, ENDCAP, GATPOLY, HBT_B, HBT_C, HBT_PSD, HBT_TRANS, METAL1,
                                 METAL2, METAL3, METAL4, METALS, NWELL, PSD, RING_WIDTH, VIA, VIA2, VIA_SPACE,
                                 Canvas, around, hbt_psd_sheet, snap, um)

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
settings    = globals()
output_path = settings["out"]
cell_name   = settings.get("cell", "bias")
netlist     = settings.get("netlist", f"cells/{cell_name}.spice")
THICK_OX    = (44, 0)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
HBT_PITCH_X = 6.55
HBT_PITCH_Y = 7.0
HBT_GRID    = ["DDDDD",
               "DAAAD",
               "VAQAD",
               "DAAAD",
               "DDDDD"]
DIODE_TIE   = (0.6, 0.9)     # Metal1 collector-base tie, x in the HBT frame
PIN_SHIFT   = 0.55           # collector and base stacks off the device centre
RING_MARGIN = 0.6
DUMMY_TIE   = 0.7

# wiring
PAD         = 0.44           # via stacks and verticals
SMALL_PAD   = (0.55, 0.29)   # stacks on the HBT bars
ROW_STRIP   = 0.5            # Metal3 emitter strips
TRACK       = 0.44
TRACK_PITCH = 1.0
GATE_BAR    = 0.34
DRAIN_BAR   = 0.4
DRAIN_INSET = 0.6
DRAIN_STEP  = 0.8            # second drain bar of a pair
SOURCE_GAP  = 0.3
SOURCE_BAR  = 0.3
SOURCE_PIN  = 1.0            # side source stack off the active

# interleaved pairs
NMOS_ORDER  = "ABBAABBAAB"
PMOS_ORDER  = "ABBA"
UNIT_GAP    = 0.5            # between the units of a pair
UNIT_PAD    = (0.36, 0.44)   # lone Metal2 pads need 0.144 um2 (M2.d)
UNIT_PSD    = (0.18, 0.4)    # the PCell's own pSD margins

# rows
RAIL        = 2.0
RAIL_LEFT   = 0.0
RING_BOTTOM = 0.2            # guard ring's lower side in the VSS rail
ROW_BASE    = 4.0
ELEMENT_GAP = 3.0
DEVICE_GAP  = 2.5
RES_PITCH   = 2.5
DUMMY_TIE_GAP = 0.5          # dummy strip tie beside its body
STUB_W      = 0.3
CHANNEL_GAP = 1.5
TAP_PITCH   = 6.0
WELL_MARGIN = 0.8


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_netlist(path, name):
    devices, inside = {}, False
    for raw in open(path).read().splitlines():
        line = raw.strip()
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return devices
        elif inside and line and not line.startswith("*"):
            params = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], **params}
    raise RuntimeError(f"{path} holds no complete subcircuit {name}")


def value_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise RuntimeError(f"not a length in um: {text!r}")
    return float(match.group(1))


# The sizes come from the committed netlist, because its writer needs the
# Gummel fit and scipy, which KLayout's Python lacks.
devices = read_netlist(netlist, cell_name)


def named(prefix):
    found = [name for name in devices if re.fullmatch(prefix + r"\d+", name)]
    return sorted(found, key=lambda name: int(name[len(prefix):]))


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
canvas = Canvas(cell_name)
layout, top = canvas.layout, canvas.top
rect, fill, label, cuts = canvas.rect, canvas.fill, canvas.label, canvas.cuts
stack, pcell, place, boxes = canvas.stack, canvas.pcell, canvas.place, canvas.boxes

lower_pins = []   # (net, x, y): Metal4 pad, riser goes up
upper_pins = []   # (net, x, y): Metal2 pad, drop goes down


def pin_up(net, x, y, level=1):
    stack(around(x, y, PAD, PAD), level, 4)
    lower_pins.append((net, x, y))


def pin_down(net, x, y, level=1):
    stack(around(x, y, PAD, PAD), min(level, 2), max(level, 2))
    upper_pins.append((net, x, y))


# ------------------------------------------------------------------------------
# MOS wiring
# ------------------------------------------------------------------------------
def mos(name, x_left, y_edge, toward):
    """One MOS with its channel-side active edge at y_edge, toward +1 when the channel lies above."""
    device = devices[name]
    kind = "pmosHV" if device["model"] == "sg13_hv_pmos" else "nmosHV"
    part = pcell(kind, {"w": um(value_um(device["w"])), "l": um(value_um(device["l"])), "ng": device["ng"]})
    activ = boxes(part, ACTIV)[0]
    shift_y = y_edge - (activ.top if toward > 0 else activ.bottom)
    trans = db.DTrans(db.DVector(snap(x_left - activ.left), snap(shift_y)))
    place(part, trans)
    activ = activ.transformed(trans)
    gates = sorted(boxes(part, GATPOLY, trans), key=lambda box: box.left)
    strips = sorted(boxes(part, METAL1, trans), key=lambda box: box.left)
    sources, drains = strips[0::2], strips[1::2]

    # gate bar on the channel side, inside the thick-oxide marker
    if toward > 0:
        poly = rect(GATPOLY, gates[0].left, gates[0].top, gates[-1].right, gates[0].top + GATE_BAR)
    else:
        poly = rect(GATPOLY, gates[0].left, gates[0].bottom - GATE_BAR, gates[-1].right, gates[0].bottom)
    gate_y = poly.center().y
    for gate in gates:
        fill(CONT, around(gate.center().x, gate_y, CUT, CUT))
    gate_left = min(gates[0].left, gates[0].center().x - PAD / 2)
    rect(METAL1, gate_left, gate_y - CUT / 2 - ENDCAP, gates[-1].right, gate_y + CUT / 2 + ENDCAP)

    # drains joined on Metal2 near the channel side
    inset = min(DRAIN_INSET, activ.height() / 2)
    drain_y = activ.top - inset if toward > 0 else activ.bottom + inset
    for strip in drains:
        stack(around(strip.center().x, drain_y, 0.29, DRAIN_BAR), 1, 2)
    rect(METAL2, drains[0].left - 0.1, drain_y - DRAIN_BAR / 2, drains[-1].right + 0.1, drain_y + DRAIN_BAR / 2)

    # sources joined on the far side
    if toward > 0:
        bar = rect(METAL1, sources[0].left, activ.bottom - SOURCE_GAP - SOURCE_BAR,
                   sources[-1].right, activ.bottom - SOURCE_GAP)
        for strip in sources:
            rect(METAL1, strip.left, bar.bottom, strip.right, activ.bottom)
    else:
        bar = rect(METAL1, sources[0].left, activ.top + SOURCE_GAP,
                   sources[-1].right, activ.top + SOURCE_GAP + SOURCE_BAR)
        for strip in sources:
            rect(METAL1, strip.left, activ.top, strip.right, bar.top)

    return {
        "gate": (gates[0].center().x, gate_y),
        "drain": (drains[-1].center().x, drain_y),
        "source_bar": bar,
        "activ": activ,
        "bbox": part.dbbox().transformed(trans),
    }


def pair(first, second, pattern, x_left, y_edge, toward, shared_source=False):
    """Two MOS of one size as interleaved single-finger units, A first and B second.

    A drains join on Metal2 and B drains on Metal3, whose bar lies nearer the
    channel, so the upper row's Metal2 drops pass it. Separate sources join
    on Metal1 beyond the active (A) and on Metal2 inside it (B).
    """
    size = devices[first]
    kind = "pmosHV" if size["model"] == "sg13_hv_pmos" else "nmosHV"
    fingers = int(size["ng"])
    if pattern.count("A") != fingers or pattern.count("B") != int(devices[second]["ng"]):
        raise RuntimeError(f"pattern {pattern} does not hold the fingers of {first} and {second}")
    unit = pcell(kind, {"w": um(value_um(size["w"]) / fingers), "l": um(value_um(size["l"])), "ng": "1"})
    unit_activ = boxes(unit, ACTIV)[0]
    pitch = snap(unit_activ.width() + UNIT_GAP)
    units = []
    for k, side in enumerate(pattern):
        shift_y = y_edge - (unit_activ.top if toward > 0 else unit_activ.bottom)
        trans = db.DTrans(db.DVector(snap(x_left + k * pitch - unit_activ.left), snap(shift_y)))
        place(unit, trans)
        source, drain = sorted(boxes(unit, METAL1, trans), key=lambda box: box.left)
        units.append((side, unit_activ.transformed(trans), boxes(unit, GATPOLY, trans)[0], source, drain))
    activ = db.DBox()
    for _, box, _, _, _ in units:
        activ += box
    gates = [gate for _, _, gate, _, _ in units]

    # one gate bar over every unit
    if toward > 0:
        poly = rect(GATPOLY, gates[0].left, gates[0].top, gates[-1].right, gates[0].top + GATE_BAR)
    else:
        poly = rect(GATPOLY, gates[0].left, gates[0].bottom - GATE_BAR, gates[-1].right, gates[0].bottom)
    gate_y = poly.center().y
    for gate in gates:
        fill(CONT, around(gate.center().x, gate_y, CUT, CUT))
    rect(METAL1, min(gates[0].left, gates[0].center().x - PAD / 2), gate_y - CUT / 2 - ENDCAP,
         gates[-1].right, gate_y + CUT / 2 + ENDCAP)
    fill(THICK_OX, activ.enlarged(0.62, 0.62))
    if kind == "pmosHV":
        fill(PSD, activ.enlarged(*UNIT_PSD))

    # drains: B on Metal3 next to the channel side, A on Metal2 behind it
    near = activ.top - DRAIN_INSET if toward > 0 else activ.bottom + DRAIN_INSET
    far = near - toward * DRAIN_STEP
    drain_y = {"A": far, "B": near} if toward < 0 else {"A": near, "B": far}
    drain_level = {"A": 2, "B": 3}
    drain_x = {}
    for side in "AB":
        strips = [drain for kind_here, _, _, _, drain in units if kind_here == side]
        for strip in strips:
            stack(around(strip.center().x, drain_y[side], *UNIT_PAD), 1, drain_level[side])
        rect(METALS[drain_level[side] - 1], strips[0].left - 0.1, drain_y[side] - DRAIN_BAR / 2,
             strips[-1].right + 0.1, drain_y[side] + DRAIN_BAR / 2)
        drain_x[side] = strips[-1].center().x

    # sources
    sources = {side: [source for kind_here, _, _, source, _ in units if kind_here == side] for side in "AB"}
    outer = sources["A"] + sources["B"] if shared_source else sources["A"]
    outer.sort(key=lambda box: box.left)
    if toward > 0:
        bar = rect(METAL1, outer[0].left, activ.bottom - SOURCE_GAP - SOURCE_BAR, outer[-1].right,
                   activ.bottom - SOURCE_GAP)
        for strip in outer:
            rect(METAL1, strip.left, bar.bottom, strip.right, activ.bottom)
    else:
        bar = rect(METAL1, outer[0].left, activ.top + SOURCE_GAP, outer[-1].right,
                   activ.top + SOURCE_GAP + SOURCE_BAR)
        for strip in outer:
            rect(METAL1, strip.left, activ.top, strip.right, bar.top)
    inner = None
    if not shared_source:
        source_y = activ.bottom + DRAIN_INSET if toward > 0 else activ.top - DRAIN_INSET
        for strip in sources["B"]:
            stack(around(strip.center().x, source_y, *UNIT_PAD), 1, 2)
        inner = rect(METAL2, sources["B"][0].left - 0.1, source_y - DRAIN_BAR / 2,
                     activ.right + SOURCE_PIN + PAD / 2, source_y + DRAIN_BAR / 2)

    return {
        "gate": (gates[0].center().x, gate_y),
        "drain_a": (drain_x["A"], drain_y["A"]),
        "drain_b": (drain_x["B"], drain_y["B"]),
        "source_bar": bar,
        "inner_source": inner,
        "activ": activ,
    }


def side_source(wired, net, side):
    """Source bar carried past one side of the device to a riser."""
    bar, activ = wired["source_bar"], wired["activ"]
    x = activ.left - SOURCE_PIN if side < 0 else activ.right + SOURCE_PIN
    rect(METAL1, min(x - PAD / 2, bar.left), bar.bottom, max(x + PAD / 2, bar.right), bar.top)
    pin_up(net, x, bar.center().y)
    return x


# ------------------------------------------------------------------------------
# HBT array
# ------------------------------------------------------------------------------
# The shorted dummies (D) are drawn here and left out of the schematic.
hbt_names = {"Q": ["XQ1"], "A": named("XQ8"), "V": ["XQV"]}
counts = {kind: "".join(HBT_GRID).count(kind) for kind in "QAV"}
for kind, names in hbt_names.items():
    if len(names) != counts[kind]:
        raise RuntimeError(f"{netlist}: {len(names)} HBTs of kind {kind}, the array holds {counts[kind]}")

columns, rows = len(HBT_GRID[0]), len(HBT_GRID)
hbt_params = devices["XQ1"]
hbt = pcell("npn13G2", {"Nx": int(hbt_params["Nx"]), "le": um(value_um(hbt_params["le"])),
                        "we": um(value_um(hbt_params["we"]))})

# array placed so that the ring's lower side lies in the rail
span_y = (rows - 1) * HBT_PITCH_Y
ring_pad = RING_MARGIN + RING_WIDTH
array_left = RAIL_LEFT + ring_pad - HBT_PSD[0]
array_bottom = RING_BOTTOM + ring_pad - HBT_PSD[1]
column_x = [snap(array_left + j * HBT_PITCH_X) for j in range(columns)]
row_y = [snap(array_bottom + span_y - i * HBT_PITCH_Y) for i in range(rows)]


def frame(row, column, box):
    return db.DBox(column_x[column] + box[0], row_y[row] + box[1], column_x[column] + box[2], row_y[row] + box[3])


for row in range(rows):
    for column in range(columns):
        place(hbt, db.DTrans(db.DVector(column_x[column], row_y[row])))

array_psd = frame(0, 0, HBT_PSD) + frame(rows - 1, columns - 1, HBT_PSD)
ring_inner = array_psd.enlarged(RING_MARGIN, RING_MARGIN)
ring_outer, _ = canvas.guard_ring(ring_inner, RING_WIDTH, psd=False)

hbt_psd_sheet(canvas, ring_outer, [frame(row, column, HBT_TRANS) for row in range(rows) for column in range(columns)])

# dummy ties to the nearest ring side
half_tie = DUMMY_TIE / 2
for row, kinds in enumerate(HBT_GRID):
    for column, kind in enumerate(kinds):
        if kind != "D":
            continue
        x, y = column_x[column], row_y[row]
        rect(METAL1, x - half_tie, y + HBT_B[1], x + half_tie, y + HBT_C[3])
        if row == 0:
            rect(METAL1, x - half_tie, y, x + half_tie, ring_inner.top)
        elif row == rows - 1:
            rect(METAL1, x - half_tie, ring_inner.bottom, x + half_tie, y)
        elif column == 0:
            rect(METAL1, ring_inner.left, y - half_tie, x, y + half_tie)
        else:
            rect(METAL1, x, y - half_tie, ring_inner.right, y + half_tie)


def bar_stack(x, y, low, high):
    stack(around(x, y, *SMALL_PAD), low, high)


# Stacks sit off the bar centres, away from the emitter's Metal2, which
# needs 0.24 um beside a wide line (M2.e).
collector_y = HBT_C[1] + SMALL_PAD[1] / 2
base_y = HBT_B[3] - SMALL_PAD[1] / 2

# emitters of the active rows to VSS on Metal3 strips
for row in range(1, rows - 1):
    y = row_y[row]
    for column, kind in enumerate(HBT_GRID[row]):
        if kind != "D":
            cuts(VIA2, around(column_x[column], y, 0.3, 0.3), VIA, VIA_SPACE, ENDCAP)
    rect(METAL3, ring_outer.left, y - ROW_STRIP / 2, ring_outer.right, y + ROW_STRIP / 2)
    for x in (ring_outer.left + RING_WIDTH / 2, ring_outer.right - RING_WIDTH / 2):
        stack(around(x, y, RING_WIDTH, ROW_STRIP), 1, 3)

# diode ties of the core
for row, kinds in enumerate(HBT_GRID):
    for column, kind in enumerate(kinds):
        if kind in "QA":
            x, y = column_x[column], row_y[row]
            rect(METAL1, x + DIODE_TIE[0], y + HBT_B[1], x + DIODE_TIE[1], y + HBT_C[3])

# C8: Metal2 along the collectors of the upper and lower core rows, Metal4 straps down the sides
for row in (1, rows - 2):
    y = row_y[row] + collector_y
    left, right = column_x[1], column_x[columns - 2]
    rect(METAL2, left + HBT_C[0], y - SMALL_PAD[1] / 2, right + HBT_C[2], y + SMALL_PAD[1] / 2)
    for column in range(1, columns - 1):
        bar_stack(column_x[column] - PIN_SHIFT, y, 1, 2)
for column in (1, columns - 2):
    x = column_x[column] - PIN_SHIFT
    for row in (1, rows - 2):
        bar_stack(x, row_y[row] + collector_y, 2, 4)
    bar_stack(x, row_y[2] + collector_y, 1, 4)
    rect(METAL4, x - SMALL_PAD[0] / 2, row_y[rows - 2] + collector_y - SMALL_PAD[1] / 2,
         x + SMALL_PAD[0] / 2, row_y[1] + collector_y + SMALL_PAD[1] / 2)
lower_pins.append(("C8", column_x[1] - PIN_SHIFT, row_y[1] + collector_y))

# S1 from the centre device
bar_stack(column_x[2] - PIN_SHIFT, row_y[2] + collector_y, 1, 4)
lower_pins.append(("S1", column_x[2] - PIN_SHIFT, row_y[2] + collector_y))

# VCM device: collector VX, base VY
bar_stack(column_x[0] - PIN_SHIFT, row_y[2] + collector_y, 1, 4)
bar_stack(column_x[0] + PIN_SHIFT, row_y[2] + base_y, 1, 4)
lower_pins.append(("VX", column_x[0] - PIN_SHIFT, row_y[2] + collector_y))
lower_pins.append(("VY", column_x[0] + PIN_SHIFT, row_y[2] + base_y))

cursor = ring_outer.right + ELEMENT_GAP
lower_top = ring_outer.top

# ------------------------------------------------------------------------------
# Resistor bank: Rp, then the VCM chain VCM - VX - VY - VSS
# ------------------------------------------------------------------------------
bank = ["XRP"] + named("XRV") + named("XRT") + named("XRB")
bank_top = ROW_BASE + max(value_um(devices[name]["l"]) for name in bank) + 0.5
heads = []
for index, name in enumerate(bank):
    width, length = value_um(devices[name]["w"]), value_um(devices[name]["l"])
    strip = pcell("rppd", {"w": um(width), "l": um(length)})
    trans = db.DTrans(db.DVector(snap(cursor + 0.75 + (index + 1) * RES_PITCH), snap(bank_top - length)))
    place(strip, trans)
    low, high = sorted(boxes(strip, METAL1, trans), key=lambda box: box.bottom)
    heads.append((low, high))

# A shorted dummy strip at each end of the bank, tied on its outer side and
# to the rail; LVS drops shorted dummies.
unit = pcell("rppd", {"w": um(value_um(devices["XRP"]["w"])), "l": um(value_um(devices["XRP"]["l"]))})
for index, side in ((0, -1), (len(bank) + 1, 1)):
    trans = db.DTrans(db.DVector(snap(cursor + 0.75 + index * RES_PITCH),
                                 snap(bank_top - value_um(devices["XRP"]["l"]))))
    place(unit, trans)
    low, high = sorted(boxes(unit, METAL1, trans), key=lambda box: box.bottom)
    x = low.left - DUMMY_TIE_GAP if side < 0 else low.right + DUMMY_TIE_GAP
    rect(METAL1, min(x, low.left), low.bottom, max(x, low.right), low.top)
    rect(METAL1, min(x, high.left), high.bottom, max(x, high.right), high.top)
    rect(METAL1, x - side * STUB_W, RAIL - 0.5, x, high.top)

# Rp: S8 on top, C8 from below round its left side
rp_low, rp_high = heads[0]
pin_up("S8", rp_high.center().x, rp_high.center().y)
c8_x = rp_low.left - 0.6
stack(around(rp_low.center().x, rp_low.center().y, PAD, PAD), 1, 4)
rect(METAL4, c8_x - PAD / 2, rp_low.center().y - PAD / 2, rp_low.center().x, rp_low.center().y + PAD / 2)
stack(around(c8_x, rp_low.center().y, PAD, PAD), 4, 4)
lower_pins.append(("C8", c8_x, rp_low.center().y))

# serpentine of the VCM chain, first strip's top at VCM
chain = heads[1:]
for k in range(len(chain) - 1):
    ends = (chain[k][0], chain[k + 1][0]) if k % 2 == 0 else (chain[k][1], chain[k + 1][1])
    rect(METAL1, ends[0].left, max(ends[0].bottom, ends[1].bottom), ends[1].right, min(ends[0].top, ends[1].top))
pin_up("VCM", chain[0][1].center().x, chain[0][1].center().y)
vx_index = len(named("XRV")) - 1
vy_index = vx_index + len(named("XRT"))
for net, k in (("VX", vx_index), ("VY", vy_index)):
    x = (chain[k][1].center().x + chain[k + 1][1].center().x) / 2
    pin_up(net, x, chain[k][1].center().y)
if len(chain) % 2 == 0:
    raise RuntimeError("the VCM chain must end at the bottom, on VSS")
end = chain[-1][0]
rect(METAL1, end.left, RAIL - 0.5, end.right, end.top)
cursor = heads[-1][1].right + RES_PITCH + ELEMENT_GAP
lower_top = max(lower_top, bank_top + 1.0)


# ------------------------------------------------------------------------------
# NMOS devices
# ------------------------------------------------------------------------------
def degeneration(name, x_left, y_bottom):
    """A degeneration rppd turned horizontal; returns its left and right heads."""
    width, length = value_um(devices[name]["w"]), value_um(devices[name]["l"])
    part = pcell("rppd", {"w": um(width), "l": um(length)})
    trans = db.DTrans(db.DTrans.R90, db.DVector(0, 0))
    body = part.dbbox().transformed(trans)
    trans = db.DTrans(db.DTrans.R90, db.DVector(snap(x_left - body.left), snap(y_bottom - body.bottom)))
    place(part, trans)
    return sorted(boxes(part, METAL1, trans), key=lambda box: box.left), part.dbbox().transformed(trans)


nmos_edge = ROW_BASE + 9.0    # channel-side active edge of every NMOS

# core pair interleaved: S1 leaves on the left, S8 on the right
core = pair("XMN1", "XMN2", NMOS_ORDER, cursor + SOURCE_PIN + PAD, nmos_edge, +1)
side_source(core, "S1", -1)
pin_up("S8", core["activ"].right + SOURCE_PIN, core["inner_source"].center().y, level=2)
pin_up("NA", *core["gate"])
pin_up("NA", *core["drain_a"], level=2)
pin_up("VBP", *core["drain_b"], level=3)
cursor = core["activ"].right + SOURCE_PIN + PAD + ELEMENT_GAP

# tail replicas over their degeneration
for port in ("N", "I", "C"):
    resistor = f"XRR{port}"
    heads_x, body = degeneration(resistor, cursor, ROW_BASE)
    wired = mos(f"XMR{port}", cursor, nmos_edge, +1)
    bar = wired["source_bar"]
    left, right = heads_x
    rect(METAL1, left.left, left.bottom, left.right, bar.top)
    rect(METAL1, min(left.left, bar.left), bar.bottom, max(left.right, bar.right), bar.top)
    rect(METAL1, right.left, RAIL - 0.5, right.right, right.top)
    net = f"VB{port}"
    pin_up(net, *wired["gate"])
    pin_up(net, *wired["drain"], level=2)
    cursor = max(body.right, wired["bbox"].right) + ELEMENT_GAP

# start-up sense and kick, sources on the rail
for name, gate_net, drain_net in (("XMS2", "NA", "SU"), ("XMS3", "SU", "VBP")):
    wired = mos(name, cursor, nmos_edge, +1)
    bar = wired["source_bar"]
    rect(METAL1, bar.left, RAIL - 0.5, bar.right, bar.top)
    pin_up(gate_net, *wired["gate"])
    pin_up(drain_net, *wired["drain"], level=2)
    cursor = wired["bbox"].right + ELEMENT_GAP

# VSS riser for the channel
vss_x = cursor
pin_up("VSS", vss_x, RAIL / 2)
rail_right = vss_x + 2.0

lower_top = max([lower_top] + [y for _, _, y in lower_pins]) + CHANNEL_GAP

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
nets = ["VSS", "C8", "S1", "S8", "NA", "VX", "VY", "VCM", "SU", "VBN", "VBI", "VBC", "VBP"]
track_y = {net: snap(lower_top + k * TRACK_PITCH) for k, net in enumerate(nets)}
channel_top = track_y[nets[-1]] + CHANNEL_GAP

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------
pmos_edge = channel_top + 1.0
order = ["XMS1", "XMOC", "XMON", "XMP", "XMOI", "XMOV"]
cursor = RAIL_LEFT + 1.0
placed = []
for name in order:
    if name == "XMP":
        wired = pair("XMP1", "XMP2", PMOS_ORDER, cursor, pmos_edge, -1, shared_source=True)
        pin_down("VBP", *wired["gate"])
        pin_down("NA", *wired["drain_a"], level=2)
        pin_down("VBP", *wired["drain_b"], level=3)
        wired["bbox"] = wired["activ"].enlarged(0.62, 0.62)
    else:
        wired = mos(name, cursor, pmos_edge, -1)
        pin_down(devices[name]["nets"][1], *wired["gate"])
        pin_down(devices[name]["nets"][0], *wired["drain"])
    placed.append(wired)
    cursor = wired["activ"].right + DEVICE_GAP

pmos_box = db.DBox()
for wired in placed:
    pmos_box += wired["bbox"]
thick = db.DBox()
for wired in placed:
    thick += wired["activ"].enlarged(0.62, 0.62)
fill(THICK_OX, thick)

# VDD rail with n-well taps, sources up to it
vdd_bottom = snap(max(wired["source_bar"].top for wired in placed) + 1.5)
vdd_top = vdd_bottom + RAIL
right_edge = max(rail_right, pmos_box.right + 1.0)
rect(METAL1, RAIL_LEFT, vdd_bottom, right_edge, vdd_top)
for wired in placed:
    bar = wired["source_bar"]
    rect(METAL1, bar.left, bar.bottom, bar.right, vdd_bottom)
tap = pcell("ntap1", {"w": um(1.0), "l": um(1.0)})
tap_activ = boxes(tap, ACTIV)[0]
x = RAIL_LEFT + 2.0
while x < right_edge - 2.0:
    place(tap, db.DTrans(db.DVector(snap(x - tap_activ.center().x), snap(vdd_bottom + RAIL / 2 - tap_activ.center().y))))
    x += TAP_PITCH
well = db.DBox(RAIL_LEFT - 0.5, pmos_box.bottom, right_edge + 0.5, vdd_top + 0.5)
fill(NWELL, well + pmos_box.enlarged(WELL_MARGIN - 0.62, WELL_MARGIN - 0.62))

# VSS rail with substrate taps clear of the guard ring
rect(METAL1, RAIL_LEFT, 0, right_edge, RAIL)
ptap = pcell("ptap1", {"w": um(1.0), "l": um(1.0)})
ptap_activ = boxes(ptap, ACTIV)[0]
x = ring_outer.right + 3.0
while x < right_edge - 1.0:
    place(ptap, db.DTrans(db.DVector(snap(x - ptap_activ.center().x), snap(RAIL / 2 - ptap_activ.center().y))))
    x += TAP_PITCH

# ------------------------------------------------------------------------------
# Channel tracks and risers
# ------------------------------------------------------------------------------
reach = {net: [] for net in nets}
for net, x, y in lower_pins:
    ty = track_y[net]
    rect(METAL4, x - PAD / 2, y, x + PAD / 2, ty + PAD / 2)
    stack(around(x, ty, PAD, PAD), 3, 4)
    reach[net].append(x)
for net, x, y in upper_pins:
    ty = track_y[net]
    rect(METAL2, x - PAD / 2, ty - PAD / 2, x + PAD / 2, y)
    stack(around(x, ty, PAD, PAD), 2, 3)
    reach[net].append(x)
for net, xs in reach.items():
    if len(xs) < 2:
        raise RuntimeError(f"net {net} reaches the channel once")
    rect(METAL3, min(xs) - PAD / 2, track_y[net] - TRACK / 2, max(xs) + PAD / 2, track_y[net] + TRACK / 2)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
for port in ("VBN", "VBI", "VBC", "VCM"):
    label(METAL3, port, min(reach[port]), track_y[port])
label(METAL1, "VDD", RAIL_LEFT + 1.0, vdd_bottom + RAIL / 2)
label(METAL1, "VSS", right_edge - 1.0, RAIL / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
size = canvas.write(output_path)
print(f"{cell_name}: {size.width():.2f} x {size.height():.2f} um")
