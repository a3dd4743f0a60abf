# ---------------------------------------------------------------------------
# size_tia.py: pre-design of the TIA and its closed forms
# ---------------------------------------------------------------------------
"""`saunter size tia`: a closed-form pre-design from the tables, and each closed form beside ngspice.

The pre-design (Architecture, section 2; Groeneveld, "Bandwidth extension and noise cancelling
for TIAs", sections 3.3, 4.2 and 4.2.1) takes the tt and corner tables of `saunter table`:

1. M1 at the kit's least length and gm/ID = 10 S/A at VDS = VGS (Rf carries no DC current, so
   IN = OUT in the dark); its gate capacitance a set share of Cpd fixes its width.
2. The load from the headroom, (VDD - VGS) / ID (section 3.3): RL and a PMOS header that takes a
   tenth of it in triode.
3. Rf from the transimpedance at the corner where the resistors are lowest, with a margin for
   extraction; Rf1 is a quarter of Rf, Rf2 the rest.
4. gm2 Rf2 for a Butterworth Q of 1/sqrt(2) (4.29, with gm2 Rf2 for gm2 Rf) at the corner where
   gm2 is largest, and never past 0.6 of the value that zeroes zin there.
5. The pair, the mirror and the tail of the committed topology from the tables: the pair at M1's
   bias (its gates sit at M1's gate voltage), the mirror at gm/ID = 8 S/A, the tail a switch in
   deep triode. The offset hold, the inverters and mpu keep the committed sizes.
Every size is rounded to the kit's grid and checked against the layout's limits (sizes.py).

Then the netlist of that sizing file (or of --start's) is simulated at tt: the op deck
(decks/smallsig_KIT.sp) gives the small-signal figures and the 10 MHz impedances, the ac bench
of the kit gives zt, bw, peaking and noise. Each closed form is computed from the operating
point of the same netlist and printed beside its ngspice value.

With --trials N above 0 the search of search.py starts from that design and the command writes
its best design, with its figures per corner, the enable bench's settle time and the figures
that the faults rf1_half and gm2_quarter would leave.
"""

import copy
import importlib.metadata
import json
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import BadInput, kits, netlist, search, sim, sizes, table, theory

DECKS = Path(__file__).parent / "decks"
# Pre-design choices, each named where it is used.
GM_ID_M1 = 10.0          # S/A
CGG_SHARE = 0.3          # M1's gate capacitance against Cpd
HEADER_SHARE = 0.1       # of the load resistance
RF1_SHARE = 0.25         # of Rf
ZT_MARGIN_DB = 1.0       # over the specification's zt at the lowest-resistance corner
Q_TARGET = 1 / math.sqrt(2)
GM2_ZERO_SHARE = 0.6     # gm2 at most this share of the zin-zeroing value
GM_ID_MIRROR = 8.0       # S/A
TAIL_VDS = 0.04          # V across the tail switch
NG = {"m2": 4, "mp": 8, "mtail": 4}
# resistor body widths of the pre-design, um (SKY130's among the widths its generator draws)
RES_W_UM = {"sg13g2": {"rl": 4.0, "rf": 1.0}, "sky130": {"rl": 2.85, "rf": 1.41}}
# The packages whose versions a seeded search's trials depend on.
SEARCH_PACKAGES = ("optuna", "numpy", "scipy", "spicelib")
KEPT = ("minv_p", "minv_n", "mpu", "minvfs_p", "minvfs_n", "mfs_n", "mfs_p", "mrhold", "mchold")


# --- units as users type them ---------------------------------------------------------------

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def farad(text, option):
    """'150f', '150fF', '0.15p' -> farads; a positive value with a prefix or F."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(f|p|n|u)?(F)?\s*", text, re.I)
    if not m or (m[2] is None and m[3] is None):
        raise BadInput(f"{option} {text!r}: not a capacitance; give a number with f, p, n or F, e.g. 150f")
    value = float(m[1]) * PREFIX[(m[2] or "").lower()]
    if not value > 0:
        raise BadInput(f"{option} {text!r}: must be positive")
    return value


def ohm(text, option):
    """'54dB', '54dBohm' -> 10^(54/20) ohm; '501ohm', '1kohm' -> ohm. A bare number is refused."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(dBohm|dB|k?ohm|meg?ohm)\s*", text, re.I)
    if not m:
        raise BadInput(f"{option} {text!r}: not a transimpedance; give dB, dBohm or ohm, e.g. 54dB or 501ohm")
    number, unit = float(m[1]), m[2].lower()
    if unit.startswith("db"):
        if not number > 0:
            raise BadInput(f"{option} {text!r}: must be above 0 dBohm (1 ohm)")
        return 10 ** (number / 20)
    value = number * {"ohm": 1.0, "kohm": 1e3, "megohm": 1e6, "meohm": 1e6}[unit]
    if not value > 0:
        raise BadInput(f"{option} {text!r}: must be positive")
    return value


# --- tables ------------------------------------------------------------------------------------

def load_tables(kit, names, w_um):
    """{corner: npz dict} of the default grid of `saunter table` at finger width w_um, in
    build/tables/KIT/default.

    The pre-design reads only that grid, at the finger width M1 is drawn with, so that it follows
    from its command line; tables that are missing or of another grid are made again there
    (about a second a kit).
    """
    folder = kits.ROOT / "build" / "tables" / kit.name / "default"
    vmax = max(c.vdd for c in kits.corners(kit.name).values())
    grid = {"vgs": table.parse_range(f"0.1:{kit.vdd:g}:0.025", "--vgs", 0.025, vmax),
            "vds": table.parse_range(f"0.05:{kit.vdd:g}:0.05", "--vds", 0.05, vmax),
            "l_um": np.array(table.parse_lengths(table.DEFAULT_L_UM[kit.name], kit)),
            "w_um": np.array(w_um)}

    def matches(path):
        if not path.exists():
            return False
        with np.load(path) as t:
            return all(t[k].shape == v.shape and np.allclose(t[k], v) for k, v in grid.items())

    stale = [n for n in names if not matches(folder / f"{n}.npz")]
    if stale:
        print(f"size tia: making the default tables of {', '.join(stale)} in {folder}", file=sys.stderr)
        table.build(kit.name, corner_text=",".join(stale), out=folder, w_text=f"{w_um:g}",
                    command=f"saunter table --kit {kit.name} --w {w_um:g}")
    found = {}
    for name in names:
        with np.load(folder / f"{name}.npz") as t:
            found[name] = {key: t[key] for key in t.files}
    return found


def _diagonal(t, dev, k):
    """The table along VDS = VGS at length index k: {quantity: array over VGS}."""
    j = np.array([int(np.argmin(np.abs(t["vds"] - v))) for v in t["vgs"]])
    i = np.arange(len(t["vgs"]))
    return {q: t[f"{dev}_{q}"][k, j, i] for q in ("gm_id", "id_w", "cgg", "cgs", "cgd", "gm")}


def length_index(t, l_um):
    """The index of length l_um in a table; a table without it cannot serve the pre-design."""
    found = [k for k, v in enumerate(t["l_um"]) if abs(v - l_um) < 1e-9]
    if not found:
        raise BadInput(f"the {t['corner']} table has no length {l_um:g} um (it has {', '.join(f'{v:g}' for v in t['l_um'])}); "
                       f"run saunter table with --l including it")
    return found[0]


def at_gm_id(t, dev, target, k):
    """VGS and the per-metre figures of a device at VDS = VGS where gm/ID = target (strong side)."""
    d = _diagonal(t, dev, k)
    g = d["gm_id"]
    ok = np.isfinite(g)
    # above threshold gm/ID falls as VGS rises: take the crossing on that side
    order = np.where(ok)[0]
    for a, b in zip(order[:-1], order[1:]):
        if g[a] >= target >= g[b] and g[a] != g[b]:
            f = (g[a] - target) / (g[a] - g[b])
            w = float(t["w_um"]) * 1e-6
            pick = {q: float(d[q][a] + f * (d[q][b] - d[q][a])) for q in d}
            pick["vgs"] = float(t["vgs"][a] + f * (t["vgs"][b] - t["vgs"][a]))
            for q in ("cgg", "cgs", "cgd", "gm"):
                pick[q] /= w          # per metre of width
            return pick
    raise BadInput(f"the {dev} table of {t['corner']} never reaches gm/ID = {target:g} S/A at VDS = VGS")


def triode_s_per_m(t, dev, vgs, k):
    """Channel conductance per metre of width at the table's least VDS and the VGS nearest vgs."""
    i = int(np.argmin(np.abs(t["vgs"] - vgs)))
    return float(t[f"{dev}_id_w"][k, 0, i] / t["vds"][0])


def _grid(value_um, grid_um, least=0.0):
    return max(round(value_um / grid_um) * grid_um, least)


def _res_l_um(kit, r_ohm, w_um):
    """Body length of a resistor of r_ohm at width w_um, from the kit's sheet and head figures."""
    body = r_ohm - kit.res_head_ohm_um / w_um
    return _grid(body * (w_um + kit.res_dw_um) / kit.res_sheet_ohm, kit.grid_um, kit.layout["res_l_min_um"])


def _res_w(kit, r_ohm, preferred_um):
    """The body width of a resistor of r_ohm: preferred_um where the kit draws any width; else the
    narrowest width the kit draws, from preferred_um up, that leaves the heads under 70 % of
    r_ohm (SKY130's heads are 372 ohm um), or the widest."""
    widths = kit.layout.get("res_widths_um")
    if not widths:
        return preferred_um
    fits = [w for w in sorted(widths) if w >= preferred_um - 1e-9 and kit.res_head_ohm_um / w < 0.7 * r_ohm]
    return fits[0] if fits else max(widths)


def _res_ohm(kit, w_um, l_um):
    return kit.res_sheet_ohm * l_um / (w_um + kit.res_dw_um) + kit.res_head_ohm_um / w_um


def _mos(kind, finger_um, ng, l_um, grid_um, least_finger, **extra):
    finger = _grid(max(finger_um, least_finger), grid_um, least_finger)
    return {"kind": kind, "w_um": round(finger * ng, 6), "l_um": l_um, "ng": ng, **extra}


def resistor_spread(kit, names, folder):
    """Least and greatest R(corner) / R(tt) of the kit's resistor over the corners named, by ngspice."""
    w, l = 1.0, 2.0
    deck = "\n".join(["* resistor spread", f"xr a 0 0 {kit.resistor} w={kit.length(w)} l={kit.length(l)}",
                      "ir 0 a dc 10u", ".control", "op", "let r_ohm = v(a)/10u", "print r_ohm", ".endc", ".end"])
    values = {}
    for name in names:
        try:
            values[name] = sim.run(deck, name, kit=kit.name, folder=folder)["r_ohm"]
        except sim.SimError as error:
            raise BadInput(f"resistor spread at {name}: {error}") from None
    return {name: values[name] / values["tt"] for name in names}


def predesign(kit, cpd, cload, zt_target, committed, folder):
    """(sizing file dict, estimates dict) from the tables; see the module's description."""
    corners = kits.corners(kit.name)
    fingers = search.FINGER_UM[kit.name]
    tabs = load_tables(kit, list(corners), fingers["m1"])
    tt = tabs["tt"]
    l_min = float(kit.layout["mos_l_min_um"])
    grid, least_finger = kit.grid_um, kit.layout["finger_w_min_um"]
    spread = resistor_spread(kit, list(corners), folder)
    low = min(spread, key=spread.get)         # lowest resistance: zt is smallest there
    fast = max(corners, key=lambda n: corners[n].vdd / spread[n])   # most current: gm2 largest

    # 1. M1
    k0 = length_index(tt, l_min)
    m1 = at_gm_id(tt, "nmos", GM_ID_M1, k0)
    w1 = CGG_SHARE * cpd / m1["cgg"] * 1e6
    least = kit.layout
    ng1 = max(2, round(w1 / fingers["m1"]), least.get("least_ng", {}).get("m1", 1))
    ng1 += ng1 % 2 if "m1" in least.get("even_ng", ()) else 0
    w1 = ng1 * fingers["m1"]
    i1 = m1["id_w"] * w1 * 1e-6
    gm1 = m1["gm_id"] * i1
    # 2. load and header
    vdd = kit.vdd
    r_load = theory.rout_ohm(vdd, m1["vgs"], i1)
    g_hdr = triode_s_per_m(tt, "pmos", vdd, k0)
    w_hdr = 1.0 / (HEADER_SHARE * r_load * g_hdr) * 1e6
    ng_hdr = max(1, math.ceil(w_hdr / fingers["mhdr"]))
    r_l = (1 - HEADER_SHARE) * r_load
    rl_w = _res_w(kit, (1 - HEADER_SHARE) * r_load, RES_W_UM[kit.name]["rl"])
    rl_l = max(_res_l_um(kit, r_l, rl_w), least.get("least_l_um", {}).get("rl", 0))
    # output conductance: M1's gds is a fraction of gm at this length; take the table's
    j = int(np.argmin(np.abs(tt["vds"] - m1["vgs"])))
    i = int(np.argmin(np.abs(tt["vgs"] - m1["vgs"])))
    gds_per_gm = float(tt["nmos_gds"][k0, j, i] / tt["nmos_gm"][k0, j, i])
    ro = 1.0 / (1.0 / r_load + gds_per_gm * gm1)
    # capacitances
    cin = cpd + m1["cgs"] * w1 * 1e-6
    cf = m1["cgd"] * w1 * 1e-6

    if zt_target <= 1.0 / gm1:
        raise BadInput(f"--zt {zt_target:.4g} ohm: at or below 1/gm of M1 ({1.0 / gm1:.4g} ohm at tt), which no "
                       f"feedback resistance of positive value gives")

    # 3. and 4. Rf and gm2 Rf2, together: Q depends on x = gm2 Rf2, zt on Rf and x
    zt_need = zt_target * 10 ** (ZT_MARGIN_DB / 20) / spread[low]
    k_fast = spread[fast]
    i_fast = (corners[fast].vdd - m1["vgs"]) / (r_load * k_fast) / i1   # current ratio at the fast corner
    x = 0.5
    for _ in range(50):
        rf = (zt_need * (1 + gm1 * ro) / ro + 1 - x) / gm1
        rf2 = (1 - RF1_SHARE) * rf
        # pair width for gm2 = x / Rf2 at M1's bias
        gm2 = x / rf2
        w2 = gm2 / (m1["gm_id"] * m1["id_w"]) * 1e6
        cl = cload + 0.2e-15 * w1 + m1["cgg"] * w2 * 1e-6 + 0.6e-15 * (2 * w2)
        # at the fast corner: resistances x k_fast, currents and gm x i_fast, x unchanged
        r_f, g_f, ro_f = rf * k_fast, gm1 * i_fast, ro * k_fast
        x_zero = (ro_f + r_f) / ro_f        # gm2_zero * Rf2 = (Ro + Rf1 + Rf2) / Ro
        x_max = GM2_ZERO_SHARE * x_zero

        def q_of(xx):
            return theory.second_order(g_f, ro_f, r_f, cin, cl, cf, xx / (rf2 * k_fast), rf2 * k_fast)[1]
        lo, hi = 0.0, x_max
        if q_of(hi) < Q_TARGET:
            x_new = hi
        elif q_of(lo) > Q_TARGET:
            x_new = lo
        else:
            for _ in range(60):
                mid = (lo + hi) / 2
                lo, hi = (mid, hi) if q_of(mid) < Q_TARGET else (lo, mid)
            x_new = (lo + hi) / 2
        if abs(x_new - x) < 1e-6:
            break
        x = x_new
    rf1, rf2 = RF1_SHARE * rf, (1 - RF1_SHARE) * rf
    gm2 = x / rf2
    rf1_w, rf2_w = (_res_w(kit, r, RES_W_UM[kit.name]["rf"]) for r in (rf1, rf2))
    zin = theory.zin_ohm(gm1, ro, rf1, rf2, gm2)
    if min(rf1, rf2, gm2, zin) <= 0 or rf1 - kit.res_head_ohm_um / rf1_w <= 0:
        raise BadInput(f"--zt {zt_target:.4g} ohm: the pre-design needs Rf1 {rf1:.4g} ohm, Rf2 {rf2:.4g} ohm and "
                       f"gm2 {gm2:.4g} S for it, which a {kit.resistor} of positive body length cannot draw")
    rf1_l, rf2_l = _res_l_um(kit, rf1, rf1_w), _res_l_um(kit, rf2, rf2_w)

    # 5. pair, mirror, tail
    w2 = gm2 / (m1["gm_id"] * m1["id_w"]) * 1e6
    i2 = m1["id_w"] * w2 * 1e-6
    mp = at_gm_id(tt, "pmos", GM_ID_MIRROR, k0)
    w_mp = i2 / mp["id_w"] * 1e6
    g_tail = triode_s_per_m(tt, "nmos", vdd, k0)
    w_tail = 2 * i2 / (TAIL_VDS * g_tail) * 1e6

    dev = copy.deepcopy(committed["devices"])
    dev["m1"] = _mos("nmos", fingers["m1"], ng1, l_min, grid, least_finger, dummies=dev["m1"].get("dummies", 1))
    dev["mhdr"] = _mos("pmos", fingers["mhdr"], ng_hdr, l_min, grid, least_finger)
    res_kind = dev["rl"]["kind"]
    dev["rl"] = {"kind": res_kind, "w_um": rl_w, "l_um": round(rl_l, 6)}
    dev["rf1"] = {"kind": res_kind, "w_um": rf1_w, "l_um": round(rf1_l, 6)}
    dev["rf2"] = {"kind": res_kind, "w_um": rf2_w, "l_um": round(rf2_l, 6)}
    lf = least.get("least_finger_um", {})
    # the pair no narrower than the search's low, so that its gm2_quarter can be drawn
    pair_least = {name: max(least_finger, lf.get(name, 0), least.get("search_least_finger_um", {}).get(name, 0))
                  for name in ("m2a", "m2b")}
    for name in ("m2a", "m2b"):
        dev[name] = _mos("nmos", w2 / NG["m2"], NG["m2"], l_min, grid, pair_least[name], units=2,
                         dummies=dev[name].get("dummies", 1))
    for name in ("mp1", "mp2"):
        dev[name] = _mos("pmos", w_mp / NG["mp"], NG["mp"], l_min, grid, max(least_finger, lf.get(name, 0)))
    dev["mtail"] = _mos("nmos", w_tail / NG["mtail"], NG["mtail"], l_min, grid, max(least_finger, lf.get("mtail", 0)))
    design = {"kit": kit.name, "cell": f"tia_{kit.name}",
              "about": "Pre-design of saunter size tia from the gm/ID tables; sizes on the kit's grid.",
              "devices": {name: dev[name] for name in committed["devices"]}}
    estimates = {
        "m1_vgs_v": m1["vgs"], "m1_gm_id": m1["gm_id"], "m1_id_a": i1, "m1_gm_s": gm1,
        "r_load_ohm": r_load, "ro_ohm": ro, "rf1_ohm": rf1, "rf2_ohm": rf2, "gm2_s": gm2,
        "gm2_rf2": x, "zt_ohm": theory.zt_ohm(gm1, ro, rf1, rf2, gm2),
        "zin_ohm": theory.zin_ohm(gm1, ro, rf1, rf2, gm2), "cin_f": cin, "cl_f": cl, "cf_f": cf,
        "pair_id_a": i2, "resistor_low_corner": low, "resistor_low_ratio": spread[low],
        "gm2_largest_corner": fast, "rf1_l_um_drawn": rf1_l, "rf1_ohm_drawn": _res_ohm(kit, rf1_w, rf1_l),
        "table_tt": f"{tt['command']} ({tt['date']}, ngspice {tt['ngspice']})",
    }
    return design, estimates


# --- closed forms against ngspice on one netlist ------------------------------------------------

def resistor_params(design, names=("rl", "rf1", "rf2")):
    """{NAME_w, NAME_l, NAME_bars: size} of the resistors, for the op decks' copies of them, in the
    kit's instance unit."""
    kit = kits.kit(design["kit"])
    d = design["devices"]
    out = {f"{name}_{key}": kit.length(d[name][key + "_um"]) for name in names for key in ("w", "l")}
    out.update({f"{name}_bars": d[name].get("parallel", 1) for name in names})
    return out


def simulate(kit, design, cell_file, folder, corner="tt"):
    """(operating-point figures, ac-bench figures) of the netlist cell_file at corner."""
    params = resistor_params(design)
    try:
        op = sim.run(DECKS / f"smallsig_{kit.name}.sp", corner, kit=kit.name, cells=[cell_file], folder=folder,
                     params=params)
        ac = sim.run(kits.ROOT / "benches" / kit.name / "ac.sp", corner, kit=kit.name, cells=[cell_file], folder=folder)
    except sim.SimError as error:
        raise BadInput(str(error)) from None
    for result, name in ((op, "op deck"), (ac, "ac bench")):
        if result.failed:
            raise BadInput(f"the {name} at {corner} failed to measure {', '.join(result.failed)}; see {result.log}")
    return op, ac


def small_signal(op):
    """(r_load, Ro, gm1, gm2, Rf1, Rf2, mirror gain) from the op deck's figures."""
    r_load = (op["vdd_v"] - op["vout_v"]) / op["hdr_id"]
    ro = 1.0 / (1.0 / r_load + op["m1_gds"] + op["m2b_gds"] + op["mp2_gds"])
    # (4.30) with the mirror's small-signal gain on m2a's side: (4.31) says the output
    # resistances of the pair and the mirror lower gm2
    mirror = op["mp2_gm"] / (op["mp1_gm"] + op["mp1_gds"] + op["m2a_gds"])
    gm2 = (op["m2a_gm"] * mirror + op["m2b_gm"]) / 2
    return r_load, ro, op["m1_gm"], gm2, op["rf1_ohm"], op["rf2_ohm"], mirror


def lumps(op, cpd, cload):
    """(Cin, Cl, Cf) of the two-pole model (section 4.2.1) from the op deck's device figures."""
    cin = cpd + op["m1_cgs"]
    cl = cload + op["m1_cdd"] + op["m2b_cdd"] + op["mp2_cdd"] + op["m2a_cgg"] + op["hold_cdd"]
    return cin, cl, op["m1_cgd"]


def second_order(op, cpd, cload):
    """w0 (rad/s) and Q by (4.28) and (4.29) from the op deck's small-signal figures."""
    _, ro, gm1, gm2, rf1, rf2, _ = small_signal(op)
    cin, cl, cf = lumps(op, cpd, cload)
    return theory.second_order(gm1, ro, rf1 + rf2, cin, cl, cf, gm2, rf2)


def closed_forms(op, ac, cpd, cload, temp_c=27.0):
    """{figure: (closed form, ngspice value or None)} for one netlist's operating point."""
    r_load, ro, gm1, gm2, rf1, rf2, mirror = small_signal(op)
    rf = rf1 + rf2
    zt = theory.zt_ohm(gm1, ro, rf1, rf2, gm2)
    zin = theory.zin_ohm(gm1, ro, rf1, rf2, gm2)
    cin_pole = theory.miller_cin_f(cpd, op["m1_cgs"], op["m1_cgd"], zt / zin)
    w0, q = second_order(op, cpd, cload)
    cin, cl, cf = lumps(op, cpd, cload)
    bw_hz = ac["bw_ghz"] * 1e9
    noise = theory.input_noise_a_rms(rf, gm1, op["m1_sid"], r_load, cpd + op["m1_cgs"] + op["m1_cgd"], bw_hz, temp_c)
    return {
        "zt_ohm": (zt, op["zt_ohm"]),
        "zin_ohm": (zin, op["zin_ohm"]),
        "input_pole_ghz": (theory.input_pole_hz(zin, cin_pole) / 1e9, ac["bw_ghz"]),
        "two_pole_bw_ghz": (theory.two_pole_bw_hz(w0, q) / 1e9, ac["bw_ghz"]),
        "peak_db": (theory.peaking_db(q), ac["peak_db"]),
        "noise_ua": (noise * 1e6, ac["in_rms_ua"]),
        "q": (q, None),
        "f0_ghz": (w0 / 2 / math.pi / 1e9, None),
        "gm2_over_zeroing": (gm2 / theory.gm2_zero_s(ro, rf1, rf2), None),
        "r_out_to_in_ohm": (theory.r_out_to_in_ohm(rf1, rf2, gm2), None),
        "r_in_to_out_ohm": (theory.r_in_to_out_ohm(rf1, rf2), None),
        "ro_ohm": (ro, None), "gm1_s": (gm1, None), "gm2_s": (gm2, None), "mirror_gain": (mirror, None),
        "cin_pole_f": (cin_pole, None), "cl_f": (cl, None), "cf_f": (cf, None),
    }


def print_table(title, forms):
    print(title)
    print(f"  {'figure':<20} {'closed form':>12} {'ngspice':>12} {'ratio':>7}")
    for name, (cf, ng) in forms.items():
        ratio = f"{cf / ng:7.3f}" if ng not in (None, 0) else f"{'-':>7}"
        if name == "peak_db" and ng is not None and abs(ng) < 0.01:
            ratio = f"{'-':>7}"      # the ratio of two figures near 0 dB says nothing
        ngs = f"{ng:12.4g}" if ng is not None else f"{'-':>12}"
        print(f"  {name:<20} {cf:12.4g} {ngs} {ratio}")


# --- the command -------------------------------------------------------------------------------

def _inside(path, folder):
    try:
        Path(path).resolve().relative_to(Path(folder).resolve())
        return True
    except ValueError:
        return False


SCORE_NAMES = {"bw": "bw_ghz", "bw_ratio": "bw_ratio"}


def parse_score(text):
    """'bw', 'bw_ratio' or 'bw,bw_ratio' -> the figures of search.SCORES."""
    names = [word.strip() for word in text.split(",")]
    if not names or len(names) > 2 or len(set(names)) != len(names) or any(n not in SCORE_NAMES for n in names):
        raise BadInput(f"--score {text!r}: give bw, bw_ratio, or two of them separated by a comma")
    return tuple(SCORE_NAMES[n] for n in names)


def parse_floors(items):
    """['bw_ratio=1.2', ...] -> {figure: least value}; each figure once, a positive number."""
    floors = {}
    for item in items:
        m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*", item, re.I)
        if not m or m[1] not in SCORE_NAMES or float(m[2]) <= 0:
            raise BadInput(f"--floor {item!r}: give FIGURE=VALUE with FIGURE bw or bw_ratio and VALUE positive, "
                           f"e.g. bw_ratio=1.2")
        figure = SCORE_NAMES[m[1]]
        if figure in floors:
            raise BadInput(f"--floor {item!r}: {m[1]} has a floor already")
        floors[figure] = float(m[2])
    return floors


def parse_vary(items, design, kit):
    """['rt.l_um=0.5:4', ...] -> search entries (name, key, low, high, step) on the kit's grid."""
    out = []
    for item in items:
        m = re.fullmatch(r"\s*(\w+)\.(\w+)\s*=\s*([\d.]+)\s*:\s*([\d.]+)\s*", item)
        if not m:
            raise BadInput(f"--vary {item!r}: give DEVICE.KEY=LOW:HIGH, e.g. rt.l_um=0.5:4")
        name, key, low, high = m[1], m[2], float(m[3]), float(m[4])
        members = search.GROUPS.get(name, (name,))
        if key not in search.VARY_KEYS:
            raise BadInput(f"--vary {item!r}: KEY must be one of {', '.join(search.VARY_KEYS)}")
        if any(member not in design["devices"] for member in members):
            raise BadInput(f"--vary {item!r}: the design has no device {name}")
        if any(member not in search.param_devices(design) for member in members):
            raise BadInput(f"--vary {item!r}: the search's netlist keeps {name}'s size fixed; it varies "
                           f"{', '.join(search.param_devices(design))}")
        mos = design["devices"][members[0]].get("kind") in sizes.MOS_KINDS
        if (key == "finger_um" and not mos) or (key == "w_um" and mos):
            raise BadInput(f"--vary {item!r}: finger_um is for a MOS device, w_um for a resistor")
        if not 0 < low < high or not all(sizes.on_grid(v, kit.grid_um) for v in (low, high)):
            raise BadInput(f"--vary {item!r}: LOW under HIGH, both positive and on the {kit.grid_um * 1000:g} nm grid")
        out.append((name, key, low, high, kit.grid_um))
    return out


def add_parser(commands):
    size = commands.add_parser("size", help="size a block", description="Size a block: tia (ctle comes later).")
    blocks = size.add_subparsers(dest="block", metavar="BLOCK", required=True)
    p = blocks.add_parser(
        "tia", help="pre-design the TIA from the tables and compare each closed form with ngspice",
        description="Pre-design the TIA from the gm/ID tables (or take --start), write DIR/tia.json and "
        "DIR/tia_KIT.spice, simulate them at tt and print each closed form beside its ngspice value.")
    p.add_argument("--kit", required=True, help="sg13g2 or sky130")
    p.add_argument("--cpd", default="150f", help="photodiode capacitance, e.g. 150f (default)")
    p.add_argument("--cload", default="50f", help="output load, e.g. 50f (default)")
    p.add_argument("--zt", default="54dB", help="transimpedance to hold at every corner, e.g. 54dB or 501ohm (default 54dB)")
    p.add_argument("--start", metavar="JSON", help="a sizing file to compare instead of the pre-design")
    p.add_argument("--trials", type=int, default=60, help="search trials by count (default 60; 0: no search)")
    p.add_argument("--batch", type=int, default=10, help="trials per batch, one ngspice process per corner (default 10)")
    p.add_argument("--seed", type=int, default=1, help="the sampler's seed (default 1)")
    p.add_argument("--jobs", type=int, default=2, help="corners run at once (default 2)")
    p.add_argument("--corners", metavar="NAMES", help="corners of the search (default: every corner of the specification)")
    p.add_argument("--score", default="bw", metavar="FIGURES",
                   help="what the search maximises, the least over the corners of: bw, bw_ratio, or both as "
                        "bw,bw_ratio (two objectives; the written design is the feasible trial with the greatest "
                        "first one) (default bw)")
    p.add_argument("--floor", action="append", default=[], metavar="FIGURE=VALUE",
                   help="a constraint on the least over the corners, e.g. bw_ratio=1.2; may be repeated")
    p.add_argument("--pick", type=int, metavar="TRIAL",
                   help="write this trial of the search (it must meet every row with its margin and every floor) "
                        "instead of the one with the greatest first score figure")
    p.add_argument("--vary", action="append", default=[], metavar="DEVICE.KEY=LOW:HIGH",
                   help="search one more size, or the same one over other bounds: KEY l_um, finger_um (MOS) or w_um (resistor) "
                        "(m2, mp and mtail name the pair, the mirror and the tail), e.g. rt.l_um=0.5:4; may be repeated")
    p.add_argument("--out", metavar="DIR", help="folder for tia.json and tia_KIT.spice (default build/size/KIT)")
    p.add_argument("--force", action="store_true", help="replace DIR/tia.json; needed for designs/KIT")
    p.add_argument("--keep", action="store_true",
                   help="keep the run folder under build/sim when the command fails (it is removed otherwise)")
    p.set_defaults(run=run)


def run(args):
    kit = kits.kit(args.kit)
    cpd, cload, zt = farad(args.cpd, "--cpd"), farad(args.cload, "--cload"), ohm(args.zt, "--zt")
    if args.trials < 0 or args.batch < 1 or args.jobs < 1:
        raise BadInput(f"--trials {args.trials}, --batch {args.batch}, --jobs {args.jobs}: trials 0 or more, "
                       f"batch and jobs 1 or more")
    if args.pick is not None and not 0 <= args.pick < args.trials:
        raise BadInput(f"--pick {args.pick}: a trial of the search, 0 to {args.trials - 1}")
    score, floors = parse_score(args.score), parse_floors(args.floor)
    template = netlist.TEMPLATES / f"tia_{kit.name}.spice.j2"
    if not template.exists():
        raise BadInput(f"kit {kit.name}: no netlist template {template.name} yet; sizing needs one")
    kit.folder      # PDK_ROOT and the kit, before anything runs
    out = Path(args.out or kits.ROOT / "build" / "size" / kit.name)
    designs = kits.ROOT / "designs"
    into_designs = _inside(out, designs)
    if into_designs and not args.force:
        raise BadInput(f"--out {args.out}: designs/ holds the signed-off sizing; it is written only with --force")
    if into_designs and out.resolve() != (designs / kit.name).resolve():
        raise BadInput(f"--out {args.out}: the only folder of designs/ for kit {kit.name} is designs/{kit.name}")
    if out.exists() and not out.is_dir():
        raise BadInput(f"--out {out}: is not a folder")
    target = out / "tia.json"
    if target.exists() and not args.force:
        raise BadInput(f"{target} exists; give --force to replace it")

    # the start, the search's options and the corners, all before any simulation
    committed_path = designs / kit.name / "tia.json"
    if args.start:
        _, start = netlist.load(args.start, kit.name, "--start")
        netlist.render_data(start, source=args.start)
        _differing_packages(start, args.start)
    _, committed = netlist.load(committed_path)
    parse_vary(args.vary, start if args.start else committed, kit)
    all_corners = kits.corners(kit.name)
    names = args.corners.split(",") if args.corners else list(all_corners)
    for name in names:
        if name not in all_corners:
            raise BadInput(f"--corners {args.corners}: kit {kit.name} has no corner {name!r}; its corners: "
                           f"{', '.join(all_corners)}")
    if "tt" not in names:
        raise BadInput(f"--corners {args.corners}: tt is needed for the closed forms")
    if len(set(names)) != len(names):
        raise BadInput(f"--corners {args.corners}: a corner is named twice")

    work = Path(tempfile.mkdtemp(prefix="size_tia_", dir=_build_sim()))
    try:
        status = _size(kit, args, cpd, cload, zt, start if args.start else None, committed, names, work,
                       out, target, into_designs, score, floors)
    except BaseException:
        if not args.keep:
            shutil.rmtree(work, ignore_errors=True)
        raise
    if status and not args.keep:
        shutil.rmtree(work, ignore_errors=True)
    return status


def packages():
    """{package: installed version} of the packages a seeded search depends on."""
    found = {}
    for name in SEARCH_PACKAGES:
        try:
            found[name] = importlib.metadata.version(name)
        except importlib.metadata.PackageNotFoundError:
            found[name] = None
    return found


def _differing_packages(design, source):
    """Say when the packages that wrote a sizing file's search differ from the installed ones."""
    recorded = design.get("size_tia", {}).get("packages")
    if not recorded:
        return
    now = packages()
    differ = [f"{name} {recorded.get(name)} (installed {now.get(name)})" for name in SEARCH_PACKAGES
              if recorded.get(name) != now.get(name)]
    if differ:
        print(f"size tia: {source} was written with {', '.join(differ)}; a search from it may take other "
              f"trials than the one that wrote it", file=sys.stderr)


def _size(kit, args, cpd, cload, zt, start, committed, names, work, out, target, into_designs, score, floors):
    if start is not None:
        design = {k: v for k, v in start.items() if k != "size_tia"}
        estimates, origin = {}, f"start file {args.start}"
    else:
        design, estimates = predesign(kit, cpd, cload, zt, committed, work)
        origin = "pre-design"
    sizes.check(design, "the pre-design" if start is None else args.start)
    searched = None
    status = 0
    if args.trials:
        searched = _search(kit, design, names, args, work)
        if searched["best"] is None:
            status = 1
        else:
            design = searched["best"]
            design["about"] = "Result of saunter size tia's search; its command line is size_tia.command."
            origin = f"search from the {origin}"
    design_file = work / "tia.json"
    design_file.write_text(json.dumps(design, indent=2) + "\n")
    cell, text = netlist.render(design_file)
    cell_file = work / f"{cell}.spice"
    cell_file.write_text(text)
    c = kits.corner(kit.name, "tt")
    # the benches take cpd and cload from the specification's corner, so the closed forms do too
    cpd_tt, cload_tt = dict(c.params).get("cpd", cpd), dict(c.params).get("cload", cload)
    if abs(cpd_tt - cpd) > 1e-18 or abs(cload_tt - cload) > 1e-18:
        print("size tia: the benches run at the specification's cpd and cload; --cpd and --cload set the "
              "pre-design only", file=sys.stderr)
    op, ac = simulate(kit, design, cell_file, work)
    forms = closed_forms(op, ac, cpd_tt, cload_tt, c.temp)
    print_table(f"{kit.name} {origin} at tt: closed forms from the operating point of {cell}.spice against ngspice", forms)

    record = dict(design)
    record["size_tia"] = {
        "command": "saunter " + " ".join(sys.argv[1:]),
        "origin": origin, "trials": args.trials, "seed": args.seed, "batch": args.batch,
        "score": list(score), "floors": floors, "vary": list(args.vary), "pick": args.pick,
        "packages": packages(),
        "targets": {"cpd_f": cpd, "cload_f": cload, "zt_ohm": zt},
        "predesign": estimates,
        "closed_form_tt": {k: v[0] for k, v in forms.items()},
        "ngspice_tt": {"zt_dbohm": ac["zt_dbohm"], "bw_ghz": ac["bw_ghz"], "peak_db": ac["peak_db"],
                       "in_rms_ua": ac["in_rms_ua"], "overshoot_pct": ac["overshoot_pct"],
                       "zt_ohm": op["zt_ohm"], "zin_ohm": op["zin_ohm"]},
    }
    if searched:
        record["size_tia"].update({k: v for k, v in searched.items() if k != "best"})
        record["size_tia"]["ngspice_processes"] = searched["ngspice_processes"] + 2   # and the op and ac runs at tt
    if status:
        print("size tia: no trial met every row with its margin, or the best one missed the settle row; "
              "nothing written", file=sys.stderr)
        return status
    out.mkdir(parents=True, exist_ok=True)
    if not into_designs:
        netlist.write_atomic(out / cell_file.name, text)
    netlist.write_atomic(target, json.dumps(record, indent=2) + "\n")
    print(f"wrote {target}" + ("" if into_designs else f" and {out / cell_file.name}"))
    return 0


FAULTS = (("rf1_half", "zt_dbohm"), ("gm2_quarter", "bw_ghz"))


def fault_edits(design, kit):
    """{fault: the design as its script edits it, or the one-line reason the builds refuse it}."""
    out = {}
    for name, edited in (("rf1_half", search.rf1_half(design)), ("gm2_quarter", search.gm2_quarter(design, kit.grid_um))):
        try:
            sizes.check(edited, name)
            out[name] = edited
        except sizes.SizeError as error:
            out[name] = f"refused: {error}"
    return out


def fault_figures(runner, designs, kit, names):
    """[{fault: (least figure, corner) or the refusal text}] for each design.

    A batch shares one netlist's devices, and rf1_half on SKY130 adds a resistor bar, so the
    edits run in one batch for each set of devices they render to.
    """
    edits = [fault_edits(d, kit) for d in designs]
    out = [{name: e[name] for name, _ in FAULTS if isinstance(e[name], str)} for e in edits]
    batches = {}
    for i, e in enumerate(edits):
        for name, _ in FAULTS:
            if not isinstance(e[name], str):
                devices = tuple(re.findall(r"(?m)^x(\S+)", netlist.render_data(e[name])[1]))
                batches.setdefault(devices, []).append((i, name, e[name]))
    for batch in batches.values():
        _, text = netlist.render_data(batch[0][2])
        results = runner.run([d for _, _, d in batch], text)
        for k, (i, name, _) in enumerate(batch):
            try:
                out[i][name] = search.worst({c: results[c][k] for c in names}, dict(FAULTS)[name], "min")
            except BadInput as error:
                out[i][name] = f"failed: {error}"
    return out


def _fault_text(value, unit):
    return value if isinstance(value, str) else f"{value[0]:.3f} {unit} at {value[1]}"


def _search(kit, start, names, args, work):
    """The search, its Pareto table with what the two sizing faults leave, and the enable bench
    on the written design."""
    score, floors, extra = parse_score(args.score), parse_floors(args.floor), parse_vary(args.vary, start, kit)
    best, trials, runner, feasible = search.run_search(kit, start, names, args.trials, args.batch, args.seed,
                                                       args.jobs, work, score, floors, extra)
    runs = work.resolve()
    out = {"corners": names, "trials_log": trials, "best": None, "search_processes": runner.processes,
           "runs": str(runs.relative_to(kits.ROOT)) if runs.is_relative_to(kits.ROOT) else str(runs)}
    states = [t["state"] for t in trials]
    print(f"search: {len(trials)} trials, {states.count('scored')} scored, {states.count('rejected')} rejected, "
          f"{states.count('failed')} failed, {len(feasible)} meet every row with its margin"
          + (f" and the floors {', '.join(f'{k} {v:g}' for k, v in floors.items())}" if floors else "")
          + f"; {runner.processes} ngspice processes in batches of {args.batch}")
    if args.pick is not None:
        picked = [(d, pc) for d, pc, entry in feasible if entry["trial"] == args.pick]
        if not picked:
            print(f"size tia: trial {args.pick} of the search is not one that meets every row with its margin "
                  f"and every floor", file=sys.stderr)
        best = picked[0] if picked else None
    if best is None:
        out["ngspice_processes"] = runner.processes
        return out
    design, per_corner = best
    shown = (*search.NEEDED, "bw_ratio")
    print(f"  {'corner':<14} " + " ".join(f"{name:>13}" for name in shown))
    for corner in names:
        print(f"  {corner:<14} " + " ".join(f"{per_corner[corner][name]:13.4g}" if per_corner[corner].get(name) is not None
                                            else f"{'failed':>13}" for name in shown))
    bw, at = search.worst(per_corner, "bw_ghz", "min")
    # bw_ratio is a stretch figure: a trial is feasible without it unless it is scored or floored
    ratio, ratio_at = (search.worst(per_corner, "bw_ratio", "min") if search.least(per_corner, "bw_ratio")
                       else (None, None))
    print(f"  worst-corner bandwidth {bw:.3f} GHz at {at}; least bw_ratio "
          + (f"{ratio:.3f} at {ratio_at}" if ratio else "failed at some corner"))

    # Pareto table of the feasible trials, each with what the two sizing faults would leave
    rows = [dict(entry, design=d, per_corner=pc) for d, pc, entry in feasible if entry["least_bw_ratio"]]
    front = search.pareto([dict(r, bw_ghz=r["least_bw_ghz"], bw_ratio=r["least_bw_ratio"]) for r in rows])
    figures = fault_figures(runner, [r["design"] for r in front], kit, names)
    print("  Pareto table of the feasible trials, worst-corner bw against worst-corner bw_ratio:")
    print(f"  {'trial':>5} {'bw (GHz)':>9} {'bw_ratio':>8} {'zt (dBohm)':>10}  rf1_half leaves zt; gm2_quarter leaves bw")
    pareto_record = []
    for row, fault in zip(front, figures):
        zt, zt_at = search.worst(row["per_corner"], "zt_dbohm", "min")
        mark = "*" if row["design"] is design else " "
        print(f" {mark}{row['trial']:>5} {row['bw_ghz']:9.3f} {row['bw_ratio']:8.3f} {zt:10.2f}  "
              f"{_fault_text(fault['rf1_half'], 'dBohm')}; {_fault_text(fault['gm2_quarter'], 'GHz')}")
        pareto_record.append({
            "trial": row["trial"], "bw_ghz": row["bw_ghz"], "bw_ratio": row["bw_ratio"], "zt_dbohm": zt,
            "zt_corner": zt_at, "written": row["design"] is design,
            "sizes": dict(zip((f"{n}_{k}" for n, k, *_ in search.entries(kit, extra)),
                              search.point_of(row["design"], kit, extra))),
            **{name: (value if isinstance(value, str) else {dict(FAULTS)[name]: value[0], "corner": value[1]})
               for name, value in fault.items()}})
    written = next(r for r in pareto_record if r["written"]) if any(r["written"] for r in pareto_record) else None
    if written is None:
        # the written design ties a front member; its faults are taken alone
        fault = fault_figures(runner, [design], kit, names)[0]
        written = {name: (value if isinstance(value, str) else {dict(FAULTS)[name]: value[0], "corner": value[1]})
                   for name, value in fault.items()}
    spec = search.limits(kit)
    print(f"  the written design (*): rf1_half would leave {_fault_text(_pair(written['rf1_half'], 'zt_dbohm'), 'dBohm')} "
          f"(row: at least {spec['zt_dbohm'][1]:g}); gm2_quarter would leave "
          f"{_fault_text(_pair(written['gm2_quarter'], 'bw_ghz'), 'GHz')} (row: at least {spec['bw_ghz'][1]:g})")

    # the enable bench, once, on the written design
    _, text = netlist.render_data(design)
    cell_file = work / f"tia_{kit.name}_best.spice"
    cell_file.write_text(text)
    settle = {}
    for corner in names:
        try:
            got = sim.run(kits.ROOT / "benches" / kit.name / "enable.sp", corner, kit=kit.name, cells=[cell_file],
                          folder=work)
        except sim.SimError as error:
            raise BadInput(f"enable bench at {corner}: {error}") from None
        settle[corner] = got.get("settle_ns")
    runner.processes += len(names)
    worst_settle = max((v, c) for c, v in settle.items() if v is not None) if all(settle.values()) else (None, None)
    settle_limit = spec["settle_ns"][1]
    print(f"  enable bench: settle {worst_settle[0]} ns at {worst_settle[1]} (row: at most {settle_limit:g})")
    out.update({
        "best": design if worst_settle[0] is not None and worst_settle[0] <= settle_limit else None,
        "figures_per_corner": {c: {k: per_corner[c].get(k) for k in shown} for c in names},
        "worst_bw_ghz": bw, "worst_bw_corner": at, "least_bw_ratio": ratio, "least_bw_ratio_corner": ratio_at,
        "settle_ns": settle, "pareto": pareto_record,
        "rf1_half": written["rf1_half"], "gm2_quarter": written["gm2_quarter"],
        "ngspice_processes": runner.processes,
    })
    return out


def _pair(value, figure):
    """A recorded fault figure back as (value, corner), or its refusal text."""
    return value if isinstance(value, str) else (value[figure], value["corner"])


def _build_sim():
    folder = kits.ROOT / "build" / "sim"
    folder.mkdir(parents=True, exist_ok=True)
    return folder
