# ---------------------------------------------------------------------------
# model.py: Verilog-A model parameters and their check
# ---------------------------------------------------------------------------
"""The behavioural model views/veriloga/tia.va, fitted to a sign-off run's extraction at tt and
held against it.

    python -m saunter.model fit --kit KIT [--run DIR] [--out FILE]
    python -m saunter.model check --kit KIT [--run DIR] [--params FILE] [--osdi FILE]

fit writes views/veriloga/tia_KIT.params, an ngspice include that defines the subcircuit tia_KIT
on the model. check runs the ac and op benches on that subcircuit at tt and compares their
figures with the run's spec/values.csv, OUT's step and the input noise density with the run's own
curves; it writes build/model/KIT/check.md and exits 1 when a figure is out of tolerance.
"""

import argparse
import hashlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BadInput, datasheet, fit, kits, sim

CORNER = "tt"
PORTS = "IN OUT REF EN FS G2EN VDD VSS"
MODULE = "tia"
PARAMS = ("zt_on", "f0_on", "q_on", "zt_off", "f0_off", "q_off", "vin", "vout",
          "noise_white", "noise_f2", "idd", "idd_off", "tau_hold", "tau_fs")
NOISE_FROM_HZ = 100e6
REACH = 1.1


# ---------------------------------------------------------------- tolerances

@dataclass(frozen=True)
class Tolerance:
    figure: str             # the model run's figure
    row: str                # the row of values.csv
    unit: str
    limit: float
    relative: bool          # limit is a fraction of the extraction's value


TOLERANCES = (
    Tolerance("zt_dbohm", "zt", "dBohm", 0.2, False),
    Tolerance("bw_ghz", "bw", "GHz", 0.05, True),
    Tolerance("peak_db", "peaking", "dB", 0.3, False),
    Tolerance("in_rms_ua", "noise", "uA", 0.10, True),
    Tolerance("bw_ratio", "bw_ratio", "", 0.05, True),
    Tolerance("idd_ma", "idd", "mA", 0.05, True),
    Tolerance("idd_off_ua", "idd_off", "uA", 0.05, True),
)
STEP_LIMIT = 0.05
DENSITY_LIMIT = 0.10


def within(model, extraction, limit, relative):
    """(passed, difference): relative differences are fractions of the extraction's value."""
    if not (math.isfinite(model) and math.isfinite(extraction)):
        return False, math.nan
    if relative:
        if extraction == 0:
            return model == 0, (0.0 if model == 0 else math.inf)
        difference = (model - extraction) / abs(extraction)
    else:
        difference = model - extraction
    return abs(difference) <= limit, difference


# ---------------------------------------------------------------- reading a run

def read_values(path):
    """{row: value} of a values.csv's lines at tt after extraction."""
    found = {row: value for row, where, value in datasheet.read_values(path) if where == CORNER}
    missing = [t.row for t in TOLERANCES if t.row not in found]
    if missing:
        raise BadInput(f"{path}: no value at tt for {', '.join(missing)}")
    return found


def read_curve(path):
    """(x, y) arrays of a wrdata file of one real vector."""
    data = datasheet.read_curve(path, 2)
    return data[:, 0], data[:, 1]


def density_at(freq, density, at_hz, source):
    """The noise density at at_hz, interpolated on log axes. The noise sweep ends on its
    decade grid just short of bw, so the last two points may carry it up to REACH beyond."""
    if not freq[0] <= at_hz <= freq[-1] * REACH:
        raise BadInput(f"{source}: {at_hz:.4g} Hz lies outside {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    logs, levels = np.log(freq), np.log(density)
    if at_hz <= freq[-1]:
        return float(np.exp(np.interp(math.log(at_hz), logs, levels)))
    slope = (levels[-1] - levels[-2]) / (logs[-1] - logs[-2])
    return float(np.exp(levels[-1] + slope * (math.log(at_hz) - logs[-1])))


def step_size(path):
    """OUT's last value less its first in a step.txt."""
    _, volts = read_curve(path)
    return float(volts[-1] - volts[0])


def run_files(kit, run, netlist=True):
    run = Path(run)
    name = f"tia_{kit}"
    files = {"values": run / "spec" / "values.csv", "noise": run / "spec" / "ac" / CORNER / "noise.txt",
             "step": run / "spec" / "ac" / CORNER / "step.txt"}
    if netlist:
        files["netlist"] = run / "netlists" / f"{name}.spice"
    for path in files.values():
        if not path.is_file():
            raise BadInput(f"{path}: no such file in the sign-off run {run}; run `signoff run signoff/{name}.toml` first")
    return files


# ---------------------------------------------------------------- fit

FIT_DECK = """* model fit: operating point, response with G2EN high and low, REF against OUT
.include ../../../cells/tia_{kit}.spice
.param vdd=1.2 cpd=150f cload=50f
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vg2en g2en 0 {{vdd}}
vfs fs 0 0
xdut in out ref en fs g2en vdd 0 tia_{kit}
iin 0 in dc 0 ac 1
cpd in 0 {{cpd}}
cload out 0 {{cload}}
.control
op
let vin_v = v(in)
let vout_v = v(out)
let vdd_v = v(vdd)
set vdd_txt = "$&vdd_v"
print vin_v vout_v

* REF against OUT, FS low and high
ac dec 50 1 10g
let ref_gain = v(ref)/v(out)
wrdata ref_hold.txt ref_gain
alter vfs dc=$vdd_txt
ac dec 50 1 10g
let ref_gain = v(ref)/v(out)
wrdata ref_fs.txt ref_gain
alter vfs dc=0

* response, G2EN high and low
ac dec 100 10meg 50g
wrdata response_on.txt v(out)
alter vg2en dc=0
ac dec 100 10meg 50g
wrdata response_off.txt v(out)
.endc
.end
"""


def noise_terms(freq, density, top_hz):
    """(white, f2) of density^2 = white + f2 f^2 by least squares in relative error from
    NOISE_FROM_HZ to top_hz; density in A/sqrt(Hz)."""
    keep = (freq >= NOISE_FROM_HZ) & (freq <= top_hz)
    if keep.sum() < 3:
        raise BadInput(f"fewer than 3 noise points from {NOISE_FROM_HZ:.3g} to {top_hz:.4g} Hz")
    power = density[keep] ** 2
    # columns scaled to the top frequency, so that both are alike in size
    x = freq[keep] / top_hz
    matrix = np.column_stack([np.ones(keep.sum()), x ** 2]) / power[:, None]
    (white, f2), *_ = np.linalg.lstsq(matrix * power.mean(), np.ones(keep.sum()), rcond=None)
    white, f2 = white * power.mean(), f2 * power.mean() / top_hz ** 2
    if white < 0 or f2 < 0:
        raise BadInput(f"the input noise density does not fit white + f2 f^2 (white {white:.3g}, f2 {f2:.3g})")
    return float(white), float(f2)


def time_constant(path):
    """1 / (2 pi f-3dB) of a first-order low-pass from its ac response."""
    freq, h = fit.read_response(path)
    top = fit.f3db(freq, h)
    if top is None:
        raise BadInput(f"{path}: REF never falls 3 dB below OUT")
    return 1 / (2 * math.pi * top)


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def fit_params(kit, run, work):
    """{parameter: value} of the model fitted to the run's extraction at tt."""
    files = run_files(kit, run)
    values = read_values(files["values"])
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        result = sim.run(FIT_DECK.format(kit=kit), CORNER, kit=kit, cells=[files["netlist"]], folder=work,
                         base=kits.ROOT / "src" / "saunter" / "decks")
        on = fit.fit_file(result.folder / "response_on.txt")
        off = fit.fit_file(result.folder / "response_off.txt")
    except (sim.SimError, fit.FitError) as error:
        raise BadInput(str(error)) from None
    for name in ("vin_v", "vout_v"):
        if result.get(name) is None:
            raise BadInput(f"the fit deck printed no {name}; see {result.log}")
    freq, density = read_curve(files["noise"])
    white, f2 = noise_terms(freq, density, values["bw"] * 1e9)
    return {
        "zt_on": abs(on.h0), "f0_on": on.f0_hz, "q_on": on.q,
        "zt_off": abs(off.h0), "f0_off": off.f0_hz, "q_off": off.q,
        "vin": result["vin_v"], "vout": result["vout_v"],
        "noise_white": white, "noise_f2": f2,
        "idd": values["idd"] * 1e-3, "idd_off": values["idd_off"] * 1e-6,
        "tau_hold": time_constant(result.folder / "ref_hold.txt"),
        "tau_fs": time_constant(result.folder / "ref_fs.txt"),
    }


def params_text(kit, params, run, command):
    name = f"tia_{kit}"
    netlist = Path(run) / "netlists" / f"{name}.spice"
    lines = [
        f"* {name}.params: Verilog-A model of {name}, fitted at tt",
        f"* Generated file, written by `{command}`",
        f"* from the sign-off run in {run}: extraction sha256 {sha256(netlist)},",
        f"* cell netlist cells/{name}.spice sha256 {sha256(kits.ROOT / 'cells' / f'{name}.spice')}.",
        "* Load build/veriloga/tia.osdi from `make views` first (osdi in .spiceinit, or pre_osdi in a .control section).",
        f".subckt {name} {PORTS}",
        f"ntia {PORTS} {name}_model",
        f".ends {name}",
        f".model {name}_model {MODULE}",
    ]
    lines += [f"+ {key:<12} = {params[key]:.6e}" for key in PARAMS]
    return "\n".join(lines) + "\n"


def read_params(path, kit):
    """{parameter: value} of a params file, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such parameters file")
    name = f"tia_{kit}"
    text = path.read_text()
    if not re.search(rf"(?im)^\.subckt\s+{name}\s+{PORTS}\s*$", text):
        raise BadInput(f"{path}: no '.subckt {name} {PORTS}' line")
    if not re.search(rf"(?im)^\.model\s+{name}_model\s+{MODULE}\s*$", text):
        raise BadInput(f"{path}: no '.model {name}_model {MODULE}' line")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("+"):
            continue
        m = re.fullmatch(rf"\+\s*(\w+)\s*=\s*({sim.NUMBER})\s*", line)
        if not m:
            raise BadInput(f"{path}, line {number}: not '+ name = number': {line!r}")
        if m[1] not in PARAMS:
            raise BadInput(f"{path}, line {number}: unknown parameter {m[1]!r}")
        found[m[1]] = float(m[2])
    missing = [key for key in PARAMS if key not in found]
    if missing:
        raise BadInput(f"{path}: no value for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- check

@dataclass(frozen=True)
class Line:
    figure: str
    model: float
    extraction: float
    unit: str
    difference: float
    limit: float
    relative: bool
    passed: bool


def compare(model, extraction, values, bw_hz):
    """Lines of the comparison. model and extraction: {figure: value} of the two runs, with
    step_v and density_a at each frequency; values: the run's {row: value} at tt."""
    lines = []
    for t in TOLERANCES:
        got = model.get(t.figure)
        if got is None:
            raise BadInput(f"the model run gave no {t.figure}")
        passed, difference = within(got, values[t.row], t.limit, t.relative)
        lines.append(Line(t.figure, got, values[t.row], t.unit, difference, t.limit, t.relative, passed))
    passed, difference = within(model["step_v"], extraction["step_v"], STEP_LIMIT, True)
    passed = passed and (model["step_v"] < 0) == (extraction["step_v"] < 0)
    lines.append(Line("step_mv", model["step_v"] * 1e3, extraction["step_v"] * 1e3, "mV", difference, STEP_LIMIT,
                      True, passed))
    for label, at in density_points(bw_hz):
        passed, difference = within(model[label], extraction[label], DENSITY_LIMIT, True)
        lines.append(Line(label, model[label] * 1e12, extraction[label] * 1e12, "pA/rtHz", difference,
                          DENSITY_LIMIT, True, passed))
    return lines


def density_points(bw_hz):
    return (("density_100mhz", NOISE_FROM_HZ), ("density_half_bw", bw_hz / 2), ("density_bw", bw_hz))


def curve_figures(noise, step, bw_hz):
    freq, density = read_curve(noise)
    figures = {"step_v": step_size(step)}
    for label, at in density_points(bw_hz):
        figures[label] = density_at(freq, density, at, noise)
    return figures


def model_run(kit, params_path, osdi, work):
    """{figure: value} of the ac and op benches on the model at tt, with its curves' figures."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise BadInput(f"{osdi}: no such OSDI file; run `make views`")
    figures, folder = {}, None
    for bench in ("ac", "op"):
        try:
            result = sim.run(kits.ROOT / "benches" / kit / f"{bench}.sp", CORNER, kit=kit, cells=[params_path],
                             folder=work, init=[f"osdi '{osdi.resolve()}'"])
        except sim.SimError as error:
            raise BadInput(str(error)) from None
        if result.failed:
            raise BadInput(f"the {bench} bench on the model failed to measure {', '.join(result.failed)}; see {result.log}")
        figures.update(result)
        folder = result.folder if bench == "ac" else folder
    return figures, folder


def shown(path):
    path = Path(path)
    return path.resolve().relative_to(kits.ROOT) if path.resolve().is_relative_to(kits.ROOT) else path


def table(lines, kit, run, params_path):
    rows = [f"Model against extraction, tia_{kit} at tt: parameters {shown(params_path)}, sign-off run {shown(run)}.", "",
            "| figure | model | extraction | unit | difference | tolerance | result |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        if line.relative:
            difference, limit = f"{100 * line.difference:+.2f} %", f"{100 * line.limit:.0f} %"
        else:
            difference, limit = f"{line.difference:+.3f}", f"{line.limit:.1f} {line.unit}"
        rows.append(f"| {line.figure} | {line.model:.5g} | {line.extraction:.5g} | {line.unit} | {difference} | "
                    f"{limit} | {'met' if line.passed else 'MISSED'} |")
    return "\n".join(rows) + "\n"


def check(kit, run, params_path, osdi, out):
    files = run_files(kit, run, netlist=False)
    values = read_values(files["values"])
    read_params(params_path, kit)
    bw_hz = values["bw"] * 1e9
    extraction = curve_figures(files["noise"], files["step"], bw_hz)
    figures, folder = model_run(kit, params_path, osdi, out)
    figures.update(curve_figures(folder / "noise.txt", folder / "step.txt", bw_hz))
    lines = compare(figures, extraction, values, bw_hz)
    text = table(lines, kit, run, params_path)
    (Path(out) / "check.md").write_text(text)
    return lines, text


# ---------------------------------------------------------------- command

def parser():
    top = argparse.ArgumentParser(prog="python -m saunter.model", description=__doc__.split("\n\n")[0])
    steps = top.add_subparsers(dest="step", required=True)
    for step in ("fit", "check"):
        p = steps.add_parser(step)
        p.add_argument("--kit", required=True, choices=sorted(kits.KITS))
        p.add_argument("--run", help="the sign-off run's folder (default build/signoff/tia_KIT)")
        p.add_argument("--params", help="the parameters file (default views/veriloga/tia_KIT.params)")
        if step == "check":
            p.add_argument("--osdi", default=str(kits.ROOT / "build" / "veriloga" / "tia.osdi"))
    return top


def main(argv=None):
    from .cli import guarded

    return guarded(_main, argv, name="model")


def _main(argv):
    args = parser().parse_args(argv)
    kit = args.kit
    run = Path(args.run) if args.run else Path("build") / "signoff" / f"tia_{kit}"
    params_path = Path(args.params) if args.params else kits.ROOT / "views" / "veriloga" / f"tia_{kit}.params"
    out = kits.ROOT / "build" / "model" / kit
    out.mkdir(parents=True, exist_ok=True)
    if args.step == "fit":
        command = f"python -m saunter.model fit --kit {kit}" + (f" --run {args.run}" if args.run else "")
        params = fit_params(kit, run, out)
        params_path.parent.mkdir(parents=True, exist_ok=True)
        params_path.write_text(params_text(kit, params, run, command))
        print(f"model: wrote {params_path}")
        return 0
    lines, text = check(kit, run, params_path, args.osdi, out)
    sys.stdout.write(text)
    missed = [line.figure for line in lines if not line.passed]
    if missed:
        print(f"model: tia_{kit} misses the extraction in {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
