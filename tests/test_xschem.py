# ---------------------------------------------------------------------------
# test_xschem.py: xschem symbols of the cell, netlisted and simulated
# ---------------------------------------------------------------------------
"""Each kit's symbol (views/xschem/tia_KIT.sym) is placed in a test schematic under
tests/cases/xschem/, netlisted by xschem in batch mode and simulated at tt in ngspice against
the same deck built on the cell netlist directly.

The symbol brings the cell in through spice_sym_def, so xschem must write no .subckt of its own:
ngspice keeps the first of two definitions, and an empty one would leave the block open.
Note that xschem 3.4.7 reorders @pinlist to the included .subckt when the symbol's own name
matches it, so the swapped case carries another name and writes the cell's name in its format.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from saunter import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "xschem"
KITS = ("sg13g2", "sky130")
ZT_TOLERANCE_DB = 0.01

STIMULUS = """\
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
vg2en g2en 0 {vdd}
vfs fs 0 0
iin 0 in dc 0 ac 1
cpd in 0 150f
cload out 0 50f
.control
ac dec 20 1meg 100meg
let zt_db = db(v(out))
meas ac zt_dbohm find zt_db at=10meg
.endc
"""


# ---------------------------------------------------------------------------
# Netlisting and port checks
# ---------------------------------------------------------------------------

def netlist(schematic, folder):
    """Run xschem's batch netlister from the project's root; (exit status, netlist, log)."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")

    # xschem exits 1 when HOME does not exist and crashes when it is unset, so every run gets a
    # fresh HOME with .xschem in it.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / "netlist"
    out.mkdir(exist_ok=True)

    done = subprocess.run([xschem, "-n", "-s", "-q", "-x", "-o", str(out), "--tcl", "set undo_type memory",
                           str(schematic)], cwd=ROOT, env={**os.environ, "HOME": str(home)},
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    return done.returncode, out / f"{Path(schematic).stem}.spice", done.stdout + done.stderr


def cell_ports(kit):
    text = (ROOT / "cells" / f"tia_{kit}.spice").read_text()
    match = re.search(rf"(?im)^\s*\.subckt\s+tia_{kit}\s+(.*)$", text)
    return match[1].split()


def port_faults(text, kit):
    """What keeps a symbol netlist from instancing the cell in its .subckt port order."""
    cell = f"tia_{kit}"
    faults = []

    if re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text):
        faults.append(f"xschem wrote a .subckt {cell} of its own")
    if not re.search(rf"(?im)^\s*\.include\s+\S*cells/{cell}\.spice\s*$", text):
        faults.append(f"no .include of cells/{cell}.spice")

    instances = [line.split() for line in text.splitlines() if re.match(r"(?i)x\S*\s", line)]
    if len(instances) != 1:
        return faults + [f"{len(instances)} instance lines, one expected"]
    *nodes, model = instances[0][1:]
    if model.lower() != cell:
        faults.append(f"the instance names {model}, not {cell}")
    ports = cell_ports(kit)
    if [node.upper() for node in nodes] != [port.upper() for port in ports]:
        faults.append(f"nodes {' '.join(nodes)} against ports {' '.join(ports)}")
    return faults


def zt_dbohm(deck, kit, folder):
    got = sim.run(deck, "tt", kit=kit, folder=folder)
    return got["zt_dbohm"]


# ---------------------------------------------------------------------------
# Both kits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_symbol_instances_the_cell_in_port_order(kit, tmp_path):
    status, path, log = netlist(CASES / f"tia_{kit}_top.sch", tmp_path)
    assert status == 0, log
    assert path.exists(), log
    assert port_faults(path.read_text(), kit) == []


@pytest.mark.parametrize("kit", KITS)
def test_symbol_netlist_simulates_as_the_cell(kit, tmp_path):
    status, path, log = netlist(CASES / f"tia_{kit}_top.sch", tmp_path)
    assert status == 0 and path.exists(), log

    through_symbol = f"* zt of tia_{kit} through its xschem symbol\n.include {path}\n{STIMULUS}.end\n"
    direct = (f"* zt of tia_{kit} on the cell netlist\n.include {ROOT / 'cells' / f'tia_{kit}.spice'}\n"
              f"xdut in out ref en fs g2en vdd vss tia_{kit}\n{STIMULUS}.end\n")
    symbol_zt = zt_dbohm(through_symbol, kit, tmp_path)
    direct_zt = zt_dbohm(direct, kit, tmp_path)

    print(f"{kit}: zt {symbol_zt:.4f} dBohm through the symbol, {direct_zt:.4f} dBohm direct")
    assert symbol_zt == pytest.approx(direct_zt, abs=ZT_TOLERANCE_DB)


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

def test_swapped_pins_are_rejected(tmp_path):
    status, path, log = netlist(CASES / "tia_sg13g2_swapped_top.sch", tmp_path)
    assert status == 0 and path.exists(), log

    faults = port_faults(path.read_text(), "sg13g2")
    assert len(faults) == 1
    assert faults[0].startswith("nodes OUT IN REF"), faults


def test_xschem_reorders_the_pins_of_a_symbol_named_after_the_cell(tmp_path):
    # The same swap in a symbol called tia_sg13g2.sym: xschem takes the order of the included
    # .subckt, so the netlist is right and the swap does not show.
    swapped = (CASES / "tia_sg13g2_swapped.sym").read_text()
    symbol = tmp_path / "tia_sg13g2.sym"
    symbol.write_text(swapped.replace('format="@name @pinlist tia_sg13g2"', 'format="@name @pinlist @symname"'))
    schematic = tmp_path / "renamed_top.sch"
    schematic.write_text((CASES / "tia_sg13g2_swapped_top.sch").read_text()
                         .replace("tests/cases/xschem/tia_sg13g2_swapped.sym", str(symbol)))

    status, path, log = netlist(schematic, tmp_path)
    assert status == 0 and path.exists(), log
    assert port_faults(path.read_text(), "sg13g2") == []


def test_missing_symbol_fails_netlisting(tmp_path):
    schematic = tmp_path / "missing_top.sch"
    schematic.write_text((CASES / "tia_sg13g2_top.sch").read_text()
                         .replace("views/xschem/tia_sg13g2.sym", "views/xschem/tia_absent.sym"))

    status, path, log = netlist(schematic, tmp_path)
    assert status != 0
    text = path.read_text() if path.exists() else ""
    assert "IS MISSING" in text
    assert "0 instance lines, one expected" in port_faults(text, "sg13g2")
