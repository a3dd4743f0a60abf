# ---------------------------------------------------------------------------
# netlist.py: render a sizing file into a cell netlist
# ---------------------------------------------------------------------------
"""`saunter netlist`: render a sizing file (designs/KIT/tia.json) into a SPICE cell netlist.

The template is templates/tia_KIT.spice.j2; the netlist goes to OUT/CELL.spice, CELL being
the sizing file's "cell" key. Everything is read and rendered before anything is written,
and the file is written under a temporary name and renamed when whole, so bad input
leaves the output folder as it was.
"""

import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

import jinja2

from . import BadInput, kits, sizes

TEMPLATES = Path(__file__).parent / "templates"
# Device keys that count fingers or copies: positive whole numbers. Keys ending in _um are
# positive numbers.
WHOLE_KEYS = ("ng", "nf", "m", "parallel")


# Source and drain junctions of a SKY130 MOS line from its width w (um) and finger count nf, as
# the kit's xschem symbols compute them: the kit's subcircuits leave them at zero. Drains are
# shared between finger pairs; 0.29 um of diffusion lies beyond each gate. The search writes the
# same formulas as ngspice expressions of its size parameters.
JUNCTIONS = (("ad", "floor((nf+1)/2)*w/nf*0.29"), ("as", "floor((nf+2)/2)*w/nf*0.29"),
             ("pd", "2*floor((nf+1)/2)*(w/nf+0.29)"), ("ps", "2*floor((nf+2)/2)*(w/nf+0.29)"),
             ("nrd", "0.29/w"), ("nrs", "0.29/w"))


def junctions(w, nf):
    """'ad=.. as=.. pd=.. ps=.. nrd=.. nrs=..' of a MOS line, numbers to 5 digits."""
    values = {"floor": math.floor, "w": float(w), "nf": int(nf)}
    return " ".join(f"{key}={eval(formula, {'__builtins__': {}}, values):.5g}" for key, formula in JUNCTIONS)


def junction_expressions(name):
    """The same as ngspice expressions of the parameters NAME_w and NAME_ng."""
    def expression(formula):
        return re.sub(r"\bnf\b", f"{name}_ng", re.sub(r"\bw\b", f"{name}_w", formula))
    return " ".join(f"{key}={{{expression(formula)}}}" for key, formula in JUNCTIONS)


class _Node(dict):
    """A JSON object that knows its path, so that a missing key can be named in full."""

    def __init__(self, items, path):
        super().__init__(items)
        self._saunter_path = path


def _wrap(value, path=""):
    if isinstance(value, dict):
        return _Node({key: _wrap(item, f"{path}.{key}" if path else key) for key, item in value.items()}, path)
    if isinstance(value, list):
        return [_wrap(item, f"{path}[{index}]") for index, item in enumerate(value)]
    return value


class _Missing(jinja2.StrictUndefined):
    @property
    def _undefined_message(self):
        if self._undefined_hint:
            return self._undefined_hint
        path = getattr(self._undefined_obj, "_saunter_path", "")
        return f"key '{path + '.' if path else ''}{self._undefined_name}' is missing"


def load(design, kit=None, option=None):
    """Read and check a sizing file; return its bytes and its contents. With kit given, a file of
    another kit is refused before the kit's size rules are applied (option names the option)."""
    try:
        raw = Path(design).read_bytes()
    except FileNotFoundError:
        raise BadInput(f"{design}: no such file") from None
    except IsADirectoryError:
        raise BadInput(f"{design}: is a folder, not a sizing file") from None
    except OSError as error:
        raise BadInput(f"{design}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(raw.decode("utf-8"))
    except UnicodeDecodeError:
        raise BadInput(f"{design}: not valid JSON (not UTF-8 text)") from None
    except json.JSONDecodeError as error:
        raise BadInput(f"{design}: not valid JSON ({error.msg} at line {error.lineno} column {error.colno})") from None
    if not isinstance(data, dict):
        raise BadInput(f"{design}: not a JSON object")
    for key in ("kit", "cell"):
        if key not in data:
            raise BadInput(f"{design}: key '{key}' is missing")
    if data["kit"] not in kits.KITS:
        raise BadInput(f"{design}: kit {data['kit']!r} is not one of {', '.join(kits.KITS)}")
    if kit is not None and data["kit"] != kit:
        raise BadInput(f"{option + ' ' if option else ''}{design}: kit {data['kit']!r}, not {kit}")
    cell = data["cell"]
    if not isinstance(cell, str) or not cell or cell != Path(cell).name or cell.startswith("."):
        raise BadInput(f"{design}: cell {cell!r} is not a plain file name")
    if "devices" not in data:
        raise BadInput(f"{design}: key 'devices' is missing")
    devices = data["devices"]
    if not isinstance(devices, dict):
        raise BadInput(f"{design}: devices is not a JSON object")
    for name, device in devices.items():
        if not isinstance(device, dict):
            raise BadInput(f"{design}: devices.{name} is not a JSON object")
        for key, value in device.items():
            if key.endswith("_um") or key in WHOLE_KEYS:
                _check_size(design, f"devices.{name}.{key}", value, whole=key in WHOLE_KEYS)
    try:
        sizes.check(data, design)
    except sizes.SizeError as error:
        raise BadInput(str(error)) from None
    return raw, data


def _check_size(design, where, value, whole):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadInput(f"{design}: {where} {value!r} is not a number")
    if value <= 0:
        raise BadInput(f"{design}: {where} {value!r} is not positive")
    if whole and value != int(value):
        raise BadInput(f"{design}: {where} {value!r} is not a whole number")


def render(design, templates=TEMPLATES):
    """Return (cell, netlist text) for the sizing file `design`."""
    raw, data = load(design)
    cell, body = render_data(data, templates, str(design))
    header = (
        f"* {data['cell']}: generated by saunter netlist from {design}\n"
        f"* sha256 of {design}: {hashlib.sha256(raw).hexdigest()}\n"
        "* Generated file: edit the sizing file and run `make netlists`, not this file.\n"
    )
    return cell, header + body


def render_data(data, templates=TEMPLATES, source="the sizing data"):
    """Return (cell, netlist body) for sizing data already read and checked."""
    name = f"tia_{data['kit']}.spice.j2"
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=_Missing,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.globals["junctions"] = junctions
    try:
        body = env.get_template(name).render(_wrap(data))
    except jinja2.TemplateNotFound:
        raise BadInput(f"{source}: no template {name} in {templates}") from None
    except jinja2.TemplateSyntaxError as error:
        raise BadInput(f"{templates}/{name}: line {error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise BadInput(f"{source}: {error.message} (template {name})") from None
    return data["cell"], body.rstrip("\n") + "\n"


def write(design, out, templates=TEMPLATES):
    """Render `design` and write OUT/CELL.spice atomically; return its path."""
    cell, text = render(design, templates)
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise BadInput(f"{out}: is not a folder")
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell}.spice"
    write_atomic(target, text)
    return target


def write_atomic(path, text):
    """Write text to path under a temporary name in the same folder and rename it when whole."""
    path = Path(path)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def add_parser(commands):
    parser = commands.add_parser(
        "netlist",
        help="write the cell netlist of a sizing file",
        description="Render a sizing file into OUT/CELL.spice with the template tia_KIT.spice.j2.",
    )
    parser.add_argument("--design", required=True, metavar="JSON", help="sizing file, e.g. designs/sg13g2/tia.json")
    parser.add_argument("--out", required=True, metavar="DIR", help="folder for CELL.spice, e.g. cells/")
    parser.add_argument(
        "--templates", default=TEMPLATES, metavar="DIR", help="folder holding tia_KIT.spice.j2 (default: the package's)"
    )
    parser.set_defaults(run=run)


def run(args):
    print(write(args.design, args.out, args.templates))
    return 0
