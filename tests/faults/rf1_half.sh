#!/usr/bin/env bash
# Deliberate test bug for signoff's faults check: Rf1 at half its resistance; spec:zt must fail.
# ---------------------------------------------------------------------------
# rf1_half.sh: halve Rf1 in a copy's sizing file
# ---------------------------------------------------------------------------
# Usage: rf1_half.sh KIT [DESIGN]. The edit is by key, in DESIGN (default designs/KIT/tia.json);
# with no DESIGN named, KIT's netlist and layout are rebuilt from it.
# Where the kit draws its resistor at any width (SG13G2), the body is twice as wide with its
# length kept, which halves body and heads alike; halving the length would leave the heads. The
# SKY130 generator draws res_high_po at five widths only, so there a second equal bar is placed
# in parallel ("parallel" doubled, w and l kept).
set -euo pipefail
kit=${1:?usage: rf1_half.sh KIT [DESIGN]}
design=${2:-designs/$kit/tia.json}
python3 - "$kit" "$design" <<'PY'
import json, sys
kit, path = sys.argv[1:]
data = json.load(open(path))
rf1 = data["devices"]["rf1"]
if kit == "sky130":
    rf1["parallel"] = 2 * rf1.get("parallel", 1)
else:
    rf1["w_um"] = round(2 * rf1["w_um"], 6)
json.dump(data, open(path, "w"), indent=2)
PY
if [[ $# -lt 2 ]]; then make --no-print-directory netlists "gds-$kit"; fi
