"""The search of `saunter size tia`: optuna TPE over the committed topology, ngspice in the loop.

Trials are asked in batches. Each batch runs as one ngspice process per corner: the deck holds
the cell with its searched sizes as parameters, and for each trial the control script sets
them by alterparam and reset (the models are read once per process), then runs the measure
blocks of the kit's sat, ac and op benches as they stand in benches/KIT/, so the search judges
each trial by the figures that signoff judges. Corners run in parallel, one ngspice thread and
one run folder each.

A trial is
- failed (never scored) when a figure is missing or garbled at any corner, or its segment of
  the log holds an ngspice error;
- rejected before it is scored when its 10 uA step rings on or diverges (overshoot_pct failed)
  or overshoots past the limit at any corner (design review R2);
- otherwise scored: the value is the least bw_ghz over the corners, and each binding row of
  the op and ac benches is a constraint held with a margin for extraction (MARGINS).
"""

import math
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BadInput, kits, netlist, sim, sizes

# Rows the search holds at every corner on the schematic, each with the margin that covers
# extraction: the CI run of d1eed61 moved the worst bw from 2.94 to 2.71 GHz (-8 %), noise
# from 0.43 to 0.40 uA, peaking and overshoot down; zt did not move.
MARGINS = {"zt_dbohm": ("min", 54.0, 0.5), "bw_ghz": ("min", 2.5, 0.25), "in_rms_ua": ("max", 1.0, 0.1),
           "idd_ma": ("max", 8.0, 0.4), "peak_db": ("max", 1.5, 0.3), "overshoot_pct": ("max", 25.0, 3.0),
           "sat_margin_mv": ("min", 50.0, 0.0)}
NEEDED = tuple(MARGINS)
OVERSHOOT_LIMIT = 25.0
# A guard against a hung ngspice, far above a batch's time (10 trials take seconds).
BATCH_TIMEOUT_S = 1800

# The searched sizes of the committed topology: (device, key, low, high, step), lengths at the
# kit's least. Steps put every drawn size on the 5 nm grid. bounds() raises each low to the
# layout's least size from kits.py; the highs are the search's own choice (tests/test_search.py
# builds the layout at both ends).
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
}
FINGER_UM = {"m1": 2.0, "mhdr": 3.97}
GROUPS = {"m2": ("m2a", "m2b"), "mp": ("mp1", "mp2"), "mtail": ("mtail",)}
# devices whose sizes the parametric netlist takes from .param lines
PARAM_DEVICES = ("m1", "rl", "mhdr", "rf1", "rf2", "m2a", "m2b", "mp1", "mp2", "mtail")


def bounds(kit):
    """SPACE of the kit with each low raised to the layout's least size (kits.py, layout)."""
    rules = kit.layout
    out = []
    for name, key, low, high, step in SPACE[kit.name]:
        member = GROUPS.get(name, (name,))[0]
        if key == "ng":
            low = max(low, rules.get("least_ng", {}).get(member, 1))
        elif key == "l_um":
            low = max(low, rules.get("least_l_um", {}).get(member, 0), rules.get("res_l_min_um", 0))
        else:
            low = max(low, rules.get("least_finger_um", {}).get(member, 0), rules.get("finger_w_min_um", 0))
        out.append((name, key, low, high, step))
    return out


def apply(design, point, kit):
    """A copy of design with the searched sizes of point ({name: value}) written in."""
    d = {k: (dict(v) if isinstance(v, dict) else v) for k, v in design.items()}
    dev = {name: dict(v) for name, v in design["devices"].items()}
    for (name, key, *_), value in zip(SPACE[kit.name], point):
        if name in FINGER_UM:
            dev[name]["ng"] = int(value)
            dev[name]["w_um"] = round(FINGER_UM[name] * int(value), 6)
        elif key == "l_um":
            dev[name]["l_um"] = round(value, 6)
        else:
            for member in GROUPS[name]:
                dev[member]["w_um"] = round(value * dev[member]["ng"], 6)
    d["devices"] = dev
    return d


def point_of(design, kit):
    """The searched sizes of a design, in SPACE's order (the start of the search)."""
    dev = design["devices"]
    out = []
    for name, key, *_ in SPACE[kit.name]:
        if name in FINGER_UM:
            out.append(dev[name]["ng"])
        elif key == "l_um":
            out.append(dev[name]["l_um"])
        else:
            first = dev[GROUPS[name][0]]
            out.append(round(first["w_um"] / first["ng"], 6))
    return out


def params_of(design):
    """{.param name: value in SI} for the parametric netlist."""
    out = {}
    for name in PARAM_DEVICES:
        d = design["devices"][name]
        out[f"{name}_w"] = d["w_um"] * 1e-6
        out[f"{name}_l"] = d["l_um"] * 1e-6
        if "ng" in d:
            out[f"{name}_ng"] = d["ng"]
    return out


def parametric_cell(text):
    """The rendered cell netlist with the sizes of PARAM_DEVICES replaced by {NAME_w}, {NAME_l}, {NAME_ng}."""
    lines = []
    for line in text.splitlines():
        m = re.match(r"(?i)^x(\w+)\s", line)
        if m and m[1].lower() in PARAM_DEVICES:
            name = m[1].lower()
            line, n_w = re.subn(r"\bw=\S+", f"w={{{name}_w}}", line)
            line, n_l = re.subn(r"\bl=\S+", f"l={{{name}_l}}", line)
            line = re.sub(r"\bng=\S+", f"ng={{{name}_ng}}", line)
            if not (n_w and n_l):
                raise BadInput(f"the cell netlist line of {name} has no w= and l= to parametrise: {line}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def _blocks(kit):
    """(circuit lines of the ac bench, [control blocks of the sat, ac and op benches])."""
    blocks, circuit = [], None
    for bench in ("sat", "ac", "op"):
        text = (kits.ROOT / "benches" / kit.name / f"{bench}.sp").read_text()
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
        """{corner: [figures dict or an error text, per design]}."""
        cell = parametric_cell(template_text)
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


def judge(per_corner):
    """(state, value, constraints, reason) of one trial from {corner: figures or error text}.

    state: 'failed' (a figure missing or garbled, or an ngspice error: never scored),
    'rejected' (rings on, diverges or overshoots past the limit: not scored), or 'scored'.
    value: the least bw_ghz over the corners. constraints: one number per row and corner,
    <= 0 where the row holds with its margin.
    """
    for corner, got in per_corner.items():
        if isinstance(got, str):
            return "failed", None, None, f"{corner}: {got}"
    for corner, got in per_corner.items():
        if got.get("overshoot_pct") is None:
            return "rejected", None, None, f"{corner}: the step rings on or diverges (overshoot_pct failed)"
        if got["overshoot_pct"] > OVERSHOOT_LIMIT:
            return "rejected", None, None, f"{corner}: overshoot {got['overshoot_pct']:.1f} % past {OVERSHOOT_LIMIT:g} %"
    for corner, got in per_corner.items():
        for name in NEEDED:
            if got.get(name) is None or not math.isfinite(got[name]):
                return "failed", None, None, f"{corner}: {name} missing or failed"
    constraints = []
    for name, (sense, limit, margin) in MARGINS.items():
        for got in per_corner.values():
            v = got[name]
            constraints.append((limit + margin - v) if sense == "min" else (v - (limit - margin)))
    worst = min(got["bw_ghz"] for got in per_corner.values())
    return "scored", worst, constraints, ""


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
    """Rf1 at half its resistance: body width doubled, length kept (body and heads both halve)."""
    d = {**design, "devices": {k: dict(v) for k, v in design["devices"].items()}}
    d["devices"]["rf1"]["w_um"] = round(2 * d["devices"]["rf1"]["w_um"], 6)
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

def _progress(done, total, best):
    text = f"search [{'#' * (20 * done // total):<20}] {done}/{total} trials"
    text += f", best worst-corner bw {best:.3f} GHz" if best is not None else ", no trial meets every row yet"
    if sys.stderr.isatty():
        print("\r" + text, end="\n" if done == total else "", file=sys.stderr, flush=True)


def run_search(kit, start, corners, trials, batch, seed, jobs, folder):
    """Search from the design start; return (best design, its figures per corner, a record)."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if kit.name not in SPACE:
        raise BadInput(f"kit {kit.name}: no search space yet")
    space = bounds(kit)
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    first = point_of(start, kit)
    for i, (name, key, low, high, _) in enumerate(space):
        if not low <= first[i] <= high:
            clamped = min(max(first[i], low), high)
            print(f"size tia: the start's {name} {key} {first[i]:g} lies outside the search's {low:g} to {high:g}; "
                  f"its first trial takes {clamped:g}", file=sys.stderr)
            first[i] = clamped
    study.enqueue_trial({f"{n}_{k}": v for (n, k, *_), v in zip(space, first)})
    _, template_text = netlist.render_data(start)
    runner = Runner(kit, corners, folder, jobs)
    done, best, best_value, record = 0, None, None, []
    while done < trials:
        asked = [study.ask() for _ in range(min(batch, trials - done))]
        designs = []
        for t in asked:
            point = [t.suggest_int(f"{n}_{k}", lo, hi) if k == "ng" else t.suggest_float(f"{n}_{k}", lo, hi, step=st)
                     for n, k, lo, hi, st in space]
            designs.append(apply(start, point, kit))
        for d in designs:
            try:
                sizes.check(d, "a search trial")
            except sizes.SizeError as error:
                raise BadInput(str(error)) from None
        results = runner.run(designs, template_text)
        for i, (t, d) in enumerate(zip(asked, designs)):
            per_corner = {c: results[c][i] for c in corners}
            state, value, constraints, reason = judge(per_corner)
            t.set_user_attr("reason", reason)
            keys = [f"{name}@{c}" for name in MARGINS for c in corners]
            for key, v in zip(keys, constraints if state == "scored" else [1.0] * len(keys)):
                t.set_constraint(key, v)
            if state == "scored":
                study.tell(t, value)
                if all(c <= 0 for c in constraints) and (best_value is None or value > best_value):
                    best, best_value = (d, per_corner), value
            else:
                study.tell(t, state=optuna.trial.TrialState.FAIL if state == "failed" else optuna.trial.TrialState.PRUNED)
            record.append({"trial": t.number, "state": state, "value": value, "reason": reason})
        done += len(asked)
        _progress(done, trials, best_value)
    return best, record, runner
