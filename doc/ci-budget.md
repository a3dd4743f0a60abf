# CI budget

The budget is 60 minutes for `.ci/run` on 2 cores (Architecture, section 12). It was measured on
a fresh clone of commit 3d6815e with an empty HOME, pinned to two cores, while the other six
cores of the 8-core machine were idle:

    d=$(mktemp -d); git clone -q . $d/c; cd $d/c
    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

## 1. Stages

The seconds of each stage are given below.

| stage | what runs | seconds |
|---|---|---|
| install | tool versions, venv and `pip install -e '.[test]'` (no apt package was missing) | 26 |
| build | `saunter netlist`, the KLayout layout of tia_sg13g2 and the Magic layout of tia_sky130, `ngspice vlnggen` of rtl/sequencer.v | 12 |
| tables | `saunter table` for both kits at seven corners each, on a small grid | 2 |
| rtl-test | Icarus bench of the sequencer, four parameter sets | 0 |
| pytest | 447 tests and 6 listed misses, among them ten SKY130 layouts through signoff's drc and lvs, the structure check on small drawn layouts and on both built layouts, and saunter verify's picks | 335 |
| signoff | `signoff run` on both configurations: drc, lvs, pex with wire resistance, 7 corners of op, ac and enable, 30 mismatch samples of ac, and the faults (section 2) | 2111 |
| whole `.ci/run` | install plus `make test` (2460 s) | about 2490 |

## 2. Sign-off by kit

The sign-off stage splits by kit and check as the table below shows.

| kit | spec (s) | faults (s) | faults run |
|---|---|---|---|
| SG13G2 | 175 | 231 | rf1_half, gm2_quarter, rf_open, verify_fast_corner, sequencer_skip_fs |
| SKY130 | 657 | 1047 | rf1_half, gm2_quarter, rf_open, sequencer_skip_fs |

drc, lvs and pex take under 20 s per kit. SKY130's extraction holds 2692 wire resistors against
SG13G2's 414, so each of its runs is slower. The faults of a kit run side by side, so SKY130's
faults time is that of sequencer_skip_fs, whose seven enable runs took 1036 s; the sizing faults'
ac runs took 65 s and 62 s and rf_open's lvs 1 s. Why the enable runs without the fast-settle
window take that much longer than the spec check's was not looked into. The whole run stays 18
minutes under the budget.
