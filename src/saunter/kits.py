# ---------------------------------------------------------------------------
# kits.py: devices, supplies, layout limits and corners per kit
# ---------------------------------------------------------------------------
"""Kits: device names, supply, length range, ngspice start-up lines and corner model lines.

The corners are read from the locked specification (signoff/tia_KIT.limits.toml) and
composed the way it defines them: process, res and cap each select a part of the kit's
model libraries. On SKY130 the kit's own ss and ff sections carry nominal passives, so a
corner is composed from the process's FET parameters and the specification's res and cap
(design review R4).
"""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class KitError(ValueError):
    """A kit, corner or kit folder that is not there."""


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str                # folder under PDK_ROOT
    nmos: str
    pmos: str
    resistor: str
    vdd: float              # nominal supply, V
    spec: str               # the locked specification, from the project's root
    lmin_um: float          # MOS length range of the kit's models
    lmax_um: float
    grid_um: float          # every drawn size lies on this grid (src/saunter/sizes.py checks it)
    scale: float            # metres per unit of an instance's w and l (SKY130 sets scale=1e-6)
    family: str             # MOS model: psp (SG13G2, OSDI) or bsim4 (SKY130)
    inst: str               # the letter of the model's MOS instance inside the device subcircuit
    init: tuple = ()        # .spiceinit lines besides the thread count and the OSDI models
    osdi: bool = False      # load every OSDI model of the kit
    # corner part -> spec words the kit accepts
    parts: dict = field(default_factory=dict)
    # The layout's limits on a sizing file (src/saunter/sizes.py), read by `saunter netlist`, the
    # layout script and the search alike: least MOS length, finger width and resistor w and l;
    # pairs drawn as one common-centroid group (equal devices); devices split into an even
    # number of units that divides ng; least dummies at each end of a row group.
    layout: dict = field(default_factory=dict)
    # The resistor's body as the model gives it, for first estimates of a length:
    # R = sheet * l / (w + dw) + head / w (ohm, um); ngspice gives the real value afterwards.
    res_sheet_ohm: float = 0.0
    res_dw_um: float = 0.0
    res_head_ohm_um: float = 0.0

    @property
    def folder(self):
        """The kit's folder under PDK_ROOT; PDK_ROOT must be set and hold the kit."""
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {self.pdk}")
        path = Path(root) / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.name}: PDK_ROOT={root} has no {self.pdk}")
        return path

    @property
    def ngspice_dir(self):
        return self.folder / "libs.tech" / "ngspice"

    def length(self, l_um):
        """An instance length: metres for SG13G2, micrometres for SKY130."""
        return f"{l_um * 1e-6 / self.scale:.6g}"


KITS = {
    "sg13g2": Kit(
        name="sg13g2", pdk="ihp-sg13g2",
        nmos="sg13_lv_nmos", pmos="sg13_lv_pmos", resistor="rppd",
        vdd=1.2, spec="signoff/tia_sg13g2.limits.toml",
        lmin_um=0.13, lmax_um=10.0, grid_um=0.005, scale=1.0,
        family="psp", inst="n", osdi=True,
        parts={"res": ("typ", "bcs", "wcs"), "cap": ("typ", "bcs", "wcs")},
        layout={"mos_l_min_um": 0.13, "finger_w_min_um": 0.3, "res_w_min_um": 0.5, "res_l_min_um": 0.5,
                "pairs": (("m2a", "m2b"),), "units": ("m2a", "m2b"), "dummies": ("m1", "m2a", "m2b"),
                # least sizes of single devices below which layout/sg13g2/tia.py is not clean in
                # DRC and LVS at every corner of the search space (doc/design-notes-sg13g2.md):
                # pair fingers under 0.49 um leave no room for the a track's Via2, and a
                # shorter RL brings the hold block up against mp1
                "least_finger_um": {"m2a": 0.5, "m2b": 0.5, "mp1": 1.5, "mp2": 1.5, "mtail": 1.5},
                # The search keeps the pair's fingers at four times the least drawable one, rounded
                # up to the grid, so that gm2_quarter can always be drawn (design review R25).
                "search_least_finger_um": {"m2a": 2.0, "m2b": 2.0},
                "least_ng": {"m1": 14},
                "least_l_um": {"rl": 3.94}},
        # rppd at tt (design notes of the SG13G2 core, Circuit)
        res_sheet_ohm=260.0, res_dw_um=0.006, res_head_ohm_um=70.0,
    ),
    "sky130": Kit(
        name="sky130", pdk="sky130A",
        nmos="sky130_fd_pr__nfet_01v8", pmos="sky130_fd_pr__pfet_01v8", resistor="sky130_fd_pr__res_high_po",
        vdd=1.8, spec="signoff/tia_sky130.limits.toml",
        # The continuous models are binned from 0.15 um to 20.2 um. The kit's Magic generators
        # draw each device about its centre on Magic's 5 nm grid, so a finger width, a length or a
        # resistor length that is an odd multiple of 5 nm comes out 5 nm longer: sizes take 10 nm.
        lmin_um=0.15, lmax_um=20.0, grid_um=0.01, scale=1e-6,
        family="bsim4", inst="m",
        init=("set ngbehavior=hsa", "set ng_nomodcheck"),
        parts={"res": ("typ", "low", "high"), "cap": ("typ", "low", "high")},
        layout={"mos_l_min_um": 0.15, "finger_w_min_um": 0.42, "res_w_min_um": 0.35, "res_l_min_um": 0.51,
                # the widths the kit's generator draws res_high_po at (design review R26)
                "res_widths_um": (0.35, 0.69, 1.41, 2.85, 5.73),
                "pairs": (("m2a", "m2b"),), "units": ("m2a", "m2b"), "dummies": ("m1", "m2a", "m2b"),
                # least sizes of layout/sky130/tia.tcl: it is clean in DRC and LVS with every size
                # at these values at once and at the ends of the search space
                # (tests/test_layout_sky130.py); smaller ones are not drawn
                "least_finger_um": {"m1": 0.42, "m2a": 0.42, "m2b": 0.42, "mp1": 0.42, "mp2": 0.42, "mtail": 0.42},
                # four times the least drawable pair finger, so that gm2_quarter can be drawn (R25)
                "search_least_finger_um": {"m2a": 1.68, "m2b": 1.68},
                "least_ng": {"m1": 4, "m2a": 4, "m2b": 4},
                # m1 is drawn in two equal halves, one each side of the pair
                "even_ng": ("m1",)},
        # res_high_po at tt, fitted to ngspice at w 0.69 to 5.73 um and l 0.5 to 6 um (within 5.3 %)
        res_sheet_ohm=358.0, res_dw_um=0.083, res_head_ohm_um=372.0,
    ),
}

# A deck's own copy of the kit's models: any .lib or .include that points into the kit.
_MODEL_LINE = re.compile(
    r"(?i)^\s*\.(lib|inc\w*)\s+['\"]?\S*(libs\.tech/|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib|sg13g2_\w+\.lib)")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}")
    return KITS[name]


def spiceinit(name):
    """The .spiceinit text: one thread, the kit's start-up lines and its OSDI models."""
    k = kit(name)
    lines = ["set num_threads=1", "set numdgt=10", *k.init]
    if k.osdi:
        osdi = sorted((k.ngspice_dir / "osdi").glob("*.osdi"))
        if not osdi:
            raise KitError(f"kit {name}: no OSDI models in {k.ngspice_dir / 'osdi'}")
        lines += [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def corners(name, spec=None):
    """{corner name: Corner} from the kit's specification file."""
    k = kit(name)
    path = Path(spec) if spec else ROOT / k.spec
    if not path.exists():
        raise KitError(f"kit {name}: specification {path} is missing")
    with open(path, "rb") as f:
        table = tomllib.load(f)
    found = {}
    for entry in table.get("corner", []):
        c = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
            params=tuple(entry.get("params", {}).items()),
        )
        for part in ("res", "cap"):
            value = getattr(c, part)
            if value not in k.parts[part]:
                raise KitError(f"corner {c.name}: {part} = {value!r}; kit {name} takes {', '.join(k.parts[part])}")
        found[c.name] = c
    if not found:
        raise KitError(f"kit {name}: {path} lists no corner")
    return found


def corner(name, corner_name, spec=None):
    found = corners(name, spec)
    if corner_name not in found:
        raise KitError(f"kit {name} has no corner {corner_name!r}; its corners: {', '.join(found)}")
    return found[corner_name]


def model_lines(name, c):
    """The lines that load the kit's models at corner c."""
    k = kit(name)
    if name == "sg13g2":
        models = k.ngspice_dir / "models"
        return [
            f".lib {models}/cornerMOSlv.lib mos_{c.process}",
            f".lib {models}/cornerMOShv.lib mos_{c.process}",
            f".lib {models}/cornerRES.lib res_{c.res}",
            f".lib {models}/cornerCAP.lib cap_{c.cap}",
        ]
    # SKY130: the lines of the kit's combined library section for the process (sky130.lib.spice,
    # section tt, ss, ...), with its nominal passives replaced by the corner's res and cap.
    combined = k.folder / "libs.tech" / "combined"
    nom = {"typ": "nom", "low": "low", "high": "high"}
    rescap = {"typ": "typical", "low": "low", "high": "high"}
    lines = [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                     "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {combined}/continuous/parameters_fet_{c.process}.spice",
              f".include {combined}/continuous/parameters_res_{nom[c.res]}.spice",
              f".include {combined}/continuous/parameters_cap_{nom[c.cap]}.spice"]
    lines += [f".include {combined}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {combined}/corners/{c.process}.spice",
              f".include {combined}/corners/{c.process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{rescap[c.res]}__cap_{rescap[c.cap]}.spice",
              f".include {combined}/rescap/res_{rescap[c.res]}__cap_{rescap[c.cap]}__lin.spice"]
    return lines


def corner_params(c):
    """The .param lines of a corner: the supply and the corner's own (cpd, cload)."""
    return [f".param vdd={c.vdd!r}"] + [f".param {key}={value!r}" if isinstance(value, (int, float)) else f".param {key}={value}"
                                        for key, value in c.params]


def header(name, c):
    """Models, temperature and parameters of corner c, as one text."""
    return "\n".join(model_lines(name, c) + [f".temp {c.temp!r}"] + corner_params(c)) + "\n"


def is_model_line(line):
    return bool(_MODEL_LINE.match(line))
