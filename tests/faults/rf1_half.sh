#!/usr/bin/env bash
# Deliberate test bug for signoff's faults check: Rf1 at half its resistance.
# It edits the copy's sizing file by key and rebuilds netlist and layout; spec:zt must fail.
# Doubling rf1's body width with its length kept halves body and heads alike (0.50x); halving
# the length would leave the heads (about 0.67x) and can fall under the layout's least length.
set -euo pipefail
design=${1:-designs/sg13g2/tia.json}
python3 - "$design" <<'PY'
import json, sys
path = sys.argv[1]
data = json.load(open(path))
rf1 = data["devices"]["rf1"]
rf1["w_um"] = round(2 * rf1["w_um"], 6)
json.dump(data, open(path, "w"), indent=2)
PY
if [[ $# -eq 0 ]]; then make --no-print-directory netlists gds; fi
