import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")
if not os.path.isdir(os.path.join(kit, "sg13g2_pycell_lib")):
    sys.exit(f"shrike_core.py: no IHP SG13G2 PCell library at {kit} (set PDK_ROOT)")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopVia1": (125, 0),
    "TopMetal2": (134, 0), "TopVia2": (133, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("shrike_core")
cache = {}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hwire(layer, x1, x2, y, width=0.2):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.2):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", params)
    return cache[key]


def place(cell, x, y, flip=False, rotate=0):
    trans = db.Trans(rotate, flip, um(x), um(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def via(x, y, bottom, upper):
    """Via stack from one metal to another, with pads on the layers between."""
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)
    if bottom == "GatPoly":
        return
    last = METALS.index(upper) if upper in METALS else len(METALS)
    for layer in METALS[METALS.index(bottom) + 1:last]:
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    rect(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(layout.layer(number, 25)).insert(db.Text(name, um((x1 + x2) / 2), um((y1 + y2) / 2)))


def ptap_frame(x1, y1, x2, y2, columns=()):
    """Substrate ring of 0.78 um ptaps whose Activ spans x1..x2 by y1..y2, with extra
    columns at the x given. The sides abut, and Metal1 patches join their pads."""
    side = 0.78
    length = x2 - x1
    place(pcell("ptap1", w=f"{length:.2f}u", l=f"{side}u"), x1, y1)
    place(pcell("ptap1", w=f"{length:.2f}u", l=f"{side}u"), x1, y2 - side)
    height = y2 - y1 - 2 * side
    column = pcell("ptap1", w=f"{side}u", l=f"{height:.2f}u")
    for x in (x1, *columns, x2 - side):
        place(column, x, y1 + side)
        for y in (y1 + side, y2 - side):
            rect("Metal1", x + 0.14, y - 0.4, x + side - 0.14, y + 0.4)


# FLOORPLAN
# The mirror array sits in its VDD guard ring at the bottom with the capacitor on its
# left. The string and the pairs share the upper half inside one substrate ring, and
# vertical Metal3 trunks on the right join them.
ARRAY_X, RAIL0 = 21.0, 3.3
COLUMN = 11.0            # nmosHV 3u/10u is 10.68 um of Activ
RAIL = 8.76              # substrate rail pitch, two mirrored rows between rails
COLUMNS, ROWS = 10, 18   # 8 x 16 units inside the dummy ring
ARRAY_WIDTH = COLUMN * (COLUMNS - 1) + 10.68
ARRAY_TOP = RAIL0 + RAIL * ROWS / 2
GUARD = 1.6              # guard Activ from the array's Activ, nBuLay 1.36 um from N+ (NBL.e)
PAIRS_X, PAIRS_Y = 70.0, 89.0
PAIR_ROW = 9.6           # wells of different tails, nBuLay of the tap 2.2 um from the next well
PAIR_DEVICE = 9.8        # pmosHV 5u/8.5u wells abut
PAIR_WIDTH = PAIR_DEVICE * 6 - 0.62
STRING_X = 2.5
STRING_PITCH = PAIR_ROW / 2
RES_L = 63.02
RING_LOW, RING_HIGH = 86.17, 165.93     # Activ of the substrate ring round the string and pairs
RING_LEFT, RING_MIDDLE, RING_RIGHT = 0.3, 66.8, 130.38
TRUNK = {"VC": 134.2, "VSS": 134.9, "IA": 135.6, "VOUT": 136.3,
         "LEG0": 137.0, "LEG1": 137.7, "LEG2": 138.4, "LEG3": 139.1, "LEG4": 139.8}
TRUNK_HIGH = PAIRS_Y + PAIR_ROW * 7 + 5.0
BAND = (133.6, 135.2)    # VSS on Metal4 under the Metal5 VC trunk
VC_RISE = 133.0
SWITCH_X = 141.6
EDGE = 148.0
HEIGHT = 166.2
VSS_RAIL = ARRAY_X - 0.8  # Metal2 down the array's left side
CAP_RAIL, CAP_SIDE = 4, 15.0
CAP_X, CAP_Y = 1.2, RAIL0 + RAIL * CAP_RAIL - CAP_SIDE / 2


# MIRROR ARRAY
# 8 x 16 units of 3u/10u in common centroid, a ring of shorted dummies around them.
# Point-symmetric positions share a group, so each group's centroid is the array's.
def mirror_plan():
    counts = {"D": 48, "O": 48, "LEG4": 16, "LEG3": 8, "LEG2": 4, "LEG1": 2}
    half = {name: n // 2 for name, n in counts.items()}
    keys = sorted(((j + 0.5) / n, name) for name, n in half.items() for j in range(n))
    middle = ROWS // 2 - 1
    centre = (COLUMNS // 2 - 1, middle)
    order = []
    for row in range(1, middle + 1):
        columns = range(1, COLUMNS - 1) if row % 2 else range(COLUMNS - 2, 0, -1)
        order += [(column, row) for column in columns if (column, row) != centre]
    plan = {}
    for (column, row), (_, name) in zip(order, keys, strict=True):
        plan[(column, row)] = name
        plan[(COLUMNS - 1 - column, ROWS - 1 - row)] = name
    # the odd unit of the diode side and leg 0 take the pair next to the centre
    plan[centre] = "D"
    plan[(COLUMNS - 1 - centre[0], ROWS - 1 - centre[1])] = "LEG0"
    return plan


DRAIN_NET = {"D": "IA", "O": "VC", "LEG0": "LEG0", "LEG1": "LEG1", "LEG2": "LEG2",
             "LEG3": "LEG3", "LEG4": "LEG4"}
SLOT = {"LEG0": 0, "LEG1": 1, "LEG2": 2, "LEG3": 3, "LEG4": 4, "IA": 6}


def array_row(row, plan, vc_starts):
    """One row of the mirror. Odd rows are mirrored, so two rows share one rail."""
    base = RAIL0 + RAIL * (row // 2)
    up = row % 2 == 0
    rail = row // 2 if up else row // 2 + 1

    def y(local):
        return base + local if up else base + RAIL - local

    unit = pcell("nmosHV", w="3u", l="10u")
    tracks = {}
    for column in range(COLUMNS):
        x = ARRAY_X + COLUMN * column
        name = plan.get((column, row))
        # Activ starts 1 um above the rail, so the gates clear the tap's pSD by 0.4 um.
        # The PCells draw no gate contact, so each gate gets a poly pad with one Cont.
        # Facing rows put their pads 2 um either side of the gate centre, which lets
        # the rows close up to 0.2 um between a pad and the opposite gate.
        place(unit, x, y(1.0), flip=not up)
        source, drain = x + 0.15, x + 10.53
        pad = x + 5.34 + (-2.0 if up else 2.0)
        via(pad, y(4.23), "GatPoly", "Metal1")
        vwire("Metal1", source, y(0.2), y(1.0), 0.16)
        if name is None:
            # dummy shorted to the rail
            vwire("Metal1", drain, y(0.2), y(1.0), 0.16)
            side = source if up else drain
            vwire("Metal1", side, y(4.0), y(4.31), 0.16)
            rect("Metal1", side, y(4.15), pad, y(4.31))
            rect("Metal1", side - 0.08, y(4.15), side + 0.08, y(4.31))
            continue
        net = DRAIN_NET[name]
        if net == "VC":
            # VC drops below the device to its Metal5 track over the rail
            vwire("Metal1", drain, y(0.55), y(1.0), 0.16)
            via(drain, y(0.7), "Metal1", "Metal5")
            vwire("Metal5", drain, y(0.7), y(0.0), 0.3)
            vc_starts[rail] = min(vc_starts.get(rail, drain), drain)
            # A VSS plate on Metal2 over the gate and the drain, tied to this unit's
            # source and the next one's, keeps the IA poly and tracks off VC.
            rect("Metal2", source - 0.2, y(1.15), source + COLUMN + 0.3, y(3.4))
            rect("Metal2", drain - 0.3, y(1.15), source + COLUMN + 0.3, y(4.1))
            via(source, y(2.3), "Metal1", "Metal2")
            via(source + COLUMN, y(2.6), "Metal1", "Metal2")
            nodes = (("gate", "IA", pad),)
        else:
            nodes = (("drain", net, drain), ("gate", "IA", pad))
        for node, target, x_node in nodes:
            track_y = y(1.3 + 0.42 * SLOT[target])
            if node == "gate":
                vwire("Metal1", pad, y(4.23), track_y)
            via(x_node, track_y, "Metal1", "Metal3")
            tracks.setdefault(target, [track_y, x_node])
            tracks[target][1] = min(tracks[target][1], x_node)
    # tracks on Metal3 over the array, on Metal2 from its edge to the trunks
    drop = ARRAY_X + ARRAY_WIDTH + 0.5
    for net, (track_y, x_start) in tracks.items():
        hwire("Metal3", x_start, drop, track_y)
        via(drop, track_y, "Metal2", "Metal3")
        hwire("Metal2", drop, TRUNK[net] + 0.15, track_y)
        via(TRUNK[net], track_y, "Metal2", "Metal3")


def mirror_array():
    plan = mirror_plan()
    vc_starts = {}
    for row in range(ROWS):
        array_row(row, plan, vc_starts)
    tap = pcell("ptap1", w=f"{ARRAY_WIDTH:.2f}u", l="0.78u")
    for rail in range(ROWS // 2 + 1):
        y = RAIL0 + RAIL * rail
        place(tap, ARRAY_X, y - 0.39)
        rect("Metal1", VSS_RAIL - 0.2, y - 0.3, ARRAY_X + ARRAY_WIDTH, y + 0.3)
        via(VSS_RAIL, y, "Metal1", "Metal2")
        # A VSS Metal2 strip lies on every rail, under VC's track where the rail has one.
        end = SWITCH_X + 3.59 if rail == 0 else TRUNK["VSS"]
        hwire("Metal2", VSS_RAIL, end, y, 0.5)
        via(TRUNK["VSS"], y, "Metal2", "Metal3")
        if rail in vc_starts:
            hwire("Metal5", vc_starts[rail], TRUNK["VC"] + 0.15, y, 0.3)
    vwire("Metal2", VSS_RAIL, RAIL0 - 0.3, ARRAY_TOP + 0.3, 0.3)
    # VSS on Metal4 over each pair of facing rows, between VC over the rails and IA
    for rail in range(ROWS // 2):
        y = RAIL0 + RAIL * rail
        rect("Metal4", VSS_RAIL - 0.3, y + 1.15, BAND[0], y + RAIL - 1.15)
        via(VSS_RAIL, y + RAIL / 2, "Metal2", "Metal4")
    rect("ThickGateOx", ARRAY_X - 0.6, RAIL0 - 0.69, ARRAY_X + ARRAY_WIDTH + 0.6, ARRAY_TOP + 0.69)
    return vc_starts


# GUARD RING
# An n-well ring on VDD round the mirror array, outside its thick oxide. The sides
# abut with their Activ 0.3 um apart, so the wells and nBuLay merge at the corners.
def guard_ring():
    side = 1.0
    x1, x2 = ARRAY_X - GUARD - side, ARRAY_X + ARRAY_WIDTH + GUARD + side
    y1, y2 = RAIL0 - 0.39 - GUARD - side, ARRAY_TOP + 0.39 + GUARD + side
    across = pcell("ntap1", w=f"{x2 - x1:.2f}u", l=f"{side}u")
    place(across, x1, y1)
    place(across, x1, y2 - side)
    column = pcell("ntap1", w=f"{side}u", l=f"{y2 - y1 - 2 * side - 0.6:.2f}u")
    for x in (x1, x2 - side):
        place(column, x, y1 + side + 0.3)
        for y in (y1 + side, y2 - side):
            rect("Metal1", x + 0.08, y - 0.6, x + side - 0.08, y + 0.6)
    pin("Metal1", "VDD", x1 + 0.08, RAIL0 + 10.0, x1 + side - 0.08, RAIL0 + 11.0)


# TRIM SWITCHES
# Leg k goes to VC through TRIMk or to the diode through TRIMBk.
def switches():
    switch = pcell("nmosHV", w="1u", l="1u")
    order = [(k, side) for k in range(5) for side in ("O", "D")]
    low = RAIL0 + 3.0
    for j, (k, side) in enumerate(order):
        x, y = SWITCH_X, low + 6.6 * j
        place(switch, x, y)
        leg, drain = TRUNK[f"LEG{k}"], TRUNK["VC" if side == "O" else "IA"]
        vwire("Metal1", x + 0.15, y - 1.0, y, 0.16)
        via(x + 0.15, y - 0.8, "Metal1", "Metal4")
        via(leg, y - 0.8, "Metal3", "Metal4")
        hwire("Metal4", leg, x + 0.15, y - 0.8)
        vwire("Metal1", x + 1.53, y + 1.0, y + 2.4, 0.16)
        if side == "O":
            # VC crosses the other trunks on Metal5 over a VSS strip on Metal4
            via(x + 1.53, y + 2.2, "Metal1", "Metal5")
            hwire("Metal5", drain, x + 1.53, y + 2.2, 0.3)
            hwire("Metal4", BAND[1], TRUNK["LEG4"] + 0.6, y + 2.2, 1.0)
        else:
            via(x + 1.53, y + 2.2, "Metal1", "Metal4")
            via(drain, y + 2.2, "Metal3", "Metal4")
            hwire("Metal4", drain, x + 1.53, y + 2.2)
        via(x + 0.84, y + 1.23, "GatPoly", "Metal1")
        via(x + 0.84, y + 1.23, "Metal1", "Metal2")
        rect("Metal1", x + 0.64, y + 1.08, x + 1.04, y + 1.38)
        name = f"TRIM{k}" if side == "O" else f"TRIMB{k}"
        hwire("Metal2", x + 0.84, EDGE, y + 1.23)
        pin("Metal2", name, EDGE - 0.6, y + 1.13, EDGE, y + 1.33)
    rect("ThickGateOx", SWITCH_X - 0.6, low - 1.5, SWITCH_X + 2.3, low + 6.6 * 9 + 3.0)
    # a tap column beside the switches, strapped to the bottom rail's Metal2
    place(pcell("ptap1", w="0.78u", l="64u"), SWITCH_X + 3.2, RAIL0 - 0.39)
    via(SWITCH_X + 3.59, RAIL0, "Metal1", "Metal2")


# STRING
# Horizontal units, pitch half a pair row, so tap Pn sits beside pair n.
# Right ends carry STRLO, P1..P6 and STRHI, left ends S1..S13 with VREF.
def string():
    unit = pcell("rppd", w="0.5u", l=f"{RES_L}u")
    ends = {}
    y0 = PAIRS_Y + 5.5 + 2.4
    for k in range(-1, 15):
        y = y0 + STRING_PITCH * k
        place(unit, STRING_X + RES_L, y - 0.25, rotate=1)
        ends[k] = y
    left, right = STRING_X - 0.28, STRING_X + RES_L + 0.3

    # dummies with both ends on the ring
    ring = RING_LEFT + 0.39
    for k in (-1, 14):
        via(left, ends[k], "Metal1", "Metal2")
        via(right, ends[k], "Metal1", "Metal2")
        via(ring, ends[k], "Metal1", "Metal2")
        hwire("Metal2", ring, right, ends[k])

    # left ends in pairs
    for m in range(7):
        vwire("Metal1", left, ends[2 * m] - 0.23, ends[2 * m + 1] + 0.23, 0.3)
    pin("Metal1", "VREF", left - 0.15, ends[6] + 1.0, left + 0.15, ends[7] - 1.0)

    # taps beside their pair rows
    taps = {}
    for n in range(8):
        track = PAIRS_Y + PAIR_ROW * n + 5.5
        if n == 0:
            low, high = track, ends[0]
        elif n == 7:
            low, high = ends[13], track
        else:
            low, high = ends[2 * n - 1], ends[2 * n]
        vwire("Metal1", right, low - 0.23, high + 0.23, 0.3)
        via(right, track, "Metal1", "Metal2")
        taps[n] = (low, high)
    pin("Metal1", "STRLO", right - 0.15, taps[0][0], right + 0.15, taps[0][1])
    pin("Metal1", "STRHI", right - 0.15, taps[7][0], right + 0.15, taps[7][1])
    return right


# PAIRS
# D A B B A D in each row, every letter one 5u/8.5u half, the row in its own well
# on its tail. A gates take the tap, B gates VOUT.
def pair_row(n, tap_x):
    base = PAIRS_Y + PAIR_ROW * n
    half = pcell("pmosHV", w="5u", l="8.5u")
    tracks = {"VC": base + 2.0, "IA": base + 3.2, "VOUT": base + 4.3, f"P{n}": base + 5.5}
    ends, holes = {}, []
    for d, role in enumerate("DABBAD"):
        x = PAIRS_X + PAIR_DEVICE * d
        place(half, x, base + 1.53)
        source, drain, gate = x + 0.15, x + 9.03, x + 4.59
        pad = base + 6.76
        via(gate, pad, "GatPoly", "Metal1")
        vwire("Metal1", source, base + 0.6, base + 1.53, 0.16)
        if role == "D":
            vwire("Metal1", drain, base + 0.6, base + 1.53, 0.16)
            vwire("Metal1", source, base + 6.53, pad + 0.08, 0.16)
            rect("Metal1", source - 0.08, pad - 0.08, gate, pad + 0.08)
            continue
        gate_net, drain_net = (f"P{n}", "IA") if role == "A" else ("VOUT", "VC")
        vwire("Metal1", gate, tracks[gate_net], pad)
        via(gate, tracks[gate_net], "Metal1", "Metal2")
        via(drain, tracks[drain_net], "Metal1", "Metal3")
        holes.append(drain)
        for net, x_node in ((gate_net, gate), (drain_net, drain)):
            low, high = ends.get(net, (x_node, x_node))
            ends[net] = (min(low, x_node), max(high, x_node))
    hwire("Metal2", ends["VOUT"][0], TRUNK["VOUT"] + 0.15, tracks["VOUT"])
    via(TRUNK["VOUT"], tracks["VOUT"], "Metal2", "Metal3")
    hwire("Metal2", tap_x, ends[f"P{n}"][1], tracks[f"P{n}"])

    # VC and IA run on Metal3 over a VSS plate on Metal2, with VSS on Metal3 between
    # them, so neither sees the other's drains. VC then rises to Metal5 and IA drops
    # to Metal2 short of the trunks.
    start, shield = min(holes) + 0.45, base + 2.6
    hwire("Metal3", ends["VC"][0], VC_RISE, tracks["VC"])
    via(VC_RISE, tracks["VC"], "Metal3", "Metal5")
    hwire("Metal5", VC_RISE, TRUNK["VC"] + 0.15, tracks["VC"], 0.3)
    hwire("Metal3", ends["IA"][0], VC_RISE, tracks["IA"])
    via(VC_RISE, tracks["IA"], "Metal2", "Metal3")
    hwire("Metal2", VC_RISE, TRUNK["IA"] + 0.15, tracks["IA"])
    via(TRUNK["IA"], tracks["IA"], "Metal2", "Metal3")
    plate = db.Region(db.Box(um(start), um(base + 1.55), um(VC_RISE - 0.5), um(base + 3.65)))
    for x in holes:
        plate -= db.Region(db.Box(um(x - 0.45), um(base + 1.55), um(x + 0.45), um(base + 3.65)))
    top.shapes(layout.layer(*LAYERS["Metal2"])).insert(plate.merged())
    hwire("Metal2", start, TRUNK["VSS"] + 0.15, shield)
    hwire("Metal3", start, VC_RISE - 0.5, shield)
    for x in (start + 0.2, RING_RIGHT - 0.39):
        via(x, shield, "Metal2", "Metal3")
    via(RING_RIGHT - 0.39, shield, "Metal1", "Metal2")
    via(TRUNK["VSS"], shield, "Metal2", "Metal3")

    # well, its tap and the tail
    place(pcell("ntap1", w=f"{PAIR_WIDTH:.2f}u", l="0.78u"), PAIRS_X, base)
    # The thick-oxide well must enclose its tap by 0.62 um, and one pSD over the
    # row closes the gaps that the halves' own pSD leave.
    rect("NWell", PAIRS_X - 0.62, base - 0.62, PAIRS_X + PAIR_WIDTH + 0.62, base + 7.15)
    rect("pSD", PAIRS_X - 0.18, base + 1.13, PAIRS_X + PAIR_DEVICE * 5 + 9.36, base + 6.93)
    rect("ThickGateOx", PAIRS_X - 0.62, base - 0.62, PAIRS_X + PAIR_WIDTH + 0.62, base + 7.15)
    # the tail leaves on Metal2 to cross the substrate ring
    tail = base + 0.39
    rect("Metal1", PAIRS_X, base + 0.09, PAIRS_X + PAIR_WIDTH + 0.6, base + 0.69)
    via(PAIRS_X + PAIR_WIDTH + 0.4, tail, "Metal1", "Metal2")
    hwire("Metal2", PAIRS_X + PAIR_WIDTH + 0.4, EDGE, tail, 0.3)
    pin("Metal2", f"TAIL{n}", EDGE - 0.6, tail - 0.15, EDGE, tail + 0.15)


# CAPACITOR
# The cap_cmim lies beside the array, over no device. Its TopMetal1 plate is VC and
# drops to the VC track of the rail level with its centre, and its Metal5 plate goes to VSS.
def capacitor(vc_starts):
    place(pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u"), CAP_X, CAP_Y)
    middle = CAP_Y + CAP_SIDE / 2
    island = ARRAY_X - 2.6
    rect("TopMetal1", CAP_X + CAP_SIDE - 1.0, middle - 1.0, island + 0.95, middle + 1.0)
    via(island, middle, "Metal3", "TopMetal1")
    hwire("Metal3", island, vc_starts[CAP_RAIL], middle, 0.3)
    via(vc_starts[CAP_RAIL], middle, "Metal3", "Metal5")
    tab = CAP_Y + 2.0
    rect("Metal5", CAP_X + CAP_SIDE, tab - 0.31, VSS_RAIL + 0.31, tab + 0.31)
    via(VSS_RAIL, tab, "Metal2", "Metal5")
    return (CAP_X - 0.06, CAP_Y - 0.06, island + 0.95, CAP_Y + CAP_SIDE + 0.06)


# TRUNKS AND PINS
def trunks():
    low = RAIL0 + 1.5
    vwire("Metal3", TRUNK["IA"], low, TRUNK_HIGH, 0.3)
    # VC runs on Metal5 over a VSS band on Metal4, which shields it from every Metal2
    # track that passes under it to the IA and leg trunks
    vwire("Metal5", TRUNK["VC"], low, TRUNK_HIGH - 1.0, 0.3)
    rect("Metal4", BAND[0], 1.0, BAND[1], TRUNK_HIGH - 2.5)
    vwire("Metal3", TRUNK["VSS"], 1.0, HEIGHT - 1.0, 0.3)
    for y in (RAIL0 + 1.0, PAIRS_Y - 1.0, TRUNK_HIGH - 3.0):
        via(TRUNK["VSS"], y, "Metal3", "Metal4")
    vwire("Metal3", TRUNK["VC"], TRUNK_HIGH - 2.0, TRUNK_HIGH, 0.3)
    via(TRUNK["VC"], TRUNK_HIGH - 1.5, "Metal3", "Metal5")
    for k in range(5):
        vwire("Metal3", TRUNK[f"LEG{k}"], low, ARRAY_TOP, 0.3)
    vwire("Metal3", TRUNK["VOUT"], PAIRS_Y, TRUNK_HIGH, 0.3)
    pin("Metal3", "VC", TRUNK["VC"] - 0.15, TRUNK_HIGH - 1.0, TRUNK["VC"] + 0.15, TRUNK_HIGH)
    pin("Metal3", "VOUT", TRUNK["VOUT"] - 0.15, TRUNK_HIGH - 1.0, TRUNK["VOUT"] + 0.15, TRUNK_HIGH)
    pin("Metal2", "VSS", VSS_RAIL - 0.15, RAIL0 + 1.0, VSS_RAIL + 0.15, RAIL0 + 2.0)


# LIGHT COVER
# Every tail's well junction sits on a node of about 1 nA, so the core is covered on
# VSS. TopMetal2 runs in 4.4 um stripes with 2.2 um gaps, under the 5 um width of
# TM2.bR and near 67% density, joined by a bar at each end. TopMetal1 stripes on VSS
# close the gaps from below, except round the capacitor's TopMetal1 plate on VC.
def light_cover(keepout):
    pitch, width, bar = 6.6, 4.4, 4.0
    backing = pitch - width + 2.0
    for y in (0.0, HEIGHT - bar):
        rect("TopMetal2", 0.0, y, EDGE, y + bar)
        rect("TopMetal1", 0.0, y, EDGE, y + bar)
    x = 0.0
    while EDGE - x >= 2.0:
        rect("TopMetal2", x, bar, min(x + width, EDGE), HEIGHT - bar)
        x += pitch
    x1, y1, x2, y2 = keepout
    clear = 1.7
    x = width + (pitch - width) / 2 - backing / 2
    while x + backing <= EDGE + 1e-6:
        if x + backing > x1 - clear and x < x2 + clear:
            pieces = [(bar, y1 - clear), (y2 + clear, HEIGHT - bar)]
        else:
            pieces = [(bar, HEIGHT - bar)]
        for low, high in pieces:
            rect("TopMetal1", x, low, x + backing, high)
        for y in (bar / 2, HEIGHT - bar / 2):
            rect("TopVia2", x + backing / 2 - 0.45, y - 0.45, x + backing / 2 + 0.45, y + 0.45)
        x += pitch
    for y in (2.0, HEIGHT - 2.0):
        via(TRUNK["VSS"], y, "Metal3", "TopMetal2")


def build(path):
    vc_starts = mirror_array()
    guard_ring()
    switches()
    tap_x = string()
    for n in range(8):
        pair_row(n, tap_x)
    ptap_frame(RING_LEFT, RING_LOW, RING_RIGHT, RING_HIGH, columns=(RING_MIDDLE,))
    keepout = capacitor(vc_starts)
    trunks()
    light_cover(keepout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/shrike_core.gds")
