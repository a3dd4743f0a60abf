# ---------------------------------------------------------------------------
# search.py: batched optuna search of the TIA's sizes
# ---------------------------------------------------------------------------
"""The search of `saunter size tia`: multivariate TPE over the committed topology, ngspice in the loop.

Each batch of trials runs as one ngspice process per corner. The cell's searched sizes are
parameters, set for each trial by alterparam and reset, so the models are read once a process;
each trial runs the measure blocks of the kit's sat, ac and op benches as they stand in
benches/KIT/, so the search judges a trial by the figures that signoff judges.

A trial fails (never scored) when a figure is missing or garbled at any corner or its segment of
the log holds an ngspice error. It is rejected before scoring when its 10 uA step rings on,
diverges or overshoots past the limit at any corner (design review R2). Otherwise its values are
the least of each score figure over the corners, and every binding row of the op and ac benches
is a constraint held with a margin for extraction (rows(), from the kit's locked specification),
as is each floor the command names.
"""

import math
import re
import subprocess
import sys
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BadInput, kits, netlist, sim, sizes

# Margins for extraction on the rows the search holds at every corner, each in the row's unit
# ("abs") or as a share of its limit ("rel"); the limits come from the kit's locked specification.
# The CI run of d1eed61 on SG13G2 moved the worst bw from 2.94 to 2.71 GHz (-8 %), noise from
# 0.43 to 0.40 uA, peaking and overshoot down; zt did not move.
MARGINS = {"zt_dbohm": ("abs", 0.5), "bw_ghz": ("rel", 0.10), "in_rms_ua": ("rel", 0.10),
           "idd_ma": ("rel", 0.05), "peak_db": ("abs", 0.3), "overshoot_pct": ("abs", 3.0)}
# The project's own row: every saturated device at VDS - VDSAT >= 50 mV (op bench, schematic only).
SAT_ROW = ("sat_margin_mv", ("min", 50.0, 0.0))
NEEDED = (*MARGINS, SAT_ROW[0])


def limits(kit, spec=None):
    """{figure: (sense, limit)} of the corner rows of the kit's locked specification (neither
    stretch nor mismatch rows), the figure without its bench's name."""
    path = Path(spec) if spec else kits.ROOT / kit.spec
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadInput(f"kit {kit.name}: cannot read its specification {path} ({error})") from None
    found = {}
    for row in table.get("spec", []):
        if row.get("stretch") or row.get("samples"):
            continue
        if ("min" in row) == ("max" in row):
            raise BadInput(f"{path}: row {row.get('name')} needs exactly one of min and max")
        sense = "min" if "min" in row else "max"
        found[str(row.get("figure", "")).split(".")[-1]] = (sense, float(row[sense]))
    return found


def rows(kit, spec=None):
    """{figure: (sense, limit, margin)} of the rows the search holds, from the kit's locked
    specification and the margins above, then the project's own saturation row."""
    found = limits(kit, spec)
    missing = [figure for figure in MARGINS if figure not in found]
    if missing:
        raise BadInput(f"kit {kit.name}: its specification has no corner row for {', '.join(missing)}, "
                       f"which the search holds")
    held = {}
    for figure, (kind, size) in MARGINS.items():
        sense, limit = found[figure]
        held[figure] = (sense, limit, size if kind == "abs" else size * abs(limit))
    return {**held, SAT_ROW[0]: SAT_ROW[1]}


# What a search can maximise: the least over the corners of a figure of the ac bench.
SCORES = ("bw_ghz", "bw_ratio")
DEFAULT_SCORE = ("bw_ghz",)
# A guard against a hung ngspice, far above a batch's time (10 trials take seconds).
BATCH_TIMEOUT_S = 1800

# The searched sizes of the committed topology: (device, key, low, high, step), lengths at the
# kit's least. Steps put every drawn size on the kit's grid (5 nm on SG13G2, 10 nm on SKY130); a
# tuple in place of low, high and step
# lists the only values a size can take (the widths at which SKY130's resistor is drawn).
# bounds() raises each low to the layout's least size from kits.py; the highs are the search's
# own choice (tests/test_search.py builds the netlist, and on SG13G2 the layout, at both ends).
SKY130_RES_W = (0.69, 1.41, 2.85, 5.73)
SPACE = {
    "sg13g2": [
        ("m1", "ng", 10, 28, 1),            # fingers of 2 um
        ("rl", "l_um", 1.5, 16.0, 0.005),   # w 4 um
        ("mhdr", "ng", 4, 20, 1),           # fingers of 3.97 um
        ("rf1", "l_um", 0.5, 1.5, 0.005),   # w 1 um
        ("rf2", "l_um", 1.0, 4.0, 0.005),   # w 1 um
        ("m2", "finger_um", 0.5, 5.0, 0.005),   # m2a and m2b, 4 fingers, 2 units
        ("mp", "finger_um", 0.5, 5.0, 0.005),   # mp1 and mp2, 8 fingers
        ("mtail", "finger_um", 0.5, 6.0, 0.005),  # 4 fingers
    ],
    "sky130": [
        ("m1", "ng", 20, 60, 2),            # fingers of 1.38 um, an even count (two halves)
        ("rl", "l_um", 0.51, 6.0, 0.01),
        ("rl", "w_um", SKY130_RES_W),
        ("mhdr", "ng", 8, 24, 1),           # fingers of 5 um
        ("rf1", "l_um", 0.51, 4.0, 0.01),
        ("rf1", "w_um", SKY130_RES_W),
        ("rf2", "l_um", 1.0, 10.0, 0.01),
        ("rf2", "w_um", SKY130_RES_W),
        ("m2", "finger_um", 0.42, 6.0, 0.01),   # m2a and m2b, 4 fingers, 2 units
        ("mp", "finger_um", 0.42, 4.0, 0.01),   # mp1 and mp2, 8 fingers
        ("mtail", "finger_um", 0.42, 6.0, 0.01),  # 4 fingers
    ],
}
# M1 and the header keep their finger width; the search moves their finger count. The tables of
# the pre-design are taken at M1's finger width.
FINGER_UM = {"sg13g2": {"m1": 2.0, "mhdr": 3.97}, "sky130": {"m1": 1.38, "mhdr": 5.0}}
GROUPS = {"m2": ("m2a", "m2b"), "mp": ("mp1", "mp2"), "mtail": ("mtail",)}
# devices whose sizes the parametric netlist takes from .param lines
PARAM_DEVICES = ("m1", "rl", "mhdr", "rf1", "rf2", "m2a", "m2b", "mp1", "mp2", "mtail")
# devices that a sizing file may add to the committed topology (rt: the tail resistor)
OPTIONAL_DEVICES = ("rt",)
RESISTORS = ("rl", "rf1", "rf2", "rt")
VARY_KEYS = ("l_um", "w_um", "finger_um")


def choices(entry):
    """The values an entry may take when it lists them, else None."""
    return entry[2] if len(entry) == 3 else None


def entries(kit, extra=()):
    """SPACE of the kit with extra (name, key, low, high, step) entries: an entry of the same name
    and key takes the place of SPACE's, a new one is added at the end."""
    if kit.name not in SPACE:
        raise BadInput(f"kit {kit.name}: no search space yet")
    out = list(SPACE[kit.name])
    for entry in extra:
        found = [i for i, e in enumerate(out) if e[:2] == tuple(entry[:2])]
        if found:
            out[found[0]] = tuple(entry)
        else:
            out.append(tuple(entry))
    return out


def bounds(kit, extra=()):
    """The search's entries with each low raised to the layout's least size (kits.py, layout)."""
    rules = kit.layout
    out = []
    for entry in entries(kit, extra):
        if choices(entry):
            least = rules.get("res_w_min_um", 0)
            out.append((*entry[:2], tuple(v for v in entry[2] if v >= least - 1e-9)))
            continue
        name, key, low, high, step = entry
        member = GROUPS.get(name, (name,))[0]
        if key == "ng":
            low = max(low, rules.get("least_ng", {}).get(member, 1))
            low += (low - entry[2]) % step
        elif key == "l_um":
            least = rules.get("res_l_min_um", 0) if member in RESISTORS else rules.get("mos_l_min_um", 0)
            low = max(low, rules.get("least_l_um", {}).get(member, 0), least)
        elif key == "w_um":
            low = max(low, rules.get("res_w_min_um", 0))
        else:
            low = max(low, rules.get("least_finger_um", {}).get(member, 0), rules.get("finger_w_min_um", 0),
                      rules.get("search_least_finger_um", {}).get(member, 0))
        out.append((name, key, low, high, step))
    return out


def apply(design, point, kit, extra=()):
    """A copy of design with the searched sizes of point (in the entries' order) written in."""
    d = {k: (dict(v) if isinstance(v, dict) else v) for k, v in design.items()}
    dev = {name: dict(v) for name, v in design["devices"].items()}
    fingers = FINGER_UM[kit.name]
    for (name, key, *_), value in zip(entries(kit, extra), point):
        if name in fingers and key == "ng":
            dev[name]["ng"] = int(value)
            dev[name]["w_um"] = round(fingers[name] * int(value), 6)
        elif key in ("l_um", "w_um"):
            for member in GROUPS.get(name, (name,)):
                dev[member][key] = round(value, 6)
        else:
            for member in GROUPS.get(name, (name,)):
                dev[member]["w_um"] = round(value * dev[member]["ng"], 6)
    d["devices"] = dev
    return d


def at_end(design, kit, end):
    """A copy of design with every searched size at the low or the high end of the space."""
    point = []
    for entry in bounds(kit):
        listed = choices(entry)
        if listed:
            point.append(min(listed) if end == "low" else max(listed))
        else:
            point.append(entry[2] if end == "low" else entry[3])
    return apply(design, point, kit)


def point_of(design, kit, extra=()):
    """The searched sizes of a design, in the entries' order (the start of the search)."""
    dev = design["devices"]
    out = []
    for name, key, *_ in entries(kit, extra):
        if name in FINGER_UM[kit.name] and key == "ng":
            out.append(dev[name]["ng"])
        elif key in ("l_um", "w_um"):
            out.append(dev[GROUPS.get(name, (name,))[0]][key])
        else:
            first = dev[GROUPS.get(name, (name,))[0]]
            out.append(round(first["w_um"] / first["ng"], 6))
    return out


def param_devices(design):
    """The devices of design that the parametric netlist sizes by .param lines."""
    return PARAM_DEVICES + tuple(name for name in OPTIONAL_DEVICES if name in design["devices"])


def params_of(design):
    """{.param name: value} for the parametric netlist, lengths in the kit's instance unit (metres
    on SG13G2, micrometres on SKY130)."""
    scale = 1e-6 / kits.kit(design["kit"]).scale
    out = {}
    for name in param_devices(design):
        d = design["devices"][name]
        out[f"{name}_w"] = d["w_um"] * scale
        out[f"{name}_l"] = d["l_um"] * scale
        if "ng" in d:
            out[f"{name}_ng"] = d["ng"]
    return out


def parametric_cell(text, names=PARAM_DEVICES, kit_name="sg13g2"):
    """The rendered cell netlist with the sizes of the devices names replaced by {NAME_w},
    {NAME_l}, {NAME_ng}; on SKY130 also the junctions that follow from them (netlist.JUNCTIONS).
    Every bar of a resistor drawn as bars in parallel (xNAME, xNAME_2, ...) takes the sizes."""
    lines = []
    for line in text.splitlines():
        m = re.match(r"(?i)^x(\w+?)(_\d+)?\s", line)
        if m and m[1].lower() in names:
            name = m[1].lower()
            line, n_w = re.subn(r"\bw=\S+", f"w={{{name}_w}}", line)
            line, n_l = re.subn(r"\bl=\S+", f"l={{{name}_l}}", line)
            line = re.sub(r"\b(ng|nf)=\S+", lambda found: f"{found[1]}={{{name}_ng}}", line)
            if kit_name == "sky130" and re.search(r"\bad=", line):
                line = re.sub(r"\bad=\S+ as=\S+ pd=\S+ ps=\S+ nrd=\S+ nrs=\S+", netlist.junction_expressions(name), line)
            if not (n_w and n_l):
                raise BadInput(f"the cell netlist line of {name} has no w= and l= to parametrise: {line}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def _blocks(kit):
    """(circuit lines of the ac bench, [control blocks of the sat, ac and op benches])."""
    blocks, circuit = [], None
    for bench in ("sat", "ac", "op"):
        # the shared bench bodies (benches/common/) written in; the batch brings its own cell
        text = "\n".join(sim.read_deck(kits.ROOT / "benches" / kit.name / f"{bench}.sp",
                                         replaced=(f"tia_{kit.name}",))) + "\n"
        m = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", text)
        if not m:
            raise BadInput(f"benches/{kit.name}/{bench}.sp has no .control block")
        blocks.append(m[1].strip("\n"))
        if bench == "ac":
            circuit = text[:m.start()]
    return circuit, blocks


def batch_deck(kit, designs):
    """The deck text of one batch: the ac bench's circuit, the first design's sizes as .param
    lines, and for each design its alterparam lines, a reset and the benches' measure blocks."""
    circuit, blocks = _blocks(kit)
    first = params_of(designs[0])
    lines = [circuit.rstrip("\n"), "* sizes of the first trial; each trial sets its own by alterparam"]
    lines += [f".param {k}={v!r}" for k, v in first.items()]
    lines.append(".control")
    for index, design in enumerate(designs):
        lines.append(f"echo \"saunter trial {index}\"")
        lines += [f"alterparam {k}={v!r}" for k, v in params_of(design).items()]
        # each bench's block from a fresh reset: the op block leaves EN low and the ac block G2EN low
        for block in blocks:
            lines += ["reset", "unset bw_on_hz", block, "destroy all"]
    lines.append("echo \"saunter trial end\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_log(log, count):
    """[segment of the log for each trial]; a missing segment is None."""
    parts = re.split(r"(?m)^saunter trial (\d+|end)\s*$", log)
    found = {}
    for label, body in zip(parts[1::2], parts[2::2]):
        if label != "end":
            found[int(label)] = body
    return [found.get(i) for i in range(count)]


class Runner:
    """Runs batches of designs at corners, one ngspice process per corner, and counts processes."""

    def __init__(self, kit, corners, folder, jobs=2):
        self.kit, self.corners, self.jobs = kit, corners, jobs
        self.folder = Path(folder)
        self.processes = 0
        self.lock = threading.Lock()

    def run(self, designs, template_text):
        """{corner: [figures dict or an error text, per design]}. Every design of a batch has the
        devices of the one template_text was rendered from."""
        cell = parametric_cell(template_text, param_devices(designs[0]), self.kit.name)
        work = Path(tempfile.mkdtemp(prefix="batch_", dir=self.folder))
        cell_file = work / f"tia_{self.kit.name}.spice"
        cell_file.write_text(cell)
        deck = batch_deck(self.kit, designs)

        def one(corner):
            with self.lock:
                self.processes += 1
            text = sim.compose(deck, corner, self.kit.name, cells=[cell_file], base=kits.ROOT / "benches" / self.kit.name)
            where = work / corner
            where.mkdir()
            (where / ".spiceinit").write_text(kits.spiceinit(self.kit.name))
            (where / "deck.sp").write_text(text)
            try:
                done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True,
                                      timeout=BATCH_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                # a hung batch fails all its trials at this corner; none is scored
                return corner, [f"ngspice ran past {BATCH_TIMEOUT_S} s"] * len(designs)
            log = done.stdout + done.stderr
            (where / "run.log").write_text(log)
            return corner, judge_segments(log, len(designs), done.returncode)

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return dict(pool.map(one, self.corners))


def judge_segments(log, count, returncode=0):
    """[figures dict, or a text saying why there are none, for each trial of a batch's log]."""
    out = []
    for segment in split_log(log, count):
        if segment is None:
            out.append(f"no output (ngspice exit {returncode})")
            continue
        bad = sim.errors(segment)
        values, failed = sim.parse(segment)
        out.append(f"ngspice: {bad[0]}" if bad else dict(values, _failed=failed))
    return out


def least(per_corner, figure):
    """The least value of figure over the corners; None where a corner lacks it."""
    values = [got.get(figure) for got in per_corner.values()]
    if any(v is None or not math.isfinite(v) for v in values):
        return None
    return min(values)


def judge(per_corner, held, score=DEFAULT_SCORE, floors=None):
    """(state, values, constraints, reason) of one trial from {corner: figures or error text}.

    state: 'failed' (a figure missing or garbled, or an ngspice error: never scored),
    'rejected' (rings on, diverges or overshoots past the limit: not scored), or 'scored'.
    values: the least of each score figure over the corners, in score's order.
    constraints: one number per row and corner, then one per floor, each <= 0 where it holds;
    each is a share of its limit, so that rows in dB, mA and mV weigh alike when the sampler
    ranks trials that miss.
    """
    floors = floors or {}
    overshoot_limit = held["overshoot_pct"][1]
    for corner, got in per_corner.items():
        if isinstance(got, str):
            return "failed", None, None, f"{corner}: {got}"
    for corner, got in per_corner.items():
        if got.get("overshoot_pct") is None:
            return "rejected", None, None, f"{corner}: the step rings on or diverges (overshoot_pct failed)"
        if got["overshoot_pct"] > overshoot_limit:
            return "rejected", None, None, f"{corner}: overshoot {got['overshoot_pct']:.1f} % past {overshoot_limit:g} %"
    for corner, got in per_corner.items():
        for name in (*held, *score, *floors):
            if got.get(name) is None or not math.isfinite(got[name]):
                return "failed", None, None, f"{corner}: {name} missing or failed"
    constraints = []
    for name, (sense, limit, margin) in held.items():
        for got in per_corner.values():
            v = got[name]
            excess = (limit + margin - v) if sense == "min" else (v - (limit - margin))
            constraints.append(excess / abs(limit))
    for name, floor in floors.items():
        constraints.append((floor - least(per_corner, name)) / abs(floor))
    return "scored", tuple(least(per_corner, name) for name in score), constraints, ""


def pareto(rows, keys=("bw_ghz", "bw_ratio")):
    """The rows (dicts holding keys) that no other row beats in every key and passes in one,
    in falling order of the first key."""
    front = []
    for row in rows:
        beaten = any(all(o[k] >= row[k] for k in keys) and any(o[k] > row[k] for k in keys) for o in rows)
        if not beaten:
            front.append(row)
    return sorted(front, key=lambda r: [-r[k] for k in keys])


def worst(per_corner, figure, sense):
    """(value, corner) of the worst value of figure: least for 'min', greatest for 'max'.
    A corner without the figure raises, never counts as zero."""
    items = []
    for corner, got in per_corner.items():
        v = got.get(figure) if isinstance(got, dict) else None
        if v is None or not math.isfinite(v):
            raise BadInput(f"{figure} is missing at {corner}")
        items.append((v, corner))
    return min(items) if sense == "min" else max(items)


# --- the two sizing faults, as their scripts in tests/faults/ edit the sizing file ----------------

def rf1_half(design):
    """Rf1 at half its resistance. SG13G2: body width doubled, length kept (body and heads both
    halve). SKY130, whose generator draws five widths only: a second equal bar in parallel."""
    d = {**design, "devices": {k: dict(v) for k, v in design["devices"].items()}}
    rf1 = d["devices"]["rf1"]
    if design["kit"] == "sky130":
        rf1["parallel"] = 2 * rf1.get("parallel", 1)
    else:
        rf1["w_um"] = round(2 * rf1["w_um"], 6)
    return d


def gm2_quarter(design, grid_um):
    """The gm2 pair at a quarter width: ng and units kept, each finger a quarter rounded to the grid."""
    d = {**design, "devices": {k: dict(v) for k, v in design["devices"].items()}}
    for name in ("m2a", "m2b"):
        dev = d["devices"][name]
        finger = round(dev["w_um"] / dev["ng"] / 4 / grid_um) * grid_um
        dev["w_um"] = round(finger * dev["ng"], 6)
    return d


# --- the search -------------------------------------------------------------------------------

def _progress(done, total, best, score):
    text = f"search [{'#' * (20 * done // total):<20}] {done}/{total} trials"
    text += f", best least {score[0]} {best:.3f}" if best is not None else ", no trial meets every row yet"
    if sys.stderr.isatty():
        print("\r" + text, end="\n" if done == total else "", file=sys.stderr, flush=True)


def suggest(trial, entry):
    """One size of a trial: a listed value, a whole count, or a float on the entry's step."""
    label = f"{entry[0]}_{entry[1]}"
    if choices(entry):
        return trial.suggest_categorical(label, list(choices(entry)))
    name, key, low, high, step = entry
    if key == "ng":
        return trial.suggest_int(label, low, high, step=step)
    return trial.suggest_float(label, low, high, step=step)


def run_search(kit, start, corners, trials, batch, seed, jobs, folder, score=DEFAULT_SCORE, floors=None, extra=()):
    """Search from the design start.

    Returns (best, record, runner, feasible): best is (design, figures per corner) of the
    feasible trial with the greatest first score figure, or None; record has one entry a trial;
    feasible lists (design, figures per corner, entry) of every trial that meets every row with
    its margin and every floor. Two score figures make the search multi-objective.
    """
    import warnings

    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    floors = dict(floors or {})
    space = bounds(kit, extra)
    with warnings.catch_warnings():
        # multivariate TPE is marked experimental; it models the sizes jointly, which they are
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(directions=["maximize"] * len(score), sampler=sampler)
    first = point_of(start, kit, extra)
    for i, entry in enumerate(space):
        name, key = entry[:2]
        listed = choices(entry)
        if listed:
            if not any(abs(first[i] - v) < 1e-9 for v in listed):
                nearest = min(listed, key=lambda v: abs(v - first[i]))
                print(f"size tia: the start's {name} {key} {first[i]:g} is none of the search's "
                      f"{', '.join(f'{v:g}' for v in listed)}; its first trial takes {nearest:g}", file=sys.stderr)
                first[i] = nearest
            continue
        low, high = entry[2:4]
        if not low <= first[i] <= high:
            clamped = min(max(first[i], low), high)
            print(f"size tia: the start's {name} {key} {first[i]:g} lies outside the search's {low:g} to {high:g}; "
                  f"its first trial takes {clamped:g}", file=sys.stderr)
            first[i] = clamped
    study.enqueue_trial({f"{entry[0]}_{entry[1]}": v for entry, v in zip(space, first)})
    _, template_text = netlist.render_data(start)
    runner = Runner(kit, corners, folder, jobs)
    held = rows(kit)
    keys = [f"{name}@{c}" for name in held for c in corners] + [f"floor_{name}" for name in floors]
    done, best, best_values, record, feasible = 0, None, None, [], []
    while done < trials:
        asked = [study.ask() for _ in range(min(batch, trials - done))]
        designs = []
        for t in asked:
            point = [suggest(t, entry) for entry in space]
            designs.append(apply(start, point, kit, extra))
        for d in designs:
            try:
                sizes.check(d, "a search trial")
            except sizes.SizeError as error:
                raise BadInput(str(error)) from None
        results = runner.run(designs, template_text)
        for i, (t, d) in enumerate(zip(asked, designs)):
            per_corner = {c: results[c][i] for c in corners}
            state, values, constraints, reason = judge(per_corner, held, score, floors)
            t.set_user_attr("reason", reason)
            for key, v in zip(keys, constraints if state == "scored" else [1.0] * len(keys)):
                t.set_constraint(key, v)
            entry = {"trial": t.number, "state": state, "value": list(values) if values else None, "reason": reason,
                     "feasible": state == "scored" and all(c <= 0 for c in constraints)}
            if state == "scored":
                study.tell(t, list(values))
                entry.update({f"least_{name}": least(per_corner, name) for name in SCORES})
                if entry["feasible"]:
                    feasible.append((d, per_corner, entry))
                    if best_values is None or values > best_values:
                        best, best_values = (d, per_corner), values
            else:
                study.tell(t, state=optuna.trial.TrialState.FAIL if state == "failed" else optuna.trial.TrialState.PRUNED)
            record.append(entry)
        done += len(asked)
        _progress(done, trials, best_values[0] if best_values else None, score)
    return best, record, runner, feasible
