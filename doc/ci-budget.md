# CI budget

The budget is 60 minutes for `.ci/run` on 2 cores (Architecture, section 12). Measured on a
fresh clone of commit 4b1d3f7 with an empty HOME, pinned to two cores:

    d=$(mktemp -d); git clone -q . $d/c; cd $d/c
    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

| stage | what runs | seconds |
|---|---|---|
| install | tool versions, venv and `pip install -e '.[test]'` (no apt package was missing) | 17 |
| build | `saunter netlist`, KLayout layout of tia_sg13g2, `ngspice vlnggen` of rtl/sequencer.v | 6 |
| tables | `saunter table` for both kits at seven corners each, on a small grid | 2 |
| rtl-test | Icarus bench of the sequencer, four parameter sets | 0 |
| pytest | 225 tests and 4 listed misses: bench measures on ideal stand-ins, closed forms on ideal decks and on the block, tables, drawn-size rules in netlist and layout, the search (a 20-trial run, a rejected stand-in, layouts at the ends of the space), fault scripts, the sequencer through d_cosim | 59 |
| signoff | `signoff run signoff/tia_sg13g2.toml`: drc, lvs, pex with wire resistance, 7 corners of op, ac and enable, 30 mismatch samples of ac, the faults rf1_half (layout rebuilt, 7 ac runs), gm2_quarter (its build refused) and sequencer_skip_fs (7 enable runs) | 246 |
| whole `.ci/run` | install plus `make test` (313 s) | 330 |

Within signoff, the spec check took 105 s and the faults 140 s. The SKY130 block will add to it;
each later step measures again here.
