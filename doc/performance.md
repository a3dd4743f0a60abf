# Performance

Measured figures of saunter's own runs. Each names the command and the commit it ran on.

## 1. `saunter table`: one ngspice process per corner against one per length

Command: `make bench-table` on commit 6c41735, four runs in a row on this machine (8 cores, the
runs pinned to two with `taskset -c 0,1`, two workers, one ngspice thread each). The sweep is the
command's default: VGS 0.1 V to VDD in 25 mV steps, VDS 0.05 V to VDD in 50 mV steps, six
lengths, nmos and pmos, at all seven corners of the kit's specification. "corner" is the
command's way (one process per corner, lengths by `alterparam` and `reset`); "per-l" runs the
same sweep as one process per corner and length. Wall time is /usr/bin/time's, and includes one
Python start (about 0.4 s) per mode.

| kit | points per device | corner: processes, model loads | per-l: processes, model loads | corner, s | per-l, s | ratio |
|---|---|---|---|---|---|---|
| sg13g2 | 45360 | 7, 7 | 42, 42 | 1.15, 1.15, 1.08, 1.20 | 2.61, 2.87, 2.36, 3.72 | 2.3, 2.5, 2.2, 3.1 |
| sky130 | 104328 | 7, 7 | 42, 42 | 2.07, 1.81, 1.71, 2.13 | 3.80, 3.54, 3.45, 3.56 | 1.8, 2.0, 2.0, 1.7 |

One process per corner is 1.7 to 3.1 times faster on these grids. Model loads are counted from
each run's ngspice log (`Circuit:` lines less `Reset re-loads circuit` lines); `strace -e openat`
on one SKY130 run showed models_fet.spice opened once across an `alterparam` and `reset`, so a
reset re-reads no file.

The SKY130 load here is about 0.1 s a process: the kit's `libs.tech/combined` continuous models
are far quicker to read than the 4.4 s that design review R13 budgets for SKY130. The gain of
one load per corner grows with the load time and the number of lengths; on these grids the dc
sweeps themselves take a large share. Not measured: the full `sky130.lib.spice` with every
device, and grids finer than the default.

## 2. `saunter size tia`: the search's batches against one trial a process

Command: `make bench-search` on the work tree that became the commit adding src/saunter/search.py
(one run, pinned to two cores with `taskset -c 0,1`, two workers, one ngspice thread each). The
same 20 trials, drawn at random in the SG13G2 search space with seed 20261221, at the seven
corners: 140 evaluations (trial x corner), each the sat, ac and op benches' measure blocks.

| mode | ngspice processes | trials scored | wall, s |
|---|---|---|---|
| batches of 10 (the search's way) | 14 | 18 | 25.77 |
| one trial a process | 140 | 18 | 30.71 |

Ratio 1.19. On SG13G2 a process reads its models in about 0.1 s, and in a batch every trial
still pays three resets (one before each bench's block), so batching saves little here; the
saving grows with the kit's load time. The default search, 60 trials at seven corners, is 420
evaluations in 42 processes; the committed design's 150 trials were 1050 evaluations in 105
processes and about 3.6 minutes with two workers on an 8-core machine (not pinned).

The same bench on SKY130 (`taskset -c 0,1 python tools/bench_search.py batch|single sky130`,
timed with /usr/bin/time, one run each on the work tree that became the commit of the SKY130
design, with two other jobs on other cores of the machine) drew 20 trials in the SKY130 search
space with the same seed. The table below gives its counts and times.

| mode | ngspice processes | trials scored | wall, s |
|---|---|---|---|
| batches of 10 (the search's way) | 14 | 17 | 24.80 |
| one trial a process | 140 | 17 | 41.45 |

Ratio 1.67. The SKY130 search of the committed design (300 trials at seven corners, 2100
evaluations) ran in 210 processes for the search and 23 for the written design's checks, in 6
min 31 s of wall time on two cores (`taskset -c 0,1`, `--jobs 2`, 170 % of a core, 640 s of user
time). The same run at one trial a process would take 2100 processes; at the ratio above that is
about 11 minutes, an estimate that was not run.

## 3. `saunter verify`: five corners and 40 mismatch samples

The run below was timed on commit 76c5615, after the README's set-up (`make venv`, then
`make rtl tables netlists gds` with `PDK_ROOT=/opt/pdk`), on this 8-core machine pinned to three
cores while other work ran on the rest:

    PDK_ROOT=/opt/pdk /usr/bin/time taskset -c 5-7 .venv/bin/saunter verify --kit sg13g2 --corners tt,ff,ss --mc 40

The layout's stamp matched the committed sizing file, so every run simulated the extraction.
`--corners tt,ff,ss` selects tt, ff_cold_rlow, ff_cold_rhigh, ss_hot_rhigh and ss_hot_rlow. The
runs of each `signoff sim` call are given below.

| part | ngspice runs | jobs |
|---|---|---|
| corners: op, ac and enable at five corners, `--samples 0` | 15 | 3 |
| mismatch: ac at tt and 40 samples | 41 | 3 |
| whole command, with extraction, table and nine plots | 56 | 3 |

The whole command took 97.8 s of wall time and 239.9 s of user time (/usr/bin/time); the two
calls were not timed apart. One run with these options multiplied samples
by corners (design review R14) would have been 40 samples at five corners, 200 ac runs.

The same command ran again in the fresh clone of commit 3d6815e that CI's measurement of
doc/ci-budget.md had just set up and tested, pinned to two cores (`taskset -c 0,1`) with the
rest of the machine idle. It used the extraction, as above, and took 169.4 s of wall time and
300.2 s of user time. Not measured: the command on SKY130.
