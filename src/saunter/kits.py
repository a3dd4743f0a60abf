"""Kits: device names, nominal supply, ngspice start-up lines and corner model lines.

The corners are read from the locked specification (signoff/tia_KIT.limits.toml) and
composed the way it defines them: process, res and cap each select a section of the
kit's corner libraries. Only IHP SG13G2 is described so far.
"""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class KitError(ValueError):
    """A kit or corner that is not described."""


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    nmos: str
    pmos: str
    resistor: str
    vdd: float
    spec: str
    # corner part -> {spec word: library section suffix}
    parts: dict = field(default_factory=dict)

    @property
    def ngspice_dir(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), self.pdk, "libs.tech", "ngspice")


KITS = {
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        resistor="rppd",
        vdd=1.2,
        spec="signoff/tia_sg13g2.limits.toml",
        parts={"res": ("typ", "bcs", "wcs"), "cap": ("typ", "bcs", "wcs")},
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
    """The .spiceinit text: one thread, and every OSDI model of the kit."""
    k = kit(name)
    osdi = sorted((k.ngspice_dir / "osdi").glob("*.osdi"))
    if not osdi:
        raise KitError(f"kit {name}: no OSDI models in {k.ngspice_dir / 'osdi'}")
    lines = ["set num_threads=1", "set numdgt=10"]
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
    """The .lib lines that load the kit's models at corner c."""
    k = kit(name)
    models = k.ngspice_dir / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{c.process}",
        f".lib {models}/cornerMOShv.lib mos_{c.process}",
        f".lib {models}/cornerRES.lib res_{c.res}",
        f".lib {models}/cornerCAP.lib cap_{c.cap}",
    ]


def corner_params(c):
    """The .param lines of a corner: the supply and the corner's own (cpd, cload)."""
    return [f".param vdd={c.vdd!r}"] + [f".param {key}={value!r}" if isinstance(value, (int, float)) else f".param {key}={value}"
                                        for key, value in c.params]


def header(name, c):
    """Models, temperature and parameters of corner c, as one text."""
    return "\n".join(model_lines(name, c) + [f".temp {c.temp!r}"] + corner_params(c)) + "\n"


def is_model_line(line):
    return bool(_MODEL_LINE.match(line))
