#!/usr/bin/env bash
# Deliberate test bug for signoff's faults check: the gm2 pair at a quarter of its width; spec:bw must fail.
# ---------------------------------------------------------------------------
# gm2_quarter.sh: quarter the gm2 pair in a copy's sizing file
# ---------------------------------------------------------------------------
# Usage: gm2_quarter.sh KIT [DESIGN]. The edit is by key, in DESIGN (default designs/KIT/tia.json);
# with no DESIGN named, KIT's netlist and layout are rebuilt from it.
# ng and units stay; each finger becomes a quarter of its width, rounded to the kit's grid. The
# search keeps the pair's fingers at four times the layout's least or more (kits.py), so the
# quarter pair can always be drawn.
set -euo pipefail
kit=${1:?usage: gm2_quarter.sh KIT [DESIGN]}
design=${2:-designs/$kit/tia.json}
python3 - "$kit" "$design" <<'PY'
import json, sys
kit, path = sys.argv[1:]
grid = {"sg13g2": 0.005, "sky130": 0.01}[kit]
data = json.load(open(path))
for name in ("m2a", "m2b"):
    dev = data["devices"][name]
    finger = round(dev["w_um"] / dev["ng"] / 4 / grid) * grid
    dev["w_um"] = round(finger * dev["ng"], 6)
json.dump(data, open(path, "w"), indent=2)
PY
if [[ $# -lt 2 ]]; then make --no-print-directory netlists "gds-$kit"; fi
