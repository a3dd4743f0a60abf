# CI budget

The budget is 60 minutes for `.ci/run` on 2 cores (architecture, section 13). Measured on a
fresh clone of commit 219dc4d with an empty HOME, pinned to two cores:

    d=$(mktemp -d); git clone -q . $d/c; cd $d/c
    time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

| stage | what runs | seconds |
|---|---|---|
| install | venv and `pip install -e '.[test]'` (no apt package was missing) | 42 |
| build | `saunter netlist`, KLayout layout of tia_sg13g2 | 4 |
| pytest | 64 tests: bench measures on ideal stand-ins, op and off-current checks, sat margin at 7 corners, start-up at 3 corners, netlist CLI, signoff_all rule, closed forms | 24 |
| signoff | `signoff run signoff/tia_sg13g2.toml`: drc, lvs, pex, 7 corners of op and ac, 30 mismatch samples of ac | 35 |
| whole `.ci/run` | wall clock (`time`), 2 m 2 s of CPU | 105 |

The signoff stage is short because the rows share their runs: one op and one ac run for each
corner and each mismatch sample. The SKY130 block, the enable bench (7 transients) and the
faults will add to it; each later step measures again here.
