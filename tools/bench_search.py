# ---------------------------------------------------------------------------
# bench_search.py: the search's batches against one trial a process
# ---------------------------------------------------------------------------
"""Benchmark of the search's batching: 20 trials of a kit's search space at the seven corners,
run either in batches of 10 (one ngspice process per corner per batch, sizes by alterparam and
reset: the search's way) or one trial per process. The trials are the same 20 in both modes,
drawn with a fixed seed. Two workers. `make bench-search` times each mode with /usr/bin/time;
this prints the counts.

    python tools/bench_search.py batch|single [sg13g2|sky130]
"""

import json
import random
import sys
import tempfile

from saunter import kits, netlist, search

mode = sys.argv[1]
if mode not in ("batch", "single"):
    sys.exit(f"bench_search: mode {mode!r} is not batch or single")
kit = kits.kit(sys.argv[2] if len(sys.argv) > 2 else "sg13g2")
start = json.loads((kits.ROOT / "designs" / kit.name / "tia.json").read_text())
rng = random.Random(20261221)
space = search.bounds(kit)
designs = []
for _ in range(20):
    point = []
    for entry in space:
        listed = search.choices(entry)
        if listed:
            point.append(rng.choice(listed))
        else:
            _, key, low, high, step = entry
            point.append(rng.randint(low, high) if key == "ng" else round(round(rng.uniform(low, high) / step) * step, 6))
    designs.append(search.apply(start, point, kit))
folder = kits.ROOT / "build" / "bench" / "search" / kit.name / mode
folder.mkdir(parents=True, exist_ok=True)
runner = search.Runner(kit, list(kits.corners(kit.name)), tempfile.mkdtemp(dir=folder), jobs=2)
size = 10 if mode == "batch" else 1
_, text = netlist.render_data(start)
scored = 0
for i in range(0, len(designs), size):
    results = runner.run(designs[i:i + size], text)
    for j in range(len(designs[i:i + size])):
        scored += search.judge({c: results[c][j] for c in results}, search.rows(kit))[0] == "scored"
print(f"{mode}: 20 trials x {len(runner.corners)} corners = {20 * len(runner.corners)} evaluations, "
      f"{runner.processes} ngspice processes, {scored} trials scored")
