# ==============================================================================
# gm_cell.py  gm_cell layout, common-centroid HBT pair
# ==============================================================================
import klayout.db as db

from coast_sizer import design as design_file
from coast_sizer.drawing import (ACTIV, CONT, CUT, ENDCAP, GATPOLY, HBT_B, HBT_C, HBT_PSD, HBT_TRANS, METAL1,
                                 METAL2, METAL4, METALS, RING_WIDTH, VIA, VIA2, VIA_SPACE, Canvas, around,
                                 hbt_psd_sheet, snap, um)
from coast_sizer.floorplan import hbt_array

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
settings    = globals()
output_path = settings["out"]
sizes       = design_file.load(settings.get("design", "design/lpf.json")).cell(settings.get("cell", "gm_cell"))
count       = int(settings.get("n", sizes.n))
cell_name   = settings.get("name", "gm_cell")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The pitches leave 0.24 um between the PCells' own p+ rings (Act.b is 0.21).
PITCH_X     = 6.55
PITCH_PAIR  = 6.5    # within a row pair, bases facing
PITCH_PAIRS = 7.4    # between row pairs, collectors facing
PITCH_OUTER = 7.4    # active row to dummy row

# routing, in the HBT frame
TRACK       = 0.4    # Metal2 tracks
EMITTER     = 0.5    # Metal3 tracks
STRAP       = 0.8    # Metal4 straps
STUB        = 0.3    # Metal1 stubs
DUMMY_TIE   = 0.7
C_NEAR      = 1.75
C_FAR       = 2.45
E_UPPER     = 0.45
E_LOWER     = -0.45
B_TRACK     = 0.5    # from the gap centre
B_SHIFT     = 0.5    # base stubs off the device centre
STRAP_SHIFT = 1.2    # straps off the side dummy centre

# guard ring
RING_MARGIN = 0.6

# degeneration, tail and tap
RE_GAP      = 1.0    # half gap at MID
RE_DROP     = 2.5
TAIL_DROP   = 3.5
RT_DROP     = 1.5
GATE_BAR    = 0.34
VBN_REACH   = 3.0
TAP_WIDTH   = 1.0
TAP_CLEAR   = 1.0    # tap to tail, Activ


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
canvas = Canvas(cell_name)
layout, top = canvas.layout, canvas.top
rect, fill, label, cuts = canvas.rect, canvas.fill, canvas.label, canvas.cuts
stack, pcell, place, boxes = canvas.stack, canvas.pcell, canvas.place, canvas.boxes


# ------------------------------------------------------------------------------
# HBT array
# ------------------------------------------------------------------------------
rows = hbt_array(count)
columns = len(rows[0])
column_x = [snap((j - (columns - 1) / 2) * PITCH_X) for j in range(columns)]
pairs = (len(rows) - 2) // 2
active_rows = range(1, len(rows) - 1)

# rows top first; sign -1 mirrors a row so its collectors face down
pitches  = ([PITCH_OUTER] + [PITCH_PAIR, PITCH_PAIRS] * pairs)[:-1] + [PITCH_OUTER]
offsets  = [sum(pitches[:row]) for row in range(len(rows))]
row_y    = [snap(offsets[-1] / 2 - offset) for offset in offsets]
row_sign = [-1] + [1, -1] * pairs + [1]
gap_y    = [(row_y[row] + row_y[row + 1]) / 2 for row in active_rows[::2]]

# tracks of a row by its sign, near the devices first
collector_nets = {1: ("OUTP", "OUTN"), -1: ("OUTN", "OUTP")}
emitter_nets   = {1: ("EP", "EN"), -1: ("EN", "EP")}
base_offset    = {"INP": B_TRACK, "INN": -B_TRACK}


def local(row, x, y):
    return x, row_y[row] + row_sign[row] * y


def local_box(row, x, box):
    x1, y1 = local(row, x + box[0], box[1])
    x2, y2 = local(row, x + box[2], box[3])
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


hbt = pcell("npn13G2", {"Nx": sizes.nx, "le": um(sizes.le_um), "we": um(sizes.we_um)})
for row in range(len(rows)):
    rotation = db.DTrans.M0 if row_sign[row] < 0 else db.DTrans.R0
    for x in column_x:
        place(hbt, db.DTrans(rotation, db.DVector(x, row_y[row])))

array_psd = db.DBox()
for row in range(len(rows)):
    for x in (column_x[0], column_x[-1]):
        array_psd += local_box(row, x, HBT_PSD)

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
ring_inner = array_psd.enlarged(RING_MARGIN, RING_MARGIN)
ring_outer, _ = canvas.guard_ring(ring_inner, RING_WIDTH, psd=False)

# pSD over ring and array, open at every TRANS window
hbt_psd_sheet(canvas, ring_outer,
              [local_box(row, x, HBT_TRANS) for row in range(len(rows)) for x in column_x])

# ------------------------------------------------------------------------------
# Dummy ties
# ------------------------------------------------------------------------------
half_tie = DUMMY_TIE / 2
for row, kinds in enumerate(rows):
    for column, kind in enumerate(kinds):
        if kind != "D":
            continue
        x = column_x[column]
        y = row_y[row]

        # collector, base and emitter shorted
        fill(METAL1, local_box(row, x, (-half_tie, HBT_B[1], half_tie, HBT_C[3])))

        # Straight on to the nearest ring side. A short row's extra dummy
        # sits next to the side dummy, so its tie runs through that one.
        if row == 0:
            rect(METAL1, x - half_tie, y, x + half_tie, ring_inner.top)
        elif row == len(rows) - 1:
            rect(METAL1, x - half_tie, ring_inner.bottom, x + half_tie, y)
        elif column < columns / 2:
            rect(METAL1, ring_inner.left, y - half_tie, x, y + half_tie)
        else:
            rect(METAL1, x, y - half_tie, ring_inner.right, y + half_tie)

# ------------------------------------------------------------------------------
# Active devices
# ------------------------------------------------------------------------------
strap_x = {
    "EP":   column_x[0] - STRAP_SHIFT,
    "OUTP": column_x[0] + STRAP_SHIFT,
    "OUTN": column_x[-1] - STRAP_SHIFT,
    "EN":   column_x[-1] + STRAP_SHIFT,
}
first_active = column_x[1] - STUB
last_active  = column_x[-2] + STUB
base_reach   = {(pair, net): [] for pair in range(pairs) for net in ("INP", "INN")}

for row in active_rows:
    sign = row_sign[row]
    pair = (row - 1) // 2
    for column, kind in enumerate(rows[row]):
        if kind == "D":
            continue
        x = column_x[column]
        side = 0 if kind == "A" else 1

        # collector stub to its track
        track = C_NEAR if collector_nets[sign][0] == ("OUTP", "OUTN")[side] else C_FAR
        fill(METAL1, local_box(row, x, (-STUB / 2, HBT_C[1], STUB / 2, track + STUB / 2)))
        stack(around(*local(row, x, track), STUB, STUB), 1, 2)

        # Base stubs of a pair's two rows are shifted apart, because both
        # stubs of a column cross the same gap.
        strip = local_box(row, x, HBT_B)
        base_x = x - sign * B_SHIFT
        net = ("INP", "INN")[side]
        bus_y = gap_y[pair] + base_offset[net]
        base_reach[pair, net].append(base_x)
        stub_end = bus_y - STUB / 2 if bus_y < strip.bottom else bus_y + STUB / 2
        rect(METAL1, base_x - STUB / 2, strip.center().y, base_x + STUB / 2, stub_end)
        stack(around(base_x, bus_y, STUB, STUB), 1, 2)

        # emitter pad to its own Metal3 track
        track = E_UPPER if emitter_nets[sign][0] == ("EP", "EN")[side] else E_LOWER
        cuts(VIA2, around(*local(row, x, track), STUB, STUB), VIA, VIA_SPACE, ENDCAP)

# collector and emitter tracks, each ending on its own strap
def track_to_strap(level, net, y, width):
    if net in ("OUTP", "EP"):
        rect(METALS[level - 1], strap_x[net] - STRAP / 2, y - width / 2, last_active, y + width / 2)
    else:
        rect(METALS[level - 1], first_active, y - width / 2, strap_x[net] + STRAP / 2, y + width / 2)
    stack(around(strap_x[net], y, STRAP, width), level, 4)


for row in active_rows:
    for net, track in zip(collector_nets[row_sign[row]], (C_NEAR, C_FAR)):
        track_to_strap(2, net, local(row, 0, track)[1], TRACK)
    for net, track in zip(emitter_nets[row_sign[row]], (E_UPPER, E_LOWER)):
        track_to_strap(3, net, local(row, 0, track)[1], EMITTER)

# Base tracks out through the ring. The stubs sit off the device centre, so
# a track is carried on to its outermost stub where that lies beyond the
# usual end.
for pair, y in enumerate(gap_y):
    inp = y + base_offset["INP"]
    inn = y + base_offset["INN"]
    inp_end = max([last_active] + [x + STUB / 2 for x in base_reach[pair, "INP"]])
    inn_end = min([first_active] + [x - STUB / 2 for x in base_reach[pair, "INN"]])
    rect(METAL2, ring_outer.left, inp - TRACK / 2, inp_end, inp + TRACK / 2)
    rect(METAL2, inn_end, inn - TRACK / 2, ring_outer.right, inn + TRACK / 2)

# base straps joining the row pairs, between the side straps
if pairs > 1:
    for net, x in (("INP", column_x[0]), ("INN", column_x[-1])):
        ends = [gap_y[0] + base_offset[net], gap_y[-1] + base_offset[net]]
        rect(METAL4, x - TRACK / 2, min(ends) - TRACK / 2, x + TRACK / 2, max(ends) + TRACK / 2)
        for y in gap_y:
            stack(around(x, y + base_offset[net], TRACK, TRACK), 2, 4)

# output straps from the top edge
lowest_collector = local(active_rows[-1], 0, C_FAR)[1] - TRACK / 2
for net in ("OUTP", "OUTN"):
    rect(METAL4, strap_x[net] - STRAP / 2, lowest_collector, strap_x[net] + STRAP / 2, ring_outer.top)

# ------------------------------------------------------------------------------
# Emitter degeneration
# ------------------------------------------------------------------------------
# The halves are one rppd turned horizontal, the right one its mirror image,
# so the inner ends meet at MID on the axis.
re_half = pcell("rppd", {"w": um(sizes.re_w_um), "l": um(sizes.re_l_um)})
re_bottom = snap(ring_outer.bottom - RE_DROP - sizes.re_w_um)
re_y = re_bottom + sizes.re_w_um / 2
re_left = db.DTrans(db.DTrans.R90, db.DVector(-RE_GAP, re_bottom))
re_right = db.DTrans(db.DTrans.M90) * re_left
emitter_top = max(local(row, 0, track)[1] for row in active_rows for track in (E_UPPER, E_LOWER))

heads = {}
for net, trans in (("EP", re_left), ("EN", re_right)):
    place(re_half, trans)
    inner, outer = sorted(boxes(re_half, METAL1, trans), key=lambda box: abs(box.center().x))
    heads[net] = inner

    # emitter strap down and across to the outer end
    x = strap_x[net]
    stack(outer, 1, 4)
    rect(METAL4, x - STRAP / 2, outer.bottom, x + STRAP / 2, emitter_top + EMITTER / 2)
    rect(METAL4, min(x - STRAP / 2, outer.left), outer.bottom, max(x + STRAP / 2, outer.right), outer.top)

# MID across the axis
rect(METAL1, heads["EP"].left, re_y - 0.3, heads["EN"].right, re_y + 0.3)

# ------------------------------------------------------------------------------
# Tail transistor
# ------------------------------------------------------------------------------
tail = pcell("nmosHV", {"w": um(sizes.tail_w_um), "l": um(sizes.tail_l_um), "ng": str(sizes.tail_ng)})
tail_activ = boxes(tail, ACTIV)[0]
tail_trans = db.DTrans(db.DVector(snap(-tail_activ.center().x), snap(re_bottom - TAIL_DROP - tail_activ.top)))
place(tail, tail_trans)
activ = tail_activ.transformed(tail_trans)
gates = sorted(boxes(tail, GATPOLY, tail_trans), key=lambda box: box.left)
strips = sorted(boxes(tail, METAL1, tail_trans), key=lambda box: box.left)
sources, drains = strips[0::2], strips[1::2]

# The PCell leaves the gates uncontacted. A poly bar joins their upper ends
# and stays below the top of the PCell's ThickGateOx.
gate_y = gates[0].top + GATE_BAR / 2
rect(GATPOLY, gates[0].left, gates[0].top, gates[-1].right, gates[0].top + GATE_BAR)
for gate in gates:
    fill(CONT, around(gate.center().x, gate_y, CUT, CUT))
vbn_end = activ.right + VBN_REACH
rect(METAL1, gates[0].left, gate_y - CUT / 2 - ENDCAP, vbn_end, gate_y + CUT / 2 + ENDCAP)

# drains up to MID on Metal2
drain_y = activ.top - 0.6
for strip in drains:
    stack(around(strip.center().x, drain_y, 0.29, TRACK), 1, 2)
rect(METAL2, drains[0].left - 0.1, drain_y - TRACK / 2, drains[-1].right + 0.1, drain_y + TRACK / 2)
rect(METAL2, -TRACK / 2, drain_y - TRACK / 2, TRACK / 2, re_y)
stack(around(0, re_y, TRACK, TRACK), 1, 2)

# sources joined under the channel
source_bar = rect(METAL1, sources[0].left, activ.bottom - 0.6, sources[-1].right, activ.bottom - 0.3)
for strip in sources:
    rect(METAL1, strip.left, source_bar.bottom, strip.right, activ.bottom)

# ------------------------------------------------------------------------------
# Tail degeneration, substrate tap and VSS
# ------------------------------------------------------------------------------
rt = pcell("rppd", {"w": um(sizes.tail_rs_w_um), "l": um(sizes.tail_rs_l_um)})
rt_bottom = snap(source_bar.bottom - RT_DROP - sizes.tail_rs_w_um)

# The tap sits over the left end, so a resistor shorter than the tail is
# wide moves left until the tap clears the tail.
unplaced = db.DTrans(db.DTrans.R90, db.DVector(0, rt_bottom))
left_end = min(boxes(rt, METAL1, unplaced), key=lambda box: box.left).center().x
tap_limit = activ.left - TAP_CLEAR - TAP_WIDTH / 2
rt_x = min(snap(sizes.tail_rs_l_um / 2), snap(tap_limit - left_end))
rt_trans = db.DTrans(db.DTrans.R90, db.DVector(rt_x, rt_bottom))
place(rt, rt_trans)
rt_vss, rt_st = sorted(boxes(rt, METAL1, rt_trans), key=lambda box: box.left)

# ST from the source bar to the right end
rect(METAL1, source_bar.right, source_bar.bottom, rt_st.right, source_bar.top)
rect(METAL1, rt_st.left, rt_st.bottom, rt_st.right, source_bar.top)

# tap beside the tail, over the left end
tap = pcell("ptap1", {"w": um(TAP_WIDTH), "l": um(activ.height())})
tap_activ = boxes(tap, ACTIV)[0]
tap_trans = db.DTrans(db.DVector(snap(rt_vss.center().x - tap_activ.center().x), snap(activ.bottom)))
place(tap, tap_trans)
tap_metal = boxes(tap, METAL1, tap_trans)[0]
tap_x = tap_metal.center().x
rect(METAL1, rt_vss.left, rt_vss.bottom, rt_vss.right, tap_metal.top)

# tap to the guard ring on Metal2
ring_y = ring_outer.bottom + RING_WIDTH / 2
stack(around(tap_x, tap_metal.top - 0.4, TRACK, 0.6), 1, 2)
rect(METAL2, tap_x - TRACK / 2, tap_metal.top - 0.4, tap_x + TRACK / 2, ring_y)
stack(around(tap_x, ring_y, TRACK, 0.6), 1, 2)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
label(METAL2, "INP",  ring_outer.left + 0.3,  gap_y[0] + base_offset["INP"])
label(METAL2, "INN",  ring_outer.right - 0.3, gap_y[0] + base_offset["INN"])
label(METAL4, "OUTP", strap_x["OUTP"],        ring_outer.top - 0.3)
label(METAL4, "OUTN", strap_x["OUTN"],        ring_outer.top - 0.3)
label(METAL1, "VBN",  vbn_end - 0.3,          gate_y)
label(METAL1, "VSS",  0,                      ring_outer.top - RING_WIDTH / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
size = canvas.write(output_path)
print(f"{cell_name}: N = {count}, {size.width():.2f} x {size.height():.2f} um")
