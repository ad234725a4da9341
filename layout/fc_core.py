# fc_core drawn from IHP's nmosHV and pmosHV PCells, run by `make layout`
from types import SimpleNamespace

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
core = layout.create_cell("fc_core")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
GRID = 0.005
GAP = 0.6  # activ to activ between units of a row


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted(round(v / GRID) * GRID for v in (x1, x2))
    y1, y2 = sorted(round(v / GRID) * GRID for v in (y1, y2))
    core.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def positions(start, end, size, pitch):
    """Centres of squares of a size at a pitch, as many as fit in a span, centred in it."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = (start + end) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def via1(x, y):
    square("v1", x, y, 0.19)
    square("m1", x, y, 0.29)
    square("m2", x, y, 0.29)


def via2(x, y):
    square("v2", x, y, 0.19)
    square("m2", x, y, 0.29)
    square("m3", x, y, 0.29)


def stack(x, y):
    """Metal1 to Metal3 where nothing else on Metal2 gives the pad its area."""
    via1(x, y)
    via2(x, y)
    square("m2", x, y, 0.4)


def port(name, metal, x1, y1, x2, y2):
    pin = layout.layer(LAYERS[metal][0], 2)
    rect(metal, x1, y1, x2, y2)
    core.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    core.shapes(pin).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# unit device
variants = {}


def device(kind, x, y, wf, l, ng, gate, net):
    key = (kind, wf, l, ng)
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{wf * ng:g}u", "l": f"{l:g}u", "ng": str(ng)})
    core.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DTrans(x, y)))
    pitch = l + 0.38
    unit = SimpleNamespace()
    unit.net, unit.x, unit.y, unit.wf, unit.right = net, x, y, wf, x + ng * pitch + 0.3
    unit.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    unit.gates = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]

    # gate bar and strap
    edge, sign = (y + wf, 1) if gate == "top" else (y, -1)
    rect("poly", x + 0.34, edge + sign * 0.14, x + 0.34 + (ng - 1) * pitch + l, edge + sign * 0.54)
    for xg in unit.gates:
        square("cont", xg, edge + sign * 0.34, 0.16)
    unit.strap = sorted((edge + sign * 0.21, edge + sign * 0.47))
    rect("m1", x + 0.34, unit.strap[0], x + 0.34 + (ng - 1) * pitch + l, unit.strap[1])
    return unit


def row(kind, y, pattern, wf, l, ng, gate):
    """Units of ng fingers named by pattern, one-finger dummies at both ends, centred on x = 0."""
    nets = "D" + pattern + "D"
    width = sum((1 if net == "D" else ng) * (l + 0.38) + 0.3 for net in nets) + GAP * (len(nets) - 1)
    units, x = [], -width / 2
    for net in nets:
        units.append(device(kind, x, y, wf, l, 1 if net == "D" else ng, gate, net))
        x = units[-1].right + GAP
    return units


def drop(x, rail):
    """Via1s from a finger's strip up to a Metal2 rail (ylo, yhi) across it."""
    ys = positions(rail[0] + 0.05, rail[1] - 0.05, 0.19, 0.41)
    rect("m1", x - 0.145, ys[0] - 0.145, x + 0.145, ys[-1] + 0.145)
    for y in ys:
        via1(x, y)


def stub(x, y_from, y_to):
    """Metal1 from a gate strap to a Metal2 rail centred at y_to."""
    rect("m1", x - 0.15, y_from, x + 0.15, y_to)
    via1(x, y_to)


def middle(rail):
    return (rail[0] + rail[1]) / 2


def plate(unit, x_to=None, y_to=None):
    """A dummy's strips and gate tied together in Metal1, and carried to a tie at x_to or y_to."""
    y1, y2 = min(unit.y, unit.strap[0]), max(unit.y + unit.wf, unit.strap[1])
    rect("m1", unit.x, y1, unit.right, y2)
    if x_to is not None:
        rect("m1", x_to, y1, unit.x, y2)
    if y_to is not None:
        rect("m1", unit.x, y_to, unit.right, y1 if y_to < y1 else y2)


# Ties are drawn here rather than with ptap1 and ntap1, because a ring needs closed corners
# and ntap1 brings an nBuLay that these wells don't need.
def tie(x1, y1, x2, y2, p_type):
    rect("activ", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    if p_type:
        rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    for x in positions(x1 + 0.07, x2 - 0.07, 0.16, 0.38):
        for y in positions(y1 + 0.07, y2 - 0.07, 0.16, 0.38):
            square("cont", x, y, 0.16)


def ring(x1, y1, x2, y2, width, p_type):
    """Closed tie ring; the sides stop short of the corners so that contacts keep their spacing."""
    tie(x1, y1, x2, y1 + width, p_type)
    tie(x1, y2 - width, x2, y2, p_type)
    for x in (x1, x2 - width):
        tie(x, y1 + width + 0.12, x + width, y2 - width - 0.12, p_type)
        rect("activ", x, y1, x + width, y2)
        rect("m1", x, y1, x + width, y2)
        if p_type:
            rect("psd", x - 0.03, y1 - 0.03, x + width + 0.03, y2 + 0.03)


def pair_wiring(units, rails, gates, first):
    """Sources and drains to the row's Metal2 rails, each unit's gate to its net's rail in the channel."""
    for unit in units[1:-1]:
        for i, x in enumerate(unit.strips):
            drop(x, rails["S"] if i % 2 == 0 else rails[unit.net])
        stub(unit.gates[0] if first else unit.gates[-1], middle(unit.strap), middle(gates[unit.net]))


def rail(x1, x2, span):
    rect("m2", x1, span[0], x2, span[1])


def riser(x, y1, y2, width=0.3):
    rect("m3", x - width / 2, y1, x + width / 2, y2)


# NMOS pair, two rows ABBA over BAAB with the tail below
# The tail keeps 3 um below the pair, so that the A units and the B units above it see it alike.
NW, NL = 10, 2
n_lo = row("nmosHV", 0, "ABBA", NW, NL, 2, "top")
n_hi = row("nmosHV", 13.3, "BAAB", NW, NL, 2, "bottom")
n_tail_y = -11.0
n_tail = row("nmosHV", n_tail_y, "T", 8, NL, 4, "bottom")

# rails in the rows
# The array turned by 180 degrees about its centre swaps A and B, rails and gate stubs included.
n_lo_rails = {"S": (7.8, 9.0), "B": (4.4, 5.6), "A": (1.0, 2.2)}
n_hi_rails = {"S": (14.3, 15.5), "A": (17.7, 18.9), "B": (21.1, 22.3)}
n_gates = {"A": (12.05, 12.45), "B": (10.85, 11.25)}
pair_left, pair_right = n_lo[1].x, n_lo[-2].right
for rails in (n_lo_rails, n_hi_rails, n_gates):
    for span in rails.values():
        rail(pair_left, pair_right, span)
pair_wiring(n_lo, n_lo_rails, n_gates, True)
pair_wiring(n_hi, n_hi_rails, n_gates, False)

# NMOS tail: drains to TN, sources to VSS
tail = n_tail[1]
n_tail_tn, n_tail_vss = (n_tail_y + 6.0, n_tail_y + 7.2), (n_tail_y + 1.8, n_tail_y + 3.0)
vbn = (n_tail_y - 1.3, n_tail_y - 0.9)
ring_n = (n_lo[0].x - GAP - 0.5, n_tail_y - 2.2, n_lo[-1].right + GAP + 0.5, n_hi[0].y + NW + GAP + 0.5)
rail(tail.x, tail.right, n_tail_tn)
rail(ring_n[0], ring_n[2], n_tail_vss)
for i, x in enumerate(tail.strips):
    drop(x, n_tail_vss if i % 2 == 0 else n_tail_tn)
for x in (ring_n[0] + 0.25, ring_n[2] - 0.25):
    via1(x, middle(n_tail_vss))
for x in tail.gates:
    stub(x, middle(tail.strap), middle(vbn))
rail(ring_n[0] - 1.5, tail.right, vbn)
port("VBN", "m2", ring_n[0] - 1.5, vbn[0], ring_n[0] - 0.9, vbn[1])

# TN column and the drain columns
# Every column crosses both rows whole, so that it passes one A unit and one B unit alike.
n_top = n_hi[0].y + NW + 0.1
riser(0, n_tail_tn[0], n_top, 0.8)
for y in (middle(n_tail_tn), middle(n_lo_rails["S"]), middle(n_hi_rails["S"])):
    via2(0, y)
for x, net, name in ((-8, "A", "DN1"), (8, "B", "DN2")):
    riser(x, ring_n[1], n_top, 0.6)
    for rails in (n_lo_rails, n_hi_rails):
        via2(x, middle(rails[net]))
    port(name, "m3", x - 0.3, ring_n[1], x + 0.3, ring_n[1] + 0.6)

# substrate ring and the dummies tied to it
ring(*ring_n, 0.5, True)
for units in (n_lo, n_hi):
    plate(units[0], x_to=ring_n[0] + 0.5)
    plate(units[-1], x_to=ring_n[2] - 0.5)
for unit in (n_tail[0], n_tail[-1]):
    plate(unit, y_to=ring_n[1] + 0.5)
port("VSS", "m1", -1, ring_n[1], 1, ring_n[1] + 0.5)

# modulator
# The switches are mirrored about x = 0, SA1 with SA2 and SB2 with SB1, so that IP and IM, and
# INA and INB, see each other's wiring in the mirror. Source and drain swap with the signal in
# a switch, so a mirrored switch matches as well as a shifted one.
# Both switches of a gate are at the kit's least width, the NMOS 0.3 um and the PMOS twice it
# (fc_core's schematic says why); their strips keep the pitch and the tracks of the wider cut.
ph = {"PHB": (25.0, 25.3), "PHA": (25.7, 26.0), "PHAB": (33.4, 33.7), "PHBB": (34.1, 34.4)}
mod_n, mod_p, track = 26.9, 30.45, {"IN": 28.45, "IP": 29.15, "IM": 29.85}
SW_N, SW_P = 0.3, 0.6
switches = {-5: ("D", None, None), -3: ("A", "IP", "INA"), -1: ("B", "INA", "IM"),
            1: ("B", "IP", "INB"), 3: ("A", "INB", "IM"), 5: ("D", None, None)}
strips = {}
for centre, (phase, left, right) in switches.items():
    n = device("nmosHV", centre - 0.565, mod_n, SW_N, 0.45, 1, "bottom", phase)
    p = device("pmosHV", centre - 0.565, mod_p, SW_P, 0.45, 1, "top", phase)
    if phase == "D":
        plate(n, y_to=ring_n[3] - 0.5)
        plate(p, y_to=34.9)
        continue
    stub(centre, middle(n.strap), middle(ph["PH" + phase]))
    stub(centre, middle(p.strap), middle(ph["PH" + phase + "B"]))
    for x, net in zip(n.strips, (left, right)):
        rect("m1", x - 0.08, mod_n + SW_N, x + 0.08, mod_p)
        strips.setdefault(net, []).append(x)
for span in ph.values():
    rail(-7.2, 7.2, span)
for name, span in ph.items():
    port(name, "m2", -7.2, span[0], -6.6, span[1])

# IP and IM tracks, INA and INB bridged in Metal1 between their strips
# Each track runs on past its last strip to cross INA's and INB's strips and columns alike.
for name, x_end, x_far in (("IP", -7.2, 3.0), ("IM", 7.2, -3.0)):
    xs = strips[name] + [x_end, x_far]
    rail(min(xs), max(xs), (track[name] - 0.15, track[name] + 0.15))
    for x in strips[name]:
        via1(x, track[name])
    port(name, "m2", x_end - 0.3, track[name] - 0.15, x_end + 0.3, track[name] + 0.15)
for net, x in (("INA", -2), ("INB", 2)):
    a, b = strips[net]
    rect("m1", a - 0.08, track["IN"] - 0.15, b + 0.08, track["IN"] + 0.15)
    stack(x, track["IN"])

# modulator wells and ties
tie(-5.8, 34.9, 5.8, 35.4, False)
rect("nwell", -6.5, 29.0, 6.5, 36.1)
rect("psd", -6.0, mod_p - 0.4, 6.0, mod_p + SW_P + 0.4)

# PMOS pair in its own well at TP, two rows ABBA over BAAB
PW, PL = 10, 2
p_lo = row("pmosHV", 40.0, "ABBA", PW, PL, 4, "top")
p_hi = row("pmosHV", 53.3, "BAAB", PW, PL, 4, "bottom")
p_lo_rails = {"S": (47.8, 49.0), "B": (44.4, 45.6), "A": (41.0, 42.2)}
p_hi_rails = {"S": (54.3, 55.5), "A": (57.7, 58.9), "B": (61.1, 62.3)}
p_gates = {"A": (52.05, 52.45), "B": (50.85, 51.25)}
ring_tp = (p_lo[0].x - 0.8 - 0.5, 38.7, p_lo[-1].right + 0.8 + 0.5, 64.6)
pair_left, pair_right = p_lo[1].x, p_lo[-2].right
for rails in (p_lo_rails, p_hi_rails):
    for net, span in rails.items():
        rail(ring_tp[0] if net == "S" else pair_left, ring_tp[2] if net == "S" else pair_right, span)
        if net == "S":
            via1(ring_tp[0] + 0.25, middle(span))
            via1(ring_tp[2] - 0.25, middle(span))
for span in p_gates.values():
    rail(pair_left, pair_right, span)
pair_wiring(p_lo, p_lo_rails, p_gates, True)
pair_wiring(p_hi, p_hi_rails, p_gates, False)
for units in (p_lo, p_hi):
    plate(units[0], x_to=ring_tp[0] + 0.5)
    plate(units[-1], x_to=ring_tp[2] - 0.5)
    rect("psd", units[0].x - 0.3, units[0].y - 0.4, units[-1].right + 0.3, units[0].y + PW + 0.4)
ring(*ring_tp, 0.5, False)
rect("nwell", ring_tp[0] - 0.7, ring_tp[1] - 0.7, ring_tp[2] + 0.7, ring_tp[3] + 0.7)
ring_p = (ring_tp[0] - 1.4 - 0.5, ring_tp[1] - 1.9, ring_tp[2] + 1.4 + 0.5, ring_tp[3] + 1.9)
ring(*ring_p, 0.5, True)

# the two substrate rings joined in Metal1 beside the modulator
for x in (-12, 12):
    rect("m1", x - 0.5, ring_n[3] - 0.5, x + 0.5, ring_p[1] + 0.5)

# INA and INB from the modulator to both pairs
# Both columns run from the lower rail of the NMOS channel to the upper rail of the PMOS
# channel, each past the other's rail, so that they are equal in length and surroundings.
for x, net in ((-2, "A"), (2, "B")):
    riser(x, middle(n_gates["B"]), middle(p_gates["A"]))
    via2(x, middle(n_gates[net]))
    via2(x, middle(p_gates[net]))

# PMOS tail in a VDD well above
t_y = 68.0
p_tail = row("pmosHV", t_y, "T", 10, PL, 8, "top")
tail = p_tail[1]
p_tail_tp, p_tail_vdd, vbp = (t_y + 0.8, t_y + 2.0), (t_y + 7.6, t_y + 8.8), (t_y + 10.9, t_y + 11.3)
rail(tail.x, tail.right, p_tail_tp)
rail(tail.x, tail.right, p_tail_vdd)
for i, x in enumerate(tail.strips):
    drop(x, p_tail_vdd if i % 2 == 0 else p_tail_tp)
for x in tail.gates:
    stub(x, middle(tail.strap), middle(vbp))
tie_y = t_y + 11.8
rail(ring_p[0], tail.right, vbp)
port("VBP", "m2", ring_p[0], vbp[0], ring_p[0] + 0.6, vbp[1])
tie(p_tail[0].x, tie_y, p_tail[-1].right, tie_y + 0.5, False)
plate(p_tail[0], y_to=tie_y)
plate(p_tail[-1], y_to=tie_y)
rect("psd", p_tail[0].x - 0.3, t_y - 0.4, p_tail[-1].right + 0.3, t_y + 10.4)
rect("nwell", p_tail[0].x - 0.8, t_y - 0.8, p_tail[-1].right + 0.8, tie_y + 1.2)

# TP, VDD and the PMOS drain columns
p_bottom = p_lo[0].y - 0.4
for x in (-5, 5):
    riser(x, p_bottom, middle(p_tail_tp) + 0.4, 0.8)
    for y in (middle(p_lo_rails["S"]), middle(p_hi_rails["S"]), middle(p_tail_tp)):
        via2(x, y)
riser(0, 34.9, tie_y + 0.5, 1.0)
for y in (35.15, tie_y + 0.25):
    stack(0, y)
via2(0, middle(p_tail_vdd))
port("VDD", "m3", -0.5, tie_y, 0.5, tie_y + 0.5)
for x, net, name in ((-9, "A", "DP1"), (9, "B", "DP2")):
    riser(x, p_bottom, tie_y + 1.2, 0.6)
    for rails in (p_lo_rails, p_hi_rails):
        via2(x, middle(rails[net]))
    port(name, "m3", x - 0.3, tie_y + 0.6, x + 0.3, tie_y + 1.2)

# thick gate oxide over the whole core
box = core.dbbox()
rect("tgo", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)

# out is set by klayout's -rd out=PATH
layout.write(out)
