# ---------------------------------------------------------------------------
# datasheet.py: datasheet and sign-off summary from a sign-off run
# ---------------------------------------------------------------------------
"""saunter datasheet: doc/datasheet-KIT.md with its plots under doc/datasheet/KIT/, and
doc/signoff-KIT.md, from the last `signoff run` of the kit's configuration. Every figure comes
from that run's report.json, spec/table.md and spec/values.csv; worst values, their corners and
the least and greatest are signoff's own. `--check` writes into build/datasheet/ instead and
compares each figure with the committed documents, and the names of the plots.
"""

import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BadInput, kits

CHECKS = ("lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "faults")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"tt sample ([1-9]\d*)")
TITLES = {"sg13g2": "IHP SG13G2", "sky130": "SKY130"}
# enable bench's sequencer timing
SEQUENCER_CLOCK_MHZ = 500
FS_WINDOW_NS = 16
PINS = (
    ("IN", "input", "photodiode current in; the cathode of the photodiode is placed here", "DC level {vin}"),
    ("OUT", "output", "transimpedance output; falls as current enters IN", "DC level {vout}"),
    ("REF", "output", "OUT low-passed by the offset hold, the reference for the next stage", "DC level {vout}"),
    ("EN", "input", "enable, active high; low turns the supply current off. REF is not held while EN is low, "
     "and the FS window sets it again at each enable", "0 or VDD"),
    ("FS", "input", "fast settle, active high; the sequencer pulses it after EN rises", "0 or VDD"),
    ("G2EN", "input", "gm2 bandwidth extension on, active high", "0 or VDD"),
    ("VDD", "supply", "supply", "{vdd} nominal"),
    ("VSS", "ground", "ground and substrate", "0 V"),
)


# ---------------------------------------------------------------- reading the run

@dataclass(frozen=True)
class Limit:
    name: str
    about: str
    unit: str
    bound: float | None
    sense: str              # min or max
    samples: int
    stretch: bool


@dataclass(frozen=True)
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def sha256(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such limits file")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: {error}") from None
    limits = []
    for entry in data.get("spec", []):
        sense = "min" if "min" in entry else "max"
        limits.append(Limit(entry["name"], entry["about"], entry.get("unit", ""), entry.get(sense), sense,
                            int(entry.get("samples", 0)), bool(entry.get("stretch", False))))
    if not limits:
        raise BadInput(f"{path}: no [[spec]] rows")
    return data, limits


def read_table(path, limits):
    """{row name: TableRow} of signoff's spec/table.md, each line checked against the limits."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such table")
    lines = path.read_text().splitlines()
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(c) <= set("-") for c in cells[1]):
        raise BadInput(f"{path}: the first lines are not the header {' | '.join(TABLE_HEADER)}")
    by_about = {limit.about: limit for limit in limits}
    found = {}
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER):
            raise BadInput(f"{path}, line {number}: {len(row)} cells, {len(TABLE_HEADER)} expected")
        entry = TableRow(*row)
        limit = by_about.get(entry.about)
        if limit is None:
            raise BadInput(f"{path}, line {number}: no row of the limits file is {entry.about!r}")
        if entry.unit != limit.unit:
            raise BadInput(f"{path}, line {number}: {limit.name} in {entry.unit!r}, the limits file says {limit.unit!r}")
        for name in ("worst", "least", "greatest"):
            text = getattr(entry, name)
            if text and not is_number(text):
                raise BadInput(f"{path}, line {number}: {limit.name}'s {name} is not a number: {text!r}")
        if not limit.stretch and not (entry.worst and entry.where):
            raise BadInput(f"{path}, line {number}: binding row {limit.name} has no worst value")
        found[limit.name] = entry
    missing = [limit.name for limit in limits if limit.name not in found]
    if missing:
        raise BadInput(f"{path}: no line for {', '.join(missing)}")
    return found


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def read_values(path):
    """[(row, where, value)] of signoff's spec/values.csv, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such values file")
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != VALUES_HEADER:
        raise BadInput(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not is_number(line[2]):
            raise BadInput(f"{path}, line {number}: not row,where,number,unit,netlist: {','.join(line)!r}")
        if line[4] != "layout":
            raise BadInput(f"{path}, line {number}: from the {line[4]!r} netlist, not the extraction")
        found.append((line[0], line[1], float(line[2])))
    return found


def mismatch(values, limit):
    """(mean, sigma) of a mismatch row's samples; sigma with n - 1."""
    samples = [value for row, where, value in values if row == limit.name and SAMPLE.fullmatch(where)]
    if len(samples) != limit.samples:
        raise BadInput(f"values: {len(samples)} samples of {limit.name}, the limits file asks {limit.samples}")
    data = np.array(samples)
    return float(data.mean()), float(data.std(ddof=1))


def read_report(path, kit):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such report; run `signoff run signoff/tia_{kit}.toml` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BadInput(f"{path}: not JSON ({error})") from None
    for key in ("version", "name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise BadInput(f"{path}: no {key!r}")
    if report["name"] != f"tia_{kit}":
        raise BadInput(f"{path}: a report of {report['name']!r}, not tia_{kit}")
    missing = [name for name in CHECKS if name not in report["checks"]]
    if missing:
        raise BadInput(f"{path}: no check {', '.join(missing)}")
    for name, check in report["checks"].items():
        if "status" not in check or not isinstance(check.get("items"), list):
            raise BadInput(f"{path}: check {name} has no status or items")
        for item in check["items"]:
            if not {"name", "status", "text"} <= set(item):
                raise BadInput(f"{path}: an item of check {name} lacks a name, status or text")
    return report


def same_design(report, kit, root):
    """Refuse a report of another sizing or layout than the working tree's."""
    name = f"tia_{kit}"
    inputs = report["inputs"]
    for key, tree in ((f"cells/{name}.spice", root / "cells" / f"{name}.spice"),
                      (f"build/gds/{name}.gds", root / "build" / "gds" / f"{name}.gds")):
        if key not in inputs:
            raise BadInput(f"report: no input {key}")
        if inputs[key] != sha256(tree):
            raise BadInput(f"report: its {key} differs from the working tree's; run `signoff run` again")
    stamp = root / "build" / "gds" / f"{name}.stamp"
    if not stamp.is_file() or stamp.read_text().split()[:1] != [sha256(root / "designs" / kit / "tia.json")]:
        raise BadInput(f"{stamp}: the layout was not built from designs/{kit}/tia.json")


def read_curve(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such curve file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BadInput(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: not {columns} finite columns of at least two points")
    return data


def f3db_hz(bode):
    """The first frequency where the magnitude in dB falls 3 dB below its first point, by linear
    interpolation in log frequency; None if it never does."""
    freq, db = bode[:, 0], bode[:, 1]
    limit = db[0] - 3
    below = np.nonzero(db < limit)[0]
    if below.size == 0 or below[0] == 0:
        return None
    i = below[0]
    a, b = math.log(freq[i - 1]), math.log(freq[i])
    return math.exp(a + (limit - db[i - 1]) * (b - a) / (db[i] - db[i - 1]))


def density_at(noise, at_hz):
    freq, density = noise[:, 0], noise[:, 1]
    if not freq[0] <= at_hz <= freq[-1]:
        raise BadInput(f"noise: {at_hz:.4g} Hz lies outside {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.exp(np.interp(math.log(at_hz), np.log(freq), np.log(density))))


# ---------------------------------------------------------------- plots

def plots(run, corners, values, out):
    """SVG files in out, without dates or random ids; returns {name: caption}."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    matplotlib.rcParams.update({"svg.hashsalt": "saunter", "svg.fonttype": "none", "font.size": 8})
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.svg"):
        old.unlink()
    written = {}

    def save(fig, name, caption):
        fig.tight_layout()
        fig.savefig(out / name, format="svg", metadata={"Date": None})
        plt.close(fig)
        written[name] = caption

    ac = run / "spec" / "ac"

    # Bode at each corner
    for corner in corners:
        fig, (mag, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
        for state, file, style in (("G2EN high", "bode.txt", "-"), ("G2EN low", "bode_off.txt", "--")):
            data = read_curve(ac / corner / file, 4)
            mag.semilogx(data[:, 0], data[:, 1], style, label=state)
            phase.semilogx(data[:, 0], data[:, 3], style, label=state)
        mag.set_ylabel("|Zt| (dBohm)")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        mag.set_title(f"transimpedance at {corner}")
        mag.legend()
        for axis in (mag, phase):
            axis.grid(True, which="both", alpha=0.3)
        save(fig, f"bode_{corner}.svg", f"Transimpedance at {corner}, G2EN high and low")

    # step and noise at every corner
    for name, title, ylabel in (("step", "OUT after a 10 uA step into IN", "v(OUT) (V)"),
                                ("noise", "input-referred noise current density", "density (pA/sqrt(Hz))")):
        fig, axis = plt.subplots(figsize=(6, 3.6))
        for corner in corners:
            data = read_curve(ac / corner / f"{name}.txt", 2)
            if name == "step":
                axis.plot(data[:, 0] * 1e9, data[:, 1], label=corner)
            else:
                axis.loglog(data[:, 0], data[:, 1] * 1e12, label=corner)
        axis.set_xlabel("time (ns)" if name == "step" else "frequency (Hz)")
        axis.set_ylabel(ylabel)
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        save(fig, f"{name}.svg", title[0].upper() + title[1:] + ", every corner")

    # enable settling at tt
    data = read_curve(run / "spec" / "enable" / "tt" / "enable.txt", 8)
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for k, label in enumerate(("EN", "FS", "OUT", "REF")):
        axis.plot(data[:, 2 * k] * 1e9, data[:, 2 * k + 1], label=label)
    axis.axvline(10, color="k", lw=0.6, ls=":")
    axis.set_xlabel("time (ns); the request rises at 10 ns")
    axis.set_ylabel("V")
    axis.set_title("enable from 0 V by the sequencer at tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, "enable.svg", "EN, FS, OUT and REF as the sequencer enables the cell at tt")

    # bandwidth across the corners
    by_corner = {where: value for row, where, value in values if row == "bw"}
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise BadInput(f"values: no bw at {', '.join(missing)}")
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(range(len(corners)), [by_corner[c] for c in corners], "o")
    axis.set_xticks(range(len(corners)), corners, rotation=30, ha="right")
    axis.set_ylabel("bw (GHz)")
    axis.set_title("-3 dB bandwidth at each corner")
    axis.grid(True, alpha=0.3)
    save(fig, "bandwidth.svg", "-3 dB bandwidth at each corner")
    return written


# ---------------------------------------------------------------- the run's identity

def tool_versions(report):
    def first(command, pattern):
        try:
            done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BadInput(f"{command[0]}: cannot run ({error})") from None
        m = re.search(pattern, done.stdout + done.stderr, re.M)
        if not m:
            raise BadInput(f"{command[0]}: no version in its output")
        return m[1]

    return {
        "ngspice": first(["ngspice", "-v"], r"ngspice-(\d[\d.]*)"),
        "KLayout": first(["klayout", "-v"], r"^KLayout (\S+)"),
        "Magic": first(["magic", "--version"], r"^(\d[\d.]+)\s*$"),
        "Netgen": first(["netgen", "-batch", "quit"], r"^Netgen (\S+)"),
        "signoff": report["version"],
    }


def corner_libraries(kit):
    """[(path under PDK_ROOT, sha256)] of every model file the corners load."""
    root = Path(kits.kit(kit).folder).parent
    files = []
    for c in kits.corners(kit).values():
        for line in kits.model_lines(kit, c):
            m = re.match(r"\.(?:lib|include)\s+(\S+)", line)
            if m and m[1] not in files:
                files.append(m[1])
    return [(str(Path(f).relative_to(root)), sha256(f)) for f in files]


def lef_size(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such LEF")
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not m:
        raise BadInput(f"{path}: no SIZE line")
    return float(m[1]), float(m[2])


# ---------------------------------------------------------------- documents

# SG13G2's extraction names and splits the wiring differently from run to run, which moves its
# figures by up to 1e-4 of their value, so figures are printed to three significant digits.
DIGITS = 3
DECIMAL = re.compile(r"(?<![\w.])[-+]?\d+\.\d+(?:[eE][-+]?\d+)?(?![\w.])")


def fmt(value, digits=DIGITS):
    text = np.format_float_positional(float(value), precision=digits, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def cell(text):
    """A figure of signoff's table, to the printed digits; empty stays empty."""
    return fmt(float(text)) if text else ""


def rounded(text):
    """signoff's text with each decimal number to the printed digits; integers stay."""
    return DECIMAL.sub(lambda m: fmt(float(m[0])), text)


def margin(limit, worst):
    return worst - limit.bound if limit.sense == "min" else limit.bound - worst


def bound_text(limit):
    word = "at least" if limit.sense == "min" else "at most"
    return f"{word} {limit.bound:g}"


def unit_text(limit):
    return limit.unit or "ratio"


def relative(text, root):
    return rounded(text.replace(str(root) + "/", "").replace(str(root), "."))


def datasheet_text(kit, data, limits, table, values, report, params, lef, libraries, versions, hashes, figures, root):
    name = f"tia_{kit}"
    title = TITLES[kit]
    corners = data["corner"]
    vdd = next(c["vdd"] for c in corners if c["name"] == "tt")
    lines = [f"# {name}: transimpedance amplifier on {title}", ""]
    lines += [
        f"{name} is an inductorless common-source transimpedance amplifier with split resistive feedback",
        "(Rf1, Rf2) and a gm2 cell that extends its bandwidth, for a burst-mode optical receiver. It turns",
        "a photodiode's current into a voltage on OUT and holds OUT's mean on REF, so that the next stage",
        "can take OUT - REF. A sequencer enables it (EN) and opens a fast-settle window (FS) at the start",
        "of a burst. Every figure below comes from the sign-off run of section 8, on the netlist extracted",
        "from the layout with wire resistance and capacitance.", "",
        "## 1. Pins", "",
        "The pins are listed below in the order of the cell's subcircuit.", "",
        "| pin | direction | function | level |", "|---|---|---|---|",
    ]
    levels = {"vin": f"{params['vin']:.3f} V at tt", "vout": f"{params['vout']:.3f} V at tt", "vdd": f"{vdd:g} V"}
    for pin, direction, function, level in PINS:
        lines.append(f"| {pin} | {direction} | {function} | {level.format(**levels)} |")
    lines += ["", "The DC levels come from the Verilog-A model's fit to the same extraction at tt "
              f"(views/veriloga/{name}.params).", ""]

    lines += ["## 2. Operating conditions", "",
              "Every binding row holds at each corner below, with the photodiode capacitance cpd on IN, a dark",
              f"input, the load cload on OUT and the sequencer clocked at {SEQUENCER_CLOCK_MHZ} MHz.", "",
              "| corner | process | VDD (V) | temperature (C) | resistors | capacitors | cpd (fF) | cload (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        p = c.get("params", {})
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'typ')} | "
                     f"{c.get('cap', 'typ')} | {p.get('cpd', 0) * 1e15:g} | {p.get('cload', 0) * 1e15:g} |")
    lines.append("")

    lines += ["## 3. Electrical characteristics", "",
              "Each binding row is given below with its worst value over the corners after extraction, where it",
              "fell and the margin to its limit.", "",
              "| row | description | limit | worst | unit | corner | least | greatest | margin |",
              "|---|---|---|---|---|---|---|---|---|"]
    for limit in limits:
        if limit.stretch or limit.samples:
            continue
        row = table[limit.name]
        lines.append(f"| {limit.name} | {limit.about} | {bound_text(limit)} | {cell(row.worst)} | {unit_text(limit)} | "
                     f"{row.where} | {cell(row.least)} | {cell(row.greatest)} | {fmt(margin(limit, float(row.worst)))} |")
    lines += ["", "The settle figure also waits for the supply current, whose last excursion is FS's release at the",
              f"end of the window. The settle row holds with the sequencer clocked at {SEQUENCER_CLOCK_MHZ} MHz",
              f"(FS high for {FS_WINDOW_NS} ns).", "",
              "### 3.1 Mismatch", "",
              "The mismatch rows hold in every sample at tt. Mean and sigma (n - 1) are taken over the samples.", "",
              "| row | limit | samples | mean | sigma | worst | sample | unit |", "|---|---|---|---|---|---|---|---|"]
    for limit in limits:
        if not limit.samples:
            continue
        row = table[limit.name]
        mean, sigma = mismatch(values, limit)
        lines.append(f"| {limit.name} | {bound_text(limit)} | {limit.samples} | {fmt(mean)} | {fmt(sigma)} | "
                     f"{cell(row.worst)} | {row.where} | {unit_text(limit)} |")
    lines += ["", "### 3.2 Stretch rows", "",
              "The stretch rows gate nothing. Their figures are given below.", "",
              "| row | description | goal | worst | unit | corner | status |", "|---|---|---|---|---|---|---|"]
    for limit in limits:
        if not limit.stretch:
            continue
        row = table[limit.name]
        lines.append(f"| {limit.name} | {limit.about} | {bound_text(limit)} | {cell(row.worst) or '-'} | {unit_text(limit)} | "
                     f"{row.where or '-'} | {row.status} |")
    lines.append("")

    lines += ["## 4. Faults", "",
              "Each fault below is planted in a copy of the project by signoff's faults check, which expects a",
              "check to fail. An escaped fault stands open in signoff/pending.", "",
              "| fault | result | text |", "|---|---|---|"]
    for item in fault_items(report):
        result = "caught" if item["status"] == "pass" else "escaped" if item.get("pending") else item["status"]
        lines.append(f"| {item['name']} | {result} | {relative(item['text'], root)} |")
    lines.append("")

    width, height = lef
    lines += ["## 5. Physical", "",
              "The cell's size and wiring are given below.", "",
              "| figure | value |", "|---|---|",
              f"| size (LEF) | {width:g} um x {height:g} um |",
              f"| area (signoff) | {fmt(report['figures'][f'{name}.area_um2'])} um2 |",
              f"| wiring capacitance after extraction | {fmt(report['figures'][f'{name}.wiring_fF'])} fF |",
              "", "The LEF view is views/lef/" + name + ".lef, the symbol views/xschem/" + name + ".sym and the",
              f"behavioural model views/veriloga/tia.va with views/veriloga/{name}.params.", ""]

    lines += ["## 6. Plots", "",
              "The curves are the sign-off run's own, at 100 points a decade for the ac sweeps.", ""]
    for number, (file, caption) in enumerate(figures.items(), 1):
        lines += [f"![{caption}](datasheet/{kit}/{file})", "", f"Figure {number}. {caption}.", ""]

    lines += ["## 7. Figures read from the plots", "",
              "The figures below are read from the plotted curves.", "",
              "| figure | value |", "|---|---|",
              f"| -3 dB point of the Bode curve at the bw row's worst corner ({table['bw'].where}) | "
              f"{fmt(hashes['f3db_ghz'])} GHz |",
              f"| input noise density at tt and 1 GHz | {fmt(hashes['density_1ghz'] * 1e12)} pA/sqrt(Hz) |", ""]

    lines += ["## 8. The run", "",
              f"The figures come from `signoff run -v signoff/{name}.toml`, whose verdict was {report['verdict']}",
              "(doc/signoff-" + kit + ".md). The run's inputs and tools are given below.", "",
              "| item | value |", "|---|---|",
              f"| sizing file designs/{kit}/tia.json | sha256 {hashes['design']} |",
              f"| layout script {hashes['script_name']} | sha256 {hashes['script']} |",
              f"| GDS build/gds/{name}.gds, written without dates | sha256 {hashes['gds']} |",
              f"| kit | {kits.kit(kit).pdk} under PDK_ROOT |"]
    for path, digest in libraries:
        lines.append(f"| corner library {path} | sha256 {digest} |")
    for tool, version in versions.items():
        lines.append(f"| {tool} | {version} |")
    lines.append("")
    return "\n".join(lines)


def fault_items(report):
    """The faults check's items by name: signoff runs the faults side by side, so their order
    in the report is the order in which they ended."""
    return sorted(report["checks"]["faults"]["items"], key=lambda item: item["name"])


def ordered_checks(report):
    return [name for name in CHECKS if name in report["checks"]] + sorted(set(report["checks"]) - set(CHECKS))


def summary_text(kit, report, pending_rows, gds_sha, root):
    name = f"tia_{kit}"
    verdict = report["verdict"]
    lines = [f"# {name}: sign-off summary", "",
             f"`signoff run -v signoff/{name}.toml` ended SIGNOFF {verdict}"
             + (" (signed off)." if verdict == "PASS" else " (not signed off)."),
             f"It ran on the GDS of sha256 {gds_sha}.", "",
             "## 1. Checks", "",
             "Each check's status and items are given below. The lock check, which compares the project's",
             "copies of the specification with the locked files, runs only where those files are at hand and",
             "is left out here.", "",
             "| check | status | item | item status | text |", "|---|---|---|---|---|"]
    for check in ordered_checks(report):
        if check == "lock":
            continue
        data = report["checks"][check]
        items = fault_items(report) if check == "faults" else data["items"]
        for item in items or [{"name": "-", "status": "-", "text": "-"}]:
            text = relative(item["text"], root).replace("|", "/")
            lines.append(f"| {check} | {data['status']} | {item['name']} | {item['status']} | {text} |")
    lines += ["", "## 2. Pending rows", "",
              f"The rows of signoff/pending for {name} and the release are listed below, with their reasons.", "",
              "| row | reason |", "|---|---|"]
    for key, reason in pending_rows:
        lines.append(f"| {key} | {reason.replace('|', '/')} |")
    lines.append("")
    return "\n".join(lines)


def pending(path, kit):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such pending list")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if key.startswith(f"tia_{kit}:") or ":" in key and not key.startswith("tia_"):
            rows.append((key, reason.strip()))
    return rows


# ---------------------------------------------------------------- comparing documents

TOKEN = re.compile(r"[0-9a-f]{64}|[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def compare(committed, rebuilt, source):
    """Differences between two documents: their words must match and each number must agree
    within one unit of the committed one's last printed digit."""
    old, new = TOKEN.split(committed), TOKEN.split(rebuilt)
    if old != new:
        for a, b in zip(committed.splitlines(), rebuilt.splitlines()):
            if TOKEN.split(a) != TOKEN.split(b):
                return [f"{source}: the text differs: {a!r} against {b!r}"]
        return [f"{source}: the texts differ in length"]
    found = []
    for a, b in zip(TOKEN.findall(committed), TOKEN.findall(rebuilt)):
        if a == b:
            continue
        if len(a) == 64 and not a.isdigit():
            found.append(f"{source}: {a} against {b}")
            continue
        mantissa = re.match(r"[-+]?\d+(?:\.(\d+))?", a)
        exponent = re.search(r"[eE]([-+]?\d+)$", a)
        unit = 10.0 ** (-len(mantissa[1] or "") + (int(exponent[1]) if exponent else 0))
        if abs(float(a) - float(b)) > unit * (1 + 1e-9):
            found.append(f"{source}: {a} against {b}")
    return found


# ---------------------------------------------------------------- command

def add_parser(commands):
    p = commands.add_parser("datasheet", help="datasheet and sign-off summary of a kit from its last signoff run",
                            description=__doc__.split("\n\n")[0])
    p.add_argument("--kit", required=True, help="sg13g2 or sky130")
    p.add_argument("--run", dest="run_dir", help="the sign-off run's folder (default build/signoff/tia_KIT)")
    p.add_argument("--check", action="store_true",
                   help="write into build/datasheet/ and compare each figure with the committed documents")
    p.set_defaults(run=run)


def build(kit, run_dir, doc, root):
    name = f"tia_{kit}"
    report = read_report(run_dir / "report.json", kit)
    same_design(report, kit, root)
    data, limits = read_limits(root / "signoff" / f"{name}.limits.toml")
    table = read_table(run_dir / "spec" / "table.md", limits)
    values = read_values(run_dir / "spec" / "values.csv")
    corners = [c["name"] for c in data["corner"]]
    figures = plots(run_dir, corners, values, doc / "datasheet" / kit)
    worst_bw = table["bw"].where
    f3db = f3db_hz(read_curve(run_dir / "spec" / "ac" / worst_bw / "bode.txt", 4))
    if f3db is None:
        raise BadInput(f"bode.txt at {worst_bw}: no -3 dB point")
    script = root / "layout" / kit / ("tia.py" if kit == "sg13g2" else "tia.tcl")
    hashes = {"design": sha256(root / "designs" / kit / "tia.json"), "script": sha256(script),
              "script_name": str(script.relative_to(root)), "gds": sha256(root / "build" / "gds" / f"{name}.gds"),
              "f3db_ghz": f3db / 1e9,
              "density_1ghz": density_at(read_curve(run_dir / "spec" / "ac" / "tt" / "noise.txt", 2), 1e9)}
    # model imports this module's readers, so it is taken here
    from . import model

    params = model.read_params(root / "views" / "veriloga" / f"{name}.params", kit)
    text = datasheet_text(kit, data, limits, table, values, report, params, lef_size(root / "views" / "lef" / f"{name}.lef"),
                          corner_libraries(kit), tool_versions(report), hashes, figures, root)
    summary = summary_text(kit, report, pending(root / "signoff" / "pending", kit), hashes["gds"], root)
    (doc / f"datasheet-{kit}.md").write_text(text)
    (doc / f"signoff-{kit}.md").write_text(summary)
    return text, summary


def run(args):
    kit = args.kit
    kits.kit(kit)
    root = kits.ROOT
    run_dir = Path(args.run_dir) if args.run_dir else root / "build" / "signoff" / f"tia_{kit}"
    doc = root / "build" / "datasheet" if args.check else root / "doc"
    doc.mkdir(parents=True, exist_ok=True)
    text, summary = build(kit, run_dir, doc, root)
    if not args.check:
        print(f"datasheet: wrote doc/datasheet-{kit}.md, doc/signoff-{kit}.md and doc/datasheet/{kit}/")
        return 0
    found = []
    for file, new in ((f"datasheet-{kit}.md", text), (f"signoff-{kit}.md", summary)):
        committed = root / "doc" / file
        if not committed.is_file():
            raise BadInput(f"doc/{file}: not committed")
        found += compare(committed.read_text(), new, f"doc/{file}")
    committed_plots = root / "doc" / "datasheet" / kit
    rebuilt_plots = doc / "datasheet" / kit
    committed_names = sorted(path.name for path in committed_plots.glob("*.svg"))
    rebuilt_names = sorted(path.name for path in rebuilt_plots.glob("*.svg"))
    if committed_names != rebuilt_names:
        found.append(f"doc/datasheet/{kit}/: plots {', '.join(committed_names)} against {', '.join(rebuilt_names)}")
    for line in found:
        print(line, file=sys.stderr)
    if found:
        print(f"datasheet: {len(found)} figures of the committed documents differ from the rebuilt ones; "
              "run `make datasheet` and commit", file=sys.stderr)
        return 1
    print(f"datasheet: doc/datasheet-{kit}.md and doc/signoff-{kit}.md agree with the run")
    return 0
