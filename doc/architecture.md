# Architecture

What saunter-sizer builds, how a sizing becomes a signed-off cell, where each part lives, and
the order of the work still to come. Other files cite this one as "Architecture, section N".
The derivations of the SG13G2 sizes are in the design notes (doc/design-notes-sg13g2.md).

## 1. The block

One cell per kit, `tia_sg13g2` (IHP SG13G2, 1.2 V) and `tia_sky130` (SKY130, 1.8 V), with the
pins `IN OUT REF EN FS G2EN VDD VSS` in that order.

| pin | role |
|---|---|
| IN | photodiode current; the benches put `cpd` (150 fF) from IN to VSS |
| OUT | single-ended output; the benches load it with `cload` (50 fF) |
| REF | OUT's held dark level; OUT - REF is the signal the CTLE takes |
| EN | bias enable, high on; low leaves at most 10 uA |
| FS | fast settle, high on: shorts the hold resistance so REF follows OUT in nanoseconds |
| G2EN | gm2 enable, high on; tied high in use, low for the bandwidth-ratio row |
| VDD, VSS | supply and ground |

Only the kit's MOS devices and resistors are used: sg13_lv_nmos, sg13_lv_pmos and rppd on
SG13G2; sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__res_high_po on
SKY130. Capacitors inside the cell are MOS gates. No ideal element is in a signed-off cell.

## 2. The core

A common-source TIA with split resistive feedback and a gm2 cell (Groeneveld, "Bandwidth
extension and noise cancelling for TIAs", sections 3.3 and 4.2):

- M1: the input device, gate IN, drain OUT, in fingers with a dummy at each end.
- RL: the load, VDD to OUT through a PMOS header that EN turns off.
- Rf1 from IN to MID and Rf2 from MID to OUT.
- gm2 cell: an NMOS pair senses v(OUT) - v(MID), across Rf2 only, and a PMOS mirror returns
  the difference into OUT: a negative conductance at OUT that widens the bandwidth. gm2 stays
  well under the value that zeroes the input impedance at the corner where it is largest; past
  it the loop rings while the AC figures still look good.
- Bias of the pair on SG13G2: no constant-gm reference. The pair's gates sit at M1's gate
  voltage in the dark and its tail is a G2EN switch in deep triode, so the pair carries a
  width-scaled copy of M1's current, which RL sets; gm2 Rf2 then tracks the resistor corners,
  but not supply and temperature (2.1 times from ss_hot_rlow to ff_cold_rhigh). The design notes
  give the reason (a constant-gm tail with every device saturated reached 1.96 GHz at the worst
  corner) and the bandwidth-extension study (why bw_ratio stops near 1.2 and what would reach 1.5).
- Headroom: every saturated device keeps VDS - VDSAT >= 50 mV at all seven corners.
- Current: at most 8 mA at the worst corner (ff_cold_rlow, about 1.4 times tt in a
  resistor-set design), so about 5.5 mA at tt for everything.
- Offset hold: a long-channel hold device from OUT to REF (a PMOS with its gate at VSS on
  SG13G2, an NMOS with its gate at VDD on SKY130), a MOS hold capacitor on REF, and a
  transmission gate across the hold device that FS closes.

## 3. Data flow

    kit models      --saunter table-->  build/tables/KIT/CORNER.npz
    tables, targets --saunter size tia-->  DIR/tia.json (designs/KIT/tia.json is the signed-off one)
    tia.json        --make netlists-->  cells/tia_KIT.spice (committed, the header names its generator)
    tia.json        --make gds-->       build/gds/tia_KIT.gds and .stamp (sha256 of tia.json)
    rtl/sequencer.v --make rtl-->       build/rtl/sequencer.so (Verilator, for ngspice's d_cosim)
    all of these    --signoff run signoff/tia_KIT.toml-->  build/signoff/tia_KIT/report.json

Sizes live only in `designs/KIT/tia.json`. The netlist template and the layout script both read
it, so a sizing change moves schematic and layout together. Every drawn size lies on the kit's
grid and within the layout's limits (section 10); the netlist and the layout refuse any other.

## 4. Folders

| folder | holds |
|---|---|
| src/saunter/ | the package: cli.py, kits.py (devices, corners, model lines, layout limits), sizes.py (the drawn-size rules), table.py, theory.py (closed forms), netlist.py and templates/, sim.py (one ngspice run) |
| designs/KIT/ | the committed sizing files |
| cells/ | netlists generated from designs/ |
| benches/KIT/ | the ngspice decks that signoff runs: op, ac, enable |
| layout/sg13g2/ | tia.py, KLayout Python with the kit's PCells |
| layout/sky130/ | tia.tcl, Magic Tcl with the kit's device generators |
| layout/ | structure.py, the structure check of every built layout |
| rtl/ | the sequencer and its Icarus bench (tb/) |
| signoff/ | the configurations, the locked limits files, and pending |
| tests/ | pytest; cases/ holds inputs the project writes, faults/ the deliberate-bug patches |
| tools/ | signoff_all.sh (every limits file, then the pending list) and bench_table.py |
| doc/ | this file, design notes, the review table (design_review.rst), performance and CI budget |

Never committed: GDS, waveforms, raw files, extraction output, tables; all go under build/.

## 5. Commands

- `saunter table --kit KIT`: gm, ID, gds, Cgg, Cgs, Cgd, VTH and VDSAT of nmos and pmos over
  VGS x VDS x L at each corner, with gm/ID, ID/W and fT; one ngspice process per corner.
- `saunter netlist --design designs/KIT/tia.json --out cells/`: the cell netlist.
- `saunter size tia --kit KIT --cpd 150f --cload 50f --zt 54dB [--trials 60] [--out DIR]`: the
  closed-form pre-design from the tables (or `--start FILE`), then an optuna search with
  ngspice at every corner in batches (one process per corner per batch), the enable bench on
  the best design, its sizing file and netlist, and each closed form beside ngspice at tt. The
  score (`--score bw|bw_ratio|bw,bw_ratio`), floors on it (`--floor`), more searched sizes
  (`--vary`) and the trial written (`--pick`) are chosen on the command line and recorded; it
  prints the Pareto table of worst-corner bw against bw_ratio with what the sizing faults leave.
  DIR defaults to build/size/KIT; a failed run removes its run folder unless `--keep` is given.
- Every command: bad input is one line on stderr naming the option or file, exit 2, with nothing
  written; the project's own errors map to exit 2 in one place (cli.py); an unexpected error
  keeps its traceback and exits 3.
- `python -m saunter.study` (`make study`): the bandwidth-extension study at every corner, two-pole
  fits with G2EN high and low, (4.28) and (4.29), node capacitances and the gm2 cell alone.
- `saunter verify --kit KIT [--corners tt,ff,ss] [--mc N] [--design FILE]`: the op, ac and enable
  benches through `signoff sim` on a netlist rendered from the sizing file, with a configuration
  of its own that includes the locked limits; the corners with `--samples 0`, then N mismatch
  samples at tt (never samples times corners, design review R14). The extraction is used only
  when the layout's stamp matches the sizing file (R6, R27). It prints the worst value of each
  row and where it fell, with the samples' mean and sigma, and writes build/verify/KIT/table.md
  with plots. It judges nothing.
- `python -m saunter.model fit|check --kit KIT`: the Verilog-A model's parameters fitted to the
  last sign-off run's extraction at tt, and the ac and op benches on the model held against that
  run's values at tt, OUT's step and the input noise density (`make model-check`).
- `saunter datasheet --kit KIT [--check]`: the datasheet and sign-off summary of a kit from its
  last sign-off run, with its plots; `--check` holds the committed documents against the run.
- To come: `saunter size ctle`.
- Every command: `--help`, one-line errors, exit 0 on success, 1 when a binding row is missed,
  2 on bad input; outputs written under a temporary name and renamed when whole.

## 6. Specification and sign-off

The specification is `signoff/tia_KIT.limits.toml`, a locked copy that the project never edits;
`signoff/tia_KIT.toml` includes it and adds the cell, benches, faults and rebuilt views. Seven
corners per kit: tt; ss at 85 C and the supply less 10 %, with resistors high and with resistors
low; ff at -40 C and the supply plus 10 %, resistors low and high; sf and fs at 27 C. Binding
rows hold at every corner on the netlist extracted with wire resistance and capacitance:
zt >= 54 dBohm; bw >= 2.5 GHz (SG13G2) or 1.2 GHz (SKY130); noise <= 1.0 uA or 0.8 uA rms;
idd <= 8 mA; idd_off <= 10 uA; peaking <= 1.5 dB; overshoot <= 25 %; settle <= 30 ns; and zt,
bw, peaking and overshoot in 30 mismatch samples at tt. Stretch rows: bw_ratio >= 1.5,
ctle_boost >= 6 dB, eye >= 10 mV. `signoff` is the machine's sign-off command (`signoff help`);
only a last line SIGNOFF PASS is signed off. What is not met or not built stands in
`signoff/pending`.

## 7. Benches and their figures

| bench | figures |
|---|---|
| op | idd_ma (EN high, dark), idd_off_ua (EN low), sat_margin_mv (least VDS - VDSAT of the saturated devices) |
| ac | zt_dbohm at 10 MHz; bw_ghz, the first fall through the 10 MHz value less 3 dB; peak_db; overshoot_pct after a 10 uA step; in_rms_ua, input noise to bw_ghz; bw_ratio, G2EN high over low |
| enable | settle_ns: from the request at 10 ns to the last time OUT, REF or the supply current is outside 1 % of its final value, with the sequencer through d_cosim |

Each measurement is product code, tested on small ideal-element decks in tests/cases/benches/.

## 8. Closed forms

`theory.py` holds the estimates that sizing uses, each against ngspice in its tests on
ideal-element decks (tests/cases/theory/): output resistance from headroom, transimpedance,
input impedance and its gm2 form, the input pole with Cpd and M1's gate capacitance as two
lumps, the second-order w0 and Q, the asymmetric out-to-in and in-to-out resistances of Rf1,
Rf2 and gm2, the noise transfer v(MID)/v(OUT) and the input noise. `saunter size tia` computes
each from the operating point of a netlist (decks/smallsig_KIT.sp) and prints it beside the
ngspice value of the same netlist (the op deck and the kit's ac bench).

## 9. Sequencer

`rtl/sequencer.v`: clk, rst_n and req in; en, fs and ready out. req raises en at once, holds fs
for a counted window, then releases it and raises ready. Tested in Icarus (rtl/tb/) and run in
the enable bench through d_cosim with Verilator.

## 10. Layout and drawn sizes

- SG13G2: `klayout -zz -r layout/sg13g2/tia.py` draws the cell from the sizing file with the
  kit's PCells; the script draws the wires, vias, taps and the guard ring. SKY130: `magic
  -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
  layout/sky130/tia.tcl` (sizing file and output in SIZING and OUT) does the same with the
  kit's Magic device generators. It places the NMOS devices and the resistors in one row over
  the guard ring's bottom side (the VSS rail), with mfs_p beside the hold devices in its own
  n-well tapped to OUT, and the PMOS devices in a row under the VDD tap strip. Every terminal
  joins its net's M4 bus in the band between the rows by an M3 riser, except REF, which stays
  on one short M2 track under the hold devices and has no bus. The script then adds a text mark
  naming each device on the kit's text layer (83/44), because Magic writes no text there.
- M1 in fingers with dummies; the gm2 pair common-centroid with dummies; a closed guard ring;
  every port labelled on metal in the top cell. `layout/structure.py` checks the centroids, the
  dummies and the ring on the built GDS against its sizing file (tests/test_structure.py, on
  every built layout); on SKY130 M1's two halves share the pair's centroid.
- Drawn-size rules, one place per kit (`kits.py`, field `layout`, and `grid_um`; checked by
  `sizes.py`): every MOS length and finger width (w / ng) and every resistor w and l lies on the
  kit's 5 nm grid; least MOS length, finger width and resistor w and l; the pair's devices equal;
  an even number of pair units that divides ng; at least one dummy at each end. `saunter
  netlist` and the layout script refuse a sizing file that breaks one, with one line naming the
  device, the value and the nearest grid values, and write nothing. The search takes its
  bounds from the same place. The layout script's own least sizes (pair fingers 0.5 um, mirror
  and tail fingers 1.5 um, 14 fingers of M1, RL 3.94 um) stand there too, with the search's low
  for the pair finger, four times the least one, so that gm2_quarter can always be drawn.

## 11. Faults

Each a `[[fault]]` in the configuration, whose patch or script says in its first lines that it
is a deliberate test bug. Built: `sequencer_skip_fs` (the sequencer skips the fast-settle
window; the settle row must fail); `rf1_half` (a script doubles Rf1's width in the copy's sizing
file and rebuilds: Rf1 at half its resistance; zt); `gm2_quarter` (a script cuts the pair's
fingers to a quarter on the grid and rebuilds; bw). Whether a sizing fault is caught depends on
the design's margins; the design is never bent to catch one, and one that escapes stands in
signoff/pending with the figure it leaves. `rf_open` (a patch of the layout script leaves Rf1's
wire to IN undrawn; lvs) and `verify_fast_corner` (a patch makes verify's pick report the fast
corner for the worst bandwidth; the pick's hand-picked test case) are built on SG13G2 and come to
SKY130 with its layout.

## 12. CI and budgets

`.ci/run` installs what it uses and runs `make test`: netlists, layout, sequencer, tables, the
Icarus bench, pytest, and `signoff run` for every locked limits file. The budget is 60 minutes
on 2 cores; measured times are in doc/ci-budget.md. Every ngspice run has its own folder and
one thread; seeds are fixed; searches are limited by count. Budgets per part: `saunter table`
one model load per corner; `saunter size tia` 60 trials by default in batches of 10, one ngspice
process per corner per batch; the supply current 8 mA at the worst corner.

## 13. Order of work

| step | content | state |
|---|---|---|
| 1 | SG13G2 core through layout and sign-off; op and ac benches | built |
| 2 | offset hold (REF, FS), sequencer, enable bench, sequencer_skip_fs | built |
| 3 | `saunter table`, both kits, corner model lines checked against signoff | built |
| 4 | `saunter size tia`: pre-design, closed forms against ngspice, batched search, rf1_half, gm2_quarter | built |
| 4b | bandwidth-extension study on SG13G2, three attempts toward bw_ratio 1.5, the committed design from a Pareto table, gm2_quarter drawn and caught, the crossings, the review table | built; bw_ratio out of reach in this cell (signoff/pending) |
| 5 | SKY130 block through layout and sign-off | built; two escaping sizing faults open (signoff/pending) |
| 6 | `saunter verify`, verify_fast_corner, the layout structure check, rf_open | built on both kits |
| 7 | views: LEF, xschem symbol, Verilog-A model held against the extraction | built on both kits |
| 7b | `saunter datasheet`: a datasheet and a sign-off summary per kit, checked against each run | built on both kits |
| 8 | `saunter size ctle` and the stretch rows (bw_ratio, ctle_boost, eye) | to come |
| 9 | next release: CTLE layout, limiting amplifier, gm2 trim DAC, 100 fF and 300 fF photodiodes | to come |
