#!/usr/bin/env bash
# Runs `signoff run` on the configuration of every locked limits file, then prints the
# pending list. Verdicts are signoff's own: this script reads only exit statuses and last
# lines. A limits file without a configuration fails unless signoff/pending holds the row
# block:NAME.
# Usage: tools/signoff_all.sh [PROJECT_ROOT]   (default: the current folder)
set -euo pipefail

cd "${1:-.}"
pending=signoff/pending
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# True when a line of the pending list that is no comment has the key $1 as its first word.
pending_has() {
    [[ -f $pending ]] && awk -v key="$1" '$1 !~ /^#/ && $1 == key { found = 1 } END { exit !found }' "$pending"
}

shopt -s nullglob
limits=(signoff/*.limits.toml)
failed=0
summary=()
if ((${#limits[@]} == 0)); then
    summary+=("signoff/*.limits.toml: none in $PWD")
    failed=1
fi

for file in "${limits[@]}"; do
    name=$(basename "$file" .limits.toml)
    config=signoff/$name.toml
    if [[ ! -f $config ]]; then
        if pending_has "block:$name"; then
            summary+=("$name: no $config; block:$name stands in $pending")
        else
            summary+=("$name: FAIL: no $config and no block:$name row in $pending")
            failed=1
        fi
        continue
    fi
    if ! command -v signoff >/dev/null 2>&1; then
        summary+=("$name: FAIL: the signoff command is not on PATH")
        failed=1
        continue
    fi
    echo "== signoff run -v $config"
    status=0
    # -v prints each passed item too: every row's worst figure and corner lands in the CI log.
    # The status is signoff's, or tee's if signoff's was 0 and tee failed.
    signoff run -v "$config" 2>&1 | tee "$log" || { codes=("${PIPESTATUS[@]}"); status=$((codes[0] ? codes[0] : codes[1])); }
    last=$(tail -n 1 "$log")
    summary+=("$name: exit $status: ${last:-(no output)}")
    ((status == 0)) || failed=1
done

echo "== summary"
printf '%s\n' "${summary[@]}"
echo "== $pending"
if [[ -f $pending ]]; then
    cat "$pending"
else
    echo "(no such file: no open rows)"
fi
exit "$failed"
