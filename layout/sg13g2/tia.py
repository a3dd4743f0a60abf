# Layout of the SG13G2 TIA core (cell tia_sg13g2), drawn from the sizing file.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sg13g2/tia.py \
#       -rd design=designs/sg13g2/tia.json -rd out=build/gds/tia_sg13g2.gds
#
# Devices are the kit's SG13_dev PCells; wires, vias, taps and the guard ring are drawn here.
# Every size comes from the sizing file. Writes OUT and OUT's .stamp (sha256 of the sizing file).
#
# Floorplan, bottom to top, inside a p+ guard ring (VSS):
#   NMOS row   minv_n | dummy m1 dummy | dummy A B B A dummy | mtail | mchold | minvfs_n
#              (gates up, sources down; mchold's source and drain both run into the VSS rail)
#              pair fingers under 1.18 um take their OUT drain track under the Activ, over the tail rail
#   band       rl, rf1, rf2 over m1 (straight, drops onto m1's drain track and gate strap);
#              OUT bus (M2) over the pair; MID bar (M1) from the rf tops to the pair's B gates
#   hold       at the OUT bus's right end: mfs_n (gates down), the REF bar (M1), then mfs_p
#              (gates up) and mrhold (gates up, its long channel reaching right over mtail and
#              mchold) in an n-well pocket hanging from the PMOS row's well. One M2 riser from
#              the bus end takes OUT through the gate's shared middle drains to mrhold's left end.
#              The REF bar runs right to mrhold's right end and down to mchold's gate; mrhold's
#              gate (VSS) drops onto mchold's right strip, right of the REF bar
#   PMOS row   minv_p | mhdr | mp2 mp1 | mpu | minvfs_p              (gates down, sources up)
#   VDD rail on an n-well tap strip; EN (M3) runs over it from the EN inverter's gate straps to mpu's
#   gate, clear of the OUT, IN, MID and a wiring; mpu's drain joins mp1's drain track (a) on M2
#   FS inverter column at the right end: FS (M1) riser between its gate straps, M2 on to mfs_n's
#   gate; fsb (M2) riser right of it, M2 on to mfs_p's gate over the M1 of REF and VSS
# Coordinates are integer nanometres.

import hashlib
import json
import math
import os
import sys

import pya

# The drawn-size rules (grid, least sizes, pairs, units, dummies) live in one place per kit,
# src/saunter/sizes.py and kits.py, which `saunter netlist` reads as well; standard library only.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "src"))
from saunter import sizes  # noqa: E402

# (layer, datatype) from the kit's layer map
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
M1, M1_PIN, M1_TEXT = (8, 0), (8, 2), (8, 25)
M2, M2_PIN, M2_TEXT = (10, 0), (10, 2), (10, 25)
M3 = (30, 0)
TEXT = (63, 0)      # marks naming each device for readers of the GDS (no net, no mask)
VIA1, VIA2 = (19, 0), (29, 0)
PSD, NWELL = (14, 0), (31, 0)

# rule values (nm), SG13G2 layout rules
CNT, CNT_SP, CNT_ENC = 160, 180, 70      # Cnt.a, Cnt.b, Cnt.c/Cnt.d
VIA, VIA_SP = 190, 220                   # V1.a/V2.a, V1.b/V2.b
ENDCAP = 50                              # M1.c1, V1.c1, M2.c1, M3.c1
GAT_EXT = 180                            # Gat.c: gate end cap beyond Activ

# drawing choices (nm)
BAR_V0, BAR_V1 = 180, 480                # gate poly bar, from the Activ edge on the gate side
CB_V0, CB_V1 = 250, 410                  # gate contacts on the bar (Cnt.e: >= 140 from Activ)
STRAP_V0, STRAP_V1 = 200, 460            # gate M1 strap
TRACK_MARGIN = 200                       # M2 drain tracks sit this far inside the Activ
RAIL_TOP = -600                          # source rails end here (below the Activ, NMOS sense)
RING_IN = -1700                          # inner edge of the guard ring's M1, NMOS sense
VSS_RAIL = RING_IN - 200                 # VSS rails run into the ring
TAIL_RAIL = -1300                        # bottom of the pair's tail rail (400 above the ring)
OUT_LOW_V0, OUT_LOW_V1 = -700, -400      # the pair's OUT track under narrow fingers
LOW_RAIL_TOP, LOW_TAIL_RAIL = -940, -1500   # the pair's tail rail under that track (M2.e)
ISLAND_GAP = 250                         # Activ gap between a device and its dummies
GROUP_GAP = 600                          # Activ gap between device groups in the NMOS row
PMOS_GAP = 1000                          # Activ gap in the PMOS row (pSD.b between PCells' pSD)
RING_W, RING_ACT_INSET = 1000, 150       # guard ring M1 width, Activ inset from the M1 edges
RING_MARGIN = 600                        # ring's inner M1 edge beyond everything else
LU_REACH = 19500                         # LU.a (20 um), with room for the deck's stepwise growth

MOS_NAMES = ["minv_p", "minv_n", "mhdr", "m1", "m2a", "m2b", "mp1", "mp2", "mpu", "mtail",
             "minvfs_p", "minvfs_n", "mfs_n", "mfs_p", "mrhold", "mchold"]
RES_NAMES = ["rl", "rf1", "rf2"]
KINDS = {"minv_p": "pmos", "mhdr": "pmos", "mp1": "pmos", "mp2": "pmos", "mpu": "pmos",
         "minvfs_p": "pmos", "mfs_p": "pmos", "mrhold": "pmos",
         "minv_n": "nmos", "m1": "nmos", "m2a": "nmos", "m2b": "nmos", "mtail": "nmos",
         "minvfs_n": "nmos", "mfs_n": "nmos", "mchold": "nmos",
         "rl": "rppd", "rf1": "rppd", "rf2": "rppd"}


class SizingError(Exception):
    pass


class Lift(Exception):
    """The hold block needs the PMOS row this much higher."""

    def __init__(self, nm):
        super().__init__(f"the hold block still lacks {nm} nm under the PMOS row after a lift")
        self.nm = nm


class Shift(Exception):
    """The resistor band needs the main devices this much further right."""

    def __init__(self, nm):
        super().__init__(f"the resistor band still lacks {nm} nm after a shift")
        self.nm = nm


def snap(v, grid=5):
    return int(round(v / grid)) * grid


def um_string(v):
    return ("%.4f" % v).rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- sizing file

def read_sizing(path):
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as e:
        raise SizingError(f"cannot read the sizing file {path}: {e.strerror}")
    try:
        data = json.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, ValueError) as e:
        raise SizingError(f"{path} is not valid JSON: {e}")
    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict):
        raise SizingError(f"{path} has no 'devices' table")

    def number(name, key, integer=False, minimum=None):
        d = devices.get(name)
        if not isinstance(d, dict):
            raise SizingError(f"{path} lacks the device {name}")
        v = d.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SizingError(f"{path}: {name}.{key} is missing or not a number")
        if integer and v != int(v):
            raise SizingError(f"{path}: {name}.{key} must be a whole number, not {v}")
        if minimum is not None and v < minimum:
            raise SizingError(f"{path}: {name}.{key} = {v} is below {minimum}")
        return int(v) if integer else float(v)

    undrawn = sorted(set(devices) - set(MOS_NAMES + RES_NAMES))
    if undrawn:
        raise SizingError(f"{path}: the layout draws no {', '.join(undrawn)}")
    size = {}
    for name in MOS_NAMES + RES_NAMES:
        kind = devices.get(name, {}).get("kind") if isinstance(devices.get(name), dict) else None
        if name in devices and kind != KINDS[name]:
            raise SizingError(f"{path}: {name} is of kind {kind!r}, the layout expects {KINDS[name]!r}")
        s = {"w": number(name, "w_um", minimum=0), "l": number(name, "l_um", minimum=0)}
        if name in MOS_NAMES:
            s["ng"] = number(name, "ng", integer=True, minimum=1)
        size[name] = s
    size["m1"]["dummies"] = number("m1", "dummies", integer=True, minimum=1)
    for name in ("m2a", "m2b"):
        size[name]["dummies"] = number(name, "dummies", integer=True, minimum=1)
        size[name]["units"] = number(name, "units", integer=True, minimum=2)
    if data.get("kit") != "sg13g2":
        raise SizingError(f"{path}: kit {data.get('kit')!r}; this layout is drawn for sg13g2")
    try:
        sizes.check(data, path)
    except sizes.SizeError as e:
        raise SizingError(str(e))
    return raw, size


# ---------------------------------------------------------------- drawing

class Canvas:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("tia_sg13g2")
        self.cache = {}

    def layer(self, ld):
        return self.ly.layer(*ld)

    def box(self, ld, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.top.shapes(self.layer(ld)).insert(pya.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, text, ld_text, ld_pin, b):
        x0, y0, x1, y1 = b
        self.top.shapes(self.layer(ld_pin)).insert(pya.Box(x0, y0, x1, y1))
        self.top.shapes(self.layer(ld_text)).insert(
            pya.Text(text, pya.Trans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    def mark(self, text, x, y):
        self.top.shapes(self.layer(TEXT)).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))

    def cuts(self, ld, x0, y0, x1, y1, size, space, wide_space=None, wide_n=None):
        """Fill the box with square cuts, centred; a large array takes the wider pitch in y."""
        def count(span, pitch):
            return max(0, (span + pitch - size) // pitch)
        nx, ny = count(x1 - x0, size + space), count(y1 - y0, size + space)
        pitch_y = size + space
        if wide_space and nx > wide_n and ny > wide_n:
            pitch_y = size + wide_space
            ny = count(y1 - y0, pitch_y)
        if nx == 0 or ny == 0:
            raise SizingError(f"no room for a cut of layer {ld} in ({x0},{y0};{x1},{y1})")
        ox = snap(x0 + (x1 - x0 - (nx - 1) * (size + space) - size) / 2)
        oy = snap(y0 + (y1 - y0 - (ny - 1) * pitch_y - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (size + space), oy + j * pitch_y
                self.top.shapes(self.layer(ld)).insert(pya.Box(x, y, x + size, y + size))
        return nx * ny

    def via1(self, x0, y0, x1, y1):
        """Via1 cuts inside the box; the caller draws metal enclosing the box by ENDCAP."""
        return self.cuts(VIA1, x0, y0, x1, y1, VIA, VIA_SP, 290, 3)

    def via2(self, x0, y0, x1, y1):
        return self.cuts(VIA2, x0, y0, x1, y1, VIA, VIA_SP, 290, 3)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SizingError(f"the kit's PCell SG13_dev/{name} is not available (is KLAYOUT_PATH set?)")
            self.cache[key] = (cell, self.geometry(cell))
        return self.cache[key]

    def geometry(self, cell):
        def boxes(ld):
            r = pya.Region(cell.begin_shapes_rec(self.layer(ld))).merged()
            return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in r.each()))
        act = pya.Region(cell.begin_shapes_rec(self.layer(ACTIV))).bbox()
        psd = pya.Region(cell.begin_shapes_rec(self.layer(PSD))).bbox()
        return {"act": (act.left, act.bottom, act.right, act.top), "m1": boxes(M1), "poly": boxes(GATPOLY),
                "psd": None if psd.empty() else (psd.left, psd.bottom, psd.right, psd.top)}

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))


# ---------------------------------------------------------------- transistor rows

class Item:
    """One PCell in a row. Strip i of the PCell is a source (even i) or a drain (odd i).
    rail names the terminal whose strips take stubs; every strip on that terminal's net does."""

    def __init__(self, name, kind, w, l, ng, nets, rail=None, tracks=None, span=(), dummy=False,
                 gap=None, x=None, share=False):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.nets, self.rail, self.tracks, self.span = nets, rail, tracks or {}, span
        self.dummy, self.gap, self.x, self.share = dummy, gap, x, share
        self.rail_top = RAIL_TOP

    def term(self, i):
        return "S" if i % 2 == 0 else "D"


class Row:
    """Devices in one row. v is the distance from the Activ edge on the rail side, towards the gates."""

    def __init__(self, cv, y_base, sign):
        self.cv, self.y_base, self.sign = cv, y_base, sign
        self.items, self.tracks, self.straps = [], {}, []

    def y(self, v):
        return self.y_base + self.sign * v

    def box(self, ld, x0, v0, x1, v1):
        return self.cv.box(ld, x0, self.y(v0), x1, self.y(v1))

    def add(self, item):
        cell, g = self.cv.pcell(item.kind, {"w": um_string(item.w), "l": um_string(item.l),
                                            "ng": str(item.ng)})
        ax0, ay0, ax1, ay1 = g["act"]
        item.wf = ay1 - ay0
        prev = self.items[-1] if self.items else None
        if item.x is not None:
            ox = item.x - ax0
        elif item.share and prev is not None:
            # the first strip lands on the previous device's last strip: shared diffusion
            ox = prev.ox + prev.g["m1"][-1][0] - g["m1"][0][0]
        else:
            ox = prev.ox + prev.g["act"][2] + item.gap - ax0
        oy = self.y_base - ay0 if self.sign > 0 else self.y_base - ay1
        self.cv.place(cell, ox, oy)
        self.cv.mark(item.name, ox + (ax0 + ax1) // 2, oy + (ay0 + ay1) // 2)
        item.ox, item.oy, item.g = ox, oy, g
        item.strips = [(ox + b[0], ox + b[2]) for b in g["m1"]]
        item.fingers = [(ox + b[0], ox + b[2]) for b in g["poly"]]
        item.act = (ox + ax0, ox + ax1)
        if len(item.strips) != item.ng + 1 or len(item.fingers) != item.ng:
            raise SizingError(f"the PCell for {item.name} has {len(item.strips)} strips and "
                              f"{len(item.fingers)} gates; expected {item.ng + 1} and {item.ng}")
        self.items.append(item)
        return item

    def track(self, name, v0, v1, net):
        self.tracks[name] = {"v0": v0, "v1": v1, "net": net, "x0": None, "x1": None, "vias": []}

    def _extend(self, t, x0, x1):
        t["x0"] = x0 if t["x0"] is None else min(t["x0"], x0)
        t["x1"] = x1 if t["x1"] is None else max(t["x1"], x1)

    def draw(self, rail_bottom):
        """Source rails, drain tracks, gate bars and straps, dummy ties. rail_bottom: {net: v}."""
        cv = self.cv
        for it in self.items:
            if it.dummy:
                self._dummy(it, rail_bottom["VSS"])
                continue
            rail_strips = [s for i, s in enumerate(it.strips) if it.nets[it.term(i)] == it.nets[it.rail]]
            for x0, x1 in rail_strips:
                cx = (x0 + x1) // 2
                self.box(M1, cx - 120, 100, cx + 120, it.rail_top - 50)
            if rail_bottom.get(it.nets[it.rail]) is not None:
                self.box(M1, rail_strips[0][0] - 40, rail_bottom[it.nets[it.rail]],
                         rail_strips[-1][1] + 40, it.rail_top)
            for i, (x0, x1) in enumerate(it.strips):
                name = it.tracks.get(it.term(i))
                if name:
                    self.tracks[name]["vias"].append((x0 + x1) // 2)
            for name in it.span:
                self._extend(self.tracks[name], it.strips[0][0] - 145, it.strips[-1][1] + 145)
        for name, t in self.tracks.items():
            # M2 needs 5 nm beside a via across the track; M1 takes the 50 nm end cap
            e = ENDCAP if t["v1"] - t["v0"] >= VIA + 2 * ENDCAP else 5
            lo, hi = t["v0"] + e, t["v1"] - e
            for cx in t["vias"]:
                self._extend(t, cx - 95 - ENDCAP - 50, cx + 95 + ENDCAP + 50)
                n = cv.via1(cx - 95, min(self.y(lo), self.y(hi)), cx + 95, max(self.y(lo), self.y(hi)))
                if n == 0:
                    raise SizingError(f"no Via1 fits track {name}")
                if t["v1"] <= 0:
                    # a track under the Activ: the patch runs up onto the drain strip
                    self.box(M1, cx - 105, lo - ENDCAP, cx + 105, 100)
                else:
                    # M1.d: a short finger's strip and patch stay under 0.09 um2; grow towards the rail
                    self.box(M1, cx - 105, min(lo - ENDCAP, hi + ENDCAP - 450), cx + 105, hi + ENDCAP)
            if t["x0"] is not None:
                grow = max(0, 144000 // (t["v1"] - t["v0"]) + 10 - (t["x1"] - t["x0"])) // 2   # M2.d
                t["box"] = self.box(M2, t["x0"] - grow, t["v0"], t["x1"] + grow, t["v1"])
        self._gates()

    def _dummy(self, it, v_bottom):
        """A dummy: gates tied by a poly pad on the rail side; strips, pad and rail all VSS."""
        cv = self.cv
        pad_x0 = min(it.fingers[0][0], (it.fingers[0][0] + it.fingers[0][1]) // 2 - 80 - CNT_ENC)
        pad_x1 = max(it.fingers[-1][1], (it.fingers[-1][0] + it.fingers[-1][1]) // 2 + 80 + CNT_ENC)
        self.box(GATPOLY, pad_x0, -GAT_EXT, pad_x1, -GAT_EXT - 300)
        for f0, f1 in it.fingers:
            c = (f0 + f1) // 2
            self.box(CONT, c - 80, -250, c + 80, -410)
        for x0, x1 in it.strips:
            cx = (x0 + x1) // 2
            self.box(M1, cx - 80, 100, cx + 80, -250)
        self.box(M1, it.strips[0][0], -200, it.strips[-1][1], v_bottom)

    def _gates(self):
        groups = []
        for it in self.items:
            if it.dummy:
                continue
            if groups and groups[-1][-1].nets["G"] == it.nets["G"] and groups[-1][-1] is self._prev(it):
                groups[-1].append(it)
            else:
                groups.append([it])
        for grp in groups:
            same_w = all(it.wf == grp[0].wf for it in grp)
            parts = [grp] if same_w else [[it] for it in grp]
            boxes = []
            for part in parts:
                wf = part[0].wf
                centres = [(f0 + f1) // 2 for it in part for f0, f1 in it.fingers]
                fx0 = min(f0 for it in part for f0, _ in it.fingers)
                fx1 = max(f1 for it in part for _, f1 in it.fingers)
                self.box(GATPOLY, min(fx0, centres[0] - 80 - CNT_ENC), wf + BAR_V0,
                         max(fx1, centres[-1] + 80 + CNT_ENC), wf + BAR_V1)
                for c in centres:
                    self.box(CONT, c - 80, wf + CB_V0, c + 80, wf + CB_V1)
                # 150 nm past the end contacts: a Via1 over an end finger keeps its 50 nm end cap
                sx0, sx1 = centres[0] - 150, centres[-1] + 150
                if sx1 - sx0 < 400:     # M1.d for a one-finger strap
                    sx0, sx1 = (sx0 + sx1) // 2 - 200, (sx0 + sx1) // 2 + 200
                b = self.box(M1, sx0, wf + STRAP_V0, sx1, wf + STRAP_V1)
                boxes.append(b)
            for a, b in zip(boxes, boxes[1:]):
                # straps of one gate net at two heights: join them in the gap between the islands
                xm = (a[2] + b[0]) // 2
                self.cv.box(M1, a[2] - 100, a[1], xm + 150, a[3])
                self.cv.box(M1, xm - 150, b[1], b[0] + 100, b[3])
                self.cv.box(M1, xm - 150, min(a[1], b[1]), xm + 150, max(a[3], b[3]))
            self.straps.append({"net": grp[0].nets["G"], "items": grp, "boxes": boxes})

    def _prev(self, it):
        i = self.items.index(it)
        return self.items[i - 1] if i > 0 and not self.items[i - 1].dummy else None

    def strap(self, item_name):
        for s in self.straps:
            if any(it.name == item_name for it in s["items"]):
                return s
        raise KeyError(item_name)

    def item(self, name):
        return next(it for it in self.items if it.name == name)


# ---------------------------------------------------------------- the cell

def track_h(wf, n):
    """Height of each of n M2 drain tracks in a finger of height wf: 500 nm where room allows."""
    h = min(500, (wf - 2 * track_margin(wf, n) - (n - 1) * 300) // n)
    if h < 200:
        raise SizingError(f"fingers of {wf / 1000:.2f} um leave no room for {n} drain track(s)")
    return h


def track_margin(wf, n):
    """Tracks keep 200 nm inside the Activ; short fingers let them come to 50 nm."""
    return TRACK_MARGIN if wf >= 2 * TRACK_MARGIN + n * 290 + (n - 1) * 300 else 50


def build(size, shift=0, lift=0):
    cv = Canvas()

    # ---- NMOS row: y_base = 0, gates up
    nrow = Row(cv, 0, +1)
    m1, pair, mt, inv_n = size["m1"], size["m2a"], size["mtail"], size["minv_n"]
    x0 = 0
    inv_n_item = nrow.add(Item("minv_n", "nmos", inv_n["w"], inv_n["l"], inv_n["ng"],
                               {"S": "VSS", "D": "enb", "G": "EN"}, rail="S",
                               tracks={"D": "enb_n"}, span=(), x=x0))
    inv_p = size["minv_p"]
    g_inv_p = cv.pcell("pmos", {"w": um_string(inv_p["w"]), "l": um_string(inv_p["l"]), "ng": str(inv_p["ng"])})[1]
    # the enb riser (M2) runs between the inverter column and the main devices
    x_enb = x0 + max(inv_n_item.act[1] - inv_n_item.act[0], g_inv_p["act"][2] - g_inv_p["act"][0], 1000) + 500
    x_main = x_enb + 400 + 700 + shift

    dum_m1 = dict(kind="nmos", w=m1["w"] / m1["ng"] * m1["dummies"], l=m1["l"], ng=m1["dummies"],
                  nets={}, dummy=True)
    nrow.add(Item("m1_dummy_l", x=x_main, **dum_m1))
    nrow.add(Item("m1", "nmos", m1["w"], m1["l"], m1["ng"], {"S": "VSS", "D": "OUT", "G": "IN"},
                  rail="S", tracks={"D": "m1_out"}, gap=ISLAND_GAP))
    nrow.add(Item("m1_dummy_r", gap=ISLAND_GAP, **dum_m1))

    unit_ng = pair["ng"] // pair["units"]
    unit_w = pair["w"] / pair["units"]
    share = unit_ng % 2 == 0     # even fingers: both ends are sources (tail), so units abut
    nrow.add(Item("m2_dummy_l", "nmos", unit_w / unit_ng * pair["dummies"], pair["l"], pair["dummies"],
                  {}, dummy=True, gap=GROUP_GAP))
    order = "".join("ABBA" for _ in range(pair["units"] // 2))
    for k, ab in enumerate(order):
        nets = {"S": "tail", "D": "a", "G": "OUT"} if ab == "A" else {"S": "tail", "D": "OUT", "G": "MID"}
        nrow.add(Item(f"m2{ab.lower()}_{k}", "nmos", unit_w, pair["l"], unit_ng, nets, rail="S",
                      tracks={"D": "pair_a" if ab == "A" else "pair_out"}, span=("pair_a", "pair_out"),
                      gap=ISLAND_GAP, share=share and k > 0))
    nrow.add(Item("m2_dummy_r", "nmos", unit_w / unit_ng * pair["dummies"], pair["l"], pair["dummies"],
                  {}, dummy=True, gap=ISLAND_GAP))
    nrow.add(Item("mtail", "nmos", mt["w"], mt["l"], mt["ng"], {"S": "VSS", "D": "tail", "G": "G2EN"},
                  rail="S", tracks={"D": "tail"}, gap=GROUP_GAP))
    # the hold capacitor: source, drain and bulk VSS, gate REF
    ch, ifs_n = size["mchold"], size["minvfs_n"]
    chold = nrow.add(Item("mchold", "nmos", ch["w"], ch["l"], ch["ng"], {"S": "VSS", "D": "VSS", "G": "REF"},
                          rail="S", gap=GROUP_GAP))
    invfs_n_item = nrow.add(Item("minvfs_n", "nmos", ifs_n["w"], ifs_n["l"], ifs_n["ng"],
                                 {"S": "VSS", "D": "fsb", "G": "FS"}, rail="S", tracks={"D": "fsb_n"},
                                 gap=GROUP_GAP))

    units = [it for it in nrow.items if it.name.startswith(("m2a_", "m2b_"))]
    wf_pair = units[0].wf
    wf_m1 = nrow.item("m1").wf
    # Drain tracks are as narrow as their current allows: IN and OUT pay for every square um.
    # m1's carries rl's current (about 4 mA) spread over its fingers, so it is wider.
    wf_t = nrow.item("mtail").wf
    def single(name, wf, net, h=None):
        m = track_margin(wf, 1)
        nrow.track(name, m, m + (h or track_h(wf, 1)), net)

    single("enb_n", inv_n_item.wf, "enb")
    single("m1_out", wf_m1, "OUT", max(track_h(wf_m1, 1), min(1000, wf_m1 - 2 * track_margin(wf_m1, 1))))

    # Both pair drain tracks sit in the Activ while each keeps 390 nm (room for the a track's
    # Via2), if need be 50 nm from the Activ's edges. Narrower fingers take the OUT track under
    # the Activ, between the source stubs, and the tail rail moves down under it.
    m_pair = track_margin(wf_pair, 2)
    h_pair = min(500, (wf_pair - 2 * m_pair - 300) // 2)
    if h_pair < 390:
        m_pair = 50
        h_pair = min(500, (wf_pair - 400) // 2)
    out_low = h_pair < 390
    tail_v0, tail_v1 = (LOW_TAIL_RAIL, LOW_RAIL_TOP) if out_low else (TAIL_RAIL, RAIL_TOP)
    if out_low:
        h_a = min(500, wf_pair - 100)
        if h_a < 390:
            raise SizingError(f"pair fingers of {wf_pair / 1000:.3f} um leave no room for the a track's Via2")
        v_a = snap((wf_pair - h_a) / 2)
        nrow.track("pair_a", v_a, v_a + h_a, "a")
        nrow.track("pair_out", OUT_LOW_V0, OUT_LOW_V1, "OUT")
        for it in units:
            it.rail_top = tail_v1
    else:
        nrow.track("pair_out", m_pair, m_pair + h_pair, "OUT")
        nrow.track("pair_a", wf_pair - m_pair - h_pair, wf_pair - m_pair, "a")
    single("tail", wf_t, "tail")
    single("fsb_n", invfs_n_item.wf, "fsb")
    nrow.draw({"VSS": VSS_RAIL, "tail": tail_v0})

    # tail: the pair's rail (M1) and mtail's drain track (M2) joined by an M2 bridge under the pair
    tail_rail = cv.box(M1, units[0].strips[0][0] - 40, tail_v0, units[-1].strips[-1][1] + 40, tail_v1)
    t_tail = nrow.tracks["tail"]
    conn_x0 = t_tail["x0"]
    cv.via1(tail_rail[0] + ENDCAP, tail_v0 + ENDCAP, tail_rail[2] - ENDCAP, tail_v1 - ENDCAP)
    cv.box(M2, tail_rail[0], tail_v0, conn_x0 + 500, tail_v1)
    cv.box(M2, conn_x0, tail_v0, conn_x0 + 500, t_tail["v1"])

    # OUT: m1's drain track continues into the pair's OUT track
    t_m1, t_po, t_pa = nrow.tracks["m1_out"], nrow.tracks["pair_out"], nrow.tracks["pair_a"]
    x_link = t_po["x0"] - 260 - 600
    if x_link < t_m1["x1"] - 200:
        raise SizingError("no room for the OUT link between m1 and the pair")
    if out_low:
        # m1's track ends on the OUT link; the low track runs left under the dummy into it
        cv.box(M2, t_m1["x1"] - 200, t_m1["v0"], x_link + 600, t_m1["v1"])
        cv.box(M2, x_link, t_po["v0"], t_po["x0"] + 200, t_po["v1"])
    else:
        cv.box(M2, t_m1["x1"] - 200, max(t_m1["v0"], t_po["v0"]), t_po["x0"] + 200,
               min(t_m1["v1"], t_po["v1"]))

    # OUT bus over the pair: joins the A gates, the link down to the drain tracks, and mp2 above
    a_straps = [s for s in nrow.straps if s["net"] == "OUT"]
    b_straps = [s for s in nrow.straps if s["net"] == "MID"]
    strap_top_pair = max(b[3] for s in a_straps + b_straps for b in s["boxes"])
    bus_y0 = strap_top_pair + 500
    bus_y1 = bus_y0 + 600
    stub_top = bus_y1 - 155
    a_x = []
    for s in a_straps:
        b = s["boxes"][0]
        cx = snap((b[0] + b[2]) / 2)
        a_x.append(cx)
        cv.box(M1, cx - 150, b[1], cx + 150, stub_top)
        cv.via1(cx - 95, bus_y0 + 205, cx + 95, bus_y1 - 205)
    bus_x1 = max(a_x) + 300
    cv.box(M2, x_link, t_po["v0"], x_link + 600, bus_y1)          # OUT link, drain tracks to bus

    # ---- resistor band over m1
    r = {k: size[k] for k in RES_NAMES}
    strap_top_m1 = nrow.strap("m1")["boxes"][0][3]
    l_nm = {k: snap(r[k]["l"] * 1000) for k in RES_NAMES}
    w_nm = {k: snap(r[k]["w"] * 1000) for k in RES_NAMES}
    l_top = max(l_nm["rf1"], l_nm["rf2"])
    y_res = max(strap_top_m1 + 1300, stub_top + 300 - l_top - 130)
    # SalBlock reaches 200 nm beyond each body (Sal.d: 200 nm to unrelated Activ and GatPoly): an
    # NMOS item under that reach, such as the pair's first dummy with long fingers, lifts the band
    x_band0 = x_link - 500 - w_nm["rf2"] - 900 - w_nm["rf1"] - 900 - w_nm["rl"] - 200
    x_band1 = x_link - 500 + 200
    under = [it.wf + (GAT_EXT if it.dummy else BAR_V1) for it in nrow.items
             if it.name != "m1" and it.act[0] < x_band1 + 200 and it.act[1] > x_band0 - 200]
    y_res = max([y_res] + [top + 200 + 20 for top in under])
    res_cell = {k: cv.pcell("rppd", {"w": um_string(r[k]["w"]), "l": um_string(r[k]["l"]), "b": "0"})
                for k in RES_NAMES}
    # 900 nm between bodies keeps SalBlock (Sal.b), EXTBlock and pSD of neighbours apart
    x_rf2 = x_link - 500 - w_nm["rf2"]
    x_rf1 = x_rf2 - 900 - w_nm["rf1"]
    x_rl = x_rf1 - 900 - w_nm["rl"]
    if x_rl < x_enb + 1200:
        raise Shift(x_enb + 1200 - x_rl)
    for k, x in (("rl", x_rl), ("rf1", x_rf1), ("rf2", x_rf2)):
        cv.place(res_cell[k][0], x, y_res)
        cv.mark(k, x + w_nm[k] // 2, y_res + l_nm[k] // 2)
    term_bot = {k: (x + 20, y_res - 430, x + w_nm[k] - 20, y_res - 130)
                for k, x in (("rl", x_rl), ("rf1", x_rf1), ("rf2", x_rf2))}
    term_top = {k: (x + 20, y_res + l_nm[k] + 130, x + w_nm[k] - 20, y_res + l_nm[k] + 430)
                for k, x in (("rl", x_rl), ("rf1", x_rf1), ("rf2", x_rf2))}

    # m1 narrower than the band: its drain track and gate strap reach out under the resistors,
    # over m1's dummies (their strips end 200 nm below the strap)
    s_in = nrow.strap("m1")["boxes"][0]
    if term_bot["rl"][0] < t_m1["x0"]:
        cv.box(M2, term_bot["rl"][0], t_m1["v0"], t_m1["x0"] + 200, t_m1["v1"])
    rf1_bx = snap((term_bot["rf1"][0] + term_bot["rf1"][2]) / 2)
    if not s_in[0] <= rf1_bx - 150 or not rf1_bx + 150 <= s_in[2]:
        s_in = cv.box(M1, min(s_in[0], rf1_bx - 150), s_in[1], max(s_in[2], rf1_bx + 150), s_in[3])

    # rl bottom (OUT): two rows of Via1 on a widened terminal, M2 straight down onto m1's drain track
    b = term_bot["rl"]
    cv.box(M1, b[0], b[1] - 420, b[2], b[3])
    cv.via1(b[0] + ENDCAP, b[1] - 420 + ENDCAP, b[2] - ENDCAP, b[3] - ENDCAP)
    cv.box(M2, b[0], t_m1["v0"], b[2], b[3])
    # rf2 bottom (OUT): M2 down onto m1's drain track
    b = term_bot["rf2"]
    cv.via1(b[0] + ENDCAP, b[1] + ENDCAP, b[2] - ENDCAP, b[3] - ENDCAP)
    cv.box(M2, b[0], t_m1["v0"], b[2], b[3])
    # rf1 bottom (IN): M1 down onto m1's gate strap
    b = term_bot["rf1"]
    cx = snap((b[0] + b[2]) / 2)
    cv.box(M1, cx - 150, nrow.strap("m1")["boxes"][0][1], cx + 150, b[3])
    # MID: rf1 top and rf2 top joined by an M1 bar that runs on to the B gates of the pair
    mid_y0, mid_y1 = y_res + l_top + 130, y_res + l_top + 430
    for k in ("rf1", "rf2"):
        t = term_top[k]
        cx = snap((t[0] + t[2]) / 2)
        cv.box(M1, cx - 150, t[1], cx + 150, mid_y1)
        # the shorter resistor's terminal under 180 nm (M1.b) below the MID bar joins it whole
        if 0 < mid_y0 - t[3] < 180:
            cv.box(M1, t[0], t[3] - 10, t[2], mid_y0 + 10)
    x_mids = []
    for s in b_straps:
        bb = s["boxes"][0]
        x_mid = snap((bb[0] + bb[2]) / 2)
        x_mids.append(x_mid)
        cv.box(M1, x_mid - 150, bb[1], x_mid + 150, mid_y1)        # MID drop onto the B gates
    rf1_cx = snap((term_top["rf1"][0] + term_top["rf1"][2]) / 2)
    cv.box(M1, rf1_cx - 150, mid_y0, max(x_mids) + 150, mid_y1)     # MID bar
    # rl top (hd): widened terminal, Via1, M2 up to mhdr's drain track (drawn below)
    t = term_top["rl"]
    cv.box(M1, t[0], t[1], t[2], t[3] + 420)
    cv.via1(t[0] + ENDCAP, t[1] + ENDCAP, t[2] - ENDCAP, t[3] + 420 - ENDCAP)
    band_top = max([y_res + l_nm[k] + 610 for k in RES_NAMES] + [t[3] + 420, mid_y1])

    # ---- PMOS row: y_base = top Activ edge, gates down
    mh, mp1, mp2, mpu = size["mhdr"], size["mp1"], size["mp2"], size["mpu"]
    ifs_p = size["minvfs_p"]
    wf_max_p = max(snap(d["w"] / d["ng"] * 1000) for d in (inv_p, mh, mp1, mp2, mpu, ifs_p))
    y_p = band_top + 600 + 800 + wf_max_p + lift
    prow = Row(cv, y_p, -1)
    inv_p_item = prow.add(Item("minv_p", "pmos", inv_p["w"], inv_p["l"], inv_p["ng"],
                               {"S": "VDD", "D": "enb", "G": "EN"}, rail="S", tracks={"D": "enb_p"}, x=x0))
    # mhdr centred over rl, whose top terminal feeds its drain track
    g_mh = cv.pcell("pmos", {"w": um_string(mh["w"]), "l": um_string(mh["l"]), "ng": str(mh["ng"])})[1]
    w_mh = g_mh["act"][2] - g_mh["act"][0]
    x_mh = max(x_main, x_rl + w_nm["rl"] // 2 - w_mh // 2)
    prow.add(Item("mhdr", "pmos", mh["w"], mh["l"], mh["ng"], {"S": "VDD", "D": "hd", "G": "enb"},
                  rail="S", tracks={"D": "hd"}, x=x_mh))
    mp2_item = prow.add(Item("mp2", "pmos", mp2["w"], mp2["l"], mp2["ng"], {"S": "VDD", "D": "OUT", "G": "a"},
                             rail="S", tracks={"D": "p_out"}, gap=PMOS_GAP))
    wf_same = snap(mp1["w"] / mp1["ng"] * 1000) == mp2_item.wf and mp1["l"] == mp2["l"]
    mp1_item = prow.add(Item("mp1", "pmos", mp1["w"], mp1["l"], mp1["ng"], {"S": "VDD", "D": "a", "G": "a"},
                             rail="S", tracks={"D": "p_a"}, gap=PMOS_GAP,
                             share=mp2["ng"] % 2 == 0 and wf_same))
    # mpu (EN pull-up on a) beside mp1, whose drain track is a. No shared diffusion: with equal
    # fingers the two gate straps (a, EN) would come 160 nm apart (M1.b).
    mpu_item = prow.add(Item("mpu", "pmos", mpu["w"], mpu["l"], mpu["ng"], {"S": "VDD", "D": "a", "G": "EN"},
                             rail="S", tracks={"D": "p_pu"}, gap=PMOS_GAP))
    # the FS inverter's PMOS over its NMOS, clear of the EN stack right of mpu (x_pu below)
    if invfs_n_item.act[0] < mpu_item.act[1] + PMOS_GAP:
        raise SizingError("the FS inverter's column comes too close to mpu's EN stack")
    invfs_p_item = prow.add(Item("minvfs_p", "pmos", ifs_p["w"], ifs_p["l"], ifs_p["ng"],
                                 {"S": "VDD", "D": "fsb", "G": "FS"}, rail="S", tracks={"D": "fsb_p"},
                                 x=invfs_n_item.act[0]))
    for it, name, net in ((inv_p_item, "enb_p", "enb"), (prow.item("mhdr"), "hd", "hd"),
                          (mp2_item, "p_out", "OUT"), (mp1_item, "p_a", "a"), (mpu_item, "p_pu", "a"),
                          (invfs_p_item, "fsb_p", "fsb")):
        m = track_margin(it.wf, 1)
        h = it.wf - 2 * m if name == "hd" else track_h(it.wf, 1)
        prow.track(name, m, m + h, net)
    prow.draw({})
    xs = [x for it in prow.items for x in it.act]
    px0, px1 = min(xs), max(xs)
    # VDD rail over an n+ tap strip, one n-well around the whole row
    vdd = prow.box(M1, px0 - 300, RAIL_TOP, px1 + 300, -1800)
    prow.box(ACTIV, px0 - 100, -800, px1 + 100, -1600)
    cv.cuts(CONT, px0 - 100 + CNT_ENC, y_p + 800 + CNT_ENC, px1 + 100 - CNT_ENC, y_p + 1600 - CNT_ENC,
            CNT, CNT_SP, 200, 4)
    prow.box(NWELL, px0 - 600, wf_max_p + 800, px1 + 600, -2000)
    # M2 doubles the VDD rail
    prow.box(M2, px0 - 300, RAIL_TOP - ENDCAP, px1 + 300, -1800 + ENDCAP)
    cv.via1(px0 - 300 + 2 * ENDCAP, y_p + 600 + 2 * ENDCAP, px1 + 300 - 2 * ENDCAP, y_p + 1800 - 2 * ENDCAP)

    # hd: rl's top terminal up to mhdr's drain track
    t = term_top["rl"]
    hd = prow.tracks["hd"]["box"]
    hx0, hx1 = max(t[0], hd[0]), min(t[2], hd[2])
    if hx1 - hx0 < 600:
        raise SizingError("rl is not under mhdr's drain track")
    cv.box(M2, t[0], t[1], t[2], t[3] + 420)
    cv.box(M2, hx0, t[1], hx1, hd[3])

    # mp2's drain (OUT) down to the OUT bus
    po = prow.tracks["p_out"]["box"]
    x_o = snap(min(max((po[0] + po[2]) / 2, po[0] + 300), po[2] - 300))
    cv.box(M2, x_o - 300, bus_y0, x_o + 300, po[3])
    out_bus = cv.box(M2, min(x_link, x_o - 300), bus_y0, max(bus_x1, x_o + 300), bus_y1)
    # rf2's bottom drop (OUT) near the bus's left end, which mp2's drop may set, is merged with
    # both: it runs up to the bus's top, so that no step of a few nm is left (M2.a), and a gap
    # under 240 nm beside mp2's drop or the bus's end (M2.b, M2.e) is filled
    b = term_bot["rf2"]
    if b[0] < out_bus[2] and out_bus[0] < b[2] + 240 and b[3] > bus_y0 - 210:
        top = max(b[3], bus_y1)
        if b[3] < bus_y1:
            cv.box(M2, b[0], b[3] - 10, b[2], bus_y1)
        for gap_x0, gap_x1 in ((b[2], x_o - 300), (x_o + 300, b[0])):
            if 0 < gap_x1 - gap_x0 < 240:
                cv.box(M2, gap_x0 - 10, bus_y0, gap_x1 + 10, min(top, po[3]))

    # a: mp1's drain track on to mpu's, on M2 where the two overlap in height
    pa, ppu = prow.tracks["p_a"]["box"], prow.tracks["p_pu"]["box"]
    by0, by1 = max(pa[1], ppu[1]), min(pa[3], ppu[3])
    if by1 - by0 < 200:
        raise SizingError("mp1's and mpu's drain tracks overlap by less than an M2 width (M2.a)")
    cv.box(M2, pa[2] - 200, by0, ppu[0] + 200, by1)

    # mp1 diode: its drain track down to the a gate strap
    pa = prow.tracks["p_a"]["box"]
    s_a = prow.strap("mp1")["boxes"][-1]
    mp1_d = [(x0_ + x1_) // 2 for i, (x0_, x1_) in enumerate(mp1_item.strips) if i % 2 == 1]
    xd = mp1_d[len(mp1_d) // 2]
    # the via sits over a gate finger, where the strap surely is
    xg = min(((f0 + f1) // 2 for f0, f1 in mp1_item.fingers), key=lambda c: abs(c - xd))
    cv.box(M2, min(xd, xg) - 150, s_a[1] - ENDCAP, max(xd, xg) + 150, pa[3])
    cv.via1(xg - 95, s_a[1] + 35, xg + 95, s_a[3] - 35)

    # a: the pair's a track up to mp1's drain track on M3
    ta = t_pa["box"]
    x_a = snap(min(max((pa[0] + pa[2]) / 2, ta[0] + 300), ta[2] - 300))
    cv.via2(x_a - 95, ta[1] + 100, x_a + 95, ta[3] - 100)
    cv.box(M3, x_a - 150, ta[1] + 50, x_a + 150, snap((pa[1] + pa[3]) / 2) + 150)
    x_a2 = snap(min(max(x_a, pa[0] + 145), pa[2] - 145))
    cv.box(M3, min(x_a, x_a2) - 150, snap((pa[1] + pa[3]) / 2) - 150, max(x_a, x_a2) + 150,
           snap((pa[1] + pa[3]) / 2) + 150)
    cv.via2(x_a2 - 95, snap((pa[1] + pa[3]) / 2) - 95, x_a2 + 95, snap((pa[1] + pa[3]) / 2) + 95)

    # EN: the inverter's gate straps joined by an M1 riser
    sn, sp = nrow.strap("minv_n")["boxes"][0], prow.strap("minv_p")["boxes"][0]
    x_en = snap((sn[0] + sn[2]) / 2)
    en = cv.box(M1, x_en - 130, sn[1], x_en + 130, sp[3])
    # EN on to mpu's gate: Via1 and Via2 on minv_p's strap, M3 up to a bus over the VDD rail,
    # along it to the right of mpu and down to a stack on mpu's strap, drawn out to the right.
    # The M2 pads (600 x 300 nm, M2.d) stay 230 nm or more from the drain tracks inside the Activ.
    s_pu = prow.strap("mpu")["boxes"][0]
    x_pu = mpu_item.act[1] + 450
    en_y0, en_y1 = y_p + 1050, y_p + 1350          # M3 bus over the middle of the VDD rail
    cv.box(M1, s_pu[2] - 100, s_pu[1], x_pu + 200, s_pu[3])
    for x_s, s in ((x_en, sp), (x_pu, s_pu)):
        cy = snap((s[1] + s[3]) / 2)
        cv.via1(x_s - 95, s[1] + 35, x_s + 95, s[3] - 35)
        cv.box(M2, x_s - 300, cy - 150, x_s + 300, cy + 150)
        cv.via2(x_s - 95, cy - 95, x_s + 95, cy + 95)
        cv.box(M3, x_s - 150, cy - 145, x_s + 150, en_y1)
    cv.box(M3, x_en - 150, en_y0, x_pu + 150, en_y1)
    # enb: both inverter drains to an M2 riser, which lands on mhdr's gate strap
    tn, tp = nrow.tracks["enb_n"]["box"], prow.tracks["enb_p"]["box"]
    cv.box(M2, tn[0], tn[1], x_enb + 400, tn[3])
    cv.box(M2, tp[0], tp[1], x_enb + 400, tp[3])
    sh = prow.strap("mhdr")["boxes"][0]
    cv.box(M2, x_enb, tn[1], x_enb + 400, max(tp[3], sh[3] + ENDCAP))
    cv.box(M1, x_enb - 100, sh[1], sh[0] + 100, sh[3])
    cv.via1(x_enb + 105, sh[1] + 35, x_enb + 295, sh[3] - 35)

    # ---- offset hold: the transmission gate at the OUT bus's right end, mrhold above it
    fs_n, fs_p, rh = size["mfs_n"], size["mfs_p"], size["mrhold"]
    if fs_n["ng"] != 2 or fs_p["ng"] != 2:
        raise SizingError("mfs_n and mfs_p need ng = 2: OUT on the shared middle drain, REF outside")
    # left Activ edge as far left as the last A gate stub allows (M1.b to the REF stubs)
    x_h = bus_x1
    g_n = cv.pcell("nmos", {"w": um_string(fs_n["w"]), "l": um_string(fs_n["l"]), "ng": "2"})[1]
    g_p = cv.pcell("pmos", {"w": um_string(fs_p["w"]), "l": um_string(fs_p["l"]), "ng": "2"})[1]
    w_h = max(g_n["act"][2] - g_n["act"][0], g_p["act"][2] - g_p["act"][0])
    # mfs_n's gate bar stays 180 nm (Gat.b) above the bars and poly ends of the NMOS row under it
    below = [it.wf + (GAT_EXT if it.dummy else BAR_V1) for it in nrow.items
             if it.act[0] < x_h + w_h + 1000 and it.act[1] > x_h - 300]
    y_hn = max(below, default=0) + 180 + BAR_V1
    wf_hn = snap(fs_n["w"] / fs_n["ng"] * 1000)
    # The REF bar (550 nm above mfs_n) crosses mchold and must not sink below its gate strap,
    # where it would run into mchold's strips. A short pair would otherwise bring it down there.
    y_hn = max(y_hn, nrow.strap("mchold")["boxes"][0][3] - 550 - wf_hn)
    # LU.a: mfs_p's Activ, the pocket's lowest PMOS, stays within 20 um of the VDD tap strip,
    # counted through the n-well. A tall band lifts the tap strip out of reach of a low block.
    reach = max(0, px0 - 100 - x_h, x_h + w_h - px1 - 100)
    y_hn = max(y_hn, y_p + 800 - (LU_REACH - reach) - 1400 - wf_hn)
    hn = Row(cv, y_hn + wf_hn, -1)
    fsn_item = hn.add(Item("mfs_n", "nmos", fs_n["w"], fs_n["l"], 2, {"S": "REF", "D": "OUT", "G": "FS"},
                           rail="S", tracks={"D": "h_out_n"}, x=x_h))
    # REF stubs of both halves meet on one bar; the n-well pocket starts 310 nm under mfs_p (NW.c)
    y_hp = y_hn + wf_hn + 1400
    hp = Row(cv, y_hp, +1)
    fsp_item = hp.add(Item("mfs_p", "pmos", fs_p["w"], fs_p["l"], 2, {"S": "REF", "D": "OUT", "G": "fsb"},
                           rail="S", tracks={"D": "h_out_p"}, x=x_h))
    x_m = (fsn_item.strips[1][0] + fsn_item.strips[1][1]) // 2
    if x_m != (fsp_item.strips[1][0] + fsp_item.strips[1][1]) // 2:
        raise SizingError("mfs_n and mfs_p differ in l; their middle drains must line up under one riser")
    # mrhold: its left strip (OUT) over the gate's middle drains, its bar clear of mfs_p's gate
    # bar (Gat.b) and its drain patch clear of mfs_p's gate strap (M1.b)
    wf_hp = fsp_item.wf
    y_hr = max(y_hp + wf_hp + BAR_V1 + 180 + GAT_EXT, y_hp + wf_hp + STRAP_V1 + 180 + 155)
    g_r = cv.pcell("pmos", {"w": um_string(rh["w"]), "l": um_string(rh["l"]), "ng": str(rh["ng"])})[1]
    if rh["ng"] != 1:
        raise SizingError("mrhold is drawn as one finger, OUT at one end and REF at the other")
    x_r = x_m - (g_r["m1"][0][0] + g_r["m1"][0][2]) // 2 + g_r["act"][0]
    hr = Row(cv, y_hr, +1)
    rh_item = hr.add(Item("mrhold", "pmos", rh["w"], rh["l"], 1, {"S": "OUT", "D": "REF", "G": "VSS"},
                          rail="D", tracks={"S": "h_out_r"}, x=x_r))
    for row, it, name in ((hn, fsn_item, "h_out_n"), (hp, fsp_item, "h_out_p"), (hr, rh_item, "h_out_r")):
        m = track_margin(it.wf, 1)
        row.track(name, m, m + track_h(it.wf, 1), "OUT")
        row.draw({})
    top_h = y_hr + rh_item.wf + BAR_V1
    # a hold block taller than the room under the PMOS row lifts that row (Gat.b to its gate bars)
    lack = max([top_h + 180 - (y_p - it.wf - BAR_V1) for it in prow.items
                if it.act[0] < rh_item.act[1] + 300 and it.act[1] > x_h - 300], default=0)
    if lack > 0:
        raise Lift(-(-lack // 10) * 10)
    # n-well pocket from under mfs_p up into the PMOS row's well (bulk VDD)
    nw_bottom = y_p - wf_max_p - 800
    # the pocket keeps 310 nm (NW.d) from every NMOS Activ under it, mchold's among them
    pocket_x0, pocket_x1 = x_h - 310, max(rh_item.act[1], fsp_item.act[1]) + 310
    for it in nrow.items:
        if it.act[0] < pocket_x1 + 310 and it.act[1] > pocket_x0 - 310 and it.wf + 310 > y_hp - 310:
            raise SizingError(f"the hold block's n-well comes within 310 nm of {it.name}'s Activ")
    cv.box(NWELL, x_h - 310, y_hp - 310, max(rh_item.act[1], fsp_item.act[1]) + 310, nw_bottom + 200)
    # mfs_p's and mrhold's pSD come closer than 310 nm (pSD.b): one pSD across the gap
    pf, pr = fsp_item.g["psd"], rh_item.g["psd"]
    pf_x0, pf_x1, pf_top = fsp_item.ox + pf[0], fsp_item.ox + pf[2], fsp_item.oy + pf[3]
    pr_x0, pr_x1, pr_bottom = rh_item.ox + pr[0], rh_item.ox + pr[2], rh_item.oy + pr[1]
    if pr_bottom - pf_top < 310:
        cv.box(PSD, max(pf_x0, pr_x0), pf_top - 10, min(pf_x1, pr_x1), pr_bottom + 10)

    # OUT: the bus on to the middle drain, one M2 riser on through mfs_p to mrhold's left end
    cv.box(M2, bus_x1 - 300, bus_y0, x_m + 150, bus_y1)
    cv.box(M2, x_m - 150, bus_y0, x_m + 150, hr.tracks["h_out_r"]["box"][3])
    # a hold drain track that ends under 210 nm (M2.b) above the bus, both OUT, is joined to it
    for tb in (hn.tracks["h_out_n"]["box"], hp.tracks["h_out_p"]["box"]):
        if 0 < tb[1] - bus_y1 < 210:
            cv.box(M2, tb[0], bus_y1 - 10, tb[2], tb[1] + 10)

    # REF: one bar between the halves, on right to mrhold's right end and mchold's gate
    ref_y0, ref_y1 = y_hn + wf_hn + 550, y_hp - 550
    x_ref = (rh_item.strips[1][0] + rh_item.strips[1][1]) // 2
    s_c = nrow.strap("mchold")["boxes"][0]
    x_cref = (s_c[0] + s_c[2]) // 2
    x_vss = (chold.strips[-1][0] + chold.strips[-1][1]) // 2
    ref_x1 = max(x_ref, x_cref) + 150
    if x_vss - 150 < ref_x1 + 180:
        raise SizingError("mrhold reaches past mchold's right strip, where its gate drops to VSS")
    for st in nrow.straps:
        if st["net"] != "REF" and any(b[0] < ref_x1 + 180 and b[2] > x_h - 180 and b[3] + 180 > ref_y0
                                      for b in st["boxes"]):
            raise SizingError(f"the REF bar runs into the {st['net']} gate strap")
    ref_bar = cv.box(M1, fsn_item.strips[0][0] - 40, ref_y0, ref_x1, ref_y1)
    # a gap under 180 nm (M1.b) between the bar and mchold's gate strap, both REF, is filled
    if 0 < ref_y0 - s_c[3] < 180:
        cv.box(M1, max(ref_bar[0], s_c[0]), s_c[3] - 10, min(ref_bar[2], s_c[2]), ref_y0 + 10)
    cv.box(M1, x_ref - 150, ref_y0, x_ref + 150, y_hr - 550)           # up to mrhold's REF stub
    cv.box(M1, x_cref - 150, s_c[1], x_cref + 150, ref_y1)              # down to mchold's gate strap

    # VSS: mrhold's gate strap out to the right and down onto mchold's right strip
    s_r = hr.strap("mrhold")["boxes"][0]
    cv.box(M1, s_r[2] - 100, s_r[1], x_vss + 150, s_r[3])
    cv.box(M1, x_vss - 150, chold.wf - 200, x_vss + 150, s_r[3])

    # FS and fsb: the gate straps drawn out to the right of the gate to Via1 and M2
    x_fsv = max(hn.strap("mfs_n")["boxes"][0][2], hp.strap("mfs_p")["boxes"][0][2]) + 300
    if x_fsv - 145 < x_m + 150 + 210:
        raise SizingError("no room for the gate's Via1 right of the OUT riser")
    s_fn = nrow.strap("minvfs_n")["boxes"][0]
    s_fp = prow.strap("minvfs_p")["boxes"][0]
    x_fs = snap((s_fn[0] + s_fn[2]) / 2)
    fs_riser = cv.box(M1, x_fs - 130, s_fn[1], x_fs + 130, s_fp[3])
    cv.box(M1, min(s_fp[0], x_fs - 130), s_fp[1], max(s_fp[2], x_fs + 130), s_fp[3])
    x_fsb = invfs_n_item.act[1] + 500
    tn, tp = nrow.tracks["fsb_n"]["box"], prow.tracks["fsb_p"]["box"]
    cv.box(M2, tn[0], tn[1], x_fsb + 400, tn[3])
    cv.box(M2, tp[0], tp[1], x_fsb + 400, tp[3])
    cv.box(M2, x_fsb, tn[1], x_fsb + 400, tp[3])
    s_fsn, s_fsp = hn.strap("mfs_n")["boxes"][0], hp.strap("mfs_p")["boxes"][0]
    for sg, x1 in ((s_fsn, x_fs + 145), (s_fsp, x_fsb + 400)):
        cy = (sg[1] + sg[3]) // 2
        cv.box(M1, sg[2] - 100, sg[1], x_fsv + 150, sg[3])
        cv.via1(x_fsv - 95, sg[1] + 35, x_fsv + 95, sg[3] - 35)
        cv.box(M2, x_fsv - 145, cy - 150, x1, cy + 150)
    cv.via1(x_fs - 95, s_fsn[1] + 35, x_fs + 95, s_fsn[3] - 35)          # FS riser to its M2

    # ---- guard ring: p+ Activ with contacts and M1, tied to VSS, around everything
    core = cv.top.bbox()
    rx0, rx1 = core.left - RING_MARGIN, core.right + RING_MARGIN
    ry0, ry1 = RING_IN, core.top + RING_MARGIN
    ring = [(rx0 - RING_W, ry0 - RING_W, rx1 + RING_W, ry0),          # bottom
            (rx0 - RING_W, ry1, rx1 + RING_W, ry1 + RING_W),          # top
            (rx0 - RING_W, ry0, rx0, ry1),                            # left
            (rx1, ry0, rx1 + RING_W, ry1)]                            # right
    a = RING_ACT_INSET
    act = [(rx0 - RING_W + a, ry0 - RING_W + a, rx1 + RING_W - a, ry0 - a),
           (rx0 - RING_W + a, ry1 + a, rx1 + RING_W - a, ry1 + RING_W - a),
           (rx0 - RING_W + a, ry0 - a, rx0 - a, ry1 + a),
           (rx1 + a, ry0 - a, rx1 + RING_W - a, ry1 + a)]
    for k in range(4):
        cv.box(M1, *ring[k])
        x0_, y0_, x1_, y1_ = act[k]
        cv.box(ACTIV, x0_, y0_, x1_, y1_)
        cv.box(PSD, x0_ - 100, y0_ - 100, x1_ + 100, y1_ + 100)
        if k < 2:
            cv.cuts(CONT, x0_ + CNT_ENC, y0_ + CNT_ENC, x1_ - CNT_ENC, y1_ - CNT_ENC, CNT, CNT_SP, 200, 4)
        else:   # between the corners, clear of the bottom and top sides' contacts
            cv.cuts(CONT, x0_ + CNT_ENC, y0_ + 300, x1_ - CNT_ENC, y1_ - 300, CNT, CNT_SP, 200, 4)

    cv.mark("guard_ring", (ring[0][0] + ring[0][2]) // 2, (ring[0][1] + ring[0][3]) // 2 + 300)
    # M2 doubles the ring's bottom side, which takes the NMOS sources
    x0_, y0_, x1_, y1_ = ring[0]
    cv.box(M2, x0_ + ENDCAP, y0_ + ENDCAP, x1_ - ENDCAP, y1_ - ENDCAP)
    cv.via1(x0_ + 2 * ENDCAP, y0_ + 2 * ENDCAP, x1_ - 2 * ENDCAP, y1_ - 2 * ENDCAP)

    # ---- ports: text on the metal's label layer over a pin shape of the net
    def pin(net, ld_text, ld_pin, b, w=None):
        x0_, y0_, x1_, y1_ = b
        if w:
            cx_, cy_ = (x0_ + x1_) // 2, (y0_ + y1_) // 2
            x0_, x1_ = max(x0_, cx_ - w), min(x1_, cx_ + w)
            y0_, y1_ = max(y0_, cy_ - w), min(y1_, cy_ + w)
        cv.label(net, ld_text, ld_pin, (snap(x0_), snap(y0_), snap(x1_), snap(y1_)))

    pin("IN", M1_TEXT, M1_PIN, nrow.strap("m1")["boxes"][0], 500)
    pin("OUT", M2_TEXT, M2_PIN, out_bus, 500)
    pin("EN", M1_TEXT, M1_PIN, (en[0], (en[1] + en[3]) // 2 - 300, en[2], (en[1] + en[3]) // 2 + 300))
    pin("G2EN", M1_TEXT, M1_PIN, nrow.strap("mtail")["boxes"][0], 500)
    pin("REF", M1_TEXT, M1_PIN, ref_bar, 500)
    pin("FS", M1_TEXT, M1_PIN, (fs_riser[0], (fs_riser[1] + fs_riser[3]) // 2 - 300,
                                fs_riser[2], (fs_riser[1] + fs_riser[3]) // 2 + 300))
    pin("VDD", M1_TEXT, M1_PIN, vdd, 500)
    pin("VSS", M1_TEXT, M1_PIN, ring[0], 500)
    return cv


def main():
    design = globals().get("design") or "designs/sg13g2/tia.json"
    out = globals().get("out") or "build/gds/tia_sg13g2.gds"
    raw, size = read_sizing(design)
    # the band may need the main devices further right, and the hold block the PMOS row higher;
    # each try adds what the last one lacked
    shift = lift = 0
    for _ in range(4):
        try:
            cv = build(size, shift, lift)
            break
        except Shift as e:
            shift += e.nm
        except Lift as e:
            lift += e.nm
    else:
        raise SizingError(f"no placement after 4 tries (shift {shift} nm, lift {lift} nm)")
    folder = os.path.dirname(out) or "."
    os.makedirs(folder, exist_ok=True)
    stamp = os.path.splitext(out)[0] + ".stamp"
    tmp_gds, tmp_stamp = out + ".tmp", stamp + ".tmp"
    opts = pya.SaveLayoutOptions()
    opts.format = "GDS2"
    # no dates, so that a rebuild is the same byte for byte
    opts.gds2_write_timestamps = False
    cv.ly.write(tmp_gds, opts)
    with open(tmp_stamp, "w") as f:
        f.write(hashlib.sha256(raw).hexdigest() + "\n")
    os.replace(tmp_gds, out)
    os.replace(tmp_stamp, stamp)
    b = cv.top.dbbox()
    moved = ", ".join(f"{name} {nm} nm" for name, nm in (("band shifted", shift), ("PMOS row lifted", lift)) if nm)
    print(f"tia.py: wrote {out} ({b.width():.2f} um x {b.height():.2f} um) from {design}" + (f"; {moved}" if moved else ""))


# Exit status: 2 for a sizing file the layout cannot draw (bad input), 1 for a crash.
try:
    main()
except SizingError as e:
    sys.stderr.write(f"tia.py: {e}\n")
    sys.exit(2)
except Exception as e:   # a crash must still end the run with a failing status
    sys.stderr.write(f"tia.py: {type(e).__name__}: {e}\n")
    sys.exit(1)
