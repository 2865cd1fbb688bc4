# ==============================================================================
# cap_array.py  capacitor array layout, common centroid with trim switches
# ==============================================================================
import klayout.db as db

from coast_sizer import design as design_file
from coast_sizer.cells import cap_array
from coast_sizer.drawing import (ACTIV, CONT, CUT, ENDCAP, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5,
                                 RING_WIDTH, TOPMETAL1, TOPVIA1, VIA, VIA_SPACE, VIAS, Canvas, around, snap, um)

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
settings    = globals()
output_path = settings["out"]
cell_name   = settings.get("cell", "cap_array_a1")
design      = design_file.load(settings.get("design", "design/lpf.json"))
sizes       = cap_array.sizes(design, cell_name)
side        = sizes.side_um

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
MIM_GAP      = 2.8     # MIM to MIM, so Metal5 plates keep 1.6 um
PLATE        = cap_array.PLATE_UM
CENTRE_GAP   = 8.8     # MIM to MIM across the vertical axis
PITCH        = side + MIM_GAP

# top plates and outputs
TM1_WIDTH    = 1.64
TV1_SIZE     = 0.42
PAD_HEIGHT   = 3.0
PAD_CLEAR    = 1.8     # centre pad to the MIM edge, a TM1 notch from the plate
TV1_SHIFT    = 0.7     # the two halves land above and below the row axis
STUB_WIDTH   = 0.62
SPINE_X      = 1.0
SPINE_WIDTH  = 1.0

# bottom plates
TRACK        = 0.4
MARGIN_PAD   = 0.4     # via stack in the plate's inner margin
FLOAT_Y      = (-1.2, -2.2)   # left and right floating tracks, from the row axis
OUTER_Y      = (-3.6, -2.9)   # the same for spares beyond the axis column, clear of its tracks
SHIELD       = 0.2     # Metal5 VSS between the plates

# dummy ties
TIE_VIA      = 1.3     # TopVia1 beyond the MIM edge
TIE_TM1      = 2.12
TIE_PLATE    = 2.8
BAR_NEAR     = 2.1     # VSS bars beyond the dummy MIM edge
BAR_FAR      = 3.1

# switch under each trim unit, from the plate's lower edge
VSS_Y        = 0.6
VSS_WIDTH    = 0.6
ACTIV_Y      = 1.6
GATE_BAR     = 0.34
BIT_TOP      = 0.6     # B4 line below the plate's upper edge
BIT_PITCH    = 0.8
BIT_WIDTH    = 0.3
STACK        = 0.4

# bit buses beside the array
BUS_GAP      = 1.0
BUS_PITCH    = 1.0
BUS_WIDTH    = 0.5
RING_MARGIN  = 1.0
JOIN_PITCH   = 1.0
SPINE_REACH  = 1.5
TAP_SIZE     = 1.0

# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
canvas = Canvas(cell_name)
layout, top = canvas.layout, canvas.top
rect, fill, label, cuts = canvas.rect, canvas.fill, canvas.label, canvas.cuts
stack, pcell, place, boxes = canvas.stack, canvas.pcell, canvas.place, canvas.boxes
VIA3, VIA4 = VIAS[2], VIAS[3]
ROWS = 2 * cap_array.ROWS_HALF
HALF = cap_array.COLUMNS_HALF


def column_x(sign, outward):
    return snap(sign * (CENTRE_GAP / 2 + side / 2 + outward * PITCH))


def row_y(row):
    return snap(((ROWS - 1) / 2 - row) * PITCH)


def unit_place(x, y):
    place(unit, db.DTrans(db.DVector(snap(x - side / 2), snap(y - side / 2))))


def span(pair, x1, x2, y, width):
    return rect(pair, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


unit = pcell("cmim", {"w": um(side), "l": um(side)})
placed = cap_array.units(sizes.spares)
outer = HALF             # the dummy column's outward index
mim_left_edge = column_x(-1, outer) - side / 2
mim_right_edge = column_x(1, outer) + side / 2
mim_top_edge = row_y(-1) + side / 2
mim_bottom_edge = row_y(ROWS) - side / 2

# ------------------------------------------------------------------------------
# Outline of bars, buses and guard ring
# ------------------------------------------------------------------------------
bar_x = {1: (mim_right_edge + BAR_NEAR, mim_right_edge + BAR_FAR),
         -1: (mim_left_edge - BAR_FAR, mim_left_edge - BAR_NEAR)}
bar_y = {1: (mim_top_edge + BAR_NEAR, mim_top_edge + BAR_FAR),
         -1: (mim_bottom_edge - BAR_FAR, mim_bottom_edge - BAR_NEAR)}
bus_x = {bit: snap(bar_x[1][1] + BUS_GAP + BUS_WIDTH / 2 + bit * BUS_PITCH) for bit in range(cap_array.BITS)}
ring_inner = db.DBox(-(bus_x[cap_array.BITS - 1] + BUS_WIDTH / 2 + RING_MARGIN), bar_y[-1][0] - RING_MARGIN,
                     bus_x[cap_array.BITS - 1] + BUS_WIDTH / 2 + RING_MARGIN, bar_y[1][1] + RING_MARGIN)
plate_half = side / 2 + PLATE


def bit_y(row, bit):
    return snap(row_y(row) + plate_half - BIT_TOP - (cap_array.BITS - 1 - bit) * BIT_PITCH)


def vss_y(row):
    return snap(row_y(row) - plate_half + VSS_Y)


# ------------------------------------------------------------------------------
# Active units
# ------------------------------------------------------------------------------
# Every trim unit half carries its own switch under its bottom plate, and
# every row runs all five bit lines and a VSS line with a tap under every
# unit, so each inner node sees the same wiring whatever its bit.
switch = pcell("nmosHV", {"w": um(sizes.switch_w_um), "l": um(sizes.switch_l_um), "ng": "1"})
switch_activ = boxes(switch, ACTIV)[0]
unit_tap = pcell("ptap1", {"w": um(TAP_SIZE), "l": um(VSS_WIDTH)})
unit_tap_activ = boxes(unit_tap, ACTIV)[0]

for u in placed:
    sign = 1 if u.column >= HALF else -1
    outward = u.column - HALF if sign > 0 else HALF - 1 - u.column
    x, y = column_x(sign, outward), row_y(u.row)
    unit_place(x, y)
    inner_edge = x - sign * side / 2
    tap_x = x + sign * (side / 2 - TAP_SIZE)
    place(unit_tap, db.DTrans(db.DVector(snap(tap_x - unit_tap_activ.center().x),
                                         snap(vss_y(u.row) - unit_tap_activ.center().y))))

    if u.kind in "FS":
        pad_x = inner_edge - sign * PLATE / 2
        track_y = snap(y + (FLOAT_Y if outward == 0 else OUTER_Y)[0 if sign < 0 else 1])
        stack(around(pad_x, track_y, MARGIN_PAD, MARGIN_PAD), 3, 5)
        spine = -SPINE_X if u.bottom == "OUTP" else SPINE_X
        span(METAL3, pad_x + sign * MARGIN_PAD / 2, spine - sign * SPINE_WIDTH / 2, track_y, TRACK)
        cuts(VIA3, around(spine, track_y, SPINE_WIDTH, TRACK), VIA, VIA_SPACE, ENDCAP)
    elif u.kind == "G":
        stack(around(x, vss_y(u.row), STACK, STACK), 1, 5)
    else:
        # switch mirrored on the left half
        mirror = db.DTrans.M90 if sign < 0 else db.DTrans.R0
        frame = db.DTrans(mirror, db.DVector(0, 0))
        local = switch_activ.transformed(frame)
        trans = db.DTrans(mirror, db.DVector(snap(x - local.center().x),
                                             snap(y - plate_half + ACTIV_Y - local.bottom)))
        place(switch, trans)
        activ = switch_activ.transformed(trans)
        gate = boxes(switch, GATPOLY, trans)[0]
        strips = sorted(boxes(switch, METAL1, trans), key=lambda box: sign * box.left)
        source, drain = strips[0], strips[1]

        # gate up to its bit line
        gate_y = gate.top + GATE_BAR / 2
        rect(GATPOLY, gate.left, gate.top, gate.right, gate.top + GATE_BAR)
        fill(CONT, around(gate.center().x, gate_y, CUT, CUT))
        half = CUT / 2 + ENDCAP
        line = bit_y(u.row, int(u.kind))
        rect(METAL1, gate.center().x - half, gate_y - half, gate.center().x + half, line + half)
        stack(around(gate.center().x, line, STACK, STACK), 1, 2)

        # drain up to the plate, source down to the VSS line
        stack(around(drain.center().x, activ.center().y, STACK, STACK), 1, 5)
        rect(METAL1, source.left, vss_y(u.row), source.right, activ.bottom)

# row lines from bus to bus
for row in range(ROWS):
    for bit in range(cap_array.BITS):
        span(METAL2, -bus_x[bit] - BUS_WIDTH / 2, bus_x[bit] + BUS_WIDTH / 2, bit_y(row, bit), BIT_WIDTH)
        for sign in (1, -1):
            stack(around(sign * bus_x[bit], bit_y(row, bit), BUS_WIDTH, BIT_WIDTH + 0.1), 2, 4)
    span(METAL1, ring_inner.left - RING_WIDTH / 2, ring_inner.right + RING_WIDTH / 2, vss_y(row), VSS_WIDTH)

# Metal5 shields in every plate gap, tied to the VSS bars at the ends
gap_x = [column_x(sign, outward) + sign * (side + MIM_GAP) / 2 for sign in (1, -1) for outward in range(HALF)]
gap_x += [column_x(sign, 0) - sign * (side + MIM_GAP) / 2 for sign in (1, -1)]
for x in gap_x:
    rect(METAL5, x - SHIELD / 2, row_y(-1), x + SHIELD / 2, row_y(ROWS))
for row in range(-1, ROWS):
    y = row_y(row) - PITCH / 2
    rect(METAL5, bar_x[-1][0], y - SHIELD / 2, bar_x[1][1], y + SHIELD / 2)
    for sign in (1, -1):
        stack(db.DBox(bar_x[sign][0], y - STACK, bar_x[sign][1], y + STACK), 4, 5)

# ------------------------------------------------------------------------------
# Top plates to the output spines
# ------------------------------------------------------------------------------
for row in range(ROWS):
    y = row_y(row)
    for sign in (1, -1):
        net = "OUTP" if (sign > 0) == (row < ROWS // 2) else "OUTN"
        far = column_x(sign, HALF - 1)
        pad_outer = sign * (CENTRE_GAP / 2 - PAD_CLEAR)
        pad_inner = pad_outer - sign * TM1_WIDTH
        span(TOPMETAL1, far, pad_outer, y, TM1_WIDTH)
        rect(TOPMETAL1, pad_inner, y - PAD_HEIGHT / 2, pad_outer, y + PAD_HEIGHT / 2)

        via_x = (pad_inner + pad_outer) / 2
        via_y = y + sign * TV1_SHIFT
        fill(TOPVIA1, around(via_x, via_y, TV1_SIZE, TV1_SIZE))
        spine = -SPINE_X if net == "OUTP" else SPINE_X
        toward = 1 if spine > via_x else -1
        span(METAL5, via_x - toward * STUB_WIDTH / 2, spine + toward * SPINE_WIDTH / 2, via_y, STUB_WIDTH)
        cuts(VIA4, around(spine, via_y, SPINE_WIDTH, STUB_WIDTH), VIA, VIA_SPACE, ENDCAP)

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------
# Both plates of a dummy go to VSS: the top plate through TopVia1 on an
# extension of its own bottom plate, the bottom plate to the VSS bars.
def dummy(x, y, dx, dy):
    unit_place(x, y)
    along = lambda distance: (x + dx * (side / 2 + distance), y + dy * (side / 2 + distance))
    if dx:
        rect(TOPMETAL1, x, y - TM1_WIDTH / 2, along(TIE_TM1)[0], y + TM1_WIDTH / 2)
        rect(METAL5, x, y - TM1_WIDTH / 2, along(TIE_PLATE)[0], y + TM1_WIDTH / 2)
        stack(db.DBox(min(along(BAR_NEAR)[0], along(TIE_PLATE)[0]), y - SPINE_WIDTH / 2,
                      max(along(BAR_NEAR)[0], along(TIE_PLATE)[0]), y + SPINE_WIDTH / 2), 4, 5)
    else:
        rect(TOPMETAL1, x - TM1_WIDTH / 2, y, x + TM1_WIDTH / 2, along(TIE_TM1)[1])
        rect(METAL5, x - TM1_WIDTH / 2, y, x + TM1_WIDTH / 2, along(TIE_PLATE)[1])
        stack(db.DBox(x - SPINE_WIDTH / 2, min(along(BAR_NEAR)[1], along(TIE_PLATE)[1]),
                      x + SPINE_WIDTH / 2, max(along(BAR_NEAR)[1], along(TIE_PLATE)[1])), 3, 5)
    fill(TOPVIA1, around(*along(TIE_VIA), TV1_SIZE, TV1_SIZE))


for sign in (1, -1):
    for outward in range(HALF + 1):
        x = column_x(sign, outward)
        dummy(x, row_y(-1), 0, 1)
        dummy(x, row_y(ROWS), 0, -1)
    for row in range(ROWS):
        dummy(column_x(sign, outer), row_y(row), sign, 0)

# side bars on Metal4, top and bottom bars on Metal3 out over the ring
for sign in (1, -1):
    rect(METAL4, bar_x[sign][0], bar_y[-1][0], bar_x[sign][1], bar_y[1][1])
    ring_x = sign * (ring_inner.right + RING_WIDTH / 2)
    for level in (1, -1):
        rect(METAL3, -ring_x - sign * RING_WIDTH / 2, bar_y[level][0], ring_x + sign * RING_WIDTH / 2,
             bar_y[level][1])
        stack(db.DBox(bar_x[sign][0], bar_y[level][0], bar_x[sign][1], bar_y[level][1]), 3, 4)
        stack(around(ring_x, sum(bar_y[level]) / 2, RING_WIDTH, BAR_FAR - BAR_NEAR), 1, 3)

# ------------------------------------------------------------------------------
# Guard ring, bit buses and output spines
# ------------------------------------------------------------------------------
ring_outer, _ = canvas.guard_ring(ring_inner, RING_WIDTH)

join_y = {bit: snap(ring_outer.top + JOIN_PITCH * (bit + 1)) for bit in range(cap_array.BITS)}
for bit in range(cap_array.BITS):
    for sign in (1, -1):
        x = sign * bus_x[bit]
        rect(METAL4, x - BUS_WIDTH / 2, bit_y(ROWS - 1, bit) - BIT_WIDTH, x + BUS_WIDTH / 2,
             join_y[bit] + BUS_WIDTH / 2)
        stack(around(x, join_y[bit], BUS_WIDTH, BUS_WIDTH), 3, 4)
    span(METAL3, -bus_x[bit] - BUS_WIDTH / 2, bus_x[bit] + BUS_WIDTH / 2, join_y[bit], BUS_WIDTH)

spine_top = join_y[cap_array.BITS - 1] + SPINE_REACH
spine_bottom = row_y(ROWS - 1) - PITCH / 2
for x in (-SPINE_X, SPINE_X):
    rect(METAL4, x - SPINE_WIDTH / 2, spine_bottom, x + SPINE_WIDTH / 2, spine_top)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
label(METAL4, "OUTP", -SPINE_X, spine_top - 0.5)
label(METAL4, "OUTN", SPINE_X, spine_top - 0.5)
for bit in range(cap_array.BITS):
    label(METAL3, f"B{bit}", -bus_x[bit] + 0.5, join_y[bit])
label(METAL1, "VSS", 0, ring_outer.bottom + RING_WIDTH / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
size = canvas.write(output_path)
print(f"{cell_name}: unit {side:.2f} um, {len(placed)} units with {2 * sizes.spares} spares, "
      f"{2 * (2 * HALF + 2) + 2 * ROWS} dummies, "
      f"{size.width():.2f} x {size.height():.2f} um")
