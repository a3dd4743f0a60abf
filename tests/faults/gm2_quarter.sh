#!/usr/bin/env bash
# Deliberate test bug for signoff's faults check: the gm2 pair at a quarter of its width.
# It edits the copy's sizing file by key and rebuilds netlist and layout; spec:bw must fail.
# ng and units stay; each finger becomes a quarter of its width, rounded to the 5 nm grid. The
# search keeps the pair's fingers at 2.0 um or more (kits.py), so a quarter is at least 0.5 um,
# the layout's least pair finger.
set -euo pipefail
design=${1:-designs/sg13g2/tia.json}
python3 - "$design" <<'PY'
import json, sys
path = sys.argv[1]
data = json.load(open(path))
for name in ("m2a", "m2b"):
    dev = data["devices"][name]
    finger = round(dev["w_um"] / dev["ng"] / 4 / 0.005) * 0.005
    dev["w_um"] = round(finger * dev["ng"], 6)
json.dump(data, open(path, "w"), indent=2)
PY
if [[ $# -eq 0 ]]; then make --no-print-directory netlists gds; fi
