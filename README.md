# saunter-sizer

An inductorless common-source transimpedance amplifier (TIA) with resistive feedback and
gm2 bandwidth extension, with an offset hold (REF) and a burst-mode sequencer that enables it.
saunter sizes it, simulates it in ngspice, lays it out and signs it off on IHP SG13G2; SKY130
follows.

## Tools

The committed figures came from these versions; `.ci/run` stops with one line per tool when one
is missing or at another version (apt does not serve them at these versions):

- ngspice 45, with OSDI and d_cosim
- KLayout 0.30.8, with the IHP SG13G2 (`ihp-sg13g2`) and SKY130 (`sky130A`) kits under
  `PDK_ROOT`; the Makefile sets `/opt/pdk` where it is unset, while `saunter` run outside make
  needs it set
- Magic 8.3.629 and Netgen 1.5.321, which `signoff` runs for extraction and LVS
- `signoff` 1.6c

What apt serves, `.ci/run` installs when it is missing: make, patch, gawk, Python 3.11 (`make
venv` installs the package and its test extra in `.venv`), Icarus Verilog 12 or later and
Verilator 5 or later (the sequencer's bench and its d_cosim model; the figures came from Icarus
13.0 and Verilator 5.046), g++ and binutils.

## Sign-off

`signoff` is the machine's sign-off command, a tool this project needs but does not contain;
its manual is `signoff help`. The project gives it `signoff/tia_KIT.toml`, which includes the
locked specification `signoff/tia_KIT.limits.toml` and adds, per cell, `name`, `layout`,
`schematic`, `ports`, `parasitics = "rc"` (extraction with wire resistance and capacitance) and
`lef`; `[[bench]]` entries (`name`, `deck`, `as_printed`); `[[fault]]` entries (`name`, `patch`,
`build`, `fails`); and a `[[rebuilt]]` entry for the LEF views. `make test` and `make demo` call
it. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Rows that are not met
yet stand in `signoff/pending`, and `make signoff` prints that list after every run.

## Commands

    make demo    # build the SG13G2 core and print its ac figures at tt, after extraction
    make test    # netlists, layout, sequencer model, tables, Icarus bench, pytest, signoff
                 # run for every limits file; .ci/run calls it

    make tables       # saunter table for both kits at every corner, on a small grid
    make bench-table  # one ngspice process per corner against one per length, two cores
    make bench-search # the search's batches against one trial a process, two cores

`make demo` writes under `build/` and `cells/` only; it never changes `designs/`.

`saunter table --kit sg13g2 [--vgs 0.2:0.9[:STEP]] [--vds A:B[:STEP]] [--l 0.13,0.5]
[--corners tt,ss_hot_rlow] [--out DIR] [--jobs N]` sweeps the kit's nmos and pmos (2 um wide)
over VGS x VDS x L at VBS = 0 and writes `build/tables/KIT/CORNER.npz`: id, gm, gds, cgg, cgs,
cgd, vth, vdsat, gm_id, id_w (uA/um) and ft, as arrays over (L, VDS, VGS), with the kit, corner,
ranges, ngspice version, date and command line. Each corner is one ngspice process that reads
its models once. It prints gm/ID and fT at 1, 10 and 100 uA/um for each device and length.

`saunter size tia --kit sg13g2 --cpd 150f --cload 50f --zt 54dB --trials 0 --out DIR` makes a
closed-form pre-design from those tables (or takes `--start FILE`), writes `DIR/tia.json` and
`DIR/tia_sg13g2.spice`, simulates them at tt and prints each closed form beside its ngspice
value on the same netlist. With `--trials N` (default 60) it first searches from that design
with optuna (multivariate TPE, `--seed`, batches of `--batch` 10 trials, one ngspice process per
corner per batch, `--jobs` 2). The search maximises the least over the corners of `--score` (bw,
bw_ratio, or both as two objectives), holds every binding row with a margin for extraction and
each `--floor FIGURE=VALUE` (e.g. `bw_ratio=1.2`) as constraints that steer the sampler, and can
search more sizes with `--vary DEVICE.KEY=LOW:HIGH` (e.g. `mp.l_um=0.13:0.5`). It prints the
Pareto table of its feasible trials, worst-corner bw against worst-corner bw_ratio, with the zt
that the fault `rf1_half` and the bw that `gm2_quarter` would leave for each, writes the trial
with the greatest first score figure or the one `--pick TRIAL` names, and runs the enable bench
on it. It writes into `designs/KIT` only with `--force`, and there only `tia.json`; an existing
`DIR/tia.json` is replaced only with `--force`. The committed `designs/sg13g2/tia.json` records
the command that wrote it; `designs/sg13g2/attempts/` holds the study's other sizing files.
`saunter --help` lists the commands. Exit status: 0 success, 1 a binding row missed, 2 bad input.

`make study` (after `make signoff`) runs `python -m saunter.study` on the committed design and
its extraction: at every corner a two-pole fit of the ac response with G2EN high and low, (4.28)
and (4.29) from the operating point, the capacitance at IN, OUT, MID and the mirror node, and the
gm2 cell's transadmittances, into `build/study/bw/study.md` (doc/design-notes-sg13g2.md,
section 6).

## Repository

- `src/saunter/`: the Python package; `kits.py` holds each kit's devices and corner model lines,
  `table.py` the tables, `theory.py` the closed forms, `size_tia.py` the pre-design and its
  comparison with ngspice, `search.py` the search (`decks/` its operating-point decks), `fit.py` the two-pole fit,
  `study.py` the bandwidth-extension study, `sizes.py` the drawn-size rules,
  `netlist.py` renders `templates/tia_KIT.spice.j2`
- `designs/KIT/tia.json`: the committed sizing of each kit
- `cells/`: netlists generated from `designs/` by `make netlists` (the header names the generator)
- `benches/KIT/`: ngspice decks that `signoff` runs (op, ac, enable)
- `rtl/sequencer.v`: the burst-mode sequencer; `rtl/tb/` its self-checking Icarus bench
  (`make rtl-test`); `make rtl` builds `build/rtl/sequencer.so` for d_cosim with `ngspice vlnggen`
- `layout/sg13g2/tia.py`: KLayout script for the SG13G2 layout; SKY130's, in Magic Tcl, follows
- `signoff/`: configurations, the locked `*.limits.toml` specifications, and `pending`
- `tools/signoff_all.sh`: runs `signoff run` for every limits file, then prints `signoff/pending`;
  `tools/bench_table.py` and `tools/bench_search.py`: the benchmarks
- `tests/`: pytest; `tests/cases/` holds the inputs the tests read; `tests/faults/` the
  deliberate-bug patches that signoff's faults check plants
- `doc/`: the architecture (`architecture.md`: the block, the data flow, the order of work),
  design notes, reports and the review table (`design_review.rst`)
- `build/`: everything built (GDS, signoff logs, `spec/values.csv`); never committed
