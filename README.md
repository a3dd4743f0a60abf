# saunter-sizer

An inductorless common-source transimpedance amplifier (TIA) with resistive feedback and gm2
bandwidth extension, with an offset hold (REF) and a burst-mode sequencer that enables it.
saunter sizes it, simulates it in ngspice, lays it out and signs it off on IHP SG13G2 and
SKY130.

## 1. Set-up

Two commands take a fresh clone to a tested build. Both run from the repository's root.

| command | what it needs | what it does | time on 2 cores |
|---|---|---|---|
| `make venv` | Python 3.11 with venv | makes `.venv` and installs the package with its test extra at the versions of `constraints.txt` | about 35 s |
| `make test` | the tools below, `PDK_ROOT` (the Makefile sets `/opt/pdk` where it is unset) | netlists, both kits' layouts and views, the sequencer model, tables, the Icarus bench, pytest, `signoff run` on every configuration, the model check and the datasheet check | about 39 min, and about 90 min on the slower machine of doc/ci-budget.md, section 3 |

`.ci/run` does both on a clean machine: it checks the tools below, installs with apt what apt
serves (make, patch, gawk, Python 3.11, Icarus Verilog 12 or later, Verilator 5 or later, g++
and binutils), then runs `make venv` and `make test`. It passes with an empty HOME.

The committed figures came from these tools, which `.ci/run` requires at exactly these versions
because apt does not serve them:

- ngspice 45, with OSDI and d_cosim
- KLayout 0.30.8, with the IHP SG13G2 (`ihp-sg13g2`) and SKY130 (`sky130A`) kits under `PDK_ROOT`
- Magic 8.3.629 and Netgen 1.5.321, which `signoff` runs for extraction and LVS
- `signoff` 1.6c, the machine's sign-off command
- xschem 3.4.7, and openvaf, which prints no version and is pinned by the sha256 of its binary
  (586c5269d051d3748760294f2751f69f8b6f43a95cefc5dd5096bd818985badb)

The Python packages are pinned in `constraints.txt`. The seeded searches behind `designs/`
depend on the versions of optuna, numpy, scipy and spicelib, so a sizing file records the ones
that wrote it and `saunter size tia --start FILE` says when the installed ones differ.
`saunter` run outside make needs `PDK_ROOT` set; the commands below are `.venv/bin/saunter`
after `make venv`.

## 2. Sign-off

`signoff` is a tool this project needs but does not contain; its manual is `signoff help`. The
project gives it `signoff/tia_KIT.toml`, which includes the locked specification
`signoff/tia_KIT.limits.toml` and adds the cell (`name`, `layout`, `schematic`, `ports`,
`parasitics = "rc"`, `lef`), the benches, the faults and the rebuilt views.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every check that failed stands in `signoff/pending`, the one list of rows, parts and faults not
yet met or built; it exits 0, so a green `make test` is not a sign-off. `make signoff` (the stage of
`make test` before the model and datasheet checks) runs `signoff run` for the configuration of every locked limits file and
prints that list. Today both kits meet every binding row after extraction and pass their lef
and rebuilt checks, and end OPEN because the rf1_half fault escapes on both and gm2_quarter on
SKY130. `make model-check` then holds the Verilog-A model against the same run (section 4).

## 3. Commands

The make targets below are the usual entry points.

| target | what it does |
|---|---|
| `make demo` | builds the SG13G2 netlist and layout and prints the ac figures at tt after extraction (`signoff sim ... ac --corner tt`) |
| `make study` | after `make signoff`: the bandwidth-extension study of the committed design and its extraction into `build/study/bw/study.md` |
| `python -m saunter.opoint --design FILE` | the operating point, gm2 against the value that zeroes zin, and each saturated device's headroom at every corner, into `build/opoint/KIT/opoint.md` |
| `make tables` | `saunter table` for both kits at every corner, on a small grid |
| `make bench-table`, `make bench-search` | the benchmarks of doc/performance.md |

`make demo` writes under `build/` and `cells/` only and never changes `designs/`, and takes about
30 s. Its table gives the ac rows at tt and over 30 mismatch samples. Every binding row must
read as met; the stretch row bw_ratio reads "missed (stretch)" at 1.28 against 1.5, which is
expected (signoff/pending gives the three attempts behind it).

    saunter table --kit KIT [--vgs A:B[:STEP]] [--vds A:B[:STEP]] [--l L1,L2,...]
                  [--corners NAMES] [--out DIR] [--jobs N]

sweeps the kit's nmos and pmos (2 um wide) over VGS x VDS x L at VBS = 0 and writes
`DIR/CORNER.npz`: id, gm, gds, cgg, cgs, cgd, vth, vdsat, gm_id, id_w (uA/um) and ft, as arrays
over (L, VDS, VGS), with the kit, corner, ranges, ngspice version, date and command line. The
defaults are VGS 0.1 V to VDD in 25 mV steps, VDS 0.05 V to VDD in 50 mV steps, six lengths from
the kit's least (0.13 um on SG13G2, 0.15 um on SKY130), every corner of the specification, and
`build/tables/KIT`. Each corner is one ngspice process that reads its models once.

    saunter size tia --kit KIT [--cpd 150f] [--cload 50f] [--zt 54dB] [--start FILE]
                     [--trials 60] [--batch 10] [--seed 1] [--jobs 2] [--corners NAMES]
                     [--score bw] [--floor FIGURE=VALUE] [--pick TRIAL] [--vary DEVICE.KEY=LOW:HIGH]
                     [--out build/size/KIT] [--force] [--keep]

makes a closed-form pre-design (or takes `--start FILE`), writes `DIR/tia.json` and
`DIR/tia_KIT.spice`, simulates them at tt and prints each closed form beside its ngspice value.
The pre-design reads gm/ID tables of the default grid of `saunter table`, which it keeps in
`build/tables/KIT/default` and makes there again when they are missing or of another grid
(about a second a kit). With `--trials N` above 0 it first searches from that design with
optuna (multivariate TPE, batches of trials, one ngspice process per corner per batch). The
search maximises the least over the corners of `--score` (bw, bw_ratio, or both), holds every
binding row with a margin for extraction and each `--floor` as constraints that steer the
sampler, and searches more sizes with `--vary`. It prints the Pareto table of its feasible
trials with the zt that the fault rf1_half and the bw that gm2_quarter would leave, writes the
best trial or the one `--pick` names, and runs the enable bench on it. It writes into
`designs/KIT` only with `--force`, and there only `tia.json`. Each committed
`designs/KIT/tia.json` records the command that wrote it. The search's limits and margins come
from the kit's locked specification. A run that fails removes its run folder under `build/sim`
unless `--keep` is given.

    saunter netlist --design FILE --out DIR

renders a sizing file into `DIR/CELL.spice` with the package's template for its kit; `make
netlists` writes `cells/` this way.

    saunter verify --kit KIT [--corners tt,ff,ss] [--mc N] [--design FILE] [--out DIR] [--jobs 3]

renders the sizing file (default `designs/KIT/tia.json`) into `DIR/run/` and runs the op, ac and
enable benches on it through `signoff sim`, in two calls: the corners asked with `--samples 0`,
then N mismatch samples of the ac bench at tt. A process name selects every corner of that
process (`ss` gives ss_hot_rhigh and ss_hot_rlow). The run's own configuration,
`DIR/run/tia_KIT.toml`, includes the locked limits and names the rendered netlist. The layout's
extraction is simulated only when its stamp is the sha256 of the sizing file and the configured
schematic is the same netlist; otherwise the schematic is, and the first line of the output says
which and why. verify prints the worst value of each row over the corners and where it fell (the
least for a min row, the greatest for a max row), and the worst sample, mean and sigma of each
mismatch row. It writes `DIR/table.md` with plots: Bode at each corner, step, input noise density,
corner spread and sample histograms. DIR defaults to `build/verify/KIT`. verify judges nothing,
because `signoff run` alone says whether a row is met. The timed run of doc/performance.md,
section 3, is

    .venv/bin/saunter verify --kit sg13g2 --corners tt,ff,ss --mc 40

    saunter datasheet --kit KIT [--run DIR] [--check]

writes doc/datasheet-KIT.md, with its plots as SVG under doc/datasheet/KIT/, and the sign-off
summary doc/signoff-KIT.md from the last `signoff run` of the kit (DIR defaults to
build/signoff/tia_KIT). The worst value of each row, its corner and the least and greatest are
signoff's own (spec/table.md), each row's unit is the locked limits file's, and the mismatch
rows' mean and sigma come from the samples of spec/values.csv. The plots are drawn from the run's
own curves (Bode at each corner with G2EN high and low, the step, the input noise density, the
enable transient at tt and the bandwidth at each corner). It refuses, with one line and exit 2,
a report of another netlist or layout than the working tree's, a missing check, row or curve,
and a garbled line. `make datasheet` writes both kits' documents; `--check` (`make
datasheet-check`, the last stage of `make test`) writes them into build/datasheet/ and exits 1
when a figure of the committed documents differs from the rebuilt one by more than one unit of
its last printed digit, or a plot is missing or extra. Figures are printed to three significant
digits, because signoff's extraction of the SG13G2 layout names and splits the wiring differently
from run to run and moves the figures by up to 1e-4 of their value. The layouts are written
without dates and the plots without dates or random ids, so a rebuild from the same run is the
same byte for byte; plots from another run differ in their last digits and are not compared.

The layout structure check reads a GDS and its sizing file:

    klayout -zz -r layout/structure.py -rd gds=build/gds/tia_sg13g2.gds -rd design=designs/sg13g2/tia.json

It checks that the gm2 pair's A and B units share one centroid (within 10 nm), that each matched
array ends in a dummy at each side, and that a closed p+ guard ring on the substrate surrounds
every gate. On SG13G2 m1 is one array whose gates must be symmetric about its centre. On SKY130
m1 is drawn in two halves about the pair and must share the pair's centroid. Devices are told
apart by the marks that the layout script writes on the kit's text layer. The kit values are
given in the table below. `make test` runs the check on every built layout through
tests/test_structure.py.

| kit | marks | dummy's first gate from the array's end gate |
|---|---|---|
| SG13G2 | TEXT 63/0 | at most 1.1 um |
| SKY130 | text 83/44 | at most 1.4 um |

Every command prints its options with `--help`; `python -m saunter` is the same command.
Bad input gives one line on stderr naming the option or file, and writes nothing. The exit
status of each command is given below.

| status | meaning |
|---|---|
| 0 | success |
| 1 | a binding row missed (`size tia`: no trial met every row with its margin) |
| 2 | bad input: an option, a file, the kit or `PDK_ROOT` |
| 3 | an unexpected error, printed with its traceback |

## 4. Views

Each kit's cell comes with the views below, all under `views/`. `make views` rebuilds the LEF
files and the symbols' test netlists of every kit with a layout, and compiles the model.

| view | file | made by |
|---|---|---|
| LEF abstract | `views/lef/tia_KIT.lef` | `make views-lef`: Magic reads `build/gds/tia_KIT.gds` and writes `lef write`; the first line names the command |
| xschem symbol | `views/xschem/tia_KIT.sym` | drawn; tests/test_xschem.py places it, netlists and simulates it |
| Verilog-A model | `views/veriloga/tia.va` | written; openvaf compiles it into `build/veriloga/tia.osdi` (`make model`) |
| model parameters | `views/veriloga/tia_KIT.params` | `python -m saunter.model fit --kit KIT` from the last `signoff run` (`make model-params`) |

The LEF has a PIN for each port on the metal it is labelled on, and OBS for the rest of the
cell's metal. IN, EN, FS and G2EN are inputs, OUT and REF outputs, VDD power and VSS ground.
signoff's lef check holds it against the layout and its rebuilt check against a fresh build.

The symbol's pins follow the cell's port order (IN OUT REF EN FS G2EN VDD VSS). Its
`spice_sym_def` includes the cell's netlist, so xschem writes no empty subcircuit of the same
name.

The model is one module (`tia`) for both kits. A parameters file defines the subcircuit
`tia_KIT` with the cell's pins on the model, so it takes the cell's place in a deck. To use it,
the OSDI file is loaded before the netlist is read, either in `.spiceinit`

    osdi /path/to/build/veriloga/tia.osdi

or in the netlist as `pre_osdi` in a `.control` section, and the parameters file is included in
place of `cells/tia_KIT.spice`. The model gives the inverting transimpedance (OUT falls as
current enters IN) as two poles for each state of G2EN, the input noise current density as
white plus a term rising as f^2, OUT's DC level, the supply current with EN high and low, and
REF as OUT low-passed with the hold's time constant (FS high selects the fast one). It is fitted
at tt with 150 fF on IN, 50 fF on OUT and nothing on REF. It leaves out the other corners,
mismatch, the dependence on those loads, the input and output impedance (each 1 ohm in the
model), large-signal limits, flicker noise below 100 MHz, and the disabled state and the enable
transient. With EN low the model holds OUT and REF at the enabled dark level, where the cell's
OUT and REF fall toward VSS, so the FS window cannot be checked on the model. `make
model-check`, the last stage of `make test`, runs the ac and op benches on the model at tt and
holds its figures against the same run's extraction (tolerances and the last table in each
kit's design notes). After a re-sizing it fails until `make model-params` has been run on a
fresh `signoff run` and the parameters committed.

## 5. Repository

- `src/saunter/`: the Python package; `kits.py` holds each kit's devices and corner model lines,
  `table.py` the tables, `theory.py` the closed forms, `size_tia.py` the pre-design and its
  comparison with ngspice, `search.py` the search (`decks/` its operating-point decks), `fit.py`
  the two-pole fit, `study.py` the bandwidth-extension study, `opoint.py` the operating point at
  every corner, `verify.py` the corner and mismatch table, `sizes.py` the drawn-size rules,
  `netlist.py` renders `templates/tia_KIT.spice.j2`, `model.py` fits and checks the Verilog-A
  model, `datasheet.py` writes the datasheets
- `designs/KIT/tia.json`: the committed sizing of each kit; `designs/KIT/attempts/` holds the
  sizing files of recorded attempts
- `cells/`: netlists generated from `designs/` by `make netlists` (the header names the generator)
- `benches/KIT/`: ngspice decks that `signoff` runs (op, ac, enable) and the search's sat deck;
  the op and ac decks of both kits include their sources and measurements from `benches/common/`
- `rtl/sequencer.v`: the burst-mode sequencer; `rtl/tb/` its self-checking Icarus bench
  (`make rtl-test`); `make rtl` builds `build/rtl/sequencer.so` for d_cosim with `ngspice vlnggen`
- `layout/sg13g2/tia.py`: KLayout script for the SG13G2 layout
- `layout/sky130/tia.tcl`: Magic Tcl script for the SKY130 layout, built by `make gds-sky130`
  (`SIZING=FILE OUT=GDS magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
  layout/sky130/tia.tcl`) from the kit's device generators
- `layout/structure.py`: the centroid, dummy and guard-ring check of a built layout
- `views/`: the LEF, xschem and Verilog-A views of each kit's cell (section 4); `views/lef.tcl`
  is the Magic script behind the LEF files
- `signoff/`: configurations, the locked `*.limits.toml` specifications, and `pending`
- `tools/signoff_all.sh`: runs `signoff run` for every limits file, then prints `signoff/pending`;
  `tools/bench_table.py` and `tools/bench_search.py`: the benchmarks
- `tests/`: pytest; `tests/cases/` holds the inputs the tests read; `tests/faults/` the
  deliberate-bug patches and scripts that signoff's faults check plants
- `doc/`: the architecture, the design notes of each kit (`design-notes-sg13g2.md`,
  `design-notes-sky130.md`), the datasheet and sign-off summary of each kit (`datasheet-KIT.md`
  with `datasheet/KIT/`, `signoff-KIT.md`, generated by `saunter datasheet`), reports and the
  review table (`design_review.rst`)
- `constraints.txt`: the pinned Python packages
- `build/`: everything built (GDS, signoff logs, `spec/values.csv`); never committed
