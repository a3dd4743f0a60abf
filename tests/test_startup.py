"""Start-up of each kit's cell from 0 V (second review, case 2: a bias that starts late or never).

The cell has no reference with a zero-current state: the gm2 pair is biased at M1's gate
voltage. The shortest run that shows it: every node at 0 V, EN rising at 1 ns, and the supply
current must come within 1 % of its enabled operating-point value (op.sp's idd_ma, a DC
solution, so the final value is not taken from the transient alone) and stay there.
"""

from pathlib import Path

import pytest

from saunter import sim

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"sg13g2": ROOT / "tests/cases/benches/startup.sp", "sky130": ROOT / "tests/cases/benches/startup_sky130.sp"}
START_NS = 5.0


@pytest.mark.parametrize("kit", list(DECKS))
@pytest.mark.parametrize("corner", ["tt", "ss_hot_rhigh", "ff_cold_rlow"])
def test_supply_current_settles_after_enable(kit, corner, tmp_path):
    cell = ROOT / "cells" / f"tia_{kit}.spice"
    if not cell.exists():
        pytest.fail(f"{cell} is missing: run `make netlists` first")
    got = sim.run(DECKS[kit], corner, kit=kit, cells=[cell], folder=tmp_path)
    op = sim.run(ROOT / "benches" / kit / "op.sp", corner, kit=kit, cells=[cell], folder=tmp_path)
    assert got["idd_end_ma"] == pytest.approx(op["idd_ma"], rel=0.01)
    assert 0 < got["start_ns"] < START_NS, f"supply current settles {got['start_ns']:.2f} ns after EN at {corner}"
