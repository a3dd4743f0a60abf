# ---------------------------------------------------------------------------
# verify.py: worst figures of a sizing file over corners and mismatch
# ---------------------------------------------------------------------------
"""`saunter verify`: the designer's table of the benches' figures at the corners asked and over
mismatch at tt, run by `signoff sim` on a netlist rendered from the sizing file given. It judges
nothing: `signoff run` alone says whether a row is met.
"""

import csv
import hashlib
import math
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import BadInput, kits, netlist, sim

BENCHES = ("ac", "op", "enable")
MISMATCH_BENCH = "ac"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?: sample (?P<sample>[1-9]\d*))?")
# keys of a configured [[cell]] that a simulation needs; views are left out
CELL_KEYS = ("name", "layout", "schematic", "ports", "parasitics")
# the ac bench writes these into each run folder (benches/common/ac.sp)
CURVES = ("bode.txt", "step.txt", "noise.txt")


# ---------------------------------------------------------------- rows and values

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bench: str
    sense: str              # min: the least value is the worst; max: the greatest
    limit: float
    unit: str = ""
    samples: int = 0
    corners: tuple = ()     # the row's own corners, where it names fewer than the kit's
    stretch: bool = False


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int             # 0 for a corner run
    value: float
    unit: str
    netlist: str
    line: int


@dataclass
class Pick:
    row: Row
    worst: float
    where: str
    least: float
    greatest: float
    values: dict = field(default_factory=dict)
    mean: float = math.nan
    sigma: float = math.nan


def spec_rows(kit_name, spec=None):
    """Rows of the kit's locked specification whose bench verify runs."""
    path = Path(spec) if spec else kits.ROOT / kits.kit(kit_name).spec
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except FileNotFoundError:
        raise BadInput(f"{path}: no such specification") from None
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: not valid TOML ({error})") from None
    rows = []
    for entry in table.get("spec", []):
        bench = entry["figure"].split(".")[0]
        if bench not in BENCHES:
            continue
        if ("min" in entry) == ("max" in entry):
            raise BadInput(f"{path}: row {entry['name']} needs exactly one of min and max for a worst value")
        sense = "min" if "min" in entry else "max"
        rows.append(Row(entry["name"], entry["figure"], bench, sense, float(entry[sense]), entry.get("unit", ""),
                        int(entry.get("samples", 0)), tuple(entry.get("corners", ())), bool(entry.get("stretch"))))
    return rows


def read_values(path, rows, kit_corners):
    """The values of a values.csv that `signoff sim` leaves, each line checked."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such values file")
    known = {row.name for row in rows}
    found, seen = [], set()
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != HEADER:
        raise BadInput(f"{path}: line 1 is not the header {','.join(HEADER)}")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(HEADER):
            raise BadInput(f"{path}: line {number}: {len(words)} fields, not {len(HEADER)}")
        name, where, text, unit, kind = words
        if name not in known:
            raise BadInput(f"{path}: line {number}: row {name!r} is not a row of the specification that verify runs")
        match = WHERE.fullmatch(where)
        if not match:
            raise BadInput(f"{path}: line {number}: {where!r} is neither a corner nor 'CORNER sample N'")
        if match["corner"] not in kit_corners:
            raise BadInput(f"{path}: line {number}: {match['corner']!r} is not a corner of the kit; "
                           f"its corners: {', '.join(kit_corners)}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BadInput(f"{path}: line {number}: value {text!r} is not a finite number")
        key = (name, match["corner"], int(match["sample"] or 0))
        if key in seen:
            raise BadInput(f"{path}: line {number}: a second value of {name} at {where}")
        seen.add(key)
        found.append(Value(name, key[1], key[2], value, unit, kind, number))
    if not found:
        raise BadInput(f"{path}: holds no values")
    return found


def worst(entries, sense):
    """(where, value) of the least (min) or greatest (max) entry; on a tie, the first."""
    best = entries[0]
    for where, value in entries[1:]:
        if (value < best[1]) if sense == "min" else (value > best[1]):
            best = (where, value)
    return best


def _check_netlist(values, path, netlist_kind):
    for v in values:
        if v.netlist != netlist_kind:
            raise BadInput(f"{path}: line {v.line}: simulated on the {v.netlist}, but verify ran the {netlist_kind}")


def pick_corners(values, rows, corners, path, netlist_kind):
    """The worst value of each corner row over the corners asked, and where it fell."""
    _check_netlist(values, path, netlist_kind)
    table = {(v.row, v.corner): v.value for v in values if v.sample == 0}
    picks = []
    for row in rows:
        if row.samples:
            continue
        asked = [c for c in corners if not row.corners or c in row.corners]
        if not asked:
            continue
        missing = [c for c in asked if (row.name, c) not in table]
        if missing:
            raise BadInput(f"{path}: row {row.name} has no value at {', '.join(missing)} "
                           "(a failed measure, or a run that did not finish; see its run.log)")
        entries = [(c, table[row.name, c]) for c in asked]
        where, value = worst(entries, row.sense)
        picks.append(Pick(row, value, where, min(v for _, v in entries), max(v for _, v in entries), dict(entries)))
    return picks


def pick_samples(values, rows, samples, path, netlist_kind, corner="tt"):
    """Worst sample, mean and sigma (n - 1 in the denominator) of each mismatch row."""
    _check_netlist(values, path, netlist_kind)
    table = {(v.row, v.sample): v.value for v in values if v.sample and v.corner == corner}
    picks = []
    for row in rows:
        if not row.samples:
            continue
        missing = [str(k) for k in range(1, samples + 1) if (row.name, k) not in table]
        if missing:
            raise BadInput(f"{path}: row {row.name} has no value in sample {', '.join(missing[:5])}"
                           f"{' and more' if len(missing) > 5 else ''} at {corner} "
                           "(a failed measure, or a run that did not finish; see its run.log)")
        extra = sorted(k for name, k in table if name == row.name and k > samples)
        if extra:
            raise BadInput(f"{path}: row {row.name} has sample {extra[0]}, past the {samples} asked")
        entries = [(f"{corner} sample {k}", table[row.name, k]) for k in range(1, samples + 1)]
        where, value = worst(entries, row.sense)
        numbers = [v for _, v in entries]
        mean = math.fsum(numbers) / len(numbers)
        sigma = math.sqrt(math.fsum((v - mean) ** 2 for v in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else math.nan
        picks.append(Pick(row, value, where, min(numbers), max(numbers), dict(entries), mean, sigma))
    return picks


# ---------------------------------------------------------------- corners asked

def select_corners(kit_name, text, spec=None):
    """Corner names from --corners: a corner's name, or a process that selects each of its corners."""
    found = kits.corners(kit_name, spec)
    names = [word.strip() for word in text.split(",")]
    chosen = []
    for name in names:
        if name in found:
            matches = [name]
        else:
            matches = [c.name for c in found.values() if c.process == name]
        if not matches:
            processes = sorted({c.process for c in found.values()})
            raise BadInput(f"--corners: {name!r} is no corner or process of kit {kit_name}; its corners: "
                           f"{', '.join(found)}; its processes: {', '.join(processes)}")
        chosen += [c for c in matches if c not in chosen]
    return chosen


# ---------------------------------------------------------------- the run's own configuration

def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml_value(item)}" for key, item in value.items()) + "}"
    raise BadInput(f"verify cannot copy the configuration value {value!r}")


def configuration(kit_name, schematic, layout):
    """The text of verify's own configuration: the locked limits, the cell with the rendered
    netlist, and the kit's benches that verify runs."""
    source = kits.ROOT / "signoff" / f"tia_{kit_name}.toml"
    try:
        with open(source, "rb") as f:
            config = tomllib.load(f)
    except FileNotFoundError:
        raise BadInput(f"{source}: no such configuration") from None
    cells = config.get("cell", [])
    if len(cells) != 1:
        raise BadInput(f"{source}: verify needs exactly one [[cell]], found {len(cells)}")
    cell = {key: cells[0][key] for key in CELL_KEYS if key in cells[0]}
    cell["schematic"] = str(schematic)
    cell["layout"] = str(layout) if layout else ""
    benches = [b for b in config.get("bench", []) if b.get("name") in BENCHES]
    missing = [name for name in BENCHES if name not in {b["name"] for b in benches}]
    if missing:
        raise BadInput(f"{source}: no [[bench]] named {', '.join(missing)}")
    lines = [f"# Written by saunter verify from {source.relative_to(kits.ROOT)}: the cell's netlist is the one",
             "# rendered from the sizing file; views, faults and rebuilt views are left out.",
             f"include = {_toml_value(config['include'])}", "", "[[cell]]"]
    lines += [f"{key} = {_toml_value(value)}" for key, value in cell.items()]
    for section in ("spice", "vars"):
        if section in config:
            lines += ["", f"[{section}]"] + [f"{key} = {_toml_value(v)}" for key, v in config[section].items()]
    for bench in benches:
        lines += ["", "[[bench]]"] + [f"{key} = {_toml_value(value)}" for key, value in bench.items()]
    return "\n".join(lines) + "\n", cells[0]


def _body(text):
    """Netlist lines without comments or blank lines, for comparing two renderings."""
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def netlist_choice(kit_name, raw, rendered, configured):
    """(layout path or None, reason): the extraction is simulated only when the layout's stamp is
    the sha256 of this sizing file and the configured schematic is this rendering."""
    layout = configured.get("layout", "")
    if not layout:
        return None, f"schematic: signoff/tia_{kit_name}.toml configures no layout"
    gds = kits.ROOT / layout
    stamp = gds.with_suffix(".stamp")
    digest = hashlib.sha256(raw).hexdigest()
    if not gds.is_file():
        return None, f"schematic: no layout {layout} (make gds)"
    if not stamp.is_file():
        return None, f"schematic: no stamp {stamp.relative_to(kits.ROOT)} beside the layout"
    if stamp.read_text().strip() != digest:
        return None, f"schematic: {layout} was drawn from another sizing file (its stamp is not {digest[:12]}...)"
    schematic = kits.ROOT / configured.get("schematic", "")
    if not schematic.is_file() or _body(schematic.read_text()) != _body(rendered):
        return None, f"schematic: the configured schematic {configured.get('schematic')} is not this sizing file's netlist"
    return layout, f"extraction of {layout}: its stamp matches the sizing file"


# ---------------------------------------------------------------- running signoff sim

def _progress(done, total, label):
    """A bar on a terminal; nothing in a log."""
    if not sys.stderr.isatty():
        return
    filled = 30 * done // max(total, 1)
    print(f"\r{label} [{'#' * filled:<30}] {done}/{total} runs", end="\n" if done >= total else "",
          file=sys.stderr, flush=True)


def _finished(folder):
    done = 0
    for log in folder.glob("spec/*/*/run.log"):
        try:
            with open(log, "rb") as f:
                f.seek(0, 2)
                f.seek(max(0, f.tell() - 400))
                tail = f.read().decode(errors="replace")
        except OSError:
            continue
        done += "Simulation executed" in tail
    return done


def signoff_sim(config, benches, corners, samples, out, jobs, total, label):
    """Run `signoff sim` and return its command line; a failed run raises SimError."""
    if shutil.which("signoff") is None:
        raise sim.SimError("signoff is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    log = Path(str(out) + ".log")
    stop = threading.Event()

    def watch():
        while not stop.wait(1.0):
            _progress(min(_finished(Path(out)), total - 1), total, label)

    watcher = threading.Thread(target=watch, daemon=True)
    _progress(0, total, label)
    watcher.start()
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=kits.ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
    finally:
        stop.set()
        watcher.join()
    if done.returncode != 0:
        last = [line for line in log.read_text().splitlines() if line.strip()][-1:] or ["no output"]
        raise sim.SimError(f"signoff sim exited {done.returncode}: {last[0].strip()}; see {log}")
    _progress(total, total, label)
    return " ".join(command)


# ---------------------------------------------------------------- table and plots

def _number(value):
    return "-" if value is None or not math.isfinite(value) else f"{value:.5g}"


def table(corner_picks, sample_picks):
    lines = ["| row | figure | unit | worst is | worst | where | least | greatest |",
             "|---|---|---|---|---|---|---|---|"]
    for p in corner_picks:
        lines.append(f"| {p.row.name}{' (stretch)' if p.row.stretch else ''} | {p.row.figure} | {p.row.unit} | "
                     f"{'least' if p.row.sense == 'min' else 'greatest'} | {_number(p.worst)} | {p.where} | "
                     f"{_number(p.least)} | {_number(p.greatest)} |")
    if sample_picks:
        lines += ["", "| row | figure | unit | samples | worst | where | mean | sigma |", "|---|---|---|---|---|---|---|---|"]
        for p in sample_picks:
            lines.append(f"| {p.row.name} | {p.row.figure} | {p.row.unit} | {len(p.values)} | {_number(p.worst)} | "
                         f"{p.where} | {_number(p.mean)} | {_number(p.sigma)} |")
    return "\n".join(lines) + "\n"


def _curve(path):
    import numpy as np

    if not path.is_file():
        raise BadInput(f"{path}: missing; the ac bench writes it (benches/common/ac.sp)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BadInput(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2:
        raise BadInput(f"{path}: fewer than two points")
    return data


def plots(runs, corners, corner_picks, sample_picks, out):
    """PNG files in out; returns their names."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(out / name, dpi=110)
        plt.close(fig)
        written.append(name)

    # Bode
    for corner in corners:
        data = _curve(runs / "spec" / "ac" / corner / "bode.txt")
        fig, (mag, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
        mag.semilogx(data[:, 0], data[:, 1])
        mag.set_ylabel("|Zt| (dBohm)")
        phase.semilogx(data[:, 0], data[:, 3])
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        mag.set_title(f"transimpedance at {corner}")
        mag.grid(True, which="both", alpha=0.3)
        phase.grid(True, which="both", alpha=0.3)
        save(fig, f"bode_{corner}.png")

    # step and input noise density
    for name, title, ylabel, log in (("step", "OUT after a 10 uA input step", "v(out) (V)", False),
                                     ("noise", "input-referred noise density", "A/sqrt(Hz)", True)):
        fig, axes = plt.subplots(figsize=(6, 4))
        for corner in corners:
            data = _curve(runs / "spec" / "ac" / corner / f"{name}.txt")
            x = data[:, 0] * (1e9 if name == "step" else 1)
            (axes.loglog if log else axes.plot)(x, data[:, 1], label=corner)
        axes.set_xlabel("time (ns)" if name == "step" else "frequency (Hz)")
        axes.set_ylabel(ylabel)
        axes.set_title(title)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        save(fig, f"{name}.png")

    # corner spread
    count = len(corner_picks)
    columns = 3
    fig, axes = plt.subplots((count + columns - 1) // columns, columns, figsize=(10, 2.4 * ((count + 2) // 3)),
                             squeeze=False)
    for axis, p in zip(axes.flat, corner_picks):
        names = list(p.values)
        axis.plot(range(len(names)), [p.values[c] for c in names], "o")
        axis.plot([names.index(p.where)], [p.worst], "rs", label="worst")
        axis.set_xticks(range(len(names)), names, rotation=45, ha="right", fontsize=7)
        axis.set_title(f"{p.row.name} ({p.row.unit})" if p.row.unit else p.row.name, fontsize=9)
    for axis in list(axes.flat)[count:]:
        axis.axis("off")
    save(fig, "spread.png")

    # sample histograms
    if sample_picks:
        fig, axes = plt.subplots(1, len(sample_picks), figsize=(3.2 * len(sample_picks), 3), squeeze=False)
        for axis, p in zip(axes.flat, sample_picks):
            axis.hist(list(p.values.values()), bins=min(20, max(5, len(p.values) // 3)))
            axis.axvline(p.mean, color="k")
            for side in (-1, 1):
                axis.axvline(p.mean + side * p.sigma, color="k", linestyle="--")
            axis.set_title(f"{p.row.name} ({p.row.unit})", fontsize=9)
        save(fig, "samples.png")
    return written


# ---------------------------------------------------------------- the command

def add_parser(commands):
    parser = commands.add_parser(
        "verify",
        help="worst figures of a sizing file over corners and mismatch",
        description="Render the sizing file, run the ac, op and enable benches through `signoff sim` at the "
        "corners asked and the ac bench over mismatch samples at tt, and print the worst value of each row "
        "and where it fell, with the samples' mean and sigma. It judges nothing; `signoff run` does.",
        epilog="Exit status: 0 success, 2 bad input or a failed run, 3 an unexpected error.",
    )
    parser.add_argument("--kit", required=True, help="sg13g2 or sky130")
    parser.add_argument("--corners", default="tt,ff,ss", metavar="NAMES",
                        help="corners or processes, comma-separated; a process selects every corner of it "
                        "(default tt,ff,ss)")
    parser.add_argument("--mc", type=int, default=0, metavar="N", help="mismatch samples at tt (default 0)")
    parser.add_argument("--design", metavar="JSON", help="sizing file (default designs/KIT/tia.json)")
    parser.add_argument("--out", metavar="DIR", help="folder for table.md and the plots (default build/verify/KIT)")
    parser.add_argument("--jobs", type=int, default=3, metavar="N", help="runs at once (default 3)")
    parser.set_defaults(run=run)


def run(args):
    kit = kits.kit(args.kit)
    if args.mc < 0:
        raise BadInput(f"--mc {args.mc}: must be 0 or more")
    if args.jobs < 1:
        raise BadInput(f"--jobs {args.jobs}: must be 1 or more")
    design = Path(args.design) if args.design else kits.ROOT / "designs" / kit.name / "tia.json"
    raw, data = netlist.load(design, kit.name, "--design")
    corners = select_corners(kit.name, args.corners)
    rows = spec_rows(kit.name)
    kit_corners = list(kits.corners(kit.name))
    out = Path(args.out).resolve() if args.out else kits.ROOT / "build" / "verify" / kit.name
    if out.exists() and not out.is_dir():
        raise BadInput(f"--out {args.out}: is not a folder")

    # the run folder: the rendered netlist and the configuration that names it
    cell, text = netlist.render(design)
    runs = out / "run"
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    schematic = runs / f"{cell}.spice"
    schematic.write_text(text)
    configured = configuration(kit.name, schematic, None)[1]
    layout, reason = netlist_choice(kit.name, raw, text, configured)
    config_text, _ = configuration(kit.name, schematic, layout)
    config = runs / f"tia_{kit.name}.toml"
    config.write_text(config_text)
    kind = "layout" if layout else "schematic"
    print(f"verify {design}: {reason}")

    # corners, then samples at tt
    commands = [signoff_sim(config, BENCHES, corners, 0, runs / "corners", args.jobs, len(BENCHES) * len(corners),
                            "corners")]
    corner_values = read_values(runs / "corners" / "spec" / "values.csv", rows, kit_corners)
    corner_picks = pick_corners(corner_values, rows, corners, runs / "corners" / "spec" / "values.csv", kind)
    sample_picks = []
    if args.mc:
        commands.append(signoff_sim(config, [MISMATCH_BENCH], ["tt"], args.mc, runs / "mc", args.jobs, args.mc + 1,
                                    "samples"))
        mc_values = read_values(runs / "mc" / "spec" / "values.csv", rows, kit_corners)
        sample_picks = pick_samples(mc_values, rows, args.mc, runs / "mc" / "spec" / "values.csv", kind)

    text = table(corner_picks, sample_picks)
    images = plots(runs / "corners", corners, corner_picks, sample_picks, out)
    try:
        shown = design.resolve().relative_to(kits.ROOT)
    except ValueError:
        shown = design.resolve()
    report = [f"# saunter verify: {cell}", "",
              f"Sizing file {shown} (sha256 {hashlib.sha256(raw).hexdigest()}), simulated on the {reason}.",
              f"Corners {', '.join(corners)}; {args.mc} mismatch samples at tt. The runs were:", ""]
    report += [f"    {command}" for command in commands]
    report += ["", text]
    report += [f"![{name}]({name})" for name in images]
    out.mkdir(parents=True, exist_ok=True)
    netlist.write_atomic(out / "table.md", "\n".join(report) + "\n")
    print(text, end="")
    print(f"wrote {out / 'table.md'} and {len(images)} plots")
    return 0
