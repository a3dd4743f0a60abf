"""Run one ngspice deck at one corner, in a run folder of its own, and read its figures.

The deck is read with its .include files written in; its own copies of the kit's models are
dropped and the corner's models, temperature and parameters put in their place (the corner's
.param lines come after the deck's, and the last .param wins). Cells given by the caller
replace the deck's own copies. Every line 'name = number' is a figure; 'name = failed' and
ngspice's own failed measures give None. An ngspice error, a missing ngspice or a time-out
raises SimError: a run that went wrong never reads as a pass.
"""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from saunter import kits

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*(.*)$")
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!", re.I)
_MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\w+)", re.I)
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|could not find|"
    r"too (few|many) parameters|unknown subckt|^\s*warning from checkvalid|^\s*warning: (upper|lower) limit|"
    r"operating point could not be simulated|cannot open shared library",
    re.I)


class SimError(RuntimeError):
    """ngspice could not give this run's figures."""


class Result(dict):
    """{figure: value}; a failed measure maps to None and is listed in .failed."""

    def __init__(self, values, failed, folder, log, notes=()):
        super().__init__(values)
        self.failed = failed
        self.folder = folder
        self.log = log
        self.notes = list(notes)


def _subckt_names(text):
    return {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _without_subckts(lines, names):
    kept, inside = [], None
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if inside is None and first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            inside = words[1].lower()
        elif inside is not None and first == ".ends":
            inside = None
        elif inside is None:
            kept.append(line)
    return kept


def read_deck(path, replaced=(), parents=()):
    """The lines of a deck file with its .include files written in; see read_text."""
    path = Path(path).resolve()
    if not path.exists():
        raise SimError(f"missing file {path}" + (f", included from {parents[-1]}" if parents else ""))
    return read_text(path.read_text(), path.parent, replaced, (*parents, path))


def read_text(text, base, replaced=(), parents=()):
    """The lines of a deck text with its .include files written in (paths relative to base).

    $ROOT and ${ROOT} become the project's folder, as signoff makes them (d_cosim libraries).
    An .include of a file named after a replaced cell (cells/NAME.spice) is dropped unread, so a
    stand-in works before the cell exists. A missing file raises SimError naming it.
    """
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(kits.ROOT), text)
    lines = []
    for line in text.splitlines():
        match = re.match(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match and not kits.is_model_line(line):
            target = Path(match[1])
            if target.stem.lower() in replaced:
                continue
            target = (target if target.is_absolute() else Path(base) / target).resolve()
            if target in parents:
                raise SimError(f"{target} includes itself")
            lines += read_deck(target, replaced, parents)
        else:
            lines.append(line)
    return lines


def compose(deck, corner, kit="sg13g2", cells=(), params=None, spec=None, base=None):
    """The text that ngspice runs: title, corner models, cells, the deck, the corner's parameters.

    deck: a Path to a deck file, or the deck's text (a str) whose .include paths are relative to base.
    """
    c = kits.corner(kit, corner, spec) if isinstance(corner, str) else corner
    for p in cells:
        if not Path(p).exists():
            raise SimError(f"missing cell netlist {p}")
    cell_text = "\n".join(Path(p).read_text() for p in cells)
    names = _subckt_names(cell_text)
    if isinstance(deck, str):
        lines = read_text(deck, Path(base) if base else kits.ROOT, names)
    else:
        lines = read_deck(deck, names)
    if not lines:
        raise SimError("the deck is empty")
    title, body = lines[0], lines[1:]
    body = _without_subckts(body, names)
    body = [line for line in body if not kits.is_model_line(line)]
    if any(re.match(r"(?i)^\s*\.temp\b", line) for line in body):
        raise SimError(f"{deck if isinstance(deck, Path) else 'deck text'}: it sets .temp; the corner sets the temperature")
    body = [line for line in body if line.strip().lower() != ".end"]
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join([title, *kits.model_lines(kit, c), f".temp {c.temp!r}", cell_text, *body,
                      *kits.corner_params(c), *extra, ".end"]) + "\n"


def parse(log):
    """({figure: value or None}, [failed figures]) from an ngspice log."""
    values, failed = {}, []
    for line in log.splitlines():
        for pattern in (_FAILED, _MEASURE_ERROR):
            m = pattern.match(line)
            if m:
                failed.append(m[1].lower())
        m = _VALUE.match(line)
        if m:
            name = m[1].lower()
            # a value that is no number (failed, nan, a list) is a failed figure, never dropped
            if re.fullmatch(NUMBER, m[2]) and re.fullmatch(r"((at|from|with|to)\s*=.*)?", m[3]):
                values[name] = float(m[2])
            else:
                failed.append(name)
    failed = list(dict.fromkeys(failed))
    for name in failed:
        values[name] = None
    return values, failed


def errors(log):
    """The lines of a log that void the run. A failed measure is not one of them."""
    return [line.strip() for line in log.splitlines()
            if _ERROR.search(line) and not _MEASURE_ERROR.match(line) and not _FAILED.match(line)]


def run(deck, corner="tt", kit="sg13g2", cells=(), params=None, folder=None, spec=None, base=None, timeout=900,
        init=()):
    """Run deck (a Path, or deck text) at corner in a new run folder and return its Result.

    folder: the parent of the run folder (default build/sim under the project).
    cells: netlist files whose subcircuits replace the deck's own copies.
    params: more .param lines, after the corner's.
    init: more .spiceinit lines, such as a model's osdi command.
    """
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    c = kits.corner(kit, corner, spec) if isinstance(corner, str) else corner
    text = compose(deck, c, kit, cells, params, spec, base)
    stem = deck.stem if isinstance(deck, Path) else "deck"
    label = deck if isinstance(deck, Path) else f"deck text '{text.splitlines()[0]}'"
    parent = Path(folder) if folder else kits.ROOT / "build" / "sim"
    parent.mkdir(parents=True, exist_ok=True)
    where = Path(tempfile.mkdtemp(prefix=f"{stem}_{c.name}_", dir=parent))
    (where / ".spiceinit").write_text(kits.spiceinit(kit) + "".join(f"{line}\n" for line in init))
    (where / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice ran past {timeout} s on {label} at {c.name}; see {where}") from None
    log = done.stdout + done.stderr
    (where / "run.log").write_text(log)
    bad = errors(log)
    if done.returncode != 0:
        bad.append(f"exit code {done.returncode}")
    if bad:
        raise SimError(f"ngspice failed on {label} at {c.name}: {'; '.join(bad[:3])}; see {where / 'run.log'}")
    if "Doing analysis at TEMP" not in log:
        raise SimError(f"{label} at {c.name} ran no analysis; see {where / 'run.log'}")
    values, failed = parse(log)
    notes = ["an operating point converged only by ngspice's transient fallback"] * ("Transient op finished" in log)
    return Result(values, failed, where, where / "run.log", notes)
