# ---------------------------------------------------------------------------
# study.py: bandwidth-extension study of the SG13G2 TIA
# ---------------------------------------------------------------------------
"""At every corner: the two-pole fit of the ac response with G2EN high and low, (4.28) and (4.29)
from the operating point, and the capacitance at IN, OUT, MID and the mirror node a.

    python -m saunter.study --design FILE [--extracted NETLIST] [--stamp FILE] [--out DIR] [--jobs N]

Writes DIR/study.json and DIR/study.md (default build/study/bw); `make study` runs it on the
committed design and its extraction from the last `signoff run`.
"""

import hashlib
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BadInput, fit, kits, netlist, sim, size_tia

KIT = "sg13g2"
DECKS = size_tia.DECKS
NETS = ("IN", "OUT", "MID", "a")


def wiring_ff(path):
    """{net: wiring capacitance in fF} of an extracted netlist: a capacitor counts on each of NETS
    that one of its ends is a piece of (NET or NET__...)."""
    found = dict.fromkeys(NETS, 0.0)
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such extracted netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise BadInput(f"{path}: capacitor line without a value: {line}")
        m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fapn]?)f?", words[3], re.I)
        if not m:
            raise BadInput(f"{path}: capacitor value {words[3]!r} is not a number")
        value = float(m[1]) * scale.get(m[2].lower(), 1.0) * 1e15
        ends = {node.split("__")[0].lower() for node in words[1:3]}
        if len(ends) == 1:
            continue        # two pieces of one net: no load on it
        for name in NETS:
            if name.lower() in ends:
                found[name] += value
    return found


CELL_DEVICES = ("m2a", "m2b", "mp1", "mp2", "mpu", "mtail", "rt")


def cell_alone(text, vout, vmid):
    """A deck of the gm2 cell's own lines from a rendered netlist, OUT and MID held at their
    operating points (EN and G2EN high), printing its transadmittances at 10 MHz: g_out_ms (from
    OUT) and g_mid_ms (from MID), each the current the cell drives into OUT per volt."""
    lines = [line for line in text.splitlines() if re.match(rf"(?i)^x({'|'.join(CELL_DEVICES)})\s", line)]
    ports = {"OUT": "o", "MID": "m", "VDD": "vdd", "VSS": "0", "EN": "vdd", "G2EN": "vdd"}
    body = [" ".join(ports.get(word, word) for word in line.split()) for line in lines]
    runs = []
    for name, (ao, am) in (("g_out_ms", (1, 0)), ("g_mid_ms", (0, 1))):
        runs += ["alter vo ac={}".format(ao), "alter vm ac={}".format(am), "ac lin 1 10meg 10meg",
                 f"let {name} = -real(i(vsense))*1e3", f"print {name}"]
    return "\n".join(["* gm2 cell alone at its operating point", ".param vdd=1.2", "vsup vdd 0 {vdd}", *body,
                      f"vo o1 0 dc {vout} ac 1", "vsense o1 o 0", f"vm m 0 dc {vmid} ac 0",
                      ".control", *runs, ".endc", ".end"]) + "\n"


def ideal_cell(corner, cell_file, work, g_out, g_mid):
    """(measured, balanced) fits of the response with G2EN low and the cell's own transadmittances
    in its place as ideal sources, the current into OUT being g_out v(OUT) + g_mid v(MID); then
    balanced, -g_mid from OUT and g_mid from MID, which is gm2 (v(OUT) - v(MID))."""
    deck = (DECKS / f"response_{KIT}.sp").read_text()
    out = []
    for a, b in ((g_out, g_mid), (-g_mid, g_mid)):
        text = deck.replace("vg2en g2en 0 {vdd}",
                            f"vg2en g2en 0 0\ngcell_out 0 out out 0 {a * 1e-3}\ngcell_mid 0 out xdut.mid 0 {b * 1e-3}")
        run = sim.run(text, corner, kit=KIT, cells=[cell_file], folder=work, base=DECKS)
        out.append(vars(fit.fit_file(run.folder / "response_on.txt")))
    return out


def fits(folder):
    return {state: fit.fit_file(folder / f"response_{state}.txt") for state in ("on", "off")}


def one_corner(corner, design, cell_file, extracted, work):
    c = kits.corner(KIT, corner)
    cpd, cload = dict(c.params)["cpd"], dict(c.params)["cload"]
    params = size_tia.resistor_params(design)
    out = {"corner": corner}
    response = sim.run(DECKS / f"response_{KIT}.sp", corner, kit=KIT, cells=[cell_file], folder=work)
    out["fit"] = {s: vars(f) | {"h0": abs(f.h0)} for s, f in fits(response.folder).items()}
    caps = sim.run(DECKS / f"nodecap_{KIT}.sp", corner, kit=KIT, cells=[cell_file], folder=work, params=params)
    out["caps_ff"] = dict(caps)
    forms, ops = {}, {}
    for state, g2en in (("on", 1), ("off", 0)):
        op = ops[state] = sim.run(DECKS / f"smallsig_{KIT}.sp", corner, kit=KIT, cells=[cell_file], folder=work,
                                  params=dict(params, g2en=g2en))
        w0, q = size_tia.second_order(op, cpd, cload)
        _, ro, gm1, gm2, rf1, rf2, mirror = size_tia.small_signal(op)
        cin, cl, cf = size_tia.lumps(op, cpd, cload)
        forms[state] = {"f0_hz": w0 / 2 / math.pi, "q": q, "ro_ohm": ro, "gm1_s": gm1, "gm2_s": gm2,
                        "rf1_ohm": rf1, "rf2_ohm": rf2, "gm2_rf2": gm2 * rf2, "gm1_ro": gm1 * ro,
                        "mirror_gain": mirror, "cin_f": cin, "cl_f": cl, "cf_f": cf,
                        "pair_id_a": abs(op.get("m2b_id", float("nan")))}
    out["closed_form"] = forms
    cell = sim.run(cell_alone(Path(cell_file).read_text(), ops["on"]["vout_v"], ops["on"]["vmid_v"]), corner, kit=KIT,
                   folder=work)
    out["cell"] = {"g_out_ms": cell["g_out_ms"], "g_mid_ms": cell["g_mid_ms"]}
    measured, balanced = ideal_cell(corner, cell_file, work, cell["g_out_ms"], cell["g_mid_ms"])
    out["ideal_cell"] = {"measured": measured, "balanced": balanced}
    if extracted:
        response = sim.run(DECKS / f"response_{KIT}.sp", corner, kit=KIT, cells=[extracted], folder=work)
        out["fit_extracted"] = {s: vars(f) | {"h0": abs(f.h0)} for s, f in fits(response.folder).items()}
    return out


def table(rows, extracted):
    lines = ["| corner | f0 on (GHz) | Q on | f0 off (GHz) | Q off | bw on (GHz) | bw off (GHz) | bw_ratio |"
             " (4.28) f0 on | (4.29) Q on | (4.29) Q off | gm2 Rf2 | gm1 Ro |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        on, off = r["fit"]["on"], r["fit"]["off"]
        cf_on, cf_off = r["closed_form"]["on"], r["closed_form"]["off"]
        lines.append(f"| {r['corner']} | {on['f0_hz'] / 1e9:.2f} | {on['q']:.3f} | {off['f0_hz'] / 1e9:.2f} | "
                     f"{off['q']:.3f} | {on['f3db_hz'] / 1e9:.3f} | {off['f3db_hz'] / 1e9:.3f} | "
                     f"{on['f3db_hz'] / off['f3db_hz']:.3f} | {cf_on['f0_hz'] / 1e9:.2f} | {cf_on['q']:.3f} | "
                     f"{cf_off['q']:.3f} | {cf_on['gm2_rf2']:.3f} | {cf_on['gm1_ro']:.2f} |")
    lines += ["", "| corner | C at IN (fF) | C at OUT (fF) | of it gm2 cell | C at MID (fF) | of it gm2 cell |"
              " C at a (fF) | C at OUT, G2EN low | C at MID, G2EN low |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        k = r["caps_ff"]
        lines.append(f"| {r['corner']} | {k['c_in_ff_on']:.1f} | {k['c_out_ff_on']:.1f} | {k['c_out_gm2_ff_on']:.1f} | "
                     f"{k['c_mid_ff_on']:.1f} | {k['c_mid_gm2_ff_on']:.1f} | {k['c_a_ff_on']:.1f} | "
                     f"{k['c_out_ff_off']:.1f} | {k['c_mid_ff_off']:.1f} |")
    lines += ["", "| corner | cell from OUT (mS) | cell from MID (mS) | ideal cell as measured: bw (GHz) | bw_ratio |"
              " balanced ideal cell: bw (GHz) | bw_ratio |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        off = r["fit"]["off"]["f3db_hz"]
        measured, balanced = r["ideal_cell"]["measured"], r["ideal_cell"]["balanced"]
        lines.append(f"| {r['corner']} | {r['cell']['g_out_ms']:.3f} | {r['cell']['g_mid_ms']:.3f} | "
                     f"{measured['f3db_hz'] / 1e9:.3f} | {measured['f3db_hz'] / off:.3f} | "
                     f"{balanced['f3db_hz'] / 1e9:.3f} | {balanced['f3db_hz'] / off:.3f} |")
    if extracted:
        lines += ["", "| corner | f0 on (GHz) | Q on | f0 off (GHz) | Q off | bw on (GHz) | bw off (GHz) | bw_ratio |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            on, off = r["fit_extracted"]["on"], r["fit_extracted"]["off"]
            lines.append(f"| {r['corner']} | {on['f0_hz'] / 1e9:.2f} | {on['q']:.3f} | {off['f0_hz'] / 1e9:.2f} | "
                         f"{off['q']:.3f} | {on['f3db_hz'] / 1e9:.3f} | {off['f3db_hz'] / 1e9:.3f} | "
                         f"{on['f3db_hz'] / off['f3db_hz']:.3f} |")
    return "\n".join(lines) + "\n"


def parser():
    from .cli import EXIT_TEXT, Parser

    p = Parser(prog="python -m saunter.study",
               description="The bandwidth-extension study of an SG13G2 sizing file at every corner: two-pole fits "
               "of the ac response with G2EN high and low, (4.28) and (4.29) from the operating point, the "
               "capacitance at IN, OUT, MID and the mirror node, and the gm2 cell's transadmittances. "
               "`make study` runs it on the committed design and the extraction of the last signoff run.",
               epilog=EXIT_TEXT)
    p.error_name = "study"
    p.add_argument("--design", required=True, metavar="JSON", help="the sizing file, e.g. designs/sg13g2/tia.json")
    p.add_argument("--extracted", metavar="NETLIST",
                   help="an extracted netlist of the same design, e.g. build/signoff/tia_sg13g2/netlists/tia_sg13g2.spice")
    p.add_argument("--stamp", metavar="FILE", help="the layout's stamp (sha256 of the sizing file it was drawn from); "
                   "with --extracted it must match --design")
    p.add_argument("--out", default=str(kits.ROOT / "build" / "study" / "bw"), metavar="DIR",
                   help="folder for study.json and study.md (default build/study/bw)")
    p.add_argument("--jobs", type=int, default=2, metavar="N", help="corners run at once (default 2)")
    return p


def main(argv=None):
    from .cli import guarded

    args = parser().parse_args(argv)
    return guarded(run, args, "study")


def run(args):
    if args.jobs < 1:
        raise BadInput(f"--jobs {args.jobs}: must be 1 or more")
    raw, design = netlist.load(args.design, KIT, "--design")
    if args.stamp:
        stamp = Path(args.stamp).read_text().strip() if Path(args.stamp).is_file() else None
        if stamp != hashlib.sha256(raw).hexdigest():
            raise BadInput(f"--stamp {args.stamp} is not the stamp of {args.design}: the extraction is of another design")
    if args.extracted and not Path(args.extracted).is_file():
        raise BadInput(f"--extracted {args.extracted}: no such file")
    cell, text = netlist.render_data(design)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="runs_", dir=out))
    cell_file = work / f"{cell}.spice"
    cell_file.write_text(text)
    extracted = Path(args.extracted).resolve() if args.extracted else None
    corners = list(kits.corners(KIT))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda c: one_corner(c, design, cell_file, extracted, work), corners))
    record = {"design": args.design, "extracted": str(extracted) if extracted else None,
              "wiring_ff": wiring_ff(extracted) if extracted else None, "corners": rows}
    (out / "study.json").write_text(json.dumps(record, indent=2, default=str) + "\n")
    text = table(rows, extracted)
    if extracted:
        text += "\nWiring capacitance of the extraction (fF): " + ", ".join(
            f"{k} {v:.1f}" for k, v in record["wiring_ff"].items()) + "\n"
    (out / "study.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
