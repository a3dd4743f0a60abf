# CI budget

The budget is 60 minutes for `.ci/run` on 2 cores (Architecture, section 12). It was measured on
a fresh clone of commit e89e7e9 with an empty HOME, pinned to two cores, while a layout probe ran
on three other cores of the same 8-core machine:

    d=$(mktemp -d); git clone -q . $d/c; cd $d/c
    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

The seconds of each stage are given below.

| stage | what runs | seconds |
|---|---|---|
| install | tool versions, venv and `pip install -e '.[test]'` (no apt package was missing) | 34 |
| build | `saunter netlist`, KLayout layout of tia_sg13g2, `ngspice vlnggen` of rtl/sequencer.v | 17 |
| tables | `saunter table` for both kits at seven corners each, on a small grid | 4 |
| rtl-test | Icarus bench of the sequencer, four parameter sets | 0 |
| pytest | 252 tests and 3 listed misses: bench measures on ideal stand-ins, closed forms on ideal decks and on the block, the two-pole fit and the study at tt, tables, drawn-size rules in netlist and layout, the search (a 20-trial run, a rejected stand-in, layouts at the ends of the space, gm2_quarter built at the search's low), fault scripts, the sequencer through d_cosim | 138 |
| signoff | `signoff run signoff/tia_sg13g2.toml`: drc, lvs, pex with wire resistance, 7 corners of op, ac and enable, 30 mismatch samples of ac, the faults rf1_half and gm2_quarter (each with netlist and layout rebuilt and 7 ac runs) and sequencer_skip_fs (7 enable runs) | 543 |
| whole `.ci/run` | install plus `make test` (702 s) | 736 |

Within signoff, the spec check took 265 s and the faults 278 s. Against the run of commit 4b1d3f7
(330 s in all) the faults now build and simulate gm2_quarter, and the spec check took 2.5 times
as long on the same corners and samples; part of that may be the other runs on the machine,
which this measurement did not exclude. The SKY130 block will add to it; each later step
measures again here.
