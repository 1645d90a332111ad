import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.procedure import BOLTZMANN, CHARGE, CODES, LEGS, N_UT, SPAN  # noqa: E402

# LAYERS
ACTIV, GATPOLY, CONT, NWELL, SALBLOCK, POLYRES = (1, 0), (5, 0), (6, 0), (31, 0), (28, 0), (128, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
PIN_METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30}

# EXPECTED CONTENT
PAIRS = 8
HALVES = 2  # of each device in a pair
STRING_UNITS = 14
TRIM_BITS = 5
MIRROR_COUNTS = {"D": LEGS + 1, "O": LEGS} | {f"LEG{k}": 2 ** k for k in range(TRIM_BITS)}
TAPS = {f"P{n}": 2 * n for n in range(1, PAIRS - 1)} | {"VREF": STRING_UNITS // 2}

# GRADIENTS
VTH_GRADIENT = 0.05e-3  # V/um
SHEET_GRADIENT = 0.01 / 100  # per um
# A mirror unit carries a few nA at most and a pair half at most 6 nA, both in weak
# inversion, so a threshold shift scales a unit's current by exp(-dVth / n U_T). The
# mirror takes the trim's n = 1.35 and the pairs the model's n_pair = 1.543, at 27 C.
PAIR_N_UT = 1.543 * BOLTZMANN * (27 + 273.15) / CHARGE
MIRROR_N_UT = N_UT


class PlacementError(Exception):
    pass


@dataclass(frozen=True, eq=False)
class Device:
    kind: str  # nmos, pmos or rppd
    x: float  # centre of the gate or of the resistor body, um
    y: float
    width: float  # um
    length: float
    nets: dict  # terminal name -> net name


@dataclass
class Placement:
    pairs: dict = field(default_factory=dict)  # n -> {"A": [(x, y)], "B": [(x, y)]}
    mirror: dict = field(default_factory=dict)  # D, O, LEG0..4 -> [(x, y)]
    string: list = field(default_factory=list)  # unit centres from STRLO to STRHI
    nodes: list = field(default_factory=list)  # string node nets, STRLO first
    dummies: int = 0
    roles: list = field(default_factory=list)  # (kind, x, y, role) of every device


# READING THE GDS
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlacementError(f"{path} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if [cell.name for cell in tops] != ["shrike_core"]:
        raise PlacementError(f"{path} has top cells {[cell.name for cell in tops]}, not shrike_core alone")
    return layout


def pins(layout):
    """Pin name -> (metal, point) for every label of the top cell, each on a pin box."""
    top = layout.top_cell()
    found = {}
    for metal, number in PIN_METALS.items():
        boxes = [shape.box for shape in top.shapes(layout.layer(number, 2)).each() if shape.is_box()]
        for shape in top.shapes(layout.layer(number, 25)).each():
            if not shape.is_text():
                continue
            name, point = shape.text.string, db.Point(shape.text.x, shape.text.y)
            if not any(box.contains(point) for box in boxes):
                raise PlacementError(f"label {name} on {metal} lies on no pin box")
            if name in found:
                raise PlacementError(f"pin {name} is labelled twice")
            found[name] = (metal, point)
    return found


def extract(layout):
    """Every MOS and rppd with its centre, size and terminal nets, traced from the drawn
    layers. Nets carry their pin's name where they have one."""
    labelled = pins(layout)
    layout.top_cell().flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ, gatpoly, cont = layer(ACTIV, "activ"), layer(GATPOLY, "gatpoly"), layer(CONT, "cont")
    nwell, salblock, polyres = layer(NWELL, "nwell"), layer(SALBLOCK, "salblock"), layer(POLYRES, "polyres")
    metals = [layer(spec, f"metal{j}") for j, spec in enumerate(METALS)]
    vias = [layer(spec, f"via{j}") for j, spec in enumerate(VIAS)]

    # derived layers
    # The rppd PCell draws GatPoly only at its heads, so its body is PolyRes under SalBlock.
    body = polyres & salblock
    poly = gatpoly - body
    gate = activ & poly
    diffusion = activ - poly
    pgate, ngate = gate & nwell, gate - nwell
    for region, name in ((body, "body"), (poly, "poly"), (diffusion, "diffusion"),
                         (pgate, "pgate"), (ngate, "ngate")):
        l2n.register(region, name)

    # devices
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": diffusion, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": diffusion, "G": ngate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorResistor("RPPD", 1.0), {"R": body, "C": poly})

    # connectivity
    for region in [diffusion, poly] + metals:
        l2n.connect(region)
    l2n.connect(pgate, poly)
    l2n.connect(ngate, poly)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()

    # net names from the pins
    names = {}
    for name, (metal, point) in labelled.items():
        net = l2n.probe_net(metals[list(PIN_METALS).index(metal)], point)
        if net is None:
            raise PlacementError(f"pin {name} touches no drawn {metal}")
        if net.cluster_id in names:
            raise PlacementError(f"pins {names[net.cluster_id]} and {name} are shorted")
        names[net.cluster_id] = name

    def net_name(net):
        if net is None:
            return None
        return names.get(net.cluster_id, f"${net.cluster_id}")

    devices = []
    for device in l2n.netlist().top_circuit().each_device():
        cls = device.device_class()
        kind = {"PMOS": "pmos", "NMOS": "nmos", "RPPD": "rppd"}[cls.name]
        nets = {t.name: net_name(device.net_for_terminal(t.id())) for t in cls.terminal_definitions()}
        centre = device.trans.disp
        x, y = round(centre.x, 4), round(centre.y, 4)
        devices.append(Device(kind, x, y, device.parameter("W"), device.parameter("L"), nets))
    return devices, set(names.values())


# ROLES
def other(device, net):
    """The source or drain of a MOS that is not on net, or None if neither is."""
    ends = [device.nets["S"], device.nets["D"]]
    if net not in ends:
        return None
    ends.remove(net)
    return ends[0]


def classify(devices, pin_names):
    """Each device's role from its nets: pair halves, mirror units, switches, string
    units and dummies. Any device that fits no role, and any count off the schematic's,
    raises PlacementError."""
    needed = {"VSS", "VC", "VOUT", "VREF", "STRLO", "STRHI"} | {f"TAIL{n}" for n in range(PAIRS)} \
        | {f"TRIM{k}" for k in range(TRIM_BITS)} | {f"TRIMB{k}" for k in range(TRIM_BITS)}
    if needed - pin_names:
        raise PlacementError(f"pins missing: {' '.join(sorted(needed - pin_names))}")
    placement = Placement()
    unplaced = []

    def assign(device, role):
        placement.roles.append((device.kind, device.x, device.y, role))

    # switches, legs and the diode net
    legs, switches, diode_nets = {}, set(), set()
    for k in range(TRIM_BITS):
        for pin, side in ((f"TRIM{k}", "VC"), (f"TRIMB{k}", None)):
            found = [d for d in devices if d.kind == "nmos" and d.nets["G"] == pin]
            if len(found) != 1:
                raise PlacementError(f"{len(found)} switches gated by {pin}, expected 1")
            switches.add(found[0])
            assign(found[0], f"switch {pin}")
            if side:
                legs[k] = other(found[0], "VC")
                if legs[k] is None:
                    raise PlacementError(f"the switch gated by {pin} does not reach VC")
            else:
                diode_nets.add(other(found[0], legs[k]))
    if len(diode_nets) != 1 or None in diode_nets:
        raise PlacementError(f"the TRIMB switches reach {sorted(map(str, diode_nets))}, not one diode net")
    diode = diode_nets.pop()
    drains = {diode: "D", "VC": "O"} | {net: f"LEG{k}" for k, net in legs.items()}
    if len(drains) != 2 + TRIM_BITS:
        raise PlacementError("two legs, or a leg and VC or the diode net, share one net")

    # MOS
    for device in devices:
        if device in switches or device.kind == "rppd":
            continue
        nets = device.nets
        if len(set(nets.values())) == 1:
            placement.dummies += 1
            assign(device, "dummy")
        elif device.kind == "nmos" and nets["G"] == diode and other(device, "VSS") in drains:
            group = drains[other(device, "VSS")]
            placement.mirror.setdefault(group, []).append((device.x, device.y))
            assign(device, group)
        elif device.kind == "pmos":
            tail = next((net for net in (nets["S"], nets["D"]) if net.startswith("TAIL")), None)
            drain = other(device, tail) if tail else None
            if tail and drain == diode and nets["G"] not in pin_names - {"STRLO", "STRHI"}:
                half = "A"
            elif tail and drain == "VC" and nets["G"] == "VOUT":
                half = "B"
            else:
                unplaced.append(device)
                continue
            pair = int(tail[4:])
            placement.pairs.setdefault(pair, {"A": [], "B": [], "taps": set()})[half].append((device.x, device.y))
            if half == "A":
                placement.pairs[pair]["taps"].add(nets["G"])
            assign(device, f"{half}{pair}")
        else:
            unplaced.append(device)

    # string
    units = []
    for device in devices:
        if device.kind != "rppd":
            continue
        if device.nets["A"] == device.nets["B"] == "VSS":
            placement.dummies += 1
            assign(device, "dummy")
        else:
            units.append(device)
    node, chain, left = "STRLO", [], list(units)
    while node != "STRHI" and left:
        step = [unit for unit in left if node in unit.nets.values()]
        if len(step) != 1:
            raise PlacementError(f"{len(step)} string units continue from {node} after {len(chain)}, expected 1")
        chain.append(step[0])
        left.remove(step[0])
        node = step[0].nets["B"] if step[0].nets["A"] == node else step[0].nets["A"]
        placement.nodes.append(node)
    placement.nodes.insert(0, "STRLO")
    if node != "STRHI" or left:
        raise PlacementError(f"the string from STRLO ends at {node} after {len(chain)} of {len(units)} units")
    for k, unit in enumerate(chain):
        placement.string.append((unit.x, unit.y))
        assign(unit, f"string {k}")

    # counts
    if unplaced:
        listed = ", ".join(f"{d.kind} at ({d.x:.2f}, {d.y:.2f}) on {d.nets}" for d in unplaced[:4])
        raise PlacementError(f"{len(unplaced)} devices fit no role: {listed}")
    found = {group: len(placement.mirror.get(group, [])) for group in MIRROR_COUNTS}
    if found != MIRROR_COUNTS:
        raise PlacementError(f"mirror units {found}, expected {MIRROR_COUNTS}")
    if sorted(placement.pairs) != list(range(PAIRS)):
        raise PlacementError(f"pairs found on tails {sorted(placement.pairs)}, expected 0 to {PAIRS - 1}")
    for n, pair in placement.pairs.items():
        if len(pair["A"]) != HALVES or len(pair["B"]) != HALVES:
            raise PlacementError(f"pair {n} has {len(pair['A'])} A and {len(pair['B'])} B halves, "
                                 f"expected {HALVES} of each")
    if len(chain) != STRING_UNITS:
        raise PlacementError(f"{len(chain)} string units from STRLO to STRHI, expected {STRING_UNITS}")
    if placement.nodes[STRING_UNITS // 2] != "VREF":
        raise PlacementError(f"VREF is node {placement.nodes.index('VREF') if 'VREF' in placement.nodes else None} "
                             f"of the string, expected {STRING_UNITS // 2}")
    for n, pair in placement.pairs.items():
        if pair.pop("taps") != {placement.nodes[2 * n]}:
            raise PlacementError(f"pair {n}'s A gates are not on string node {2 * n}")
    sizes = Counter((d.kind, d.width, d.length) for d in devices if d not in switches)
    for kind in ("nmos", "pmos"):
        kept = [size for size in sizes if size[0] == kind]
        if len(kept) > 1:
            raise PlacementError(f"{kind} units of more than one size: {kept}")
    return placement


def read(path):
    layout = read_layout(path)
    return classify(*extract(layout))


# GRADIENT ARITHMETIC
def weights(points, gradient, n_ut):
    """Weak-inversion current of each unit, relative, under a threshold gradient (V/um)."""
    return [math.exp(-(gradient[0] * x + gradient[1] * y) / n_ut) for x, y in points]


def mirror_ratio(mirror, code, gradient=(0.0, 0.0), n_ut=MIRROR_N_UT):
    """Output over diode side of the subtracting mirror at a trim code."""
    total = {group: sum(weights(points, gradient, n_ut)) for group, points in mirror.items()}
    on = [f"LEG{k}" for k in range(TRIM_BITS) if code >> k & 1]
    off = [f"LEG{k}" for k in range(TRIM_BITS) if not code >> k & 1]
    return (total["O"] + sum(total[leg] for leg in on)) / (total["D"] + sum(total[leg] for leg in off))


def mirror_errors(mirror, gradient, n_ut=MIRROR_N_UT):
    """Ratio error at every code and step error over every code step, in LSB. The LSB at a
    code is the mean of the nominal steps on either side, and a step's LSB is its own
    nominal step."""
    nominal = [mirror_ratio(mirror, code) for code in range(CODES)]
    drawn = [mirror_ratio(mirror, code, gradient, n_ut) for code in range(CODES)]
    lsb = [nominal[c + 1] - nominal[c] for c in range(CODES - 1)]
    around = [lsb[0]] + [(low + high) / 2 for low, high in zip(lsb, lsb[1:])] + [lsb[-1]]
    codes = [(drawn[c] - nominal[c]) / around[c] for c in range(CODES)]
    steps = [(drawn[c + 1] - drawn[c]) / lsb[c] - 1 for c in range(CODES - 1)]
    return codes, steps


def pair_offset(halves_a, halves_b, gradient, n_ut=PAIR_N_UT):
    """Threshold of device A less that of device B, each the weak-inversion mean of its
    halves under the gradient, V."""
    def effective(points):
        return -n_ut * math.log(sum(weights(points, gradient, n_ut)) / len(points))
    return effective(halves_a) - effective(halves_b)


def string_bow(units, gradient):
    """Each string node's distance from the straight line between the ends under a
    sheet-resistance gradient (fraction of the string's mean per um), over the specified
    span, V."""
    middle = [sum(point[j] for point in units) / len(units) for j in (0, 1)]
    resistances = [1 + gradient[0] * (x - middle[0]) + gradient[1] * (y - middle[1]) for x, y in units]
    total, run, bow = sum(resistances), 0.0, [0.0]
    for k, resistance in enumerate(resistances):
        run += resistance
        bow.append(SPAN * (run / total - (k + 1) / len(units)))
    return bow


def worst(values):
    """Index and value of the entry of largest magnitude."""
    index = max(range(len(values)), key=lambda j: abs(values[j]))
    return index, values[index]


# FIGURES
def directions(magnitude):
    return {"x": (magnitude, 0.0), "y": (0.0, magnitude), "x and y": (magnitude, magnitude)}


def figures(placement):
    """The placement figures under each gradient direction."""
    result = {}
    for name, gradient in directions(VTH_GRADIENT).items():
        codes, steps = mirror_errors(placement.mirror, gradient)
        offsets = {n: pair_offset(pair["A"], pair["B"], gradient) for n, pair in placement.pairs.items()}
        result[name] = {"codes": codes, "steps": steps, "offsets": offsets}
    for name, gradient in directions(SHEET_GRADIENT).items():
        bow = string_bow(placement.string, gradient)
        result[name]["bow"] = {tap: bow[node] for tap, node in TAPS.items()}
    return result


def report(placement):
    lines = [f"mirror n U_T {MIRROR_N_UT * 1e3:.1f} mV, pairs {PAIR_N_UT * 1e3:.1f} mV, "
             f"threshold gradient {VTH_GRADIENT * 1e3:.3g} mV/um, sheet gradient {SHEET_GRADIENT * 1e4:.3g} %/100 um"]
    for name, found in figures(placement).items():
        codes, steps = found["codes"], found["steps"]
        step, step_error = worst(steps)
        code, code_error = worst(codes)
        pair, offset = worst([found["offsets"][n] for n in range(PAIRS)])
        tap = max(found["bow"], key=lambda t: abs(found["bow"][t]))
        lines += [
            f"gradient in {name}",
            f"  mirror ratio error, LSB: code 15 {codes[15]:+.4f}, 16 {codes[16]:+.4f}, 17 {codes[17]:+.4f}, "
            f"worst {code_error:+.4f} at code {code}",
            f"  worst step error {step_error:+.4f} LSB, code {step} to {step + 1}",
            "  pair offset A - B, mV: " + " ".join(f"{found['offsets'][n] * 1e3:+.4f}" for n in range(PAIRS))
            + f", worst pair {pair}",
            "  string bow, mV: " + " ".join(f"{t} {v * 1e3:+.4f}" for t, v in found["bow"].items())
            + f", worst {tap}",
        ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: placement.py GDS")
    try:
        placement = read(argv[1])
    except PlacementError as error:
        sys.exit(f"placement.py: {error}")
    print(f"{sum(len(p) for p in placement.mirror.values())} mirror units, {PAIRS} pairs of "
          f"{HALVES} A and {HALVES} B halves, {len(placement.string)} string units, {placement.dummies} dummies")
    print(report(placement))


if __name__ == "__main__":
    main(sys.argv)
