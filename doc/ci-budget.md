# CI budget

The budget is 60 minutes for `.ci/run` on 2 cores (Architecture, section 12). Measured on a
fresh clone of commit d1eed61 with an empty HOME, pinned to two cores:

    d=$(mktemp -d); git clone -q . $d/c; cd $d/c
    time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

| stage | what runs | seconds |
|---|---|---|
| install | venv and `pip install -e '.[test]'` (no apt package was missing) | 17 |
| build | `saunter netlist`, KLayout layout of tia_sg13g2, `ngspice vlnggen` of rtl/sequencer.v | 7 |
| rtl-test | Icarus bench of the sequencer, four parameter sets | 0 |
| pytest | 83 tests: bench measures on ideal stand-ins (ac, op, enable), off current, sat margin at 7 corners, start-up at 3 corners, charge injection at FS release, the sequencer through d_cosim, netlist CLI, signoff_all rule, closed forms | 15 |
| signoff | `signoff run signoff/tia_sg13g2.toml`: drc, lvs, pex with wire resistance, 7 corners of op, ac and enable, 30 mismatch samples of ac, the fault sequencer_skip_fs (7 enable runs on a rebuilt sequencer) | 206 |
| whole `.ci/run` | wall clock (`time`), 6 m 56 s of CPU | 245 |

Within signoff, the spec check took 113 s and the fault 92 s. Each enable run is a 150 ns
transient of the extracted cell with a second instance for the final values, and a 500 MHz
clock through d_cosim. The SKY130 block and the later faults will add to it; each later step
measures again here.
