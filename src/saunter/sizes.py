# ---------------------------------------------------------------------------
# sizes.py: drawn-size rules of a sizing file, per kit
# ---------------------------------------------------------------------------
"""The drawn-size rules of a sizing file, one set per kit (kits.Kit.grid_um and .layout).

Every drawn size lies on the kit's grid: a MOS device's length and finger width (w_um / ng), a
resistor's body w and l. A size off the grid would be drawn at one value by the layout and
printed at another by the netlist, so `saunter netlist` and the layout script both refuse it,
and the search writes only sizes on the grid. The module uses the standard library only:
KLayout's Python imports it too.
"""

import math

from . import kits

MOS_KINDS = ("nmos", "pmos")
RES_KINDS = ("rppd", "res_high_po")


class SizeError(ValueError):
    """A size that the kit's layout cannot draw; the message is one line."""


def on_grid(value_um, grid_um):
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def nearest(value_um, grid_um):
    """The grid values on each side of value_um, as text."""
    steps = value_um / grid_um
    return f"{math.floor(steps) * grid_um:.3f} um or {math.ceil(steps) * grid_um:.3f} um"


def check(data, source):
    """Raise SizeError for the first size in data (a parsed sizing file) that the layout cannot draw."""
    try:
        kit = kits.kit(data.get("kit"))
    except kits.KitError as error:
        raise SizeError(f"{source}: {error}") from None
    grid, rules = kit.grid_um, kit.layout
    grid_nm = f"{grid * 1000:g} nm"
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise SizeError(f"{source}: no devices; a sizing file lists its devices under the key 'devices'")
    for name, d in devices.items():
        if not isinstance(d, dict):
            raise SizeError(f"{source}: devices.{name} is not a JSON object")
        if d.get("kind") not in MOS_KINDS + RES_KINDS:
            raise SizeError(f"{source}: devices.{name} kind {d.get('kind')!r} is none of {', '.join(MOS_KINDS + RES_KINDS)}")
        if d.get("kind") in MOS_KINDS + RES_KINDS:
            for key in ("w_um", "l_um"):
                if key not in d:
                    raise SizeError(f"{source}: devices.{name} has no {key}")
                if isinstance(d[key], bool) or not isinstance(d[key], (int, float)) or not d[key] > 0:
                    raise SizeError(f"{source}: devices.{name}.{key} {d[key]!r} is not a positive number")
            ng = d.get("ng", 1)
            if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
                raise SizeError(f"{source}: devices.{name}.ng {ng!r} is not a whole number, 1 or more")

    def off(name, what, value):
        raise SizeError(f"{source}: {name} {what} {value:g} um is off the {kit.name} {grid_nm} grid; "
                        f"nearest {nearest(value, grid)}")

    for name, d in devices.items():
        kind = d.get("kind")
        if kind in MOS_KINDS:
            w, l, ng = d["w_um"], d["l_um"], d.get("ng", 1)
            if not on_grid(l, grid):
                off(name, "l_um", l)
            if l < rules.get("mos_l_min_um", 0) - 1e-9:
                raise SizeError(f"{source}: {name} l_um {l:g} um is under the least length {rules['mos_l_min_um']:g} um")
            finger = w / ng
            if not on_grid(finger, grid):
                raise SizeError(f"{source}: {name} finger width w_um/ng = {w:g}/{ng} = {finger:.4f} um is off the "
                                f"{kit.name} {grid_nm} grid; nearest fingers {nearest(finger, grid)}")
            if finger < rules.get("finger_w_min_um", 0) - 1e-9:
                raise SizeError(f"{source}: {name} finger width w_um/ng = {finger:.3f} um is under the least "
                                f"{rules['finger_w_min_um']:g} um")
        elif kind in RES_KINDS:
            widths = rules.get("res_widths_um")
            if widths and not any(abs(d["w_um"] - w) < 1e-9 for w in widths):
                raise SizeError(f"{source}: {name} w_um {d['w_um']:g} um is not a width the {kit.name} resistor "
                                f"is drawn at ({', '.join(f'{w:g}' for w in widths)} um)")
            bars = d.get("parallel", 1)
            if isinstance(bars, bool) or not isinstance(bars, int) or bars < 1:
                raise SizeError(f"{source}: devices.{name}.parallel {bars!r} is not a whole number, 1 or more")
            for key, least in (("w_um", "res_w_min_um"), ("l_um", "res_l_min_um")):
                if not on_grid(d[key], grid):
                    off(name, key, d[key])
                if d[key] < rules.get(least, 0) - 1e-9:
                    raise SizeError(f"{source}: {name} {key} {d[key]:g} um is under the least {rules[least]:g} um")
    for name, least in rules.get("least_finger_um", {}).items():
        d = devices.get(name)
        if d and d["w_um"] / d.get("ng", 1) < least - 1e-9:
            raise SizeError(f"{source}: {name} finger width {d['w_um'] / d.get('ng', 1):.3f} um is under the "
                            f"layout's least {least:g} um for {name}")
    for name, least in rules.get("least_ng", {}).items():
        d = devices.get(name)
        if d and d.get("ng", 1) < least:
            raise SizeError(f"{source}: {name} ng {d.get('ng', 1)} is under the layout's least {least} for {name}")
    for name, least in rules.get("least_l_um", {}).items():
        d = devices.get(name)
        if d and d["l_um"] < least - 1e-9:
            raise SizeError(f"{source}: {name} l_um {d['l_um']:g} um is under the layout's least {least:g} um for {name}")
    for name in rules.get("even_ng", ()):
        d = devices.get(name)
        if d and d.get("ng", 1) % 2:
            raise SizeError(f"{source}: {name} ng {d.get('ng', 1)} is odd; the layout draws {name} in two equal halves")
    for pair in rules.get("pairs", ()):
        present = [devices[n] for n in pair if n in devices]
        if len(present) == len(pair):
            keys = ("kind", "w_um", "l_um", "ng", "units", "dummies")
            if any(present[0].get(k) != other.get(k) for other in present[1:] for k in keys):
                raise SizeError(f"{source}: {' and '.join(pair)} differ; a common-centroid pair needs equal devices")
    for name in rules.get("units", ()):
        if name in devices:
            units, ng = devices[name].get("units"), devices[name].get("ng", 1)
            if not isinstance(units, int) or units < 2 or units % 2 or ng % units:
                raise SizeError(f"{source}: {name} needs an even number of units, 2 or more, that divides ng "
                                f"(ng={ng}, units={units})")
    for name in rules.get("dummies", ()):
        if name in devices:
            dummies = devices[name].get("dummies")
            if not isinstance(dummies, int) or dummies < 1:
                raise SizeError(f"{source}: {name} needs at least one dummy at each end (dummies={dummies})")
