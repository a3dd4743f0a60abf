# CI budget

The budget is 60 minutes for `.ci/run` on 2 cores (Architecture, section 12). It was measured on
a fresh clone of commit d306e80 with an empty HOME, pinned to two cores, while the other six
cores of the 8-core machine were mostly idle:

    d=$(mktemp -d); git clone -q . $d/c; cd $d/c
    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

## 1. Stages

The seconds of each stage are given below.

| stage | what runs | seconds |
|---|---|---|
| install | tool versions (xschem by version, openvaf by sha256), venv and `pip install -e '.[test]'` (no apt package was missing) | 26 |
| build | `saunter netlist`, the KLayout layout of tia_sg13g2 and the Magic layout of tia_sky130, `ngspice vlnggen` of rtl/sequencer.v, and the views: Magic's LEF of each kit, xschem netlists of the symbols, openvaf of the model | 13 |
| tables | `saunter table` for both kits at seven corners each, on a small grid | 2 |
| rtl-test | Icarus bench of the sequencer, four parameter sets | 0 |
| pytest | 508 tests and 6 listed misses, among them ten SKY130 layouts through signoff's drc and lvs, the structure check, saunter verify's picks, the symbols, the model against a committed run and the datasheet's readers | 316 |
| signoff | `signoff run` on both configurations: drc, lvs, pex with wire resistance, lef, rebuilt, 7 corners of op, ac and enable, 30 mismatch samples of ac, and the faults (section 2) | 1958 |
| model-check | the Verilog-A model's ac and op benches at tt against each kit's run | 1 |
| datasheet-check | both kits' datasheets and summaries rebuilt from the runs and compared with the committed ones | 10 |
| whole `.ci/run` | install plus `make test` (2300 s) | about 2330 |

## 2. Sign-off by kit

The sign-off stage splits by kit and check as the table below shows.

| kit | spec (s) | faults (s) | faults run |
|---|---|---|---|
| SG13G2 | 144 | 202 | rf1_half, gm2_quarter, rf_open, verify_fast_corner, sequencer_skip_fs |
| SKY130 | 592 | 1019 | rf1_half, gm2_quarter, rf_open, sequencer_skip_fs |

drc, lvs, pex, lef and rebuilt take under 20 s per kit. SKY130's extraction holds many more wire
resistors than SG13G2's, so each of its runs is slower. The faults of a kit run side by side, so
SKY130's faults time is about that of sequencer_skip_fs, whose seven enable runs are the longest.
Why the enable runs without the fast-settle window take that much longer than the spec check's
was not looked into. On that machine the whole run stayed about 21 minutes under the budget.

## 3. Runs over the budget

Two `.ci/run` of commit 068242f, each on a fresh clone under the same conditions as section 1,
were green but ran past the 60-minute budget. The stages of both are given below.

| stage | seconds, first run | seconds, second run |
|---|---|---|
| install | 64 | 58 |
| build | 32 | 35 |
| tables | 7 | 6 |
| rtl-test | 0 | 0 |
| pytest (510 tests and 6 listed misses) | 629 | 672 |
| signoff | 4443 | 4692 |
| model-check | 2 | 2 |
| datasheet-check | 20 | 19 |
| whole `.ci/run` | 5133 | 5426 |

The sign-off checks of the second run took SG13G2 spec 393 s and faults 494 s, and SKY130 spec
1525 s and faults 2276 s. Every stage is 2.0 to 2.6 times slower than in section 1, although
commit 068242f changes no bench, cell, layout or configuration after d306e80. The unchanged
pytest stage shows the same factor. tests/test_bench_enable.py, run six times on one core at
64a0086 and 068242f in turn, took 15.7 to 22.4 s at either commit. The cause lies in the machine
the runs had, which was not found. The budget is not met on such a machine.
