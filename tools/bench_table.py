"""Benchmark of `saunter table`: the default sweep of a kit at every corner, run either as one
ngspice process per corner (the command's way: lengths by alterparam and reset) or as one
process per corner and length (models read again for every length). Two workers, one ngspice
thread each. `make bench-table` times each mode with /usr/bin/time; this prints the counts.

    python tools/bench_table.py corner|per-l KIT
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from saunter import kits, table

mode, kit_name = sys.argv[1], sys.argv[2]
if mode not in ("corner", "per-l"):
    sys.exit(f"bench_table: mode {mode!r} is not corner or per-l")
kit = kits.kit(kit_name)
found = kits.corners(kit_name)
out = kits.ROOT / "build" / "bench" / "table" / kit_name / mode
vgs = table.parse_range(f"0.1:{kit.vdd:g}:0.025", "--vgs", 0.025, kit.vdd)
vds = table.parse_range(f"0.05:{kit.vdd:g}:0.05", "--vds", 0.05, kit.vdd)
lengths = table.parse_lengths(table.DEFAULT_L_UM[kit_name], kit)
if mode == "corner":
    jobs = [(name, lengths, out / name) for name in found]
else:
    jobs = [(name, (l_um,), out / f"{name}_l{index}") for name in found for index, l_um in enumerate(lengths)]
with ThreadPoolExecutor(max_workers=2) as pool:
    list(pool.map(lambda job: table.run_corner(kit, found[job[0]], job[1], vgs, vds, job[2]), jobs))
loads = sum(table.model_loads((folder / "deck.log").read_text()) for _, _, folder in jobs)
points = len(found) * len(lengths) * len(vgs) * len(vds)
print(f"{kit_name} {mode}: {len(jobs)} ngspice processes, {loads} model loads, {points} bias points per device")
