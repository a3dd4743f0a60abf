# ---------------------------------------------------------------------------
# opoint.py: operating point, headroom and gm2 share at each corner
# ---------------------------------------------------------------------------
"""Operating point of a sizing file's netlist at every corner of its kit: the node voltages and
currents, gm2 against the value that zeroes zin, and the headroom of each device meant to be
saturated (benches/KIT/sat.sp).

    python -m saunter.opoint --design FILE [--out DIR] [--jobs N]

Writes DIR/opoint.json and DIR/opoint.md (default build/opoint/KIT).
"""

import json
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BadInput, kits, netlist, sim, size_tia, theory

SAT_LINE = re.compile(r"(?m)^sat (\S+) vgs (\S+) vds (\S+) vsb (\S+) vdss (\S+) margin_mv (\S+)\s*$")


def sat_devices(log):
    """{device: {vgs, vds, vsb, vdss, margin_mv}} from the sat bench's 'sat DEVICE ...' lines."""
    found = {}
    for m in SAT_LINE.finditer(log):
        try:
            found[m[1].split(".")[0].lstrip("x")] = dict(zip(("vgs", "vds", "vsb", "vdss", "margin_mv"),
                                                               map(float, m.groups()[1:])))
        except ValueError:
            raise BadInput(f"sat bench line is not numeric: {m[0]}") from None
    if not found:
        raise BadInput("the sat bench printed no 'sat DEVICE' line")
    return found


def one_corner(kit, design, cell_file, corner, work):
    params = size_tia.resistor_params(design)
    try:
        op = sim.run(size_tia.DECKS / f"smallsig_{kit.name}.sp", corner, kit=kit.name, cells=[cell_file],
                     folder=work, params=params)
        sat = sim.run(kits.ROOT / "benches" / kit.name / "sat.sp", corner, kit=kit.name, cells=[cell_file],
                      folder=work)
    except sim.SimError as error:
        raise BadInput(str(error)) from None
    for result, name in ((op, "op deck"), (sat, "sat bench")):
        if result.failed:
            raise BadInput(f"the {name} at {corner} failed to measure {', '.join(result.failed)}; see {result.log}")
    _, ro, _, gm2, rf1, rf2, _ = size_tia.small_signal(op)
    zeroing = theory.gm2_zero_s(ro, rf1, rf2)
    return {
        "corner": corner, "vdd_v": op["vdd_v"], "vout_v": op["vout_v"], "vmid_v": op["vmid_v"],
        "vtail_v": op["vtail_v"], "m1_id_a": abs(op["m1_id"]), "pair_id_a": abs(op["m2b_id"]),
        "idd_a": op["idd_a"], "gm2_s": gm2, "gm2_zeroing_s": zeroing, "gm2_share": gm2 / zeroing,
        "sat": sat_devices(Path(sat.log).read_text()), "least_sat_mv": sat["sat_margin_mv"],
    }


def tables(rows):
    lines = ["| corner | VDD (V) | OUT (V) | MID (V) | tail (mV) | I(m1) (mA) | I(pair, each) (mA) | idd (mA) |"
             " gm2 (mS) | zeroing gm2 (mS) | share |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['corner']} | {r['vdd_v']:.2f} | {r['vout_v']:.3f} | {r['vmid_v']:.3f} | "
                     f"{r['vtail_v'] * 1e3:.0f} | {r['m1_id_a'] * 1e3:.2f} | {r['pair_id_a'] * 1e3:.3f} | "
                     f"{r['idd_a'] * 1e3:.2f} | {r['gm2_s'] * 1e3:.2f} | {r['gm2_zeroing_s'] * 1e3:.2f} | "
                     f"{r['gm2_share']:.2f} |")
    for r in rows:
        lines += ["", f"Headroom at {r['corner']}:", "",
                  "| device | VGS (V) | VDS (V) | VSB (V) | VDSAT (V) | margin (mV) |", "|---|---|---|---|---|---|"]
        for name, d in r["sat"].items():
            lines.append(f"| {name} | {abs(d['vgs']):.3f} | {abs(d['vds']):.3f} | {d['vsb']:.3f} | "
                         f"{abs(d['vdss']):.3f} | {d['margin_mv']:.0f} |")
    return "\n".join(lines) + "\n"


def parser():
    from .cli import EXIT_TEXT, Parser

    p = Parser(prog="python -m saunter.opoint",
               description="Operating point of a sizing file's netlist at every corner of its kit: node "
               "voltages, currents, gm2 against the value that zeroes zin, and the headroom of each "
               "saturated device.", epilog=EXIT_TEXT)
    p.error_name = "opoint"
    p.add_argument("--design", required=True, metavar="JSON", help="the sizing file, e.g. designs/sky130/tia.json")
    p.add_argument("--out", metavar="DIR", help="folder for opoint.json and opoint.md (default build/opoint/KIT)")
    p.add_argument("--jobs", type=int, default=2, help="corners run at once (default 2)")
    return p


def main(argv=None):
    from .cli import guarded

    return guarded(_main, argv, name="opoint")


def _main(argv):
    args = parser().parse_args(argv)
    if args.jobs < 1:
        raise BadInput(f"--jobs {args.jobs}: give 1 or more")
    design_path = Path(args.design)
    _, design = netlist.load(design_path, None, "--design")
    kit = kits.kit(design["kit"])
    out = Path(args.out) if args.out else kits.ROOT / "build" / "opoint" / kit.name
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="opoint_", dir=out))
    cell_file = work / f"tia_{kit.name}.spice"
    cell_file.write_text(netlist.render_data(design, source=str(design_path))[1])
    corners = list(kits.corners(kit.name))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda c: one_corner(kit, design, cell_file, c, work), corners))
    (out / "opoint.json").write_text(json.dumps({"design": str(design_path), "corners": rows}, indent=2) + "\n")
    (out / "opoint.md").write_text(tables(rows))
    sys.stdout.write(tables(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
