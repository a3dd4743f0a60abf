# ---------------------------------------------------------------------------
# structure.py: centroid, dummy and guard-ring check of a layout
# ---------------------------------------------------------------------------
#
#   klayout -zz -r layout/structure.py -rd gds=build/gds/tia_sg13g2.gds -rd design=designs/sg13g2/tia.json
#
# Prints one PASS or FAIL line a check. Exit status: 0 every check passed, 1 a check failed,
# 2 a missing or unreadable GDS or sizing file, or a kit with no entry below.

import json
import math
import os
import re
import sys

import pya


class InputError(Exception):
    pass


# ---------------------------------------------------------------- kits
# layers as (layer, datatype); distances in nm
#   tap        the layer of the guard ring's diffusion: SG13G2 draws it in Activ, SKY130 in tap
#   marks      text layer naming each device, unit and dummy (written by the layout script)
#   matched    device groups whose fingers share one centroid: a pair is drawn common-centroid,
#              a single device is symmetric about its own centre
#   arrays     matched arrays that must end in a dummy at each side, with the mark prefix of
#              their dummies
KITS = {
    "sg13g2": {
        "top": "tia_sg13g2",
        "layers": {"active": (1, 0), "tap": (1, 0), "poly": (5, 0), "pplus": (14, 0), "nwell": (31, 0),
                   "marks": (63, 0)},
        "matched": (("m1",), ("m2a", "m2b")),
        "arrays": {"m1": ("m1",), "m2": ("m2a", "m2b")},
        # two steps of the 5 nm grid
        "centroid_tol_nm": 10,
        # centre to centre, dummy finger to the array's end finger: the island gap (250 nm) and
        # the PCell's diffusion beyond its end gates give 1060 nm
        "dummy_reach_nm": 1100,
        "grid_nm": 5,
    },
    # SKY130 is drawn in Magic (layout/sky130/tia.tcl), which adds the marks on the kit's text
    # layer after writing the GDS. M1 is drawn in two halves about the pair, so all three share
    # one centroid.
    "sky130": {
        "top": "tia_sky130",
        "layers": {"active": (65, 20), "tap": (65, 44), "poly": (66, 20), "pplus": (94, 20), "nwell": (64, 20),
                   "marks": (83, 44)},
        "matched": (("m1", "m2a", "m2b"), ("m2a", "m2b")),
        "arrays": {"m1": ("m1",), "m2": ("m2a", "m2b")},
        "centroid_tol_nm": 10,
        # the dummy is a device of its own: the generator's diffusion and li ties beyond the end
        # gates and 145 nm between the two gate bars give 1380 nm
        "dummy_reach_nm": 1400,
        "grid_nm": 5,
    },
}

results = []


def report(passed, check, text):
    results.append(passed)
    print(f"{'PASS' if passed else 'FAIL'}  {check}: {text}")


# ---------------------------------------------------------------- inputs

def read_design(path):
    try:
        with open(path, "rb") as f:
            data = json.loads(f.read().decode("utf-8"))
    except OSError as e:
        raise InputError(f"cannot read the sizing file {path}: {e.strerror}")
    except (UnicodeDecodeError, ValueError) as e:
        raise InputError(f"{path} is not valid JSON: {e}")
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise InputError(f"{path} has no 'devices' table")
    return data


def read_layout(path, kit):
    if not os.path.isfile(path):
        raise InputError(f"no layout {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise InputError(f"cannot read the layout {path}: {str(e).splitlines()[0]}")
    top = layout.cell(kit["top"])
    if top is None:
        raise InputError(f"{path} has no cell {kit['top']}")
    return layout, top


def region(layout, top, kit, name):
    return pya.Region(top.begin_shapes_rec(layout.layer(*kit["layers"][name]))).merged()


def marks(layout, top, kit, devices):
    """{mark text: (x, y)} of the marks that name a device, a unit (NAME_K) or a dummy (GROUP_dummy_l/r)."""
    found = {}
    shapes = top.begin_shapes_rec(layout.layer(*kit["layers"]["marks"]))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            name = text.string
            base = re.sub(r"_\d+$", "", name)
            dummy = re.fullmatch(r"(\w+?)_dummy_[lr]", name)
            if base in devices or (dummy and dummy[1] in kit["arrays"]):
                if name in found:
                    raise InputError(f"the mark {name} stands twice")
                found[name] = (text.x, text.y)
        shapes.next()
    return found


# ---------------------------------------------------------------- fingers

class Finger:
    def __init__(self, box):
        self.box = box
        self.x, self.y = box.center().x, box.center().y
        self.l, self.w = box.width(), box.height()
        self.owner = None


def fingers(layout, top, kit, found):
    """Gates (poly over active), each given to the nearest mark on its own active island."""
    active = region(layout, top, kit, "active")
    gates = (region(layout, top, kit, "poly") & active).merged()
    islands = list(active.each())
    result = []
    for polygon in gates.each():
        finger = Finger(polygon.bbox())
        island = next((p for p in islands if p.inside(pya.Point(finger.x, finger.y))), None)
        inside = [(abs(x - finger.x), name) for name, (x, y) in found.items()
                  if island is not None and island.inside(pya.Point(x, y))]
        if inside:
            finger.owner = min(inside)[1]
        result.append(finger)
    return result


def device_of(owner):
    return re.sub(r"_\d+$", "", owner) if owner and "_dummy_" not in owner else None


def centroid(items):
    area = sum(f.l * f.w for f in items)
    return (sum(f.x * f.l * f.w for f in items) / area, sum(f.y * f.l * f.w for f in items) / area)


# ---------------------------------------------------------------- checks

def check_sizes(devices, fingers_of, kit):
    grid = kit["grid_nm"]
    for name in sorted({n for group in kit["matched"] for n in group}):
        d = devices.get(name)
        if not isinstance(d, dict) or not all(isinstance(d.get(k), (int, float)) for k in ("w_um", "ng")):
            raise InputError(f"the sizing file lacks w_um or ng of {name}")
        have = fingers_of.get(name, [])
        width = round(d["w_um"] / d["ng"] * 1000)
        wrong = [f for f in have if abs(f.w - width) >= grid]
        if len(have) != d["ng"] or wrong:
            report(False, f"fingers {name}", f"{len(have)} gates, {len(wrong)} not {width} nm wide; "
                   f"the sizing file gives {d['ng']} fingers of {width} nm")
        else:
            report(True, f"fingers {name}", f"{len(have)} gates of {width} nm")


def check_centroids(fingers_of, units_of, kit):
    tol = kit["centroid_tol_nm"]
    for group in kit["matched"]:
        if any(not fingers_of.get(name) for name in group):
            report(False, f"centroid {'/'.join(group)}", "a device of the group has no gate")
            continue
        if len(group) == 1:
            items = sorted(fingers_of[group[0]], key=lambda f: f.x)
            cx, cy = centroid(items)
            mx, my = (items[0].x + items[-1].x) / 2, (items[0].y + items[-1].y) / 2
            what = f"{group[0]}'s gates at ({cx:.1f}, {cy:.1f}) nm, its span's centre at ({mx:.1f}, {my:.1f}) nm"
        else:
            points = [centroid(fingers_of[name]) for name in group]
            cx, cy = points[0]
            mx, my = max(points[1:], key=lambda p: math.hypot(p[0] - cx, p[1] - cy))
            what = ", ".join(f"{name} at ({p[0]:.1f}, {p[1]:.1f}) nm ({len(units_of[name])} units)"
                             for name, p in zip(group, points))
        off = math.hypot(cx - mx, cy - my)
        report(off <= tol, f"centroid {'/'.join(group)}", f"{what}; {off:.1f} nm apart, tolerance {tol} nm")


def check_dummies(all_fingers, fingers_of, devices, kit):
    reach = kit["dummy_reach_nm"]
    for prefix, names in kit["arrays"].items():
        array = sorted((f for name in names for f in fingers_of.get(name, [])), key=lambda f: f.x)
        if not array:
            report(False, f"dummies {prefix}", "the array has no gate")
            continue
        wanted = max(devices[name].get("dummies", 1) for name in names)
        lo, hi = min(f.box.bottom for f in array), max(f.box.top for f in array)
        row = [f for f in all_fingers if f.box.top > lo and f.box.bottom < hi and f not in array]
        for side, end, sign in (("left", array[0], -1), ("right", array[-1], 1)):
            beyond = sorted((f for f in row if sign * (f.x - end.x) > 0), key=lambda f: abs(f.x - end.x))
            run = []
            for f in beyond:
                if f.owner != f"{prefix}_dummy_{side[0]}":
                    break
                run.append(f)
            if not run:
                first = beyond[0].owner if beyond else None
                report(False, f"dummies {prefix} {side}", f"the gate next to the array is "
                       f"{'of ' + first if first else 'none' if not beyond else 'unmarked'}, not a {prefix} dummy")
                continue
            gap = abs(run[0].x - end.x)
            same = all(abs(f.w - end.w) < kit["grid_nm"] and f.l == end.l for f in run)
            passed = gap <= reach and same and len(run) >= wanted
            report(passed, f"dummies {prefix} {side}", f"{len(run)} dummy gates (at least {wanted}), the first "
                   f"{gap} nm from the end gate (at most {reach} nm), {'equal' if same else 'unlike'} in w and l")


def check_ring(layout, top, kit, all_fingers):
    ring = (region(layout, top, kit, "tap") & region(layout, top, kit, "pplus")) - region(layout, top, kit, "nwell")
    closed = [p for p in ring.merged().each() if p.holes() > 0]
    if not closed:
        report(False, "guard ring", "no closed p+ ring on the substrate")
        return
    best = None
    for polygon in closed:
        for k in range(polygon.holes()):
            hole = pya.Polygon(list(polygon.each_point_hole(k)))
            inside = sum(hole.inside(pya.Point(f.x, f.y)) for f in all_fingers)
            if best is None or inside > best[0]:
                best = (inside, polygon.bbox())
    inside, box = best
    report(inside == len(all_fingers), "guard ring",
           f"closed p+ ring {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um around "
           f"{inside} of {len(all_fingers)} gates")


# ---------------------------------------------------------------- main

def main():
    gds = globals().get("gds")
    design = globals().get("design")
    if not gds or not design:
        raise InputError("give -rd gds=LAYOUT -rd design=SIZING_FILE")
    data = read_design(design)
    kit_name = globals().get("kit") or data.get("kit")
    if kit_name not in KITS:
        raise InputError(f"kit {kit_name!r} has no entry; kits: {', '.join(KITS)}")
    kit = KITS[kit_name]
    layout, top = read_layout(gds, kit)
    devices = data["devices"]
    found = marks(layout, top, kit, devices)
    all_fingers = fingers(layout, top, kit, found)
    unmarked = [f for f in all_fingers if f.owner is None]
    report(not unmarked, "marks", f"{len(all_fingers) - len(unmarked)} of {len(all_fingers)} gates lie on a marked island"
           + (f"; the first unmarked at ({unmarked[0].x}, {unmarked[0].y}) nm" if unmarked else ""))
    fingers_of, units_of = {}, {}
    for f in all_fingers:
        name = device_of(f.owner)
        if name:
            fingers_of.setdefault(name, []).append(f)
            units_of.setdefault(name, set()).add(f.owner)
    check_sizes(devices, fingers_of, kit)
    check_centroids(fingers_of, units_of, kit)
    check_dummies(all_fingers, fingers_of, devices, kit)
    check_ring(layout, top, kit, all_fingers)
    failed = results.count(False)
    print(f"structure {gds}: {len(results) - failed} of {len(results)} checks passed")
    return 1 if failed else 0


try:
    status = main()
except InputError as e:
    sys.stderr.write(f"structure.py: {e}\n")
    status = 2
except Exception as e:   # a crash must end the run with a failing status
    sys.stderr.write(f"structure.py: {type(e).__name__}: {e}\n")
    status = 3
sys.exit(status)
