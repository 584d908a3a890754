import sys
import pya

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    sys.exit("ldo_core: the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ldo_core")

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0),
              via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0),
              topvia1=(125, 0), tm1=(126, 0), psd=(14, 0), nwell=(31, 0), tgo=(44, 0))
L = {name: ly.layer(*number) for name, number in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
wires = []


# drawing

def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(shape)
    if net is not None:
        wires.append((layer, shape, net))
    return shape


def pcell(name, **params):
    params = {key: str(value) for key, value in params.items()}
    return ly.cell(ly.add_pcell_variant(lib, lib.layout().pcell_id(name), params))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def shapes_of(cell, layer):
    found = []
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return found


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = round((x1 + x2 - (nx - 1) * pitch - size) / 2, 3)
    y0 = round((y1 + y2 - (ny - 1) * pitch - size) / 2, 3)
    for i in range(nx):
        for j in range(ny):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            box(layer, x, y, x + size, y + size)


def via(lower, x1, y1, x2, y2, net=None):
    upper = METALS[METALS.index(lower) + 1]
    if lower == "m5":
        box("m5", x1, y1, x2, y2, net)
        box("tm1", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5, net)
        cuts("topvia1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.42, 0.42)
        return
    if x2 - x1 < 0.4:
        x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
    if y2 - y1 < 0.4:
        y1, y2 = (y1 + y2) / 2 - 0.2, (y1 + y2) / 2 + 0.2
    box(lower, x1, y1, x2, y2, net)
    box(upper, x1, y1, x2, y2, net)
    cuts(VIAS[lower], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, 0.19, 0.29)


def stack(lower, upper, x1, y1, x2, y2, net=None):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        via(metal, x1, y1, x2, y2, net)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# transistors
#
# Source and drain strips of one parity are joined either by an M2 bar over the
# active area (fingers of 4 um and more) or by an M1 bar beyond it.  Gates take a
# poly bar with contacted pads past the end strips, on the side of the channel.

class Mos:
    def __init__(self, kind, w, l, ng, x=None, y=0.0, right=None):
        cell = pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
        activ = max(shapes_of(cell, "activ"), key=lambda b: b.area())
        if x is None:
            x = round(right - activ.right, 3)
        place(cell, x, y)
        self.kind = kind
        self.finger = round(w / ng, 3)
        self.y0, self.y1 = y, round(y + self.finger, 3)
        self.x0, self.x1 = round(x + activ.left, 3), round(x + activ.right, 3)
        strips = sorted((b for b in shapes_of(cell, "m1") if b.height() > self.finger - 0.01),
                        key=lambda b: b.left)
        self.strips = [(round(x + b.left, 3), round(x + b.right, 3)) for b in strips]
        polys = sorted((b for b in shapes_of(cell, "poly") if b.height() > self.finger),
                       key=lambda b: b.left)
        self.polys = [(round(x + b.left, 3), round(x + b.right, 3)) for b in polys]

    def parity(self, which):
        return self.strips[0::2] if which == "even" else self.strips[1::2]

    def inside(self, strips, ya, yb, net, extend=(0.0, 0.0)):
        """an M2 bar over the active area, ya and yb from its bottom edge"""
        if isinstance(strips, str):
            strips = self.parity(strips)
        for (a, b) in strips:
            c = (a + b) / 2
            box("m1", a - 0.065, self.y0 + ya, b + 0.065, self.y0 + yb)
            via("m1", c - 0.145, self.y0 + ya, c + 0.145, self.y0 + yb)
        xa, xb = strips[0][0] - 0.065 - extend[0], strips[-1][1] + 0.065 + extend[1]
        return box("m2", xa, self.y0 + ya, xb, self.y0 + yb, net)

    def outside(self, strips, side, offset, net, width=0.4, extend=(0.0, 0.0)):
        """an M1 bar beyond the active area; side +1 above, -1 below"""
        if isinstance(strips, str):
            strips = self.parity(strips)
        edge = self.y1 if side > 0 else self.y0
        near, far = edge + side * offset, edge + side * (offset + width)
        for (a, b) in strips:
            box("m1", a, edge, b, near + side * 0.01)
        xa, xb = strips[0][0] - extend[0], strips[-1][1] + extend[1]
        return box("m1", xa, near, xb, far, net)

    def gate(self, side, net, ends=(True, False), pad=0.5):
        """poly bar joined to the finger ends, with contacted pads past the end strips"""
        edge = self.y1 if side > 0 else self.y0
        near, far = edge + side * 0.18, edge + side * (0.18 + pad)
        ya, yb = min(near, far), max(near, far)
        xa, xb = self.polys[0][0], self.polys[-1][1]
        pads = []
        if ends[0]:
            xa = self.x0 - 0.45 - pad
            pads.append((xa, ya, xa + pad, yb))
        if ends[1]:
            xb = self.x1 + 0.45 + pad
            pads.append((xb - pad, ya, xb, yb))
        box("poly", xa, ya, xb, yb)
        if self.kind == "p":
            box("psd", xa - 0.3, ya - 0.3, xb + 0.3, yb + 0.3)
        shapes = []
        for (a, c, b, d) in pads:
            cuts("cont", a + 0.07, c + 0.07, b - 0.07, d - 0.07, 0.16, 0.18)
            shapes.append(box("m1", a, c, b, d, net))
        return shapes

    def line(self, side, net):
        """contacts all along the gate bar under an M1 line; for wide fingers with inside bars"""
        edge = self.y1 if side > 0 else self.y0
        ya = edge + 0.18 if side > 0 else edge - 0.68
        return contacted_line(self.polys[0][0] - 0.2, self.polys[-1][1] + 0.2, ya, net, self.kind == "p")


def contacted_line(xa, xb, ya, net, psd):
    """a 0.5 um poly bar with a row of contacts under an M1 line of the same size"""
    yb = ya + 0.5
    box("poly", xa, ya, xb, yb)
    if psd:
        box("psd", xa - 0.3, ya - 0.3, xb + 0.3, yb + 0.3)
    cuts("cont", xa + 0.07, ya + 0.17, xb - 0.07, yb - 0.17, 0.16, 0.25)
    return box("m1", xa, ya, xb, yb, net)


# routing
#
# Every net between the two transistor columns has a vertical M3 trunk in the channel.
# PMOS terminals reach it on M2 from the left, NMOS terminals on M4 from the right, so
# the two sides never meet on one layer.

CHANNEL_LEFT = 140.0
# vin carries the pass device's 5.05 mA, which needs 2.53 um of Metal3 at 2 mA/um, so its trunk is
# 5 um wide and reaches left over the edge of the P column
TRUNK = {"vin": (140.0, 5.0), "vss": (144.5, 2.0)}
for index, name in enumerate(["gate", "mirror", "tail", "fb", "ref_soft", "irep", "ibias", "assist",
                              "assist_p", "floor_sense", "floor_pull", "ampen", "ampenb", "clamp_d",
                              "clamponb", "clampon", "divonb", "divon", "divider_ground"]):
    TRUNK[name] = (round(146.5 + 0.9 * index, 3), 0.4)
CHANNEL_RIGHT = 163.5
P_RIGHT = CHANNEL_LEFT - 3.5
N_LEFT = CHANNEL_RIGHT + 2.5
reach = {name: [] for name in TRUNK}


def hook_p(net, shape, lower="m1", width=0.4):
    """M2 from a PMOS terminal right to the net's trunk"""
    x, w = TRUNK[net]
    yc = round((shape.bottom + shape.top) / 2, 3)
    ya, yb = yc - width / 2, yc + width / 2
    start = shape.right
    if lower == "m1":
        start = shape.right - 0.4
        via("m1", start, ya, shape.right, yb, net)
    box("m2", start, ya, x + w / 2, yb, net)
    via("m2", x - w / 2, ya, x + w / 2, yb, net)
    reach[net] += [ya, yb]


def hook_n(net, shape, width=0.4, lower="m1"):
    """M4 from an NMOS terminal left to the net's trunk"""
    x, w = TRUNK[net]
    yc = round((shape.bottom + shape.top) / 2, 3)
    ya, yb = yc - width / 2, yc + width / 2
    start = shape.left
    stack(lower, "m4", start, ya, start + 0.4, yb, net)
    box("m4", x - w / 2, ya, start + 0.4, yb, net)
    via("m3", x - w / 2, ya, x + w / 2, yb, net)
    reach[net] += [ya, yb]


def trunks():
    for net, (x, w) in TRUNK.items():
        if reach[net]:
            box("m3", x - w / 2, min(reach[net]), x + w / 2, max(reach[net]), net)


def check_wires():
    """no two nets touch or come closer than the spacing on one metal"""
    by_layer = {}
    for (layer, shape, net) in wires:
        by_layer.setdefault(layer, []).append((shape, net))
    faults = []
    for layer, items in by_layer.items():
        gap = SPACE[layer]
        for i in range(len(items)):
            a, net_a = items[i]
            grown = a.enlarged(gap - 0.001, gap - 0.001)
            for j in range(i + 1, len(items)):
                b, net_b = items[j]
                if net_a != net_b and grown.overlaps(b):
                    faults.append(f"{layer}: {net_a} {a} against {net_b} {b}")
    return faults


# single transistors

def p_device(y, w, l, ng, even, odd, gate, wide=()):
    """a PMOS right-aligned on the column, every terminal hooked right; returns its top"""
    m = Mos("p", w, l, ng, y=y + 1.0, right=P_RIGHT - 1.0)
    if m.finger >= 4:
        h = m.finger
        a = m.inside("even", 0.3, h / 2 - 0.2, even)
        b = m.inside("odd", h / 2 + 0.2, h - 0.3, odd)
        hook_p(even, a, "m2", 1.0 if even in wide else 0.4)
        hook_p(odd, b, "m2")
    else:
        a = m.outside("even", -1, 0.3, even, extend=(0, m.x1 + 1.0 - m.parity("even")[-1][1]))
        b = m.outside("odd", +1, 0.98, odd, extend=(0, m.x1 + 1.0 - m.parity("odd")[-1][1]))
        hook_p(even, a)
        hook_p(odd, b)
    g = m.gate(+1, gate, ends=(False, True))[0]
    hook_p(gate, g)
    return m.y1 + (0.68 if m.finger >= 4 else 1.38)


def n_device(y, w, l, ng, even, odd, gate):
    """an NMOS left-aligned on the column, every terminal hooked left; returns its top"""
    m = Mos("n", w, l, ng, x=N_LEFT, y=y + 1.0)
    if m.finger >= 4:
        h = m.finger
        a = m.inside("even", 0.3, h / 2 - 0.2, even)
        b = m.inside("odd", h / 2 + 0.2, h - 0.3, odd)
        hook_n(even, a, lower="m2")
        hook_n(odd, b, lower="m2")
    else:
        a = m.outside("even", -1, 0.3, even, extend=(m.parity("even")[0][0] - m.x0 + 1.0, 0))
        b = m.outside("odd", +1, 0.98, odd, extend=(m.parity("odd")[0][0] - m.x0 + 1.0, 0))
        hook_n(even, a)
        hook_n(odd, b)
    g = m.gate(+1, gate, ends=(True, False))[0]
    hook_n(gate, g)
    return m.y1 + (0.68 if m.finger >= 4 else 1.38)


# pass device and replica
#
# 250 fingers of 10 um in six pieces, with the replica between the middle two so that
# it sees the same gradients.  Sources and drains are joined on M2 over the fingers
# and doubled on M4; the replica's drain leaves on the irep trunk through a break in
# the source bar.

def pass_row():
    pieces, x = [], 34.0
    for ng in (50, 50, 25):
        pieces.append(Mos("p", 10 * ng, 0.5, ng, x=x, y=0.0))
        x = pieces[-1].x1 + 1.0
    replica = Mos("p", 2.5, 0.5, 1, x=TRUNK["irep"][0] - 1.03, y=0.0)
    x = replica.x1 + 3.0
    for ng in (25, 50, 50):
        pieces.append(Mos("p", 10 * ng, 0.5, ng, x=x, y=0.0))
        x = pieces[-1].x1 + 1.0
    left, right = pieces[0].x0, pieces[-1].x1

    # gate line over every piece, with the replica's finger joined in poly
    xa, xb = pieces[0].polys[0][0] - 0.2, pieces[-1].polys[-1][1] + 0.2
    box("psd", xa - 0.3, 9.9, xb + 0.3, 10.98)
    contacted_line(xa, xb, 10.18, "gate", False)
    finger = replica.polys[0]
    box("poly", finger[0], 2.6, finger[1], 10.3)

    # sources and drains
    src_a, src_b = replica.strips
    for m in pieces:
        m.inside("even", 0.3, 4.8, "vin")
        m.inside("odd", 5.2, 9.7, "vout")
    m = replica
    for (a, b) in m.strips:
        box("m1", a - 0.065, 0.3, b + 0.065, 2.2)
    via("m1", src_a[0] - 0.065, 0.3, src_a[1] + 0.065, 2.2, "vin")
    via("m1", src_b[0] - 0.065, 0.3, src_b[1] + 0.065, 2.2, "irep")
    box("m2", left, 0.3, (src_a[0] + src_a[1]) / 2 + 0.2, 4.8, "vin")
    box("m2", src_b[1] + 0.5, 0.3, right, 4.8, "vin")
    box("m2", left, 5.2, right, 9.7, "vout")

    # M4 doubling, kept off the channel where trunks come down
    box("m4", left, -2.2, right, 4.8, "vin")
    box("m4", left, 5.2, right, 9.7, "vout")
    x = left + 1.0
    while x + 3.0 < right:
        if not (CHANNEL_LEFT - 1.0 < x + 3.0 and x < CHANNEL_RIGHT + 1.0):
            stack("m2", "m4", x, 0.6, x + 3.0, 4.5, "vin")
            stack("m2", "m4", x, 5.5, x + 3.0, 9.4, "vout")
        x += 8.0

    # well ties under the row, on the source bus
    tap = pcell("ntap1", w="1u", l=f"{right - left:.2f}u")
    place_tap = pya.DTrans(pya.DTrans.R90, pya.DVector(right, -2.0))
    top.insert(pya.DCellInstArray(tap.cell_index(), place_tap))
    x = left + 1.0
    while x + 3.0 < right:
        if not (CHANNEL_LEFT - 1.0 < x + 3.0 and x < CHANNEL_RIGHT + 1.0):
            stack("m1", "m4", x, -1.85, x + 3.0, -1.15, "vin")
        x += 8.0
    box("nwell", left - 1.0, -2.7, right + 1.0, 11.0)

    # trunks that land on the row
    x, w = TRUNK["vin"]
    via("m2", x - w / 2, 2.0, x + w / 2, 4.5, "vin")
    via("m3", x - w / 2, 2.0, x + w / 2, 4.5, "vin")
    reach["vin"] += [2.0]
    x, w = TRUNK["gate"]
    via("m2", x - w / 2, 10.23, x + w / 2, 10.63, "gate")
    via("m1", x - w / 2, 10.23, x + w / 2, 10.63, "gate")
    reach["gate"] += [10.23]
    x, w = TRUNK["irep"]
    via("m2", x - w / 2, 0.6, x + w / 2, 1.9, "irep")
    reach["irep"] += [0.6]


pass_row()


# matched groups

def mirror_load(y):
    """ABBA with a dummy at each end, A the diode (mirror) and B the output (gate)"""
    units, x = [], None
    right = P_RIGHT - 1.0
    for role in reversed("DABBAD"):
        m = Mos("p", 20, 1, 2, y=y + 1.0, right=right)
        m.role = role
        units.insert(0, m)
        right = m.x0 - 1.0
    a_units = [m for m in units if m.role == "A"]
    b_units = [m for m in units if m.role == "B"]
    h = units[0].finger
    sources = [s for m in units for s in (m.strips if m.role == "D" else m.parity("even"))]
    vin_bar = units[0].inside(sources, 0.3, 3.1, "vin")
    mirror_bar = units[0].inside([s for m in a_units for s in m.parity("odd")], 3.5, 6.3, "mirror")
    gate_bar = units[0].inside([s for m in b_units for s in m.parity("odd")], 6.7, h - 0.3, "gate")
    active = [m for m in units if m.role != "D"]
    xa, xb = active[0].polys[0][0] - 0.2, active[-1].polys[-1][1] + 0.2
    box("psd", units[0].x0 - 0.3, units[0].y1, units[-1].x1 + 0.3, units[0].y1 + 0.98)
    contacted_line(xa, xb, units[0].y1 + 0.18, "mirror", False)
    first = a_units[0].parity("odd")[0]
    c = (first[0] + first[1]) / 2
    via("m1", c - 0.2, units[0].y1 + 0.23, c + 0.2, units[0].y1 + 0.63, "mirror")
    box("m2", c - 0.2, units[0].y0 + 3.5, c + 0.2, units[0].y1 + 0.63, "mirror")
    for m in units:
        if m.role == "D":
            box("poly", m.polys[0][0] - 0.2, m.y1 + 0.18, m.polys[-1][1] + 0.2, m.y1 + 0.68)
            cuts("cont", m.polys[0][0], m.y1 + 0.35, m.polys[-1][1], m.y1 + 0.51, 0.16, 0.25)
            box("m1", m.strips[0][0], m.y1 + 0.18, m.strips[-1][1], m.y1 + 0.68)
            for (a, b) in m.strips:
                box("m1", a, m.y1, b, m.y1 + 0.2)
    hook_p("vin", vin_bar, "m2", 1.0)
    hook_p("mirror", mirror_bar, "m2")
    hook_p("gate", gate_bar, "m2")
    return units[0].y1 + 0.68, units[0].x0


def keepers(y):
    """three long PMOS in series from vin to the gate, all gated by ampen"""
    rows = []
    for index in range(3):
        rows.append(Mos("p", 0.3, 30, 1, y=y + 1.0 + 2.2 * index, right=P_RIGHT - 1.0))
    low, middle, high = rows
    for m in rows:
        hook_p("ampen", m.gate(+1, "ampen", ends=(False, True))[0])
    # keep_low on the left strips, keep_high on the right
    box("m1", low.strips[0][0], low.y1, low.strips[0][1], middle.y0)
    box("m1", middle.strips[1][0], middle.y1, middle.strips[1][1], high.y0)
    out = low.outside([low.strips[1]], -1, 0.3, "gate", extend=(0, 1.0))
    hook_p("gate", out)
    supply = high.outside([high.strips[0]], +1, 0.98, "vin", extend=(0, high.x1 + 1.0 - high.strips[0][1]))
    hook_p("vin", supply)
    return high.y1 + 1.38, low.x0


def input_pair(y):
    """two rows, D A B D over D B A D; A the feedback side (drain mirror), B the reference side (drain gate)"""
    top_y = y
    for row, order in enumerate(("DBAD", "DABD")):
        units, x = [], N_LEFT
        for role in order:
            m = Mos("n", 20, 2, 2, x=x, y=top_y + 1.0)
            m.role = role
            units.append(m)
            x = m.x1 + 1.0
        a = next(m for m in units if m.role == "A")
        b = next(m for m in units if m.role == "B")
        h = a.finger
        pair = sorted((a, b), key=lambda m: m.x0)
        tail = units[0].inside([s for m in pair for s in m.parity("even")], 0.3, 3.1, "tail")
        mirror = a.inside("odd", 3.5, 6.3, "mirror")
        gate = b.inside("odd", 6.7, h - 0.3, "gate")
        hook_n("tail", tail, lower="m2")
        hook_n("mirror", mirror, lower="m2")
        hook_n("gate", gate, lower="m2")
        # the lower row takes A's gate below and B's above; the upper row the reverse
        a_side, b_side = (-1, +1) if row == 0 else (+1, -1)
        hook_n("fb", a.line(a_side, "fb"))
        hook_n("ref_soft", b.line(b_side, "ref_soft"))
        for m in units:
            if m.role == "D":
                bar = m.inside(m.strips, 0.3, h - 0.3, "vss")
                hook_n("vss", pya.DBox(bar.left, m.y0 + 9.0, bar.right, m.y0 + 9.4), lower="m2")
                for side in (-1, +1):
                    line = m.line(side, None)
                    box("m1", m.strips[0][0], line.bottom, m.strips[-1][1], line.top)
                    for (s0, s1) in m.strips:
                        box("m1", s0, m.y1 if side > 0 else m.y0 - 0.2, s1, m.y1 + 0.2 if side > 0 else m.y0)
        top_y = units[0].y1 + 0.68 + 0.6
    return top_y


# columns

COLUMN_BOTTOM = 16.0

y = COLUMN_BOTTOM
p_left = []
for (w, l, ng, even, odd, gate) in [
        (20, 0.5, 2, "vin", "clamp_d", "clamponb"),          # clamp_p
        (4, 0.45, 1, "vss", "divider_ground", "divonb"),     # div_p
        (50, 0.5, 5, "vin", "floor_sense", "gate"),          # floor_rep
        (2, 1, 1, "vin", "floor_sense", "floor_sense"),      # floor_diode
        (12, 1, 6, "vin", "floor_pull", "floor_sense"),      # floor_mirror
        (10, 1, 1, "vin", "assist", "mirror"),               # assist_sense
        (2, 1, 1, "vin", "assist_p", "assist_p"),            # assist_diode_p
        (16, 1, 8, "vin", "gate", "assist_p")]:              # assist_up
    y = p_device(y, w, l, ng, even, odd, gate, wide=("vin",)) + 0.6
y, left = mirror_load(y)
p_left.append(left)
y, left = keepers(y + 0.6)
p_left.append(left)
P_TOP = y

y = COLUMN_BOTTOM
for (w, l, ng, even, odd, gate) in [
        (40, 0.45, 4, "vss", "divider_ground", "divon"),     # div_n
        (4, 0.5, 1, "vin", "clamp_d", "clampon"),            # clamp_n
        (1, 0.5, 1, "vss", "ibias", "ampenb"),               # bias_off
        (1, 0.5, 1, "vss", "irep", "ampenb"),                # rep_off
        (0.5, 4, 1, "vss", "floor_pull", "ibias"),           # floor_bleed
        (6, 1, 3, "vss", "assist", "floor_pull"),            # floor_assist
        (20, 1, 10, "vss", "gate", "floor_pull"),            # floor_out
        (2, 1, 1, "vss", "floor_pull", "floor_pull"),        # floor_pull_diode
        (2, 4, 1, "vss", "floor_sense", "ibias"),            # floor_sink
        (16, 1, 8, "vss", "assist_p", "assist"),             # assist_n
        (2, 1, 1, "vss", "assist", "assist"),                # assist_diode
        (1.8, 4, 1, "vss", "assist", "irep"),                # assist_rep
        (6, 4, 1, "vss", "assist", "ibias"),                 # assist_bias
        (12, 4, 3, "vss", "tail", "irep"),                   # rep_tail
        (4, 4, 1, "vss", "irep", "irep"),                    # rep_diode
        (40, 4, 4, "vss", "tail", "ibias"),                  # bias_tail
        (10, 4, 1, "vss", "ibias", "ibias")]:                # bias_diode
    y = n_device(y, w, l, ng, even, odd, gate) + 0.6
y = input_pair(y)
N_TOP = y


# resistors and capacitors

PAD = {"rsil": (-0.33, -0.07, 0.07, 0.33), "rppd": (-0.43, -0.13, 0.13, 0.43)}


class Strip:
    """a straight resistor with its M1 end pads"""
    def __init__(self, kind, l, x, y):
        place(pcell(kind, w="0.5u", l=f"{l}u"), x, y)
        b0, b1, t0, t1 = PAD[kind]
        self.x0, self.x1 = x + 0.02, x + 0.48
        self.bottom = pya.DBox(self.x0, y + b0, self.x1, y + b1)
        self.top = pya.DBox(self.x0, y + l + t0, self.x1, y + l + t1)

    def end(self, side):
        return self.top if side > 0 else self.bottom


def join_m1(a, b, net=None):
    return box("m1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top, net)


def jump(metal, a, b, side, net=None, offset=1.0):
    """a link between two end pads that leaves outward on `metal` to pass over the pads between"""
    for pad in (a, b):
        stack("m1", metal, pad.left, pad.bottom, pad.right, pad.top, net)
    y = a.center().y
    y_far = y + side * offset
    for pad in (a, b):
        box(metal, pad.center().x - 0.2, min(y, y_far) - 0.2, pad.center().x + 0.2, max(y, y_far) + 0.2, net)
    box(metal, a.center().x - 0.2, y_far - 0.2, b.center().x + 0.2, y_far + 0.2, net)


def down_to(metal, x1, x2, y_from, y_to, net):
    box(metal, x1, min(y_from, y_to), x2, max(y_from, y_to), net)


def cap(x, y, size, height=None):
    height = size if height is None else height
    place(pcell("cmim", w=f"{size}u", l=f"{height}u"), x, y)
    return pya.DBox(x - 0.6, y - 0.6, x + size + 0.6, y + height + 0.6)


def topmetal_drop(x, y_plate, y_island, net):
    """top plate down to an M5 island through TopVia1: TM1 leg from the plate edge"""
    via("m5", x, y_island - 0.6, x + 1.2, y_island + 0.6, net)
    box("tm1", x - 0.5, min(y_plate, y_island - 1.1), x + 1.7, max(y_plate, y_island + 1.1), net)


# feedback divider
#
# 31 equal rsil units of 55 um, five above the tap and 26 below, with a dummy at each
# end.  The upper units sit at every sixth place so that both parts share one centroid.

DIVIDER_X, DIVIDER_Y = 199.0, 18.0
units = [Strip("rsil", 55, DIVIDER_X + 1.5 * i, DIVIDER_Y) for i in range(33)]
upper = [4, 10, 16, 22, 28]
lower = [i for i in range(31, 0, -1) if i not in upper]
for chain, metal in ((upper, "m3"), (lower, "m2")):
    side = -1 if chain is upper else +1
    for a, b in zip(chain, chain[1:]):
        pa, pb = units[a].end(side), units[b].end(side)
        if abs(a - b) == 1:
            join_m1(pa, pb)
        else:
            jump(metal, pa, pb, side)
        side = -side
jump("m3", units[28].bottom, units[31].bottom, -1, "tap")
label("m3", "tap", units[30].bottom.center().x, units[30].bottom.center().y - 1.0)
for index, x_line in ((0, -0.45), (32, 0.75)):
    strip = units[index]
    box("m1", strip.x0 + x_line - 0.02, strip.bottom.bottom, strip.x0 + x_line + 0.18, strip.top.top)
    box("m1", min(strip.x0, strip.x0 + x_line), strip.bottom.bottom, max(strip.x1, strip.x0 + x_line + 0.2), strip.bottom.top)
    box("m1", min(strip.x0, strip.x0 + x_line), strip.top.bottom, max(strip.x1, strip.x0 + x_line + 0.2), strip.top.top)

# divider_ground leaves at unit 1's lower end on M4 along the band over the pass row
ground = units[1].bottom
stack("m1", "m4", ground.left, ground.bottom, ground.right, ground.top, "divider_ground")
x, w = TRUNK["divider_ground"]
down_to("m4", ground.left, ground.left + 0.4, ground.top, 13.3, "divider_ground")
box("m4", x - w / 2, 13.3, ground.left + 0.4, 13.7, "divider_ground")
via("m3", x - w / 2, 13.3, x + w / 2, 13.7, "divider_ground")
reach["divider_ground"] += [13.3]


# gate clamp resistor, folded so that both ends face the pass row

clamp_a = Strip("rppd", 29, 251.0, 18.0)
clamp_b = Strip("rppd", 29, 252.5, 18.0)
join_m1(clamp_a.top, clamp_b.top)
pad = clamp_a.bottom
stack("m1", "m4", pad.left, pad.bottom, pad.right, pad.top, "clamp_d")
x, w = TRUNK["clamp_d"]
down_to("m4", pad.left, pad.left + 0.4, pad.top, 11.8, "clamp_d")
box("m4", x - w / 2, 11.8, pad.left + 0.4, 12.2, "clamp_d")
via("m3", x - w / 2, 11.8, x + w / 2, 12.2, "clamp_d")
reach["clamp_d"] += [11.8]
pad = clamp_b.bottom
via("m1", pad.left, pad.bottom, pad.right, pad.top, "gate")
down_to("m2", pad.left, pad.left + 0.46, pad.top, 10.23, "gate")
via("m1", pad.left, 10.23, pad.left + 0.46, 10.63, "gate")


# output capacitor, 2 x 5 pF, and its ties

cout_a = cap(258.0, 18.0, 58)
cout_b = cap(258.0, 79.0, 58)
box("m5", 258.0, cout_a.top, 316.0, cout_b.bottom, "vss")
box("tm1", 258.0, 75.6, 316.0, 79.4, "vout")
topmetal_drop(262.0, 18.4, 7.45, "vout")
via("m4", 262.0, 6.85, 263.2, 8.05, "vout")
box("m4", 262.0, 5.2, 263.2, 9.7, "vout")
box("m5", 193.08, 130.0, 258.0, 131.0, "vss")
stack("m1", "m5", 193.08, 130.0, 193.92, 131.0, "vss")
dummy = units[32].top
stack("m1", "m5", dummy.left, dummy.bottom, dummy.right, dummy.top, "vss")
box("m5", dummy.left, dummy.bottom, cout_a.left + 0.5, dummy.top + 0.3, "vss")
dummy = units[0].bottom
box("m1", 193.08, dummy.bottom, dummy.right, dummy.top, "vss")

# sense point of the divider on the output capacitor's top plate
sense = units[upper[0]].top
stack("m1", "m5", sense.left, sense.bottom, sense.right, sense.top, "vout")
box("m5", sense.left, sense.bottom, sense.right + 1.0, sense.top + 1.5, "vout")
via("m5", sense.left, sense.top + 0.3, sense.right + 1.0, sense.top + 1.5, "vout")
box("tm1", sense.left - 0.5, sense.top - 0.2, cout_a.left + 1.0, 79.4, "vout")


# miller capacitor, 2 x 6 pF, with its zero resistor

cc_a = cap(3.0, 18.0, 63)
cc_b = cap(3.0, 84.0, 63)
box("m5", 3.0, cc_a.top, 66.0, cc_b.bottom, "miller")
box("tm1", 3.0, 80.6, 66.0, 84.4, "gate")
topmetal_drop(36.0, 18.4, 11.6, "gate")
down_to("m5", 36.0, 37.2, 11.0, 10.23, "gate")
stack("m1", "m5", 36.0, 10.23, 37.2, 10.63, "gate")

r_miller = Strip("rppd", 9.6, 70.0, 20.0)
pad = r_miller.bottom
stack("m1", "m4", pad.left, pad.bottom, pad.right, pad.top, "vout")
down_to("m4", pad.left, pad.right, pad.top, 9.0, "vout")
pad = r_miller.top
stack("m1", "m5", pad.left, pad.bottom, pad.right, pad.top, "miller")
box("m5", cc_a.right - 1.0, pad.bottom, pad.right, pad.top + 0.3, "miller")

# bypass of the zero resistor, 2 pF above the Miller pair
# Its top plate reaches vout on the pass row through a TM1 leg beside the pair.
cc_bypass = cap(3.0, 150.0, 63, 21)
box("m5", 3.0, cc_b.top, 66.0, cc_bypass.bottom, "miller")
box("tm1", 65.0, 155.0, 69.9, 166.0, "vout")
topmetal_drop(68.2, 166.0, 7.45, "vout")
via("m4", 68.2, 6.85, 69.4, 8.05, "vout")


# reference filter, 1 Mohm in 15 rppd units of 128 um and 2 pF

soft = [Strip("rppd", 128, 73.0 + 1.6 * i, 33.0) for i in range(15)]
side = +1
for a, b in zip(soft, soft[1:]):
    join_m1(a.end(side), b.end(side))
    side = -side
pad = soft[0].bottom
via("m1", pad.left, pad.bottom - 0.1, pad.right, pad.top + 0.1, "ref")
label("m2", "ref", pad.center().x, pad.center().y)
c_soft = cap(101.5, P_TOP + 4.0, 36)
y_vss, y_soft = N_TOP + 3.0, N_TOP + 6.0
box("m5", c_soft.right - 1.6, c_soft.top - 1.0, c_soft.right - 0.6, y_vss + 0.6, "vss")
box("m5", c_soft.right - 1.6, y_vss, TRUNK["vss"][0] + 1.0, y_vss + 0.6, "vss")
stack("m3", "m5", TRUNK["vss"][0] - 1.0, y_vss, TRUNK["vss"][0] + 1.0, y_vss + 0.6, "vss")
reach["vss"] += [y_vss + 0.6]
topmetal_drop(118.0, c_soft.top - 1.0, y_soft, "ref_soft")
end = soft[-1].top
stack("m1", "m5", end.left, end.bottom, end.right, end.top, "ref_soft")
box("m5", end.left, y_soft - 0.3, end.right, end.top, "ref_soft")
box("m5", end.left, y_soft - 0.3, TRUNK["ref_soft"][0] + 0.2, y_soft + 0.3, "ref_soft")
stack("m3", "m5", TRUNK["ref_soft"][0] - 0.2, y_soft - 0.3, TRUNK["ref_soft"][0] + 0.2, y_soft + 0.3, "ref_soft")
reach["ref_soft"] += [y_soft + 0.3]


# wells and ties
#
# One well and one thick-oxide shape over each column.  The NMOS column has a
# substrate tie on both sides, so no N+ area is more than 20 um from one.

def tie(kind, x, y1, y2):
    cell = pcell("ntap1" if kind == "n" else "ptap1", w="1u", l=f"{y2 - y1:.2f}u")
    place(cell, x, y1)
    return pya.DBox(x + 0.08, y1 + 0.18, x + 0.92, y2 - 0.18)


p_x0 = min(p_left) - 3.0
p_x1 = P_RIGHT + 0.8
box("nwell", p_x0 - 0.7, COLUMN_BOTTOM - 0.7, p_x1 + 1.7, P_TOP + 2.2)
box("tgo", p_x0 - 0.7, COLUMN_BOTTOM - 0.7, p_x1 + 1.7, P_TOP + 2.2)
for x in (p_x0, p_x1):
    tie("n", x, COLUMN_BOTTOM, P_TOP + 1.5)
    via("m1", x + 0.08, P_TOP + 0.3, x + 0.92, P_TOP + 1.3, "vin")
box("m2", p_x0 + 0.08, P_TOP + 0.3, p_x1 + 0.92, P_TOP + 1.3, "vin")
hook_p("vin", pya.DBox(p_x1, P_TOP + 0.3, p_x1 + 0.92, P_TOP + 1.3), "m2", 1.0)

n_x1 = N_LEFT + 27.0
box("tgo", N_LEFT - 2.9, COLUMN_BOTTOM - 0.3, n_x1 + 1.3, N_TOP + 1.8)
for x in (N_LEFT - 2.6, n_x1):
    tie("p", x, COLUMN_BOTTOM, N_TOP + 1.5)
    via("m1", x + 0.08, N_TOP + 0.3, x + 0.92, N_TOP + 1.3, "vss")
box("m2", N_LEFT - 2.52, N_TOP + 0.3, n_x1 + 0.92, N_TOP + 1.3, "vss")
hook_n("vss", pya.DBox(N_LEFT - 2.52, N_TOP + 0.3, N_LEFT - 1.6, N_TOP + 1.3), lower="m2")
box("tgo", 33.0, -3.0, 270.0, 11.2)


# ports

for net in ("vin", "vss", "ibias", "ampen", "ampenb", "clampon", "clamponb", "divon", "divonb", "fb"):
    x, w = TRUNK[net]
    label("m3", net, x, max(reach[net]) - 0.2)
label("m4", "vout", 262.6, 7.45)


# finish

trunks()
faults = check_wires()
for fault in faults:
    print("ldo_core: short or too close on", fault)
if faults:
    sys.exit(1)
ly.write(OUT)
