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
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    rect(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(layout.layer(number, 25)).insert(db.Text(name, um((x1 + x2) / 2), um((y1 + y2) / 2)))


# FLOORPLAN
# The mirror array fills the lower half under the capacitor, the string and the
# pairs share the upper half, and vertical Metal3 trunks on the right join them.
ARRAY_X = 19.0
COLUMN = 11.0            # nmosHV 3u/10u is 10.68 um of Activ
RAIL = 8.76              # substrate rail pitch, two mirrored rows between rails
PAIRS_X, PAIRS_Y = 70.0, 72.3
PAIR_ROW = 9.6           # wells of different tails, nBuLay of the tap 2.2 um from the next well
PAIR_DEVICE = 9.8        # pmosHV 5u/8.5u wells abut
STRING_X = 2.5
STRING_PITCH = PAIR_ROW / 2
RES_L = 63.02
TRUNK = {"IA": 131.0, "VC": 131.7, "VOUT": 132.4,
         "LEG0": 133.1, "LEG1": 133.8, "LEG2": 134.5, "LEG3": 135.2, "LEG4": 135.9}
SWITCH_X = 139.0
EDGE = 146.0
VSS_TRUNK = 18.0
VSS_STRING = 0.6


# MIRROR ARRAY
# 8 x 14 units of 3u/10u in common centroid, a ring of shorted dummies around them.
# Point-symmetric positions share a group, so each group's centroid is the array's.
def mirror_plan():
    counts = {"D": 20, "O": 20, "LEG4": 8, "LEG3": 4, "LEG2": 2, "LEG1": 1}
    keys = sorted(((j + 0.5) / n, name) for name, n in counts.items() for j in range(n))
    order = []
    for row in range(1, 8):
        columns = range(1, 9) if row % 2 else range(8, 0, -1)
        order += [(column, row) for column in columns if (column, row) != (4, 7)]
    plan = {}
    for (column, row), (_, name) in zip(order, keys):
        plan[(column, row)] = name
        plan[(9 - column, 15 - row)] = name
    # the odd unit of the diode side and leg 0 take the pair next to the centre
    plan[(4, 7)] = "D"
    plan[(5, 8)] = "LEG0"
    return plan


DRAIN_NET = {"D": "IA", "O": "VC", "LEG0": "LEG0", "LEG1": "LEG1", "LEG2": "LEG2",
             "LEG3": "LEG3", "LEG4": "LEG4"}
SLOT = {"LEG0": 0, "LEG1": 1, "LEG2": 2, "LEG3": 3, "LEG4": 4, "VC": 5, "IA": 6}


def array_row(row, plan):
    """One row of the mirror. Odd rows are mirrored, so two rows share one rail."""
    base = RAIL * (row // 2)
    up = row % 2 == 0

    def y(local):
        return base + local if up else base + RAIL - local

    unit = pcell("nmosHV", w="3u", l="10u")
    tracks = {}
    for column in range(10):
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
        for node, target, x_node in (("drain", net, drain), ("gate", "IA", pad)):
            track_y = y(1.3 + 0.42 * SLOT[target])
            if node == "gate":
                vwire("Metal1", pad, y(4.23), track_y)
            via(x_node, track_y, "Metal1", "Metal2")
            tracks.setdefault(target, [track_y, x_node])
            tracks[target][1] = min(tracks[target][1], x_node)
    for net, (track_y, x_start) in tracks.items():
        hwire("Metal2", x_start, TRUNK[net] + 0.15, track_y)
        via(TRUNK[net], track_y, "Metal2", "Metal3")


def mirror_array():
    plan = mirror_plan()
    for row in range(16):
        array_row(row, plan)
    width = COLUMN * 9 + 10.68
    tap = pcell("ptap1", w=f"{width:.2f}u", l="0.78u")
    for rail in range(9):
        y = RAIL * rail
        place(tap, ARRAY_X, y - 0.39)
        rect("Metal1", VSS_TRUNK - 0.2, y - 0.3, ARRAY_X + width, y + 0.3)
        via(VSS_TRUNK, y, "Metal1", "Metal2")
    vwire("Metal2", VSS_TRUNK, -0.3, RAIL * 8 + 0.3, 0.3)
    rect("ThickGateOx", ARRAY_X - 0.6, -0.69, ARRAY_X + width + 0.6, RAIL * 8 + 0.69)
    return plan


# TRIM SWITCHES
# Leg k goes to VC through TRIMk or to the diode through TRIMBk.
def switches():
    switch = pcell("nmosHV", w="1u", l="1u")
    order = [(k, side) for k in range(5) for side in ("O", "D")]
    for j, (k, side) in enumerate(order):
        x, y = SWITCH_X, 3.0 + 6.6 * j
        place(switch, x, y)
        leg, drain = TRUNK[f"LEG{k}"], TRUNK["VC" if side == "O" else "IA"]
        vwire("Metal1", x + 0.15, y - 1.0, y, 0.16)
        via(x + 0.15, y - 0.8, "Metal1", "Metal4")
        via(leg, y - 0.8, "Metal3", "Metal4")
        hwire("Metal4", leg, x + 0.15, y - 0.8)
        vwire("Metal1", x + 1.53, y + 1.0, y + 2.4, 0.16)
        via(x + 1.53, y + 2.2, "Metal1", "Metal4")
        via(drain, y + 2.2, "Metal3", "Metal4")
        hwire("Metal4", drain, x + 1.53, y + 2.2)
        via(x + 0.84, y + 1.23, "GatPoly", "Metal1")
        via(x + 0.84, y + 1.23, "Metal1", "Metal2")
        rect("Metal1", x + 0.64, y + 1.08, x + 1.04, y + 1.38)
        name = f"TRIM{k}" if side == "O" else f"TRIMB{k}"
        hwire("Metal2", x + 0.84, EDGE, y + 1.23)
        pin("Metal2", name, EDGE - 0.6, y + 1.13, EDGE, y + 1.33)
    rect("ThickGateOx", SWITCH_X - 0.6, 1.5, SWITCH_X + 2.3, 3.0 + 6.6 * 9 + 3.0)
    # a tap column beside the switches, on the bottom rail
    tap = pcell("ptap1", w="0.78u", l="60u")
    place(tap, SWITCH_X + 3.2, 0.0)
    rect("Metal1", ARRAY_X, -0.3, SWITCH_X + 3.9, 0.3)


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

    # dummies with both ends on VSS
    for k in (-1, 14):
        via(left, ends[k], "Metal1", "Metal2")
        via(right, ends[k], "Metal1", "Metal2")
        hwire("Metal2", VSS_STRING, right, ends[k])
        via(VSS_STRING, ends[k], "Metal2", "Metal3")
    vwire("Metal3", VSS_STRING, -0.15, ends[14] + 0.2, 0.3)
    hwire("Metal3", VSS_STRING, VSS_TRUNK, 0.0, 0.3)
    via(VSS_TRUNK, 0.0, "Metal2", "Metal3")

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
    tracks = {"VC": base + 2.1, "IA": base + 3.1, "VOUT": base + 4.3, f"P{n}": base + 5.5}
    ends = {}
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
        via(drain, tracks[drain_net], "Metal1", "Metal2")
        for net, x_node in ((gate_net, gate), (drain_net, drain)):
            low, high = ends.get(net, (x_node, x_node))
            ends[net] = (min(low, x_node), max(high, x_node))
    for net in ("VC", "IA", "VOUT"):
        hwire("Metal2", ends[net][0], TRUNK[net] + 0.15, tracks[net])
        via(TRUNK[net], tracks[net], "Metal2", "Metal3")
    hwire("Metal2", tap_x, ends[f"P{n}"][1], tracks[f"P{n}"])

    # well, its tap and the tail
    width = PAIR_DEVICE * 6 - 0.62
    place(pcell("ntap1", w=f"{width:.2f}u", l="0.78u"), PAIRS_X, base)
    # The thick-oxide well must enclose its tap by 0.62 um, and one pSD over the
    # row closes the gaps that the halves' own pSD leave.
    rect("NWell", PAIRS_X - 0.62, base - 0.62, PAIRS_X + width + 0.62, base + 7.15)
    rect("pSD", PAIRS_X - 0.18, base + 1.13, PAIRS_X + PAIR_DEVICE * 5 + 9.36, base + 6.93)
    rect("ThickGateOx", PAIRS_X - 0.62, base - 0.62, PAIRS_X + width + 0.62, base + 7.15)
    rect("Metal1", PAIRS_X, base + 0.09, EDGE, base + 0.69)
    pin("Metal1", f"TAIL{n}", EDGE - 0.6, base + 0.09, EDGE, base + 0.69)


# CAPACITOR
# The cap_cmim lies over the mirror, and its Metal5 plate on VSS shields the array from VC.
def capacitor():
    side = 57.7
    x, y = 45.0, 4.0
    place(pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
    top_plate = y + side - 0.565 - 2.0
    rect("TopMetal1", x + side - 3.0, top_plate, TRUNK["VC"] + 1.0, top_plate + 2.0)
    island = TRUNK["VC"], top_plate + 1.0
    rect("Metal5", island[0] - 0.5, island[1] - 0.5, island[0] + 0.5, island[1] + 0.5)
    rect("TopVia1", island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
    via(island[0], island[1], "Metal3", "Metal5")
    for rail in (1, 3, 5):
        via(x + 5.0, RAIL * rail, "Metal1", "Metal5")


# TRUNKS AND PINS
def trunks():
    low, high = 0.5, PAIRS_Y + PAIR_ROW * 7 + 5.0
    for net in ("IA", "VC"):
        vwire("Metal3", TRUNK[net], low, high, 0.3)
    for k in range(5):
        vwire("Metal3", TRUNK[f"LEG{k}"], low, RAIL * 8, 0.3)
    vwire("Metal3", TRUNK["VOUT"], PAIRS_Y, high, 0.3)
    pin("Metal3", "VC", TRUNK["VC"] - 0.15, high - 1.0, TRUNK["VC"] + 0.15, high)
    pin("Metal3", "VOUT", TRUNK["VOUT"] - 0.15, high - 1.0, TRUNK["VOUT"] + 0.15, high)
    pin("Metal2", "VSS", VSS_TRUNK - 0.15, 1.0, VSS_TRUNK + 0.15, 2.0)
    # VDD has no device in the core, so its pin is a lone pad
    pin("Metal1", "VDD", 5.0, 66.0, 6.0, 67.0)


def build(path):
    mirror_array()
    switches()
    tap_x = string()
    for n in range(8):
        pair_row(n, tap_x)
    capacitor()
    trunks()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/shrike_core.gds")
