"""OLERA core layout"""

import argparse
import fnmatch
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "core"
PORTS = ["VIN", "VSS", "EN", "VREF", "VFB", "GATE", "HOLD"]
SUPPLY, GROUND = "VIN", "VSS"

# GDS layers (layer, datatype), from the Magic tech file's calma lines
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, M1, VIA, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, HVI, HVNTM, NPC, RPM, CAPM = (93, 44), (94, 20), (75, 20), (125, 20), (95, 20), (86, 20), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}

NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
RES, MIM = "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"

GRID = 5  # nm; every coordinate is a multiple


def nm(um):
    """um to a whole number of grid steps, in nm."""
    return int(round(um * 1000 / GRID)) * GRID


# ---------------------------------------------------------------- netlists

@dataclass
class Device:
    name: str       # flattened, e.g. xota/xm1
    model: str
    nets: list      # flattened nets in the model's order
    w: float = 0.0  # um, total
    l: float = 0.0
    nf: int = 1


def read_subckts(paths):
    """{name: (ports, [(instance, nets, model, {param: value})])} from SPICE files."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if text.lstrip().startswith("*") or not text.strip():
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif key == ".ends":
                current = None
            elif key.startswith("."):
                continue
            elif current is None:
                sys.exit(f"layout/core.py: {path}: element outside a .subckt: {line}")
            else:
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                subckts[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        sys.exit(f"layout/core.py: cannot read the size {text!r}")
    scale = {"": 1, "u": 1, "um": 1, "m": 1e3, "n": 1e-3, "p": 1e-6}.get(match[2].lower())
    if scale is None:
        sys.exit(f"layout/core.py: cannot read the size {text!r}")
    value = float(match[1]) * scale
    return value * 1e6 if value < 1e-3 else value  # metres or um


def flatten(subckts, name, nets=None, prefix=""):
    """Every kit device under name, with flattened names and nets."""
    ports, elements = subckts[name]
    mapping = dict(zip(ports, nets or ports))
    found = []
    for instance, inst_nets, model, params in elements:
        flat = [mapping.get(n, f"{prefix}{n}") for n in inst_nets]
        if not instance.lower().startswith("x"):
            sys.exit(f"layout/core.py: {prefix}{instance} is an ideal element ({instance[0]}), which can't be drawn; "
                     "remove it from the cell netlist")
        if model in subckts:
            if len(flat) != len(subckts[model][0]):
                sys.exit(f"layout/core.py: {prefix}{instance} gives {model} {len(flat)} nets for {len(subckts[model][0])} ports")
            found += flatten(subckts, model, flat, f"{prefix}{instance}/")
            continue
        full = f"{prefix}{instance}"
        if model in (NFET, PFET):
            if len(flat) != 4:
                sys.exit(f"layout/core.py: {full} has {len(flat)} nets, not d g s b")
            found.append(Device(full, model, flat, number(params["w"]), number(params["l"]), int(params.get("nf", "1"))))
        elif model == RES:
            if len(flat) != 3:
                sys.exit(f"layout/core.py: {full} has {len(flat)} nets, not two ends and a body")
            found.append(Device(full, model, flat, number(params["w"]), number(params["l"])))
        elif model == MIM:
            if len(flat) != 2:
                sys.exit(f"layout/core.py: {full} has {len(flat)} nets, not two plates")
            found.append(Device(full, model, flat, number(params["w"]), number(params["l"])))
        else:
            sys.exit(f"layout/core.py: {full} is a {model}, which this script does not draw")
    return found


# ---------------------------------------------------------------- drawing

class Shapes:
    """Rectangles in nm on GDS layers, and the labels."""

    def __init__(self):
        self.rects = []   # (layer, x0, y0, x1, y1)
        self.labels = []  # (layer, text, x, y)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for v in (x0, y0, x1, y1):
            if v % GRID:
                raise ValueError(f"off the {GRID} nm grid: {layer} {x0} {y0} {x1} {y1}")
        if x1 > x0 and y1 > y0:
            self.rects.append((layer, x0, y0, x1, y1))

    def ring(self, layer, x0, y0, x1, y1, width):
        """A rectangular ring whose outer edge is (x0, y0, x1, y1)."""
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def moved(self, dx, dy):
        out = Shapes()
        out.rects = [(l, a + dx, b + dy, c + dx, d + dy) for l, a, b, c, d in self.rects]
        out.labels = [(l, t, x + dx, y + dy) for l, t, x, y in self.labels]
        return out

    def extend(self, other):
        self.rects += other.rects
        self.labels += other.labels


@dataclass
class Terminal:
    x: int       # stub centre
    y: int       # where the stub starts
    net: str
    up: bool     # the stub runs up to the channel above, else down to the one below
    metal: str = "m1"  # m1 stub (via1), m3 tab (via2) or m4 tab (via3, met3 pad, via2)


@dataclass
class Row:
    name: str
    shapes: Shapes
    width: int
    height: int
    terminals: list = field(default_factory=list)
    devices: int = 0

    def moved(self, dx, dy):
        return Row(self.name, self.shapes.moved(dx, dy), self.width, self.height,
                   [Terminal(t.x + dx, t.y + dy, t.net, t.up, t.metal) for t in self.terminals], self.devices)


def contact_column(s, cx, y0, y1, cut=170, pitch=340, enclose=0, layer=LICON):
    """Square cuts centred on cx, evenly in [y0, y1] with the given enclosure."""
    span = y1 - y0 - 2 * enclose
    count = max(1, (span - cut) // pitch + 1)
    used = cut + (count - 1) * pitch
    start = y0 + enclose + nm((span - used) / 2000)
    for k in range(count):
        y = start + k * pitch
        s.box(layer, cx - cut // 2, y, cx + cut // 2, y + cut)


# MOS finger geometry, nm
SD = 320        # source/drain strip beside a gate
ISLAND_GAP = 400
RING_TAP = 400
RING_MARGIN = 700
STUB = 260      # met1 stub width
POLY_BELOW = 200


@dataclass
class Finger:
    w: int
    l: int
    d: str
    g: str
    s: str
    device: str = ""  # "" for a dummy


def draw_finger(s, x, f):
    """One finger as its own diffusion island at x, diffusion from y=0 to f.w. Returns (width, terminals)."""
    w, l = f.w, f.l
    width = SD + l + SD
    s.box(DIFF, x, 0, x + width, w)
    g0, g1 = x + SD, x + SD + l
    gc = (g0 + g1) // 2
    # gate contact above the diffusion, 0.24 um clear of it (Magic's licon.9 + psdm.5a asks 0.235 on PMOS)
    s.box(POLY, g0, -POLY_BELOW, g1, w + 490)
    s.box(LICON, gc - 85, w + 240, gc + 85, w + 410)
    s.box(NPC, gc - 185, w + 90, gc + 185, w + 510)
    s.box(LI, gc - 115, w + 155, gc + 115, w + 495)
    s.box(MCON, gc - 85, w + 240, gc + 85, w + 410)
    terms = [Terminal(gc, w + 180, f.g, True)]
    for cx, net in ((x + SD // 2, f.d), (x + width - SD // 2, f.s)):
        contact_column(s, cx, 0, w, enclose=60)
        li0, li1 = 60 - 80, w - 60 + 80
        if li1 - li0 < 400:
            li0, li1 = w // 2 - 200, w // 2 + 200
            li0, li1 = li0 - li0 % GRID, li1 - li1 % GRID
        s.box(LI, cx - 85, li0, cx + 85, li1)
        contact_column(s, cx, li0, li1, pitch=360, layer=MCON)
        terms.append(Terminal(cx, li0 - 60, net, True))
    return width, terms


def mos_row(name, fingers, pmos, bulk):
    """Fingers side by side in one guard ring: p+ taps for NMOS, n+ taps in an n-well for PMOS."""
    s, terms, x = Shapes(), [], 0
    for f in fingers:
        width, t = draw_finger(s, x, f)
        terms += t
        x += width + ISLAND_GAP
    x -= ISLAND_GAP
    top = max(f.w for f in fingers) + 510
    # implants over the islands
    s.box(PSDM if pmos else NSDM, -125, -POLY_BELOW - 125, x + 125, top + 125)
    if not pmos:
        s.box(HVNTM, -185, -POLY_BELOW - 185, x + 185, top + 185)
    # guard ring
    rx0, ry0 = -RING_MARGIN - RING_TAP, -POLY_BELOW - RING_MARGIN - RING_TAP
    rx1, ry1 = x + RING_MARGIN + RING_TAP, top + RING_MARGIN + RING_TAP
    s.ring(TAP, rx0, ry0, rx1, ry1, RING_TAP)
    s.ring(LI, rx0, ry0, rx1, ry1, RING_TAP)
    s.ring(NSDM if pmos else PSDM, rx0 - 125, ry0 - 125, rx1 + 125, ry1 + 125, RING_TAP + 250)
    ring_cuts(s, rx0, ry0, rx1, ry1)
    bx = rx0 + RING_TAP // 2
    s.box(MCON, bx - 85, ry1 - 285, bx + 85, ry1 - 115)
    terms.append(Terminal(bx, ry1 - 345, bulk, True))
    # thick oxide over the devices and their ring; for PMOS the n-well has the same outline
    if pmos:
        s.box(NWELL, rx0 - 400, ry0 - 400, rx1 + 400, ry1 + 400)
    s.box(HVI, rx0 - 400, ry0 - 400, rx1 + 400, ry1 + 400)
    x0, y0 = rx0 - 400, ry0 - 400
    w, h = rx1 - rx0 + 800, ry1 - ry0 + 800
    row = Row(name, s, w, h, terms, len({f.device for f in fingers}))
    return row.moved(-x0, -y0)


def ring_cuts(s, x0, y0, x1, y1, width=RING_TAP, pitch=510):
    """licons along the centre line of a tap ring."""
    c = width // 2
    for xa, xb, y in ((x0 + width, x1 - width, y0 + c), (x0 + width, x1 - width, y1 - c)):
        n = max(1, (xb - xa - 170) // pitch + 1)
        start = xa + ((xb - xa) - (170 + (n - 1) * pitch)) // 2
        start -= start % GRID
        for k in range(n):
            s.box(LICON, start + k * pitch, y - 85, start + k * pitch + 170, y + 85)
    for ya, yb, x in ((y0 + width, y1 - width, x0 + c), (y0 + width, y1 - width, x1 - c)):
        n = max(1, (yb - ya - 170) // pitch + 1)
        start = ya + ((yb - ya) - (170 + (n - 1) * pitch)) // 2
        start -= start % GRID
        for k in range(n):
            s.box(LICON, x - 85, start + k * pitch, x + 85, start + k * pitch + 170)


def fingers_of(device):
    """A device's fingers, each of W/nf."""
    w, l = nm(device.w / device.nf), nm(device.l)
    d, g, s, _ = device.nets
    return [Finger(w, l, d, g, s, device.name) for _ in range(device.nf)]


def dummy(like, net):
    return Finger(like.w, like.l, net, net, net)


def bulk_of(devices, name):
    bulks = {d.nets[3] for d in devices}
    if len(bulks) != 1:
        sys.exit(f"layout/core.py: the row {name} mixes bodies {sorted(bulks)}; each row has one well or substrate tie")
    return bulks.pop()


def resistor_row(name, devices, substrate):
    """res_high_po strips side by side, each one straight strip of its W and L, in one p+ guard ring."""
    s, terms, x = Shapes(), [], 0
    bottom_net = top_net = None
    for dev in devices:
        # Serpentine: a strip turns so that the net it shares with the strip before it is at the same end,
        # and a string's inner nodes stay in one channel.
        a, b = dev.nets[:2]
        if top_net in (a, b):
            bottom_net, top_net = (b, a) if a == top_net else (a, b)
        elif bottom_net in (a, b):
            bottom_net, top_net = (a, b) if a == bottom_net else (b, a)
        else:
            bottom_net, top_net = a, b
        if dev.nets[2] != substrate:
            sys.exit(f"layout/core.py: {dev.name} has its body on {dev.nets[2]}, but resistors sit on the substrate ({substrate})")
        w, l = nm(dev.w), nm(dev.l)
        rpm_w = max(w + 400, 1270)
        cx = x + rpm_w // 2
        cx -= cx % GRID
        x0, x1 = cx - w // 2, cx - w // 2 + w
        s.box(POLY, x0, -2080, x1, l + 2080)
        s.box(POLYRES, x0, 0, x1, l)
        s.box(RPM, cx - rpm_w // 2, -2280, cx - rpm_w // 2 + rpm_w, l + 2280)
        s.box(PSDM, x0 - 110, -2190, x1 + 110, l + 2190)
        s.box(NPC, x0 - 95, -2175, x1 + 95, l + 2175)
        slots = [cx - 95] if w < 1410 else [cx - 450, cx + 260]
        for y0, y1 in ((-2000, 0), (l, l + 2000)):
            for sx in slots:
                s.box(LICON, sx, y0, sx + 190, y1)
        for y0, y1, net, up in ((-2080, 80, bottom_net, False), (l - 80, l + 2080, top_net, True)):
            s.box(LI, x0, y0, x1, y1)
            contact_column(s, cx, y0 + 95, y1 - 95, pitch=360, layer=MCON)
            s.box(M1, x0 + 50, y0 + 30, x1 - 50, y1 - 30)
            terms.append(Terminal(cx, y1 - 100 if up else y0 + 100, net, up))
        x += rpm_w + 900
    x -= 900
    top = max(nm(d.l) for d in devices) + 2280
    rx0, ry0, rx1, ry1 = -1000 - RING_TAP, -2280 - 1000 - RING_TAP, x + 1000 + RING_TAP, top + 1000 + RING_TAP
    s.ring(TAP, rx0, ry0, rx1, ry1, RING_TAP)
    s.ring(LI, rx0, ry0, rx1, ry1, RING_TAP)
    s.ring(PSDM, rx0 - 125, ry0 - 125, rx1 + 125, ry1 + 125, RING_TAP + 250)
    ring_cuts(s, rx0, ry0, rx1, ry1)
    bx = rx0 + RING_TAP // 2
    s.box(MCON, bx - 85, ry1 - 285, bx + 85, ry1 - 115)
    terms.append(Terminal(bx, ry1 - 345, substrate, True))
    row = Row(name, s, rx1 - rx0 + 250, ry1 - ry0 + 250, terms, len(devices))
    return row.moved(-(rx0 - 125), -(ry0 - 125))


def mim_row(name, devices):
    """MIM capacitors (cap_mim_m3_1) side by side: met3 bottom plate, capm, met4 top plate; tabs down to the channel."""
    s, terms, x = Shapes(), [], 0
    for dev in devices:
        top_net, bottom_net = dev.nets
        w, l = nm(dev.w), nm(dev.l)
        cx0, cy0 = x + 200, 0
        cx1, cy1 = cx0 + w, cy0 + l
        s.box(CAPM, cx0, cy0, cx1, cy1)
        s.box(M3, cx0 - 200, cy0 - 200, cx1 + 200, cy1 + 200)
        # via3 on the top plate in two rows near its lower and upper edges, joined by met4 strips along
        # three sides only: a met4 sheet over the whole plate would add its own overlap with the met3
        # bottom plate to the extracted capacitance
        for vy in (cy0 + 500, cy1 - 700):
            n = max(1, (w - 1000 - 200) // 1000 + 1)
            for k in range(n):
                vx = cx0 + 500 + k * 1000
                s.box(VIA3, vx, vy, vx + 200, vy + 200)
            s.box(M4, cx0 + 400, vy - 100, cx1 - 700, vy + 300)
        s.box(M4, cx1 - 1700, cy0 + 200, cx1 - 700, cy1 - 400)
        # bottom plate tab (met3) at the left, top plate tab (met4) at the right
        terms.append(Terminal(cx0 + 600, cy0 - 100, bottom_net, False, "m3"))
        terms.append(Terminal(cx1 - 1200, cy0 + 300, top_net, False, "m4"))
        x = cx1 + 200 + 3000
    x -= 3000
    row = Row(name, s, x, nm(max(d.l for d in devices)) + 400, terms, len(devices))
    return row.moved(0, 200)


# ---------------------------------------------------------------- placement by name

LONG_RESISTOR = 120  # um; longer strips get a column of their own


def take(pool, pattern):
    """The devices whose name matches pattern, taken out of pool; a name that is missing stops the script."""
    found = [d for d in pool if fnmatch.fnmatchcase(d.name, pattern)]
    if not found:
        sys.exit(f"layout/core.py: the device {pattern} is placed by name, but the netlists no longer hold it; "
                 "update the placement in layout/core.py")
    for d in found:
        pool.remove(d)
    return sorted(found, key=lambda d: d.name)


def check_fingers(devices, w, l, what):
    for d in devices:
        if abs(d.w / d.nf - w) > 1e-6 or abs(d.l - l) > 1e-6:
            sys.exit(f"layout/core.py: {d.name} is {d.w}/{d.l} in {d.nf} fingers; {what} is drawn from fingers of {w}/{l}")


def by_pattern(pattern, pools):
    """Interleave fingers: pattern is a list of keys into pools, each taking that pool's next finger."""
    queues = {k: list(v) for k, v in pools.items()}
    out = []
    for key in pattern:
        if not queues[key]:
            raise SystemExit(f"layout/core.py: the pattern asks for more fingers of {key} than it has")
        out.append(queues[key].pop(0))
    left = [k for k, q in queues.items() if q]
    if left:
        sys.exit(f"layout/core.py: the pattern leaves fingers of {left} undrawn")
    return out


def plan(devices):
    """The rows, bottom to top."""
    pool = list(devices)
    rows = []
    nmos = lambda ds: all(d.model == NFET for d in ds)

    # OTA input pair: ABBA ABBA, 10/4 fingers, a dummy at each end
    m1, m2 = take(pool, "xota/xm1"), take(pool, "xota/xm2")
    check_fingers(m1 + m2, 10, 4, "the input pair")
    fa, fb = fingers_of(m1[0]), fingers_of(m2[0])
    if len(fa) != 4 or len(fb) != 4:
        sys.exit("layout/core.py: the common-centroid input pair is drawn for four fingers each")
    pair = by_pattern("ABBAABBA", {"A": fa, "B": fb})
    rows.append(mos_row("input pair", [dummy(fa[0], GROUND), *pair, dummy(fa[0], GROUND)], False, bulk_of(m1 + m2, "pair")))

    # tail and the NMOS bias units of 4/4, with dummies
    tail = take(pool, "xota/xm0")
    units = take(pool, "xbias/xmn3") + take(pool, "xbias/xmn5") + take(pool, "xbias/xmn12")
    check_fingers(tail + units, 4, 4, "the tail row")
    ft = fingers_of(tail[0])
    half = len(ft) // 2
    unit_fingers = [f for d in units for f in fingers_of(d)]
    row = ft[:half] + unit_fingers + ft[half:]
    rows.append(mos_row("tail and bias units", [dummy(ft[0], GROUND), *row, dummy(ft[0], GROUND)], False, bulk_of(tail + units, "tail")))

    # beta multiplier: the diode in the middle of its K copies, with dummies
    diode, copies = take(pool, "xbias/xmn1"), take(pool, "xbias/xmn2[a-z]")
    check_fingers(diode, copies[0].w, copies[0].l, "the beta multiplier")
    fc = [f for d in copies for f in fingers_of(d)]
    half = len(fc) // 2
    row = fc[:half] + fingers_of(diode[0]) + fc[half:]
    rows.append(mos_row("beta multiplier", [dummy(fc[0], GROUND), *row, dummy(fc[0], GROUND)], False, bulk_of(diode + copies, "beta")))

    # NMOS mirror and its cascodes, interdigitated
    m7, m8, m7c, m8c = (take(pool, f"xota/{n}") for n in ("xm7", "xm8", "xm7c", "xm8c"))
    f7, f8, f7c, f8c = (fingers_of(d[0]) for d in (m7, m8, m7c, m8c))
    if len(f7) != len(f8) or len(f7c) != len(f8c):
        sys.exit("layout/core.py: the NMOS mirror sides differ in fingers")
    abba = lambda n: ("ABBA" * n)[: 2 * n]
    mirror = by_pattern(abba(len(f7)), {"A": f7, "B": f8})
    casc = by_pattern(abba(len(f7c)), {"A": f7c, "B": f8c})
    rows.append(mos_row("NMOS mirror", [dummy(f7[0], GROUND), *mirror, dummy(f7[0], GROUND),
                                        dummy(f7c[0], GROUND), *casc, dummy(f7c[0], GROUND)], False,
                        bulk_of(m7 + m8 + m7c + m8c, "NMOS mirror")))

    # PMOS diodes and their B = 3 copies, interdigitated on 8 um fingers
    m3, m5, m4, m6 = (take(pool, f"xota/{n}") for n in ("xm3", "xm5", "xm4", "xm6"))
    check_fingers(m3 + m5 + m4 + m6, 8, m3[0].l, "the PMOS mirror")
    f3, f5, f4, f6 = (fingers_of(d[0]) for d in (m3, m5, m4, m6))
    if (len(f3), len(f5), len(f4), len(f6)) == (2, 6, 2, 6):
        pattern = "5656" "34" "5665" "43" "6565"
    else:
        pattern = "".join("3" for _ in f3) + "5" * len(f5) + "4" * len(f4) + "6" * len(f6)
    pm = by_pattern(pattern, {"3": f3, "5": f5, "4": f4, "6": f6})
    rows.append(mos_row("PMOS mirror", [dummy(f3[0], SUPPLY), *pm, dummy(f3[0], SUPPLY)], True, bulk_of(m3 + m5 + m4 + m6, "PMOS mirror")))

    # PMOS bias units of 4/4, with dummies
    punits = [d for n in ("xmp1", "xmp2", "xmp3[a-z]", "xmp4[a-z]") for d in take(pool, f"xbias/{n}")]
    check_fingers(punits, 4, 4, "the PMOS unit row")
    order = sorted(punits, key=lambda d: d.name)
    fp = [f for d in order for f in fingers_of(d)]
    # the reference pair in the middle
    ref = [f for f in fp if f.device in ("xbias/xmp1", "xbias/xmp2")]
    rest = [f for f in fp if f not in ref]
    half = len(rest) // 2
    fp = rest[:half] + ref + rest[half:]
    rows.append(mos_row("PMOS bias units", [dummy(fp[0], SUPPLY), *fp, dummy(fp[0], SUPPLY)], True, bulk_of(punits, "PMOS units")))

    # everything else, in generic rows by type
    limit = nm(110)
    for model, pmos in ((NFET, False), (PFET, True)):
        rest = [d for d in pool if d.model == model]
        for d in rest:
            pool.remove(d)
        for bulk in sorted({d.nets[3] for d in rest}):
            group = [d for d in rest if d.nets[3] == bulk]
            current, length, k = [], 0, 0
            for d in group:
                fs = fingers_of(d)
                add = sum(f.l + 2 * SD + ISLAND_GAP for f in fs)
                if current and length + add > limit:
                    rows.append(mos_row(f"{'P' if pmos else 'N'}MOS row {k}", current, pmos, bulk))
                    current, length, k = [], 0, k + 1
                current += fs
                length += add
            if current:
                rows.append(mos_row(f"{'P' if pmos else 'N'}MOS row {k}", current, pmos, bulk))

    resistors = [d for d in pool if d.model == RES]
    caps = [d for d in pool if d.model == MIM]
    pool = [d for d in pool if d.model not in (RES, MIM)]
    if pool:
        sys.exit(f"layout/core.py: devices left undrawn: {[d.name for d in pool]}")
    # The long resistors stand in a column of their own at the left; the short ones sit under the
    # transistor rows, and the capacitors on top.
    long = [d for d in resistors if d.l > LONG_RESISTOR]
    short = [d for d in resistors if d.l <= LONG_RESISTOR]
    out = []
    if short:
        out.append(resistor_row("resistors", short, GROUND))
    out += rows
    # The capacitors go in rows no wider than the widest transistor row, largest first: one row of
    # them all set the core's width, and every horizontal track ran out to the trunks beyond it.
    if caps:
        limit = max(r.width for r in rows)
        packed, current, length = [], [], 0
        for d in sorted(caps, key=lambda d: (-d.w, d.name)):
            add = nm(d.w) + 400 + 3000
            if current and length + add > limit:
                packed.append(current)
                current, length = [], 0
            current.append(d)
            length += add
        packed.append(current)
        out += [mim_row(f"capacitors {k}", group) for k, group in enumerate(packed)]
    return [[resistor_row("long resistors", long, GROUND)], out] if long else [out]


# ---------------------------------------------------------------- wiring

TRACK_W, TRACK_PITCH, CHANNEL_MARGIN = 320, 600, 2000
TRUNK_W, TRUNK_PITCH = 400, 800


def channels_of(rows):
    """The channel below each row and the one above the last: the nets of the stubs that reach each."""
    channels = []
    for i in range(len(rows) + 1):
        below = rows[i - 1].terminals if i > 0 else []
        above = rows[i].terminals if i < len(rows) else []
        channels.append({"lower": sorted({t.net for t in below if t.up}), "upper": sorted({t.net for t in above if not t.up})})
    return channels


def stack(rows, channels, x, y, last_at=0):
    """Place rows upwards from (x, y) with their channels between; the last channel starts at last_at or above."""
    placed = []
    for i, ch in enumerate(channels):
        n = len(ch["lower"]) + len(ch["upper"])
        if i == len(rows) and n:
            y = max(y, last_at)
        ch["y"] = {}
        if n:
            ty = y + CHANNEL_MARGIN
            for half in ("lower", "upper"):
                for net in ch[half]:
                    ch["y"][(half, net)] = ty
                    ty += TRACK_PITCH
            y += 2 * CHANNEL_MARGIN + (n - 1) * TRACK_PITCH
        elif 0 < i < len(rows):
            y += 3000
        if i < len(rows):
            placed.append(rows[i].moved(x, y))
            y += rows[i].height
    return placed, y


def assemble(columns):
    """Rows in columns side by side, each column with its channels; trunks to the right of them all.
    The first of two columns holds one tall row, whose channels run below and above the second column."""
    s = Shapes()
    chans = [channels_of(rows) for rows in columns]
    if len(columns) == 1:
        placed = [stack(columns[0], chans[0], 0, 0)]
    else:
        first, second = columns
        n0 = len(chans[0][0]["lower"]) + len(chans[0][0]["upper"])
        bottom = 2 * CHANNEL_MARGIN + (n0 - 1) * TRACK_PITCH if n0 else 0
        left = max(r.width for r in first) + 3000
        b_rows, b_top = stack(second, chans[1], left, bottom)
        a_rows, a_top = stack(first, chans[0], 0, 0, last_at=b_top + 1000)
        placed = [(a_rows, a_top), (b_rows, b_top)]
    width = max(q[3] for rows, _ in placed for r in rows for q in r.shapes.rects)
    by_net = {}
    for col in chans:
        for ch in col:
            for (half, net), ty in ch["y"].items():
                by_net.setdefault(net, []).append(ty)
    trunk_nets = sorted(net for net, ts in by_net.items() if len(ts) > 1 or net in PORTS)
    trunk_x = {net: width + 3000 + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
    # stubs and vias
    spans = {}
    for (rows, _), channels in zip(placed, chans):
        for i, row in enumerate(rows):
            for t in row.terminals:
                ch = channels[i + 1] if t.up else channels[i]
                ty = ch["y"][("lower" if t.up else "upper", t.net)]
                xs = spans.setdefault((ty, t.net), [])
                if t.metal == "m1":
                    y1 = ty + 160 if t.up else ty - 160
                    s.box(M1, t.x - STUB // 2, t.y, t.x + STUB // 2, y1)
                    s.box(VIA, t.x - 75, ty - 75, t.x + 75, ty + 75)
                    xs.append(t.x)
                elif t.metal == "m3":
                    s.box(M3, t.x - 250, t.y, t.x + 250, ty - 200)
                    s.box(VIA2, t.x - 100, ty - 100, t.x + 100, ty + 100)
                    xs.append(t.x)
                else:
                    s.box(M4, t.x - 500, t.y, t.x + 500, ty - 200)
                    s.box(VIA3, t.x - 100, ty - 100, t.x + 100, ty + 100)
                    s.box(M3, t.x - 250, ty - 250, t.x + 750, ty + 250)
                    s.box(VIA2, t.x + 400, ty - 100, t.x + 600, ty + 100)
                    xs += [t.x, t.x + 500]
    for (ty, net), xs in spans.items():
        x0, x1 = min(xs) - 250, max(xs) + 250
        if net in trunk_x:
            x1 = max(x1, trunk_x[net] + 300)
            s.box(VIA2, trunk_x[net] - 100, ty - 100, trunk_x[net] + 100, ty + 100)
        s.box(M2, x0, ty - TRACK_W // 2, x1, ty + TRACK_W // 2)
    for net, x in trunk_x.items():
        ys = by_net[net]
        y0, y1 = min(ys) - 300, max(ys) + 300
        if y1 - y0 < 1000:
            y1 = y0 + 1000
        s.box(M3, x - TRUNK_W // 2, y0, x + TRUNK_W // 2, y1)
        if net in PORTS:
            s.labels.append((LABEL[M3], net, x, (y0 + y1) // 2 // GRID * GRID))
    rows = [r for col, _ in placed for r in col]
    for r in rows:
        s.extend(r.shapes)
    return s, rows, trunk_x


def write(shapes, out, png=None):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(TOP)
    for layer, x0, y0, x1, y1 in shapes.rects:
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))
    for layer, text, x, y in shapes.labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    if png:
        plot(shapes, png)


def plot(shapes, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch
    colours = {NWELL: ("n-well", "#a5d6a7", 1), HVI: ("thick oxide", "#ffe0b2", 0.5), DIFF: ("diffusion", "#43a047", 1),
               TAP: ("tap", "#1b5e20", 1), POLY: ("poly", "#e53935", 1), POLYRES: ("poly resistor", "#8e24aa", 1),
               M1: ("met1", "#1e88e5", 0.5), M2: ("met2", "#fbc02d", 0.6), M3: ("met3", "#00acc1", 0.6), CAPM: ("MIM", "#5d4037", 0.4)}
    fig, ax = plt.subplots(figsize=(6.4, 6.5), dpi=110)
    for layer, (_, colour, alpha) in colours.items():
        boxes = [[(a / 1000, b / 1000), (c / 1000, b / 1000), (c / 1000, d / 1000), (a / 1000, d / 1000)]
                 for l, a, b, c, d in shapes.rects if l == layer]
        ax.add_collection(PolyCollection(boxes, facecolors=colour, edgecolors="none", alpha=alpha))
    ax.legend(handles=[Patch(color=c, alpha=a, label=n) for n, c, a in colours.values()], loc="center left",
              bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    ax.autoscale()
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("OLERA core, drawn by layout/core.py")
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout/core.gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    subckts = read_subckts([ROOT / "cells" / f for f in ("core.spice", "bias.spice", "softstart.spice", "ota.spice", "edge.spice")])
    if TOP not in subckts:
        sys.exit("layout/core.py: cells/core.spice holds no .subckt core")
    if subckts[TOP][0] != PORTS:
        sys.exit(f"layout/core.py: core's ports are {subckts[TOP][0]}, not {PORTS}")
    devices = flatten(subckts, TOP)
    rows = plan(devices)
    shapes, placed, trunks = assemble(rows)
    write(shapes, ROOT / args.out, args.png and ROOT / args.png)
    xs = [r[1] for r in shapes.rects] + [r[3] for r in shapes.rects]
    ys = [r[2] for r in shapes.rects] + [r[4] for r in shapes.rects]
    w, h = (max(xs) - min(xs)) / 1000, (max(ys) - min(ys)) / 1000
    print(f"layout/core.py: {len(devices)} devices in {len(placed)} rows, {len(trunks)} trunks, "
          f"{w:.1f} x {h:.1f} um = {w * h:.0f} um2 -> {args.out}")


if __name__ == "__main__":
    main()
