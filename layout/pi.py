import functools
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# DEVICE SIZES (um), as in cells/pi.spice; fingers follow from the row
SIZE = {
    "buf": (1.0, 2.0),            # phase input inverter wn, wp
    "tg": (0.5, 0.8),             # mux transmission gate wn, wp
    "mux_out": (1.0, 2.0),        # mux output inverter wn, wp
    "steer": (4.0, 0.13),         # steering nmos w, l
    "source": (12.0, 0.5),        # unit source w, l
    "switch": (1.0, 0.13),        # unit steering switch w, l
    "ref": (12.0, 0.5),           # bias diode w, l
    "ref_res": (0.5, 56.0),       # bias rppd w, l
    "ref_cap": (10.0, 10.0),      # bias cap_cmim w, l
    "load_res": (2.0, 14.0),       # mixer load rppd w, l
    "load_cap": (8.5, 8.5),     # mixer load cap_cmim w, l
    "cv_tail": (32.0, 0.5),       # converter tail nmos w, l
    "cv_pair": (2.0, 0.13),       # converter input nmos w, l
    "cv_mirror": (2.0, 0.13),     # converter pmos mirror w, l
    "cv_gain": (0.6, 1.5),        # gain inverter wn, wp
    "cv_keep": (0.65, 1.3),       # weak cross-coupled inverter wn, wp
    "cv_out": (1.0, 1.4),         # output inverter wn, wp
}
FINGER = {"cmos_n": 1.0, "cmos_p": 2.0, "pmos_bar": 1.4, "steer": 2.0, "source": 4.0}   # widest finger by row and use


def fingers(w, widest, *others):
    """Fewest gates that keep every finger within its limit, on the 10 nm grid and 0.3 um or wider."""
    pairs = [(w, widest)] + list(zip(others[0::2], others[1::2]))
    for ng in range(1, 65):
        if all(x / ng <= lim + 1e-9 and round(x * 100) % ng == 0 and x / ng >= 0.3 - 1e-9 for x, lim in pairs):
            return ng
    raise SystemExit(f"no finger count for {pairs}")


# LAYERS
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2),
    "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "via3": (49, 0), "m4": (50, 0), "m4pin": (50, 2),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

LY = db.Layout()
LY.dbu = 0.001

# ROW TEMPLATE (y in um inside a row cell)
H = 5.6          # vss rail centre at 0, vdd rail centre at H
YN = 0.62        # nmos gate band
YG = 2.5         # output gap between nmos and pmos
YP = 4.65        # pmos gate band
N_TOP = 2.0      # nmos active top
P_BOT = 3.0      # pmos active bottom
PITCH = 0.5      # track pitch


def layer(name):
    return LY.layer(*L[name])


def um(v):
    return int(round(v * 1000))


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def label(cell, metal, text, x, y):
    box(cell, metal + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layer(metal + "pin")).insert(db.Text(text, db.Trans(um(x), um(y))))


def via(cell, x, y, low, high):
    """Via stack from Metal<low> to Metal<high> at (x, y)."""
    for k in range(low, high):
        box(cell, VIAS[k - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for k in range(low, high + 1):
        if k == 1:
            box(cell, "m1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
        else:
            box(cell, METALS[k - 1], x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def hwire(cell, metal, y, x0, x1, width=0.26):
    x0, x1 = min(x0, x1) - 0.2, max(x0, x1) + 0.2
    if x1 - x0 < 0.8:
        x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
    box(cell, metal, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=0.2):
    box(cell, metal, x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def place(parent, child, x, y, mirror=False):
    trans = db.Trans(db.Trans.M90, um(x), um(y)) if mirror else db.Trans(um(x), um(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


# KIT DEVICES
def pcell(name, params):
    return LY.create_cell(name, "SG13_dev", params)


class Fet:
    """A kit MOSFET PCell, with its source/drain strips and gates read back from its shapes."""

    def __init__(self, kind, w, l, ng):
        self.cell = pcell(kind, {"model": "sg13_lv_" + kind, "w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)})
        activ = self.cell.bbox_per_layer(layer("activ"))
        self.width = activ.width() / 1000
        self.height = activ.height() / 1000
        gates = []
        for shape in self.cell.shapes(layer("poly")).each():
            gates.append((shape.box.left / 1000, shape.box.right / 1000))
        self.gates = sorted(set(gates))
        strips = []
        for shape in self.cell.shapes(layer("m1")).each():
            strips.append((shape.box.left + shape.box.right) / 2000)
        self.strips = sorted(set(strips))


# LEAF CELLS
# A leaf fits the row template and names its pins at (x, y). The gates of an nmos
# meet on a poly bar below it, those of a pmos on a bar above it. Leaves of equal
# sizes are one cell.
DEV_X = 0.6


class Leaf:
    count = 0

    def __init__(self, name):
        Leaf.count += 1
        self.cell = LY.create_cell(f"{name}_{Leaf.count}")
        self.pins = {}
        self.width = 0.0


def gate_bar(cell, fet, x0, y_dev_edge, below, pad_x):
    """Poly from each gate to a bar, a contact at pad_x and its Metal1 pad."""
    yb = YN if below else YP
    for g0, g1 in fet.gates:
        box(cell, "poly", x0 + g0, yb, x0 + g1, y_dev_edge)
    left = min(pad_x - 0.15, x0 + fet.gates[0][0])
    right = max(pad_x + 0.15, x0 + fet.gates[-1][1])
    box(cell, "poly", left, yb - 0.15, right, yb + 0.15)
    box(cell, "cont", pad_x - 0.08, yb - 0.08, pad_x + 0.08, yb + 0.08)
    box(cell, "m1", pad_x - 0.15, yb - 0.17, pad_x + 0.15, yb + 0.17)


def nfet_place(leaf, w, l, ng):
    fet = Fet("nmos", w, l, ng)
    y0 = N_TOP - fet.height
    place(leaf.cell, fet.cell, DEV_X, y0)
    return fet, y0


def pfet_place(leaf, w, l, ng):
    fet = Fet("pmos", w, l, ng)
    place(leaf.cell, fet.cell, DEV_X, P_BOT)
    return fet, P_BOT


@functools.cache
def leaf_inv(wn, wp, name="inv"):
    ng = fingers(wn, FINGER["cmos_n"], wp, FINGER["cmos_p"])
    leaf = Leaf(name)
    c = leaf.cell
    n, ny0 = nfet_place(leaf, wn, 0.13, ng)
    p, _ = pfet_place(leaf, wp, 0.13, ng)
    gate_bar(c, n, DEV_X, ny0, True, 0.25)
    for g0, g1 in n.gates:
        box(c, "poly", DEV_X + g0, N_TOP, DEV_X + g1, P_BOT)
    for k, x in enumerate(n.strips):
        x += DEV_X
        if k % 2 == 0:
            box(c, "m1", x - 0.08, 0.0, x + 0.08, ny0 + 0.2)
            box(c, "m1", x - 0.08, P_BOT + p.height - 0.2, x + 0.08, H)
        else:
            box(c, "m1", x - 0.08, N_TOP - 0.2, x + 0.08, P_BOT + 0.2)
    drains = [DEV_X + x for k, x in enumerate(n.strips) if k % 2]
    if len(drains) > 1:
        box(c, "m1", drains[0], YG - 0.08, drains[-1], YG + 0.08)
    leaf.pins = {"a": (0.25, YN), "y": (drains[0], YG)}
    leaf.width = DEV_X + n.width + 0.4
    return leaf


@functools.cache
def leaf_tg(wn, wp, name="tg"):
    if wn > FINGER["cmos_n"] or wp > FINGER["pmos_bar"]:
        raise SystemExit(f"transmission gate {wn}/{wp} needs more than one finger")
    leaf = Leaf(name)
    c = leaf.cell
    n, ny0 = nfet_place(leaf, wn, 0.13, 1)
    p, _ = pfet_place(leaf, wp, 0.13, 1)
    en_x = DEV_X + n.width + 0.35
    gate_bar(c, n, DEV_X, ny0, True, en_x)
    gate_bar(c, p, DEV_X, P_BOT + p.height, False, 0.25)
    xa, xy = DEV_X + n.strips[0], DEV_X + n.strips[1]
    for x in (xa, xy):
        box(c, "m1", x - 0.08, N_TOP - 0.2, x + 0.08, P_BOT + 0.2)
    leaf.pins = {"a": (xa, YG), "y": (xy, YG), "en": (en_x, YN), "enb": (0.25, YP)}
    leaf.width = en_x + 0.35
    return leaf


@functools.cache
def leaf_nfet(w, l, widest=FINGER["cmos_n"], source="pin", drain="pin", name="nfet"):
    """An nmos alone. source or drain "vss" ties it to the rail; both make a dummy.

    Fingers wider than 1 um grow upwards from the gate band, in rows without pmos.
    """
    leaf = Leaf(name)
    c = leaf.cell
    ng = fingers(w, widest)
    n = Fet("nmos", w, l, ng)
    ny0 = N_TOP - n.height if n.height <= 1.0 else 1.0
    top = ny0 + n.height
    place(c, n.cell, DEV_X, ny0)
    y_drain = YG if top <= N_TOP else top + 0.5
    gate_bar(c, n, DEV_X, ny0, True, 0.25)
    xs = [DEV_X + x for x in n.strips]
    src, drn = xs[0::2], xs[1::2]
    for group, tie, low in ((src, source, True), (drn, drain, False)):
        for x in group:
            if tie == "vss":
                box(c, "m1", x - 0.08, 0.0, x + 0.08, ny0 + 0.2)
            elif low:
                box(c, "m1", x - 0.08, YN - 0.17, x + 0.08, ny0 + 0.2)
            else:
                box(c, "m1", x - 0.08, top - 0.2, x + 0.08, y_drain + 0.17)
        if tie != "vss" and len(group) > 1:
            y = YN if low else y_drain
            box(c, "m1", group[0], y - 0.08, group[-1], y + 0.08)
    leaf.pins = {"g": (0.25, YN)}
    if source != "vss":
        leaf.pins["s"] = (src[0], YN)
    if drain != "vss":
        leaf.pins["d"] = (drn[0], y_drain)
    if source == "vss" and drain == "vss":
        box(c, "m1", 0.1, 0.0, 0.4, YN)
        del leaf.pins["g"]
    leaf.width = xs[-1] + 0.5
    leaf.top = y_drain + 0.25
    return leaf


@functools.cache
def leaf_pfet(w, l, name="pfet"):
    """A pmos alone with its source on the vdd rail."""
    leaf = Leaf(name)
    c = leaf.cell
    p, _ = pfet_place(leaf, w, l, fingers(w, FINGER["pmos_bar"]))
    top = P_BOT + p.height
    gate_bar(c, p, DEV_X, top, False, 0.25)
    xs = [DEV_X + x for x in p.strips]
    for k, x in enumerate(xs):
        if k % 2 == 0:
            box(c, "m1", x - 0.08, top - 0.2, x + 0.08, H)
        else:
            box(c, "m1", x - 0.08, YG - 0.17, x + 0.08, P_BOT + 0.2)
    drains = xs[1::2]
    if len(drains) > 1:
        box(c, "m1", drains[0], YG - 0.08, drains[-1], YG + 0.08)
    leaf.pins = {"g": (0.25, YP), "d": (drains[0], YG)}
    leaf.width = xs[-1] + 0.5
    return leaf


# ROWS
class Row:
    """Leaf cells in a row with rails, taps and M2 tracks above and below.

    Each pin drops on Metal3 to the track of its net, given in the parent's y, with
    the row placed at (0, y0) of the parent.
    """

    def __init__(self, name, items, tracks, y0=0.0, pmos=True, left=3.5, local=None):
        self.cell = LY.create_cell(name)
        self.y0 = y0
        c = self.cell
        x = left
        spans = {}
        inside = {}
        self.verticals = []
        for item in items:
            leaf, nets = item[0], item[1]
            if len(item) > 2 and item[2] is not None:
                x = item[2]
            mirror = len(item) > 3 and item[3]
            place(c, leaf.cell, x + leaf.width if mirror else x, 0.0, mirror)
            for pin, net in nets.items():
                if net is None:
                    continue
                px, py = leaf.pins[pin]
                px = x + leaf.width - px if mirror else x + px
                if local and net in local:
                    # a short net stays inside the row on Metal2, reached from the strip or the gate pad
                    ly = local[net]
                    if py == YG:
                        box(c, "m1", px - 0.145, ly - 0.145, px + 0.145, ly + 0.145)
                        box(c, "via1", px - 0.095, ly - 0.095, px + 0.095, ly + 0.095)
                    else:
                        box(c, "via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
                        vwire(c, "m2", px, py, ly)
                    inside.setdefault(net, []).append(px)
                    continue
                ty = tracks[net] - y0
                via(c, px, py, 1, 3)
                vwire(c, "m3", px, py, ty)
                box(c, "via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
                spans.setdefault(net, []).append(px)
                self.verticals.append((px, py + y0, ty + y0, net))
            x += leaf.width
        self.right = x
        for net, xs in spans.items():
            hwire(c, "m2", tracks[net] - y0, min(xs), max(xs))
        for net, xs in inside.items():
            hwire(c, "m2", local[net], min(xs), max(xs))
        self.spans = spans
        # rails and taps
        w0, w1 = left - 0.3, self.right + 0.3
        box(c, "m1", w0, -0.25, w1, 0.25)
        box(c, "activ", w0, -0.15, w1, 0.15)
        box(c, "psd", w0 - 0.1, -0.3, w1 + 0.1, 0.3)
        k = 0
        while w0 + 0.2 + 0.5 * k + 0.16 < w1 - 0.1:
            xc = w0 + 0.2 + 0.5 * k
            box(c, "cont", xc, -0.08, xc + 0.16, 0.08)
            k += 1
        if pmos:
            box(c, "m1", w0, H - 0.25, w1, H + 0.25)
            box(c, "activ", w0, H - 0.15, w1, H + 0.15)
            box(c, "nwell", w0 - 0.35, 2.5, w1 + 0.35, H + 0.5)
            for j in range(k):
                xc = w0 + 0.2 + 0.5 * j
                box(c, "cont", xc, H - 0.08, xc + 0.16, H + 0.08)
        self.rails = [(w0, w1, 0.0)] + ([(w0, w1, H)] if pmos else [])


def clashes(verticals, first=False):
    """Metal3 drops of different nets that would touch, as pairs of (x, net)."""
    bad = []
    v = sorted(verticals)
    for i, (x, a0, a1, net) in enumerate(v):
        for x2, b0, b1, net2 in v[i + 1:]:
            if x2 - x >= 0.449:
                break
            if net != net2 and min(max(a0, a1), max(b0, b1)) + 0.5 > max(min(a0, a1), min(b0, b1)):
                bad.append((x, net, x2, net2))
                if first:
                    return bad
    return bad


def check_verticals(verticals):
    bad = clashes(verticals)
    if bad:
        raise SystemExit(f"overlapping Metal3 drops: {bad[:6]}")


def strap_via(cell, x0, x1, y, low, high, height=0.5):
    """A row of vias from metal low to metal high across x0..x1 at y, on a rail of the given height."""
    n = max(1, int((x1 - x0 - 0.2) / 0.5) + 1)
    start = (x0 + x1) / 2 - 0.5 * (n - 1) / 2
    for k in range(low, high):
        for j in range(n):
            xc = start + 0.5 * j
            box(cell, VIAS[k - 1], xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    for k in range(low, high + 1):
        box(cell, METALS[k - 1], x0, y - height / 2, x1, y + height / 2)


def resistor(cell, w, l, x, y):
    """A straight rppd with its body from (x, y) upwards; returns the centres of its two heads."""
    res = pcell("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0"})
    place(cell, res, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def capacitor(cell, w, l, x, y, island_x, island_y):
    """A cap_cmim with its MIM from (x, y); the top plate reaches a Metal5 island and Metal4 there."""
    cap = pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    place(cell, cap, x, y)
    tx0, tx1 = sorted((x + w / 2, island_x))
    ty0, ty1 = sorted((y + l / 2, island_y))
    box(cell, "tm1", tx0 - 0.82, island_y - 0.82, tx1 + 0.82, island_y + 0.82)
    box(cell, "tm1", x + w / 2 - 0.82, ty0 - 0.82, x + w / 2 + 0.82, ty1 + 0.82)
    box(cell, "topvia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    box(cell, "m5", island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)
    box(cell, "via4", island_x - 0.095, island_y - 0.095, island_x + 0.095, island_y + 0.095)
    box(cell, "m4", island_x - 0.3, island_y - 0.3, island_x + 0.3, island_y + 0.3)


# MIXER
UNIT_ORDER = [6, 4, 2, 0, 1, 3, 5, 7]   # successive units on alternate sides of the centre
MUXES = [("ep", ["q4", "q6", "q0", "q2"], ["e1", "e1b", "e0", "e0b"], "gep"),
         ("en", ["q0", "q2", "q4", "q6"], ["e1", "e1b", "e0", "e0b"], "gen"),
         ("op", ["q5", "q7", "q1", "q3"], ["o1", "o1b", "o0", "o0b"], "gop"),
         ("on", ["q1", "q3", "q5", "q7"], ["o1", "o1b", "o0", "o0b"], "gon")]
SELECTS = ["e1", "e1b", "e0", "e0b", "o1", "o1b", "o0", "o0b"]
PHASES = [f"q{k}" for k in range(8)]
WEIGHTS = [f"l{k}" for k in range(8)] + [f"k{k}" for k in range(8)]


def mux4_items(tag, inputs, selects, out):
    a, b, c, d = inputs
    s1, s1b, s0, s0b = selects
    m0, m1, m = tag + ".m0", tag + ".m1", tag + ".m"
    tg = SIZE["tg"]
    return [(leaf_tg(*tg), dict(a=a, y=m0, en=s1b, enb=s1)),
            (leaf_tg(*tg), dict(a=d, y=m0, en=s1, enb=s1b)),
            (leaf_tg(*tg), dict(a=b, y=m1, en=s1b, enb=s1)),
            (leaf_tg(*tg), dict(a=c, y=m1, en=s1, enb=s1b)),
            (leaf_tg(*tg), dict(a=m0, y=m, en=s0b, enb=s0)),
            (leaf_tg(*tg), dict(a=m1, y=m, en=s0, enb=s0b)),
            (leaf_inv(*SIZE["mux_out"]), dict(a=m, y=out))]


class Mixer:
    def __init__(self, name, channel):
        """A mixer over its converter and loads. channel gives each phase track's height above the top."""
        self.cell = LY.create_cell(name)
        c = self.cell
        verticals = []

        # leaves first, since their heights set the channels
        sw, st, so = SIZE["switch"], SIZE["steer"], SIZE["source"]
        switches = [(leaf_nfet(*sw, FINGER["steer"]), leaf_nfet(*sw, FINGER["steer"])) for _ in UNIT_ORDER]
        steering = [leaf_nfet(*st, FINGER["steer"]) for _ in range(4)]
        sources = [leaf_nfet(*so, FINGER["source"], source="vss") for _ in UNIT_ORDER]
        dummies = [leaf_nfet(*so, FINGER["source"], source="vss", drain="vss", name="dummy") for _ in range(5)]
        top_s = max(leaf.top for leaf in steering + [x for pair in switches for x in pair])
        top_c = max(leaf.top for leaf in sources)
        lw, ll = SIZE["load_res"]
        cw, cl = SIZE["load_cap"]
        natural = Converter().natural
        conv_width = natural + 7.0
        conv = converter(round(conv_width, 3), round(conv_width / 2, 3))
        self.conv = conv

        # vertical plan: converter and loads side by side, sources, steering, muxes, selects
        y_cap = 1.6
        y_conv = 1.6
        y_c = max(y_cap + cl + 3.4, y_cap + ll + 3.0, y_conv + conv.y_top + 0.5)
        sc = {"srcA": 0, "srcB": 1, "nbias": 2}
        sc.update({w: 3 + k for k, w in enumerate(WEIGHTS)})
        y_s = y_c + top_c + 0.75 + PITCH * (len(sc) - 1) + 1.0
        # outputs, tails and gates, vss shields between
        ms = {"outn": 1, "te": 3, "to": 5, "outp": 7, "gep": 9, "gen": 9, "gop": 9, "gon": 9}
        shields = [0, 2, 4, 6, 8]
        # selects under the mux row, so that the phase drops above it stay short
        ms.update({s: 10 + k for k, s in enumerate(SELECTS)})
        y_m = y_s + top_s + 0.75 + PITCH * max(ms.values()) + 1.0
        tracks = {n: y_c + top_c + 0.75 + PITCH * i for n, i in sc.items()}
        tracks.update({n: y_s + top_s + 0.75 + PITCH * i for n, i in ms.items()})
        y_top = y_m + H + 1.0
        tracks.update({q: y_top + channel[q] for q in PHASES})
        self.tracks = tracks

        # columns of one mux, two units and a steering device
        mux = mux4_items("ep", *MUXES[0][1:])
        mux_width = sum(item[0].width for item in mux)
        pitch = max(switches[0][0].width + switches[0][1].width, sources[0].width)
        column = max(mux_width, 2 * pitch + max(steering[0].width, dummies[0].width) + 0.3)
        gap = 3.0   # the load lines rise between the third and fourth column
        x_col = [3.5 + dummies[0].width + column * i + (gap if i == 3 else 0.0) for i in range(4)]

        # mux row, its inner nodes on Metal2 over the devices
        items = []
        local = {}
        out_x = []
        for (tag, inputs, selects, out), x in zip(MUXES, x_col):
            leaves = mux4_items(tag, inputs, selects, out)
            leaves[0] = leaves[0] + (x,)
            items += leaves
            local.update({tag + ".m0": 1.8, tag + ".m1": 3.2, tag + ".m": 3.7})
            out_x.append(x + mux_width - leaves[-1][0].width + leaves[-1][0].pins["y"][0])
        rows = [Row(name + "_muxes", items, tracks, y_m, local=local)]

        # unit switches, each steering device mirrored under its mux output
        items = []
        places = []
        for j, k in enumerate(UNIT_ORDER):
            src = ("srcA" if j % 2 else "srcB") + str(k)
            tracks[src] = tracks[src[:4]]
            x = x_col[j // 2] + pitch * (j % 2)
            places.append(x)
            items += [(switches[j][0], dict(g=f"l{k}", s=src, d="te"), x),
                      (switches[j][1], dict(g=f"k{k}", s=src, d="to"))]
            if j % 2:
                i = j // 2
                tag, _, _, gate = MUXES[i]
                leaf = steering[i]
                x_steer = out_x[i] - (leaf.width - leaf.pins["g"][0])
                if x_steer < x + pitch:
                    raise SystemExit(f"steering device {gate} overlaps its units")
                tail = "te" if tag[0] == "e" else "to"
                drain = "outn" if tag[1] == "p" else "outp"
                items.append((leaf, dict(g=gate, s=tail, d=drain), x_steer, True))
        rows.append(Row(name + "_steer", items, tracks, y_s, pmos=False))

        # unit sources, a dummy at the left end and one in each gap
        items = [(dummies[0], {}, x_col[0] - dummies[0].width)]
        for j, k in enumerate(UNIT_ORDER):
            src = ("srcA" if j % 2 else "srcB") + str(k)
            items.append((sources[j], dict(g="nbias", d=src), places[j]))
            if j % 2:
                items.append((dummies[1 + j // 2], {}, places[j] + pitch))
        rows.append(Row(name + "_sources", items, tracks, y_c, pmos=False))

        self.spans = {}
        for row in rows:
            place(c, row.cell, 0.0, row.y0)
            verticals += row.verticals
            for net, xs in row.spans.items():
                self.spans.setdefault(net, []).extend(xs)
        right = max(r.right for r in rows)

        # loads under the gap
        loads = 2 * (0.75 + lw + 1.4 + cw)
        x_mid = x_col[3] - gap / 2
        width = max(right + 3.5, x_mid + loads / 2 + 0.5 + 3.5)
        if x_mid - loads / 2 < 3.5 + natural - 1.5:
            raise SystemExit("load caps reach over the converter's devices")
        self.width = width

        for side, sign in (("outn", -1), ("outp", 1)):
            xr = x_mid + 0.75 if sign > 0 else x_mid - 0.75 - lw
            low, high = resistor(c, lw, ll, xr, y_cap + 1.0)
            box(c, "m1", xr + 0.02, high[1] - 0.15, xr + lw - 0.02, high[1] + 0.15)
            for xv in (high[0] - 0.5, high[0], high[0] + 0.5):
                box(c, "via1", xv - 0.095, high[1] - 0.095, xv + 0.095, high[1] + 0.095)
            hwire(c, "m2", high[1], high[0] - 0.6, width - 1.6, width=0.5)
            strap_via(c, width - 2.6, width - 0.6, high[1], 2, 3)
            xo = low[0]
            for xv in (xo - 0.5, xo, xo + 0.5):
                box(c, "via1", xv - 0.095, low[1] - 0.095, xv + 0.095, low[1] + 0.095)
            box(c, "m2", xo - 0.7, low[1] - 0.25, xo + 0.7, low[1] + 0.25)
            # the cap's top plate comes down to the resistor's head, so each load is one point
            xc = xr - 1.4 - cw if sign < 0 else xr + lw + 1.4
            capacitor(c, cw, cl, xc, y_cap + 1.4, xo, low[1])
            x0, x1 = sorted((xc + cw / 2, xo))
            box(c, "tm1", x0 - 0.82, low[1] - 0.82, x1 + 0.82, y_cap + 2.4)   # no notch under the plate
            via(c, xo, low[1], 2, 4)
            strap_via(c, xc - 0.5, xc + cw + 0.5, y_cap + 1.05, 4, 5, height=0.4)
            box(c, "m4", xc - 0.5, y_cap - 0.2, xc + cw + 0.5, y_cap + 1.05)
            xl = x_mid + sign * 1.0
            hwire(c, "m3", low[1], xo, xl, width=0.4)
            y_start = low[1]
            vwire(c, "m3", xl, y_start, tracks[side], width=0.4)
            box(c, "via2", xl - 0.095, tracks[side] - 0.095, xl + 0.095, tracks[side] + 0.095)
            verticals.append((xl, y_start, tracks[side], side))
            self.spans[side].append(xl)

            # converter input
            pin = "inp" if side == "outp" else "inn"
            ty = y_conv + conv.tracks[pin]
            hwire(c, "m2", ty, min(conv.spans[pin]), xl)
            box(c, "via2", xl - 0.095, ty - 0.095, xl + 0.095, ty + 0.095)

        # supply straps and buses, 1 mA per um of width at most; the source row's rail carries about 0.4 mA in 0.5 um
        y_bot = -1.0
        box(c, "m3", 0.6, y_bot, 2.6, y_top + 2.0)
        box(c, "m3", width - 2.6, y_bot, width - 0.6, y_top + 2.0)
        box(c, "m4", 0.0, y_bot, width, y_cap - 0.1)
        strap_via(c, 0.6, 2.6, y_bot + 0.8, 3, 4, height=1.4)
        for row in rows:
            for w0, w1, yr in row.rails:
                yabs = row.y0 + yr
                if yr == 0.0:
                    box(c, "m1", 0.6, yabs - 0.25, w0, yabs + 0.25)
                    strap_via(c, 0.6, 2.6, yabs, 1, 3)
                else:
                    box(c, "m1", w1, yabs - 0.25, width - 0.6, yabs + 0.25)
                    strap_via(c, width - 2.6, width - 0.6, yabs, 1, 3)
        # vdd on Metal4 across the loads, for the converter's right strap and the bias
        self.y_vdd = y_cap + 1.4 + cl + 1.2
        box(c, "m4", 0.0, self.y_vdd - 0.3, width - 0.6, self.y_vdd + 0.3)
        strap_via(c, width - 2.6, width - 0.6, self.y_vdd, 3, 4, height=0.6)
        strap_via(c, conv_width - 2.6, conv_width - 0.6, self.y_vdd, 3, 4, height=0.6)

        for net, xs in self.spans.items():
            hwire(c, "m2", tracks[net], min(xs), max(xs))

        ms_x = [x for net in ms if net not in SELECTS for x in self.spans[net]]
        for i in shields:
            y = y_s + top_s + 0.75 + PITCH * i
            hwire(c, "m2", y, 1.6, max(ms_x))
            strap_via(c, 0.6, 2.6, y, 2, 3, height=0.26)

        # static lines run to the left edge, where the column joins the two mixers
        for net in SELECTS + WEIGHTS + ["nbias"]:
            hwire(c, "m2", tracks[net], 0.2, max(self.spans.get(net, [0.2])))

        place(c, conv.cell, 0.0, y_conv)
        verticals += [(x, y0 + y_conv, y1 + y_conv, "cv" + n) for x, y0, y1, n in conv.verticals]
        self.output = (min(conv.spans["out"]), y_conv + conv.tracks["out"])
        self.y_conv = y_conv

        check_verticals(verticals)
        self.verticals = verticals
        self.y_top = y_top
        self.y_bottom = y_bot


# CML TO CMOS CONVERTER
class Converter:
    """Two five-transistor amplifiers of opposite polarity, gain, keeper and output inverters.

    The tails sit in a row of their own under the rest.
    """

    def __init__(self, width=None, centre=None):
        tail, pair, mirror = SIZE["cv_tail"], SIZE["cv_pair"], SIZE["cv_mirror"]
        tails = [leaf_nfet(*tail, FINGER["source"], source="vss") for _ in range(2)]
        y_a = max(leaf.top for leaf in tails) + 0.75 + PITCH * 2 + 1.0
        # the two halves mirror each other and share a track wherever their nets do not overlap
        low = {"tla": 0, "tlb": 0, "nbias": 1}
        up = {"ma": 0, "mb": 0, "oa": 1, "ob": 1, "ga": 2, "gb": 3, "out": 4, "outb": 4, "inn": 6, "inp": 8}
        tracks = {n: max(leaf.top for leaf in tails) + 0.75 + PITCH * i for n, i in low.items()}
        tracks.update({n: y_a + H + 1.0 + PITCH * i for n, i in up.items()})
        self.tracks = tracks
        items = [(leaf_nfet(*pair), dict(g="inp", s="tla", d="ma")),
                 (leaf_nfet(*pair), dict(g="inn", s="tla", d="oa")),
                 (leaf_pfet(*mirror), dict(g="ma", d="ma")),
                 (leaf_pfet(*mirror), dict(g="ma", d="oa")),
                 (leaf_inv(*SIZE["cv_gain"]), dict(a="oa", y="ga")),
                 (leaf_inv(*SIZE["cv_keep"]), dict(a="ga", y="gb")),
                 (leaf_inv(*SIZE["cv_out"]), dict(a="ga", y="out")),
                 (leaf_inv(*SIZE["cv_out"]), dict(a="gb", y="outb"), None, True),
                 (leaf_inv(*SIZE["cv_keep"]), dict(a="gb", y="ga"), None, True),
                 (leaf_inv(*SIZE["cv_gain"]), dict(a="ob", y="gb"), None, True),
                 (leaf_pfet(*mirror), dict(g="mb", d="ob"), None, True),
                 (leaf_pfet(*mirror), dict(g="mb", d="mb"), None, True),
                 (leaf_nfet(*pair), dict(g="inp", s="tlb", d="ob"), None, True),
                 (leaf_nfet(*pair), dict(g="inn", s="tlb", d="mb"), None, True)]
        self.natural = sum(item[0].width for item in items)
        if width is None:
            return
        self.cell = LY.create_cell("pi_cml2cmos")
        c = self.cell
        left = centre - self.natural / 2
        amps = Row("pi_cv_amps", items, tracks, y_a, left=left)
        x_t = amps.right - tails[1].width
        sources = Row("pi_cv_tails", [(tails[0], dict(g="nbias", d="tla")), (tails[1], dict(g="nbias", d="tlb"), x_t, True)],
                      tracks, 0.0, pmos=False, left=left)
        self.rows = [sources, amps]
        self.spans = {}
        self.verticals = []
        for row in self.rows:
            place(c, row.cell, 0.0, row.y0)
            self.verticals += row.verticals
            for net, xs in row.spans.items():
                self.spans.setdefault(net, []).extend(xs)
        for net, xs in self.spans.items():
            hwire(c, "m2", tracks[net], min(xs), max(xs))
        self.width = width
        self.y_top = tracks["inp"] + 1.0
        hwire(c, "m2", tracks["nbias"], 0.2, width - 0.2)

        # supply straps at the sides and a vss bus underneath
        box(c, "m3", 0.6, -2.6, 2.6, self.y_top)
        box(c, "m3", width - 2.6, -1.0, width - 0.6, self.y_top)
        box(c, "m4", 0.0, -2.6, width, -1.0)
        strap_via(c, 0.6, 2.6, -1.8, 3, 4, height=1.4)
        for row in self.rows:
            w0, w1, _ = row.rails[0]
            box(c, "m1", 0.6, row.y0 - 0.25, w0, row.y0 + 0.25)
            strap_via(c, 0.6, 2.6, row.y0, 1, 3)
        w0, w1, _ = amps.rails[1]
        box(c, "m1", w1, y_a + H - 0.25, width - 0.6, y_a + H + 0.25)
        strap_via(c, width - 2.6, width - 0.6, y_a + H, 1, 3)
        if amps.right + 3.5 > width + 0.01:
            raise SystemExit(f"converter row {amps.right:.2f} um wider than the mixer")
        check_verticals(self.verticals)



@functools.cache
def converter(width, centre):
    return Converter(width, centre)


# TOP
CHANNEL = 10.5                                          # from the lower mixer's top to the upper one's
LINES = {f"p{k}": 1.0 * (k // 2) for k in range(8)}     # even lines left, odd right, two to a track
Y_BUF = 4.0
Y_PH = Y_BUF + H + 1.0


def build():
    top = LY.create_cell("pi")

    # the lower mixer takes q(k) from p(k+2), the upper one from p(k) and is mirrored
    lower = Mixer("pi_mixer_d", {f"q{k}": LINES[f"p{(k + 2) % 8}"] for k in range(8)})
    upper = Mixer("pi_mixer_e", {f"q{k}": CHANNEL - LINES[f"p{k}"] for k in range(8)})
    width, y_top = lower.width, lower.y_top
    y_e = 2 * y_top + CHANNEL

    def absolute(mixer, dx, mirror):
        return [(x + dx, y_e - y0 if mirror else y0, y_e - y1 if mirror else y1, n + ("e" if mirror else "d"))
                for x, y0, y1, n in mixer.verticals if n not in PHASES]

    def channel_drops(mixer, dx, mirror, lines):
        out = []
        for x, y0, y1, n in mixer.verticals:
            if n in lines:
                a, b = (y_e - y0, y_e - y1) if mirror else (y0, y1)
                out.append((x + dx, a, b, lines[n]))
        return out

    names_d = {f"q{k}": f"p{(k + 2) % 8}" for k in range(8)}
    names_e = {f"q{k}": f"p{k}" for k in range(8)}
    drops_d = channel_drops(lower, 0.0, False, names_d)
    # slide the upper mixer until its phase drops clear the lower one's
    dx = 0.5
    while clashes(drops_d + channel_drops(upper, dx, True, names_e), True):
        dx += 0.05
    drops = drops_d + channel_drops(upper, dx, True, names_e)
    place(top, lower.cell, 0.0, 0.0)
    top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(db.Trans.M0, um(dx), um(y_e))))

    # phase buffers between the mixers, each beside the muxes that its line feeds
    items = [(leaf_inv(*SIZE["buf"]), {"a": f"ph{j}", "y": f"p{(j + 4) % 8}"}) for j in range(8)]
    tracks = {p: y_top + u for p, u in LINES.items()}
    tracks.update({f"ph{j}": y_top + Y_PH for j in range(8)})
    y_buf = y_top + Y_BUF
    leaf = items[0][0]
    pin_a, pin_y = leaf.pins["a"][0], leaf.pins["y"][0]
    spans = {}
    for x, y0, y1, net in drops:
        spans.setdefault(net, []).append(x)
    placed = []
    taken = []
    for j in (0, 2, 4, 6, 1, 3, 5, 7):
        line = f"p{(j + 4) % 8}"
        x = (min(spans[line]) + max(spans[line])) / 2 - pin_y
        for step in range(400):
            trial = x + 0.05 * (step // 2) * (1 if step % 2 else -1)
            own = [(trial + pin_a, y_buf + YN, tracks[f"ph{j}"], f"ph{j}"), (trial + pin_y, y_buf + YG, tracks[line], line)]
            near = any(0.001 < abs(x0 - x1) < 0.45 and min(max(a0, a1), max(b0, b1)) + 0.5 > max(min(a0, a1), min(b0, b1))
                       for x0, a0, a1, _ in own for x1, b0, b1, _ in drops)
            if all(trial + leaf.width + 0.1 <= x0 or trial >= x1 + 0.1 for x0, x1 in taken) and trial > 3.5 \
                    and not near and not clashes(drops + own, True):
                break
        else:
            raise SystemExit(f"no place for the buffer of {line}")
        taken.append((trial, trial + leaf.width))
        drops += own
        placed.append((items[j][0], items[j][1], trial))
    placed.sort(key=lambda item: item[2])
    buffers = Row("pi_buffers", placed, tracks, y_buf, left=min(item[2] for item in placed))
    place(top, buffers.cell, 0.0, y_buf)
    for net, xs in buffers.spans.items():
        spans.setdefault(net, []).extend(xs)
    for line in LINES:
        hwire(top, "m2", tracks[line], min(spans[line]), max(spans[line]))
    w0, w1, _ = buffers.rails[0]
    box(top, "m1", 0.6 + dx, y_buf - 0.25, w0, y_buf + 0.25)
    strap_via(top, 0.6 + dx, 2.6, y_buf, 1, 3)
    box(top, "m1", w1, y_buf + H - 0.25, width - 0.6, y_buf + H + 0.25)
    strap_via(top, width - 2.6 + dx, width - 0.6, y_buf + H, 1, 3)
    box(top, "m3", 0.6 + dx, y_top, 2.6, y_top + CHANNEL)
    box(top, "m3", width - 2.6 + dx, y_top, width - 0.6, y_top + CHANNEL)

    # static column joining both mixers
    x_nbias = -0.5
    column = {"nbias": x_nbias}
    column.update({net: x_nbias - 0.6 - 0.45 * k for k, net in enumerate(SELECTS + WEIGHTS)})
    lines = []
    for net, x in column.items():
        ys = [lower.tracks[net], y_e - upper.tracks[net]]
        if net == "nbias":
            ys += [lower.y_conv + lower.conv.tracks["nbias"], y_e - upper.y_conv - upper.conv.tracks["nbias"]]
        vwire(top, "m3", x, min(ys), max(ys))
        lines.append((x, min(ys), max(ys), net))
        for y in ys:
            hwire(top, "m2", y, x, 0.2 + (dx if y > y_top else 0.0))
            box(top, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if net != "nbias":
            label(top, "m2", PORT[net], x, max(ys))

    # bias under the column, on the lower mixer's supplies
    bias = Bias(top, lower, min(column.values()), x_nbias)
    jogs = [y for net, x in column.items() for y in (lower.tracks[net], y_e - upper.tracks[net])]
    if any(abs(bias.jog - y) < 0.6 for y in jogs):
        raise SystemExit(f"bias resistor jog at {bias.jog:.2f} meets a static track")
    box(top, "m4", bias.left, lower.y_bottom, 0.0, lower.y_conv - 1.0)
    check_verticals(absolute(lower, 0.0, False) + absolute(upper, dx, True) + drops + buffers.verticals
                    + bias.verticals + lines)

    # ports
    for j in range(8):
        label(top, "m2", f"ph{j}", min(buffers.spans[f"ph{j}"]), tracks[f"ph{j}"])
    x, y = lower.output
    label(top, "m2", "ck_data", x, y)
    x, y = upper.output
    label(top, "m2", "ck_edge", x + dx, y_e - y)
    label(top, "m3", "vdd", width - 1.6, y_top + CHANNEL / 2)
    label(top, "m3", "vss", 1.6 + dx, y_top + CHANNEL / 2)
    return top


PORT = {s: "s" + s for s in SELECTS}
PORT.update({f"l{k}": f"le{k}" for k in range(8)})
PORT.update({f"k{k}": f"ld{k}" for k in range(8)})


class Bias:
    """Reference rppd from vdd into a diode nmos that copies a unit source, and its cap_cmim.

    Drawn under the static column, left of the lower mixer. The rppd rises from the Metal4 vdd line
    across the loads, and the diode sits in line with the converter's tail row on its nbias track.
    """

    def __init__(self, top, mixer, x_left, x_nbias):
        rw, rl = SIZE["ref_res"]
        cw, cl = SIZE["ref_cap"]

        # resistor up from the vdd line to an nbias jog
        y_v = mixer.y_vdd
        x_r = x_nbias - 1.5
        low, high = resistor(top, rw, rl, x_r, y_v + 0.28)
        via(top, low[0], low[1], 1, 4)
        box(top, "m4", low[0] - 0.3, y_v - 0.3, 0.0, y_v + 0.3)
        via(top, high[0], high[1], 1, 2)
        hwire(top, "m2", high[1], high[0], x_nbias)
        box(top, "via2", x_nbias - 0.095, high[1] - 0.095, x_nbias + 0.095, high[1] + 0.095)
        self.jog = high[1]

        # cap between the vdd line and the first static track, its island on the nbias line
        x_cap = x_r - 1.2 - cw
        y_cap = y_v + 1.2
        island = (x_nbias, y_cap + cl / 2)
        capacitor(top, cw, cl, x_cap, y_cap, *island)
        box(top, "via3", island[0] - 0.095, island[1] - 0.095, island[0] + 0.095, island[1] + 0.095)
        strap_via(top, x_cap - 0.5, x_cap + cw + 0.5, y_cap + cl + 0.35, 4, 5, height=0.4)
        box(top, "m4", x_cap - 0.5, mixer.y_bottom, x_cap + 0.5, y_cap + cl + 0.55)
        if y_cap + cl + 1.0 > mixer.tracks["srcA"] - 0.5:
            raise SystemExit("bias cap reaches the static tracks")
        self.left = x_cap - 0.5

        # diode in line with the converter's tail row
        leaf = leaf_nfet(*SIZE["ref"], FINGER["source"], source="vss")
        y_row = mixer.y_conv
        track = mixer.y_conv + mixer.conv.tracks["nbias"]
        row = Row("pi_bias_ref", [(leaf, dict(g="nbias", d="nbias"))], {"nbias": track}, y_row, pmos=False,
                  left=x_nbias - 1.0 - leaf.width)
        if row.right + 0.3 > x_nbias - 0.3 or leaf.top + y_row + 0.5 > y_v - 0.3:
            raise SystemExit("bias diode does not fit")
        place(top, row.cell, 0.0, y_row)
        hwire(top, "m2", track, min(row.spans["nbias"]), 0.2)
        w0, w1, _ = row.rails[0]
        box(top, "m1", w1, y_row - 0.25, 0.6, y_row + 0.25)
        self.verticals = row.verticals


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pi.gds"
    top = build()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    LY.write(out)
    print(f"wrote {out}: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
