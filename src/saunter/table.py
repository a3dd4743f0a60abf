# ---------------------------------------------------------------------------
# table.py: gm/ID, fT and Cgg tables per corner
# ---------------------------------------------------------------------------
"""`saunter table`: gm/ID, fT and Cgg tables of a kit's nmos and pmos, one ngspice process per corner.

Each corner's process loads the models once and sweeps every length: L changes by alterparam
and reset (which re-parse the deck held in memory and read no file), VGS x VDS by one nested dc
sweep. The nmos has its source and bulk at 0 V; the pmos, in the same sweep, sees the negative
of the nmos's drain and gate voltages through two voltage-controlled sources, so both devices
share one sweep. Values are stored as magnitudes, VBS = 0.

Capacitances are the model's intrinsic ones plus the gate overlaps (PSP reports cgsol and
cgdol apart from cgg; BSIM4 reports cgso and cgdo apart from cgg), so cgg is the whole gate
capacitance that Im(Y11)/w gives. fT = gm / (2 pi cgg).

Each corner runs through spicelib in a run folder of its own (build/tables/KIT/runs/CORNER),
one ngspice thread each; corners run in parallel up to the cores. Every table is written under
a temporary name and renamed only when all corners asked are whole, so bad input or a failed
run leaves no partial table under a final name.
"""

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import BadInput, kits, sim

QUANTITIES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "vth", "vdsat")
DERIVED = ("gm_id", "id_w", "ft")
# Current densities of the summary, uA/um (= A/m).
SUMMARY_ID_W = (1.0, 10.0, 100.0)

# The model's operating-point names: each table quantity is a sum of them, each taken as
# sign * value. PSP reports cgs and cgd as positive capacitances; BSIM4 reports them as
# dQg/dVs and dQg/dVd, which are negative.
OP_TERMS = {
    "psp": {"id": [("ids", 1)], "gm": [("gm", 1)], "gds": [("gds", 1)],
            "cgg": [("cgg", 1), ("cgsol", 1), ("cgdol", 1)],
            "cgs": [("cgs", 1), ("cgsol", 1)], "cgd": [("cgd", 1), ("cgdol", 1)],
            "vth": [("vth", 1)], "vdsat": [("vdss", 1)]},
    "bsim4": {"id": [("id", 1)], "gm": [("gm", 1)], "gds": [("gds", 1)],
              "cgg": [("cgg", 1), ("cgso", 1), ("cgdo", 1)],
              "cgs": [("cgs", -1), ("cgso", 1)], "cgd": [("cgd", -1), ("cgdo", 1)],
              "vth": [("vth", 1)], "vdsat": [("vdsat", 1)]},
}
# Device quantities that are magnitudes whatever the polarity.
MAGNITUDES = ("id", "gm", "gds", "vth", "vdsat")

DEFAULT_L_UM = {"sg13g2": "0.13,0.18,0.25,0.5,1,2", "sky130": "0.15,0.18,0.25,0.5,1,2"}
# Default width of the swept devices, um, one finger (--w): the M1 finger of the SG13G2 core.
# Tables are taken at the finger width a design draws, because of the narrow-width effect.
TABLE_W_UM = 2.0


def parse_range(text, option, default_step, vmax):
    """'A:B[:STEP]' in volts -> the grid A, A+STEP, ..., B (B a whole number of steps from A)."""
    parts = text.split(":")
    try:
        if len(parts) not in (2, 3):
            raise ValueError
        a, b = float(parts[0]), float(parts[1])
        step = float(parts[2]) if len(parts) == 3 else default_step
    except ValueError:
        raise BadInput(f"{option} {text!r}: not A:B or A:B:STEP in volts") from None
    if not all(math.isfinite(v) for v in (a, b, step)):
        raise BadInput(f"{option} {text!r}: not a finite range")
    if b == a:
        raise BadInput(f"{option} {text!r}: empty range; B must exceed A")
    if b < a:
        raise BadInput(f"{option} {text!r}: reversed range; B must exceed A")
    if step <= 0:
        raise BadInput(f"{option} {text!r}: STEP must be positive")
    if a < 0 or b > vmax:
        raise BadInput(f"{option} {text!r}: outside 0 V to {vmax:g} V, the kit's highest corner supply")
    count = (b - a) / step
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise BadInput(f"{option} {text!r}: B - A is not a whole number of steps of {step:g} V")
    return np.round(a + step * np.arange(round(count) + 1), 9)


def parse_lengths(text, kit):
    """'L1,L2,...' in um -> a sorted tuple; each within the kit's range and on its grid."""
    try:
        values = [float(v) for v in text.split(",")]
    except ValueError:
        raise BadInput(f"--l {text!r}: not a comma-separated list of lengths in um") from None
    for v in values:
        if not math.isfinite(v) or v < kit.lmin_um - 1e-9 or v > kit.lmax_um + 1e-9:
            raise BadInput(f"--l {v:g} um: outside the {kit.name} length range {kit.lmin_um:g} um to {kit.lmax_um:g} um")
        steps = v / kit.grid_um
        if abs(steps - round(steps)) > 1e-6:
            below, above = math.floor(steps) * kit.grid_um, math.ceil(steps) * kit.grid_um
            raise BadInput(f"--l {v:g} um: off the {kit.grid_um * 1000:g} nm grid; nearest {below:.3f} um or {above:.3f} um")
    if len(set(values)) != len(values):
        raise BadInput(f"--l {text!r}: a length is given twice")
    return tuple(sorted(values))


def _op_path(kit, inst, device):
    return f"@{kit.inst}.{inst}.{kit.inst}{device}"


def _op_names(kit):
    return sorted({name for terms in OP_TERMS[kit.family].values() for name, _ in terms})


def deck(kit, corner, lengths, vgs, vds, w_um=TABLE_W_UM):
    """The ngspice deck of one corner: both devices, every length, one nested dc sweep each."""
    saves = ["v(dn)", "v(gn)"] + [f"{_op_path(kit, inst, dev)}[{name}]"
                                  for inst, dev in (("xn", kit.nmos), ("xp", kit.pmos)) for name in _op_names(kit)]
    w = kit.length(w_um)
    lines = [f"* saunter table {kit.name} {corner.name}",
             *kits.model_lines(kit.name, corner),
             f".temp {corner.temp!r}",
             f".param lpar={kit.length(lengths[0])}",
             "vdn dn 0 0", "vgn gn 0 0",
             f"xn dn gn 0 0 {kit.nmos} w={w} l={{lpar}}",
             # the pmos sees -VDS and -VGS with source and bulk at 0 V
             "edp dp 0 dn 0 -1", "egp gp 0 gn 0 -1",
             f"xp dp gp 0 0 {kit.pmos} w={w} l={{lpar}}",
             ".control"]
    sweep = (f"dc vdn {vds[0]:.9g} {vds[-1]:.9g} {vds[1] - vds[0]:.9g} "
             f"vgn {vgs[0]:.9g} {vgs[-1]:.9g} {vgs[1] - vgs[0]:.9g}")
    for index, l_um in enumerate(lengths):
        if index:
            lines += [f"alterparam lpar={kit.length(l_um)}", "reset"]
        # reset forgets the save list, so it is given again for every length
        lines += ["save " + " ".join(saves), sweep, f"write l{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _trace(raw, path, name):
    """A trace by its vector name; ngspice's raw file wraps some names in v( ) or i( )."""
    for full in raw.get_trace_names():
        bare = re.sub(r"^[vi]\((.*)\)$", r"\1", full)
        if bare.lower() == name.lower():
            return np.asarray(raw.get_wave(full), dtype=float)
    raise BadInput(f"{path}: no vector {name}")


def read_sweep(path, kit, vgs, vds):
    """{device_quantity: array (len(vds), len(vgs))} from one length's raw file."""
    from spicelib import RawRead
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises many kinds on a garbled file
        raise BadInput(f"{path}: unreadable raw file ({error})") from None
    shape = (len(vgs), len(vds))
    vd, vg = _trace(raw, path, "dn"), _trace(raw, path, "gn")
    if vd.size != vgs.size * vds.size:
        raise BadInput(f"{path}: {vd.size} points, not {vgs.size} x {vds.size}")
    # vdn is the inner sweep: it runs fastest
    if not (np.allclose(vd.reshape(shape), vds[None, :], atol=1e-9) and np.allclose(vg.reshape(shape), vgs[:, None], atol=1e-9)):
        raise BadInput(f"{path}: the swept voltages are not the grid asked")
    out = {}
    for dev, inst, model in (("nmos", "xn", kit.nmos), ("pmos", "xp", kit.pmos)):
        for q, terms in OP_TERMS[kit.family].items():
            total = sum(sign * _trace(raw, path, f"{_op_path(kit, inst, model)}[{name}]") for name, sign in terms)
            total = total.reshape(shape).T
            out[f"{dev}_{q}"] = np.abs(total) if q in MAGNITUDES else total
    return out


def derive(arrays, w_um):
    """Add gm/ID (1/V), ID/W (A/m, which is uA/um) and fT (Hz) for each device."""
    for dev in ("nmos", "pmos"):
        i_d, gm, cgg = arrays[f"{dev}_id"], arrays[f"{dev}_gm"], arrays[f"{dev}_cgg"]
        with np.errstate(divide="ignore", invalid="ignore"):
            arrays[f"{dev}_gm_id"] = np.where(i_d > 0, gm / i_d, np.nan)
            arrays[f"{dev}_ft"] = np.where(cgg > 0, gm / (2 * np.pi * cgg), np.nan)
        arrays[f"{dev}_id_w"] = i_d / (w_um * 1e-6)
    return arrays


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise BadInput("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    m = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not m:
        raise BadInput("ngspice -v printed no version")
    return m[1]


class _Ngspice:
    """spicelib's ngspice runner without its default compatibility mode: the kit's .spiceinit sets it."""

    @staticmethod
    def run(netlist, folder):
        from spicelib.simulators.ngspice_simulator import NGspiceSimulator

        class Runner(NGspiceSimulator):
            _compatibility_mode = None

        with open(folder / "console.log", "w") as console:
            return Runner.run(netlist, cwd=folder, stdout=console, stderr=subprocess.STDOUT)


def run_corner(kit, corner, lengths, vgs, vds, folder, w_um=TABLE_W_UM):
    """Sweep both devices at every length in one ngspice process; return the corner's arrays."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kits.spiceinit(kit.name))
    (folder / "deck.sp").write_text(deck(kit, corner, lengths, vgs, vds, w_um))
    code = _Ngspice.run(folder / "deck.sp", folder)
    log = "".join(p.read_text(errors="replace") for p in (folder / "deck.log", folder / "console.log") if p.exists())
    bad = sim.errors(log) + ([f"exit code {code}"] if code else [])
    if bad:
        raise BadInput(f"ngspice failed at {kit.name} {corner.name}: {bad[0]}; see {folder / 'deck.log'}")
    per_l = []
    for index in range(len(lengths)):
        path = folder / f"l{index}.raw"
        if not path.exists():
            raise BadInput(f"ngspice wrote no {path.name} at {kit.name} {corner.name}; see {folder / 'deck.log'}")
        per_l.append(read_sweep(path, kit, vgs, vds))
    arrays = {key: np.stack([p[key] for p in per_l]) for key in per_l[0]}
    return derive(arrays, w_um)


def model_loads(log):
    """Times a log's ngspice read its deck and models from disk: 'Circuit:' lines less resets."""
    return len(re.findall(r"(?m)^Circuit: ", log)) - len(re.findall(r"(?m)^Reset re-loads circuit", log))


def summary(kit, corner, table, lengths, vgs, vds, w_um=TABLE_W_UM):
    """Lines: for each device and L, gm/ID and fT at the summary's current densities, VDS = VDD/2."""
    j = int(np.argmin(np.abs(vds - corner.vdd / 2)))
    head = "  ".join(f"{d:>5g} uA/um: gm/ID  fT GHz" for d in SUMMARY_ID_W)
    lines = [f"{kit.name} {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"W {w_um:g} um, VDS {vds[j]:g} V", f"  device  L um   {head}"]
    for dev in ("nmos", "pmos"):
        for k, l_um in enumerate(lengths):
            id_w = table[f"{dev}_id_w"][k, j]
            cells = []
            for target in SUMMARY_ID_W:
                ok = np.isfinite(id_w) & (id_w > 0)
                x = np.log(id_w[ok])
                if x.size < 2 or not (x.min() <= math.log(target) <= x.max()) or np.any(np.diff(x) <= 0):
                    cells.append(f"{'-':>12} {'-':>6}")
                    continue
                gm_id = np.interp(math.log(target), x, table[f"{dev}_gm_id"][k, j][ok])
                ft = np.interp(math.log(target), x, table[f"{dev}_ft"][k, j][ok]) / 1e9
                cells.append(f"{gm_id:12.1f} {ft:6.1f}")
            lines.append(f"  {dev:6}  {l_um:<5g}  " + "  ".join(cells))
    return lines


def _progress(done, total, label):
    """A bar on a terminal; nothing in a log, where the summary follows anyway."""
    if not sys.stderr.isatty():
        return
    bar = "#" * done + "-" * (total - done)
    print(f"\r{label} [{bar}] {done}/{total} corners", end="\n" if done == total else "", file=sys.stderr, flush=True)


def parse_width(text, kit):
    """--w: one finger width in um, on the kit's grid and no narrower than the layout draws."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BadInput(f"--w {text!r}: not a width in um") from None
    least = kit.layout.get("finger_w_min_um", kit.grid_um)
    if not math.isfinite(value) or value < least - 1e-9 or value > 100:
        raise BadInput(f"--w {text}: outside {least:g} um to 100 um, the {kit.name} finger widths a table serves")
    steps = value / kit.grid_um
    if abs(steps - round(steps)) > 1e-6:
        below, above = math.floor(steps) * kit.grid_um, math.ceil(steps) * kit.grid_um
        raise BadInput(f"--w {text}: off the {kit.grid_um * 1000:g} nm grid; nearest {below:.3f} um or {above:.3f} um")
    return value


def build(kit_name, vgs_text=None, vds_text=None, l_text=None, corner_text=None, out=None, jobs=None, command="",
          w_text=None):
    """Check every input, sweep every corner asked, and write OUT/CORNER.npz for each."""
    try:
        kit = kits.kit(kit_name)
        found = kits.corners(kit_name)
        kit.folder  # PDK_ROOT and the kit's folder
    except kits.KitError as error:
        raise BadInput(str(error)) from None
    vmax = max(c.vdd for c in found.values())
    vgs = parse_range(vgs_text or f"0.1:{kit.vdd:g}:0.025", "--vgs", 0.025, vmax)
    vds = parse_range(vds_text or f"0.05:{kit.vdd:g}:0.05", "--vds", 0.05, vmax)
    if vgs.size < 2 or vds.size < 2:
        raise BadInput("--vgs and --vds each need at least two points")
    lengths = parse_lengths(l_text or DEFAULT_L_UM[kit_name], kit)
    w_um = parse_width(w_text, kit) if w_text is not None else TABLE_W_UM
    names = corner_text.split(",") if corner_text else list(found)
    for name in names:
        if name not in found:
            raise BadInput(f"kit {kit_name} has no corner {name!r}; its corners: {', '.join(found)}")
    if len(set(names)) != len(names):
        raise BadInput(f"--corners {corner_text!r}: a corner is given twice")
    version = ngspice_version()
    try:
        kits.spiceinit(kit_name)
    except kits.KitError as error:
        raise BadInput(str(error)) from None
    out = Path(out) if out else kits.ROOT / "build" / "tables" / kit_name
    out.mkdir(parents=True, exist_ok=True)
    cores = len(os.sched_getaffinity(0))
    jobs = jobs or min(len(names), cores)
    date = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")

    def one(name):
        return name, run_corner(kit, found[name], lengths, vgs, vds, out / "runs" / name, w_um)

    tables, done = {}, 0
    _progress(0, len(names), f"table {kit_name}")
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for name, arrays in pool.map(one, names):
                tables[name] = arrays
                done += 1
                _progress(done, len(names), f"table {kit_name}")
    except BaseException:
        if sys.stderr.isatty() and done < len(names):
            print(file=sys.stderr)
        raise
    temporary = []
    try:
        for name in names:
            c = found[name]
            handle, path = tempfile.mkstemp(prefix=f".{name}.", suffix=".npz.tmp", dir=out)
            temporary.append((Path(path), out / f"{name}.npz"))
            with os.fdopen(handle, "wb") as f:
                np.savez(f, kit=kit_name, corner=name, process=c.process, vdd=c.vdd, temp=c.temp, res=c.res, cap=c.cap,
                         nmos_model=kit.nmos, pmos_model=kit.pmos, w_um=w_um, l_um=np.array(lengths),
                         vgs=vgs, vds=vds, ngspice=version, date=date, command=command, **tables[name])
        for path, final in temporary:
            os.chmod(path, 0o644)
            os.replace(path, final)
    finally:
        for path, _ in temporary:
            path.unlink(missing_ok=True)
    return kit, found, names, tables, lengths, vgs, vds, out, w_um


def add_parser(commands):
    parser = commands.add_parser(
        "table",
        help="gm/ID, fT and Cgg tables of the kit's nmos and pmos at each corner",
        description="Sweep the kit's nmos and pmos over VGS x VDS x L at VBS = 0, one ngspice process per "
        "corner, and write DIR/CORNER.npz (--out DIR): id, gm, gds, cgg, cgs, cgd, vth, vdsat, gm_id, id_w, ft.",
        epilog="Exit status: 0 success, 2 bad input, 3 an unexpected error.",
    )
    parser.add_argument("--kit", required=True, help="sg13g2 or sky130")
    parser.add_argument("--vgs", metavar="A:B[:STEP]", help="gate-source magnitudes, V (default 0.1:VDD:0.025)")
    parser.add_argument("--vds", metavar="A:B[:STEP]", help="drain-source magnitudes, V (default 0.05:VDD:0.05)")
    parser.add_argument("--l", metavar="L1,L2,...", help="lengths, um (default: six from the kit's least)")
    parser.add_argument("--w", metavar="UM", help=f"finger width of both devices, um (default {TABLE_W_UM:g})")
    parser.add_argument("--corners", metavar="NAMES", help="corner names, comma-separated (default: every corner of the specification)")
    parser.add_argument("--out", metavar="DIR", help="folder for CORNER.npz (default build/tables/KIT)")
    parser.add_argument("--jobs", type=int, metavar="N", help="corners run at once (default: up to the cores)")
    parser.set_defaults(run=run)


def run(args):
    if args.jobs is not None and args.jobs < 1:
        raise BadInput(f"--jobs {args.jobs}: must be 1 or more")
    command = "saunter table " + " ".join(sys.argv[2:] if sys.argv[1:2] == ["table"] else sys.argv[1:])
    kit, found, names, tables, lengths, vgs, vds, out, w_um = build(
        args.kit, args.vgs, args.vds, args.l, args.corners, args.out, args.jobs, command, args.w)
    for name in names:
        print("\n".join(summary(kit, found[name], tables[name], lengths, vgs, vds, w_um)))
    print(f"wrote {len(names)} tables to {out}")
    return 0
