# ==============================================================================
# node_load.py  node load layout, rows of devices over one bus channel
# ==============================================================================
import klayout.db as db

from coast_sizer import design as design_file
from coast_sizer.cells import node_load
from coast_sizer.drawing import (ACTIV, CONT, CUT, ENDCAP, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL,
                                 VIA, VIA_SPACE, VIAS, Canvas, around, snap, um)

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
settings    = globals()
output_path = settings["out"]
cell_name   = settings.get("cell", "node_load1")
design      = design_file.load(settings.get("design", "design/lpf.json"))

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
DEVICE_GAP  = 2.0     # Activ to Activ within a row
ROW_GAP     = 4.0     # between rows
RES_GAP     = 2.0     # resistor inner ends off the axis
RES_PITCH   = 4.0     # resistor rows
TAP_WIDTH   = 1.0
TAP_GAP     = 2.0     # tap to device Activ
WELL_MARGIN = 1.0
OXIDE       = 0.7     # ThickGateOx beyond Activ

GATE_BAR    = 0.34
BAR_INSET   = 0.6     # source and drain bars inside the Activ
BAR         = 0.4     # Metal2 bars
PAD         = 0.4     # via stack pads
STRIP_PAD   = 0.29

WIRE        = 0.4     # Metal3 drops
WIRE_PITCH  = 0.9
BUS         = 0.5     # Metal4 buses
BUS_PITCH   = 1.2
BUS_MARGIN  = 2.0     # channel edge to the first bus

# rows top to bottom, each centred on the axis
ROWS = (
    ("resistor", ("XRLP", "XRLN")),
    ("resistor", ("XRR",)),
    ("pmos",     ("XMLP", "XMS", "XMR", "XMK", "XMLN")),
    ("channel",  ()),
    ("nmos",     ("XM1", "XM2", "XM4", "XM3")),
    ("nmos",     ("XMT1", "XMT2")),
    ("resistor", ("XRT1", "XRT2")),
)
PORTS = node_load.PORTS.split()

# The gate line G carries the pair's drain currents to the replica, and a
# differential output steers them in opposite senses. Where the load gates
# tap a wire that carries them, the two loads see different gate voltages,
# which lowered the extracted differential Rout by a third. G is therefore
# drawn as two buses: FORCE takes the drains, G the gates only, and they
# meet at one point on the axis, where the joined drains of the VCM-side
# pair devices drop.
GATE_NET    = "G"
FORCE       = "G force"
JOINED      = ("XM2", "XM4")

# In the same way the VDD ends of the load resistors have a bus of their
# own, which meets the VDD bus only on the axis: the other VDD currents
# (replica, sense diode, steering mirror) enter the VDD bus off the axis,
# and their drop along it put 17 nA of differential current (tt) into the
# extracted node_load1 with both outputs at VCM.
SUPPLY      = "VDD"
LOAD_SUPPLY = "VDD loads"
LOAD_HEADS  = ("XRLP", "XRLN")

# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
canvas = Canvas(cell_name)
layout, top = canvas.layout, canvas.top
rect, fill, label, cuts = canvas.rect, canvas.fill, canvas.label, canvas.cuts
stack, pcell, place, boxes = canvas.stack, canvas.pcell, canvas.place, canvas.boxes


# ------------------------------------------------------------------------------
# Devices from the netlist writer
# ------------------------------------------------------------------------------
def parse(lines):
    devices = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"model": nodes[-1], "nodes": nodes[:-1],
                             "params": {key: value.rstrip("u") for key, value in params.items()}}
    return devices


devices = parse(node_load.lines(design, cell_name))
terminals = []     # (net, level, box, fixed x or None)


def terminal(net, level, box, fixed=None):
    terminals.append((net, level, box, fixed))


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------
def mos_cell(name):
    device = devices[name]
    kind = "pmosHV" if device["model"] == "sg13_hv_pmos" else "nmosHV"
    params = device["params"]
    return pcell(kind, {"w": um(float(params["w"])), "l": um(float(params["l"])), "ng": params["ng"]})


drain_bars = {}     # the drain bars of JOINED, drawn without terminals


def draw_mos(name, cell, x_left, y_bottom):
    drain, gate, source, _ = devices[name]["nodes"]
    activ = boxes(cell, ACTIV)[0]
    trans = db.DTrans(db.DVector(snap(x_left - activ.left), snap(y_bottom - activ.bottom)))
    place(cell, trans)
    activ = activ.transformed(trans)
    gates = sorted(boxes(cell, GATPOLY, trans), key=lambda box: box.left)
    strips = sorted((box for box in boxes(cell, METAL1, trans) if box.height() >= activ.height() - 1e-6),
                    key=lambda box: box.left)

    # gate bar over the fingers and its Metal1 line
    gate_y = gates[0].top + GATE_BAR / 2
    rect(GATPOLY, gates[0].left, gates[0].top, gates[-1].right, gates[0].top + GATE_BAR)
    for finger in gates:
        fill(CONT, around(finger.center().x, gate_y, CUT, CUT))
    line = rect(METAL1, gates[0].left, gate_y - CUT / 2 - ENDCAP, gates[-1].right, gate_y + CUT / 2 + ENDCAP)

    # the stack's pad rises from the line, clear of the strips below
    terminal(gate, 1, db.DBox(line.left, line.bottom, line.right, line.bottom + PAD))

    # sources low and drains high on Metal2
    for strips_of, net, y in ((strips[0::2], source, activ.bottom + BAR_INSET),
                              (strips[1::2], drain, activ.top - BAR_INSET)):
        for strip in strips_of:
            fill(METAL1, around(strip.center().x, y, STRIP_PAD, BAR))
            cuts(VIAS[0], around(strip.center().x, y, STRIP_PAD, BAR), VIA, VIA_SPACE, ENDCAP)
        bar = rect(METAL2, strips_of[0].left - 0.1, y - BAR / 2, strips_of[-1].right + 0.1, y + BAR / 2)
        if net == GATE_NET and name in JOINED:
            drain_bars[name] = bar
        else:
            terminal(FORCE if net == GATE_NET else net, 2, bar)
    return activ


def draw_mos_row(names, y_top):
    cells = {name: mos_cell(name) for name in names}
    widths = {name: boxes(cell, ACTIV)[0].width() for name, cell in cells.items()}
    heights = {name: boxes(cell, ACTIV)[0].height() for name, cell in cells.items()}
    span = sum(widths.values()) + DEVICE_GAP * (len(names) - 1)
    x = -span / 2
    y_bottom = y_top - max(heights.values())
    region = db.DBox()
    for name in names:
        region += draw_mos(name, cells[name], x, y_top - heights[name])
        x += widths[name] + DEVICE_GAP
    fill((44, 0), region.enlarged(OXIDE, OXIDE))
    return region, y_bottom


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
def draw_resistor(name, trans):
    params = devices[name]["params"]
    cell = pcell("rppd", {"w": um(float(params["w"])), "l": um(float(params["l"]))})
    place(cell, trans)
    heads = sorted(boxes(cell, METAL1, trans), key=lambda box: box.left)
    return cell, heads


def draw_resistor_row(names, y_top):
    width = max(float(devices[name]["params"]["w"]) for name in names)
    y_bottom = snap(y_top - width - 0.5)
    placed = []
    if len(names) == 2:
        left = db.DTrans(db.DTrans.R90, db.DVector(-RES_GAP, y_bottom))
        placed = [(names[0], left), (names[1], db.DTrans(db.DTrans.M90) * left)]
    else:
        length = float(devices[names[0]]["params"]["l"])
        placed = [(names[0], db.DTrans(db.DTrans.R90, db.DVector(snap(length / 2), y_bottom)))]

    region = db.DBox()
    for name, trans in placed:
        cell, heads = draw_resistor(name, trans)
        region += cell.dbbox().transformed(trans)
        first, second = devices[name]["nodes"][:2]
        # The PCell's first pin is its lower head, which R90 turns to the right.
        right, left = heads[-1], heads[0]
        if trans.is_mirror():
            right, left = left, right
        for net, head in ((first, right), (second, left)):
            if net == SUPPLY and name in LOAD_HEADS:
                net = LOAD_SUPPLY
            terminal(net, 1, head, head.center().x)
    return region, y_bottom - 0.6


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
y = 0.0
pmos_region = channel = None
rows_drawn = []
for kind, names in ROWS:
    names = tuple(name for name in names if name in devices)
    if kind == "channel":
        channel_top = y
        y -= 2 * BUS_MARGIN + BUS_PITCH * 20
        channel = (y, channel_top)
        y -= ROW_GAP
        continue
    if kind == "resistor":
        region, y_bottom = draw_resistor_row(names, y)
    else:
        region, y_bottom = draw_mos_row(names, y)
        if kind == "pmos":
            pmos_region = region
    rows_drawn.append((kind, region))
    y = y_bottom - ROW_GAP

# The VCM-side drains are joined by one Metal2 bar across the gap between
# the two devices, which sit either side of the axis, and drop on the axis.
if set(drain_bars) != set(JOINED):
    raise RuntimeError(f"drains of {', '.join(JOINED)} on {GATE_NET} not found")
left_bar, right_bar = sorted(drain_bars.values(), key=lambda box: box.left)
joint = rect(METAL2, left_bar.right - BAR, left_bar.bottom, right_bar.left + BAR, left_bar.top)
if not joint.left < 0 < joint.right:
    raise RuntimeError("the joined drains do not straddle the axis")
terminal(FORCE, 2, joint, 0.0)

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# One n-well tap runs under the whole PMOS row, so every P+ Activ lies
# within the latch-up distance of it (LU.a), and one well covers both.
tap = pcell("ntap1", {"w": um(pmos_region.width()), "l": um(TAP_WIDTH)})
tap_activ = boxes(tap, ACTIV)[0]
trans = db.DTrans(db.DVector(snap(pmos_region.left - tap_activ.left),
                             snap(pmos_region.bottom - TAP_GAP - TAP_WIDTH - tap_activ.bottom)))
place(tap, trans)
terminal("VDD", 1, boxes(tap, METAL1, trans)[0])
fill(NWELL, (pmos_region + tap_activ.transformed(trans)).enlarged(WELL_MARGIN, WELL_MARGIN))

# substrate taps at both ends of every NMOS row
for kind, region in rows_drawn:
    if kind != "nmos":
        continue
    for side in (-1, 1):
        x = region.right + TAP_GAP if side > 0 else region.left - TAP_GAP - TAP_WIDTH
        tap = pcell("ptap1", {"w": um(TAP_WIDTH), "l": um(region.height())})
        tap_activ = boxes(tap, ACTIV)[0]
        trans = db.DTrans(db.DVector(snap(x - tap_activ.left), snap(region.bottom - tap_activ.bottom)))
        place(tap, trans)
        metal = boxes(tap, METAL1, trans)[0]
        terminal("VSS", 1, metal, metal.center().x)

# ------------------------------------------------------------------------------
# Bus channel
# ------------------------------------------------------------------------------
# Every net gets one Metal4 bus in the channel. Each terminal drops on
# Metal3 to its bus at an x that keeps clear of every other drop.
nets = []
for net, _, _, _ in terminals:
    if net not in nets:
        nets.append(net)
if len(nets) > 20:
    raise RuntimeError(f"{len(nets)} nets do not fit the channel")
bus_y = {net: snap(channel[1] - BUS_MARGIN - index * BUS_PITCH) for index, net in enumerate(nets)}

drops = []     # (net, x, low, high)
reach = {net: [] for net in nets}


def clear(net, x, low, high):
    # drops of one net keep the pitch too, or their gap is a notch (M3.b)
    return all(abs(other_x - x) >= WIRE_PITCH or other_high < low - PAD or other_low > high + PAD
               for _, other_x, other_low, other_high in drops)


def choose_x(net, box, fixed, low, high):
    if fixed is not None:
        if not clear(net, fixed, low, high):
            raise RuntimeError(f"drop of {net} at x = {fixed:.2f} collides with another net")
        return fixed
    start, end = box.left + PAD, box.right - PAD
    candidates = [snap(box.center().x)]
    x = start
    while x <= end + 1e-6:
        candidates.append(snap(x))
        x += 0.1
    candidates.sort(key=lambda value: abs(value - box.center().x))
    for x in candidates:
        if clear(net, x, low, high):
            return x
    raise RuntimeError(f"no free drop for {net} on {box}")


# the join of the load supply bus to the VDD bus, on the axis, before any drop
low, high = sorted((bus_y[LOAD_SUPPLY], bus_y[SUPPLY]))
drops.append((LOAD_SUPPLY, 0.0, low, high))
rect(METAL3, -WIRE / 2, low - PAD / 2, WIRE / 2, high + PAD / 2)
for net in (LOAD_SUPPLY, SUPPLY):
    stack(around(0.0, bus_y[net], WIRE, BUS), 3, 4)
    reach[net].append(0.0)

# fixed and narrow drops first, so that the free ones steer around them
order = sorted(range(len(terminals)),
               key=lambda index: (terminals[index][3] is None, terminals[index][2].width()))
for index in order:
    net, level, box, fixed = terminals[index]
    y_term = box.center().y
    # the axis drop of FORCE runs on to the G bus and joins it there
    joins = net == FORCE and fixed == 0.0
    ends = (y_term, bus_y[net], bus_y[GATE_NET]) if joins else (y_term, bus_y[net])
    low, high = min(ends), max(ends)
    x = choose_x(net, box, fixed, low, high)
    drops.append((net, x, low, high))
    reach[net].append(x)

    stack(around(x, y_term, PAD, PAD), level, 3)
    rect(METAL3, x - WIRE / 2, low - PAD / 2, x + WIRE / 2, high + PAD / 2)
    stack(around(x, bus_y[net], WIRE, BUS), 3, 4)
    if joins:
        stack(around(x, bus_y[GATE_NET], WIRE, BUS), 3, 4)
        reach[GATE_NET].append(x)

if [drop[1] for drop in drops if drop[0] == FORCE].count(0.0) != 1:
    raise RuntimeError(f"{FORCE} does not join {GATE_NET} on the axis")

for net in nets:
    left, right = min(reach[net]) - BUS, max(reach[net]) + BUS
    rect(METAL4, left, bus_y[net] - BUS / 2, right, bus_y[net] + BUS / 2)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
for net in PORTS:
    if net not in bus_y:
        raise RuntimeError(f"port {net} has no bus")
    label(METAL4, net, (min(reach[net]) + max(reach[net])) / 2, bus_y[net])

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
size = canvas.write(output_path)
print(f"{cell_name}: {len(devices)} devices, {len(nets)} nets, {size.width():.2f} x {size.height():.2f} um")
