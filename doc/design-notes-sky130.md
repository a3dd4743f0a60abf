# Design notes: tia_sky130

The SKY130 transimpedance amplifier core and its offset hold, as sized in
`designs/sky130/tia.json`. That file is the output of

    saunter size tia --kit sky130 --cpd 150f --cload 50f --zt 54dB --trials 300 --seed 8 --score bw --floor bw_ratio=1.2 --pick 129 --jobs 2 --out designs/sky130 --force

with the fixed devices (inverters, hold and fast-settle gate) taken from the sizing file it
replaced. The topology is that of tia_sg13g2 (doc/design-notes-sg13g2.md, section 1) drawn in
sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__res_high_po only, with the
pins IN OUT REF EN FS G2EN VDD VSS. Sections 1 to 8 give figures of the schematic
(cells/tia_sky130.spice); sections 9 to 12 give the layout (layout/sky130/tia.tcl) and its
figures after extraction with wire resistance and capacitance. Sources: Groeneveld, "Bandwidth extension and noise
cancelling for TIAs", sections 3.3, 4.2, 4.2.1 and 4.2.2.

## 1. Circuit

The devices and their sizes are listed below. Resistances are at tt from the kit fit of
src/saunter/kits.py (358 ohm/sq, 0.083 um width bias, 372 ohm um of heads).

| device | role | size (total W / L, fingers) |
|---|---|---|
| m1 | common-source input, gate IN, drain OUT | 30.36 um / 0.15 um, 22 fingers of 1.38 um, one dummy finger each end |
| rl | load, hd to OUT | w 2.85 um, l 1.01 um: 254 ohm |
| mhdr | EN header, VDD to hd (PMOS, gate enb) | 90 um / 0.15 um, 18 fingers |
| rf1 | feedback IN to MID | w 2.85 um, l 0.68 um: 214 ohm |
| rf2 | feedback MID to OUT | w 1.41 um, l 4.12 um: 1252 ohm |
| m2a, m2b | gm2 pair: gates OUT and MID, drains a and OUT | 15.04 um / 0.15 um each, 4 fingers, two units, common centroid |
| mp1, mp2 | PMOS mirror, diode on a, output into OUT | 15.2 um / 0.15 um each, 8 fingers |
| mtail | resistive tail and G2EN switch | 7.4 um / 0.15 um, 4 fingers, gate G2EN |
| mpu | pulls the mirror node a to VDD while EN is low | 1 um / 0.15 um, gate EN |
| minv_p, minv_n | EN inverter for the header gate | 2 um and 1 um / 0.15 um |
| mrhold | hold resistor OUT to REF (NMOS, gate VDD) | 0.42 um / 15 um |
| mchold | hold capacitor on REF (NMOS, source and drain at VSS) | 6 um / 6 um |
| mfs_n, mfs_p | fast-settle gate across mrhold | 4 um and 8 um / 0.15 um, 2 and 4 fingers; mfs_p in its own n-well at OUT |
| minvfs_p, minvfs_n | FS inverter | 1 um and 0.5 um / 0.15 um |

### 1.1 The resistive tail

At 1.8 V a saturated tail can fit above the pair, so both tails were given fixed sizings outside
the search and compared on the schematic. The saturated tail (designs/sky130/attempts/current_source_tail.json) mirrors a
bias branch whose current a 0.35 um x 10 um res_high_po sets from hd, with G2EN switching the
branch; the resistive tail is mtail in deep triode with its gate on G2EN, as on SG13G2. Both
files share M1, the load, the feedback and the mirror of the fixed sizing of commit 01fa000. The
table below gives the worst figure of each over the seven corners (`signoff sim
signoff/tia_sky130.toml ac` and `op` with `--schematic --samples 0`, on configurations naming each
file's netlist).

| tail | pair (W per device) | worst bw (GHz) | least bw_ratio | worst zt (dBohm) | worst noise (uA) | greatest idd (mA) |
|---|---|---|---|---|---|---|
| resistive | 12.24 um | 2.004 (ss_hot_rhigh) | 1.354 (ss_hot_rlow) | 62.25 | 0.251 | 4.55 |
| saturated | 48 um | 1.558 (ss_hot_rhigh) | 1.232 (ss_hot_rlow) | 62.43 | 0.212 | 4.17 |

The saturated tail holds the pair's current over the corners, but the pair then runs at a low
overdrive to leave the tail its VDSAT at 1.62 V, and the attempt draws it four times as wide.
Its bandwidth at ss_hot_rhigh is 22 % lower and its least bw_ratio 0.12 lower. The resistive
tail was kept, and the search sizes it.

### 1.2 Offset hold and fast settle

REF follows OUT through mrhold onto mchold while FS is low. A PMOS hold with its gate at VSS,
as on SG13G2, sits below threshold with OUT near 0.95 V (15 Mohm to 6 Gohm over the corners), so
mrhold is an NMOS with its gate at VDD (177 kohm to 8.8 Mohm at 0.42 um / 10 um). Lengths of
19.9 um and more leave the continuous models' bins at ss, so 15 um is drawn.

The fast-settle gate first used 2 um halves with mfs_p's well at VDD. At ss, -40 C and 1.62 V
both halves then sit below threshold (mfs_n by VDD - OUT, mfs_p by its body effect), and REF
stalled at 0.78 V against OUT at 0.94 V. mfs_p now has its own n-well tied to OUT, which
removes its body effect. The width then trades conduction at the cold crossing against the
charge that the gate throws onto REF when FS falls. The table below gives settle_ns for
candidate sizes on the sizes of the earlier search's trial 191 (`signoff sim
signoff/tia_sky130.toml enable --schematic --samples 0`, at the seven corners and at ss_hot_rhigh
and ss_hot_rlow with `--at temp=-40 --at vdd=1.62,1.98`). "failed" means that REF was still
outside 1 % at 150 ns.

| mfs_p (well) | mfs_n | cold crossings (rhigh 1.62, 1.98; rlow 1.62, 1.98) | corners (tt, ss_rhigh, ss_rlow, ff_rlow, ff_rhigh, sf, fs) |
|---|---|---|---|
| 2 um (VDD) | 2 um | failed, -, failed, - | all 17.1 |
| 8 um (OUT) | 2 um | failed, 17.2, 17.2, 17.2 | all 17.2 |
| 8 um (OUT) | 4 um | 17.3, 17.2, 17.2, 17.2 | all 17.2 |
| 12 um (OUT) | 4 um | 17.3, 17.3, 17.3, 17.2 | all 17.2 to 17.3 |
| 12 um (OUT) | 12 um | 17.3, 67.7, 17.3, 40.0 | 69.5 and 76.2 at ff, 81.6 at sf |
| 16 um (OUT) | 16 um | failed, 133.6, 17.5, 122.5 | 85.6 at tt, 105.6 and 107.9 at ff, failed at sf |

With 8 um and 4 um on those sizes, REF 8 ns after FS falls lies between -0.6 % (cold crossing,
where REF is still short of OUT) and +0.4 % (ss_hot_rlow) of its final value, inside the 1 %
band. The committed sizes keep these halves; section 7 gives their settling at the crossings. Note that
the n-well of mfs_p hangs on OUT, and its junction to the substrate is not in the device model.

## 2. Operating point

The operating point of the schematic (dark input, EN and G2EN high) at each corner is given
below, from `python -m saunter.opoint --design designs/sky130/tia.json` (the op deck of `saunter
size tia` and benches/sky130/sat.sp). gm2 is (4.30) with the mirror's gain on m2a's side.

| corner | VDD (V) | OUT (V) | tail (mV) | I(m1) (mA) | I(pair, each) (mA) | idd (mA) | gm2 (mS) | zeroing gm2 (mS) | share |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 1.022 | 132 | 2.42 | 0.523 | 3.39 | 3.81 | 6.28 | 0.61 |
| ss_hot_rhigh | 1.62 | 0.989 | 122 | 1.70 | 0.344 | 2.34 | 2.76 | 5.00 | 0.55 |
| ss_hot_rlow | 1.62 | 1.022 | 139 | 2.01 | 0.390 | 2.73 | 2.92 | 6.16 | 0.47 |
| ff_cold_rlow | 1.98 | 1.048 | 143 | 3.39 | 0.803 | 4.86 | 5.29 | 8.27 | 0.64 |
| ff_cold_rhigh | 1.98 | 1.011 | 124 | 2.81 | 0.694 | 4.11 | 5.07 | 6.84 | 0.74 |
| sf | 1.80 | 0.990 | 131 | 2.47 | 0.545 | 3.47 | 3.83 | 6.28 | 0.61 |
| fs | 1.80 | 1.054 | 132 | 2.36 | 0.501 | 3.30 | 3.77 | 6.28 | 0.60 |

The supply current is largest at ff_cold_rlow, 4.86 mA against the 8 mA row (tt 3.39 mA). The
headroom of each saturated device at ss_hot_rhigh (1.62 V, 85 C) is given below. VDSAT is
BSIM4's vdsat, and the voltages are those of the model's inner nodes. tests/test_sat_margin.py
holds the least margin at 50 mV at every corner; the least over the corners is mp2's 255 mV at
ss_hot_rlow.

| device | VGS (V) | VDS (V) | VDSAT (V) | margin (mV) |
|---|---|---|---|---|
| m1 | 0.981 | 0.972 | 0.197 | 775 |
| m2a | 0.864 | 0.510 | 0.136 | 374 |
| m2b | 0.863 | 0.860 | 0.136 | 724 |
| mp1 | 0.972 | 0.963 | 0.335 | 628 |
| mp2 | 0.974 | 0.615 | 0.314 | 301 |

mtail and mhdr are switches in triode by design.

## 3. gm2 against the value that zeroes zin

zin = (Ro + Rf1 + Rf2 - gm2 Rf2 Ro) / (gm Ro + 1) is zero at gm2 = (Ro + Rf1 + Rf2) / (Ro Rf2).
The share of that value reached by gm2 is the last column of the table in section 2. It is at
most 0.74, at ff_cold_rhigh, where the transfer peaks 0.55 dB and the step overshoots 10.6 % on
the schematic. The pre-design allows itself 0.6; the search trades the excess for bandwidth at
the slow corners, and the peaking and overshoot rows hold it with their margins.

## 4. Closed forms against ngspice

`saunter size tia` computes each closed form from the operating point at tt and prints it
beside ngspice on the same netlist. The table below is from the command that wrote the
committed design (kept in `size_tia.closed_form_tt` of the sizing file).

| figure | closed form | ngspice | ratio |
|---|---|---|---|
| zt (ohm) | 1268 | 1226 | 1.034 |
| zin (ohm) | 179.5 | 221.5 | 0.810 |
| input pole (GHz) | 3.755 | 3.060 | 1.227 |
| two-pole bw (GHz) | 4.575 | 3.060 | 1.495 |
| peaking (dB) | 0.347 | 0.250 | 1.392 |
| noise (uA) | 0.230 | 0.303 | 0.759 |

zt agrees within 4 %. The two-pole model overstates bw by half, because it lumps every
capacitance at OUT and IN and leaves out Rf's own capacitance and the mirror pole at a. The
noise estimate takes M1's channel noise as the long-channel 4kT (2/3) gm, since BSIM4 reports no
noise density at the operating point, and it misses a quarter of ngspice's figure.
tests/test_size_tia.py holds each ratio within bounds (0.7 to 1.4 for bw); it lists this
design's two-pole bw and the SKY130 pre-design's peaking and noise, which lie outside them, as
known misses.

## 5. Sizing by saunter size tia

The search varies M1's finger count (20 to 60 fingers of 1.38 um, in steps of 2, so that M1
can be drawn in two equal halves), RL's length, the header's finger count, Rf1's and Rf2's
lengths, the resistor widths among those that the kit's generator draws (0.69, 1.41, 2.85 and
5.73 um), and the finger widths of the pair (from 1.68 um, four times the least drawable
finger), the mirror and the tail, on the 10 nm grid. Limits and margins come from
signoff/tia_sky130.limits.toml (src/saunter/search.py, MARGINS). The run found 201 feasible
trials of 300; its Pareto table, worst-corner bw against worst-corner bw_ratio, is given below
in part, on the schematic, with the peaking at the crossing ss, -40 C, 1.98 V, resistors high
(section 7) of each trial's sizes.

| trial | worst bw (GHz) | least bw_ratio | least zt (dBohm) | rf1_half leaves zt | gm2_quarter leaves bw | crossing peak (dB) |
|---|---|---|---|---|---|---|
| 264 | 3.310 | 1.219 | 55.17 | 54.13 dBohm | 2.896 GHz | 1.30 |
| 287 | 3.043 | 1.269 | 56.22 | 55.34 dBohm | 2.557 GHz | 0.90 |
| 218 | 3.017 | 1.297 | 57.29 | 56.50 dBohm | 2.536 GHz | 1.73 |
| 93 | 2.677 | 1.449 | 59.26 | 58.63 dBohm | 2.063 GHz | 1.52 |
| 87 | 2.533 | 1.485 | 60.55 | 60.01 dBohm | 1.927 GHz | 1.81 |
| 129 (written) | 2.441 | 1.486 | 59.91 | 59.33 dBohm | 1.839 GHz | 1.16 |

The pick follows the rule of the SG13G2 design (doc/design-notes-sg13g2.md, section 7): the
greatest least margin of bw, taken 7.4 % lower for extraction, and zt in ohms. Trial 87 wins it
on the corners (95.5 %), but at the crossing ss, -40 C, 1.98 V, resistors high it peaks 1.81 dB,
past the 1.5 dB row. Of the Pareto trials whose crossing peak keeps the search's 0.3 dB margin,
trial 129 keeps the greatest least margin, 88.4 % in bw against 97.3 % in zt; 287 keeps 29.0 %
(in zt). The 7.4 % is SG13G2's extraction loss, assumed here until the SKY130 layout is drawn.

The run took 6 min 31 s on two cores (`taskset -c 0,1`, `--jobs 2`, 170 % of a core), in 210
ngspice processes for the search and 23 more for the written design's checks (doc/performance.md,
section 2).

## 6. Rows on the schematic

The figures below are from `signoff run -v signoff/tia_sky130.toml` on the working tree that
became the commit of this design (`layout = ""`, so each row is judged on the schematic in its
ROW/schematic item). The table gives the worst value of each row over the seven corners, or over
the 30 mismatch samples at tt.

| row | worst | where | limit |
|---|---|---|---|
| zt | 59.91 dBohm | ss_hot_rlow | >= 54 |
| bw | 2.441 GHz | ss_hot_rhigh | >= 1.2 |
| noise | 0.330 uA | ss_hot_rlow | <= 0.8 |
| idd | 4.86 mA | ff_cold_rlow | <= 8 |
| idd_off | 0.059 uA | fs | <= 10 |
| peaking | 0.55 dB | ff_cold_rhigh | <= 1.5 |
| overshoot | 10.55 % | ff_cold_rhigh | <= 25 |
| settle | 17.235 ns | ss_hot_rhigh | <= 30 |
| zt_mismatch | 61.55 dBohm | tt, sample 12 | >= 54 |
| bw_mismatch | 2.997 GHz | tt, sample 11 | >= 1.2 |
| peaking_mismatch | 0.32 dB | tt, sample 30 | <= 1.5 |
| overshoot_mismatch | 8.37 % | tt, sample 30 | <= 25 |
| bw_ratio (stretch) | 1.486 | ss_hot_rlow | >= 1.5 |

Every binding row is met on the schematic. The bandwidth ratio of the gm2 cell at each corner is
given below, from the same run's ac bench (bw with G2EN high over bw with it low).

| corner | tt | ss_hot_rhigh | ss_hot_rlow | ff_cold_rlow | ff_cold_rhigh | sf | fs |
|---|---|---|---|---|---|---|---|
| bw_ratio | 1.636 | 1.576 | 1.486 | 1.663 | 1.779 | 1.637 | 1.632 |

Only ss_hot_rlow stays under the stretch row's 1.5, by 0.014. SG13G2's committed design reaches
1.204 at its worst corner on the schematic.

## 7. Crossings

The op, ac and enable benches ran once on the schematic at the crossings that the corners'
ranges allow (`signoff sim signoff/tia_sky130.toml BENCH --schematic --samples 0`, with
`--corner ss_hot_rhigh,ss_hot_rlow --at temp=-40 --at vdd=1.62,1.98` and `--corner
ff_cold_rlow,ff_cold_rhigh --at temp=85 --at vdd=1.62`), on the committed sizes. Every binding
row is met there, as the table below shows.

| crossing | zt (dBohm) | bw (GHz) | noise (uA) | idd (mA) | idd_off (uA) | peak (dB) | overshoot (%) | settle (ns) | bw_ratio |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, res high | 62.69 | 2.889 | 0.252 | 2.29 | 0.00002 | 0.32 | 7.9 | 17.25 | 1.561 |
| ss, -40 C, 1.98 V, res high | 63.15 | 3.341 | 0.278 | 3.65 | 0.00008 | 1.16 | 14.9 | 17.22 | 1.733 |
| ss, -40 C, 1.62 V, res low | 59.85 | 3.249 | 0.297 | 2.69 | 0.00002 | 0.08 | 5.7 | 17.23 | 1.488 |
| ss, -40 C, 1.98 V, res low | 60.29 | 3.701 | 0.326 | 4.32 | 0.00008 | 0.49 | 10.1 | 17.20 | 1.646 |
| ff, 85 C, 1.62 V, res low | 60.16 | 2.867 | 0.317 | 3.14 | 2.18 | 0.00 | 3.2 | 17.19 | 1.473 |
| ff, 85 C, 1.62 V, res high | 63.04 | 2.575 | 0.268 | 2.68 | 2.18 | 0.05 | 5.0 | 17.21 | 1.566 |

The peaking of 1.16 dB at ss, -40 C, 1.98 V with the resistors high is the largest of any corner
or crossing, above ff_cold_rhigh's 0.55 dB: the cold slow process at the high supply gives the
pair its largest share of M1's current. The largest off-state current, 2.2 uA at ff and 85 C,
is the header's leakage, under the 10 uA row.

### 7.1 The fast-settle window after extraction

The fast-settle window closes about 0.2 ns before the schematic settles at the cold crossings, so
the wiring on REF counts. REF first ran on its own M4 bus from the hold devices at the right end
of the NMOS row to mfs_p in the PMOS row, beside the OUT bus. mfs_p is now placed in the NMOS
row between mchold and mfs_n, in its own n-well tapped to OUT, and REF stays on one M2 track
under the transmission gate and mrhold that rises over mchold's gate to its bar. REF has no bus.
The wiring capacitance of REF in the extracted netlist is given below (coupling counted on both
nets).

| layout | REF total (fF) | to VSS (fF) | to OUT (fF) | to FS and fsb (fF) | all nets (fF) |
|---|---|---|---|---|---|
| REF on the M4 bus (df13a3c) | 25.2 | 8.9 | 11.2 | 3.3 | 215.3 |
| REF local | 9.9 | 5.4 | 2.9 | 1.5 | 206.6 |

The crossings of section 7 were simulated on the extraction with `signoff sim
signoff/tia_sky130.toml enable --samples 0` and the same `--corner` and `--at` options. The
table below gives settle_ns and REF's distance from its final value at the moment FS falls (read
from a copy of each run's deck). On both layouts the supply current is the last signal to enter
its band, and REF enters within 0.05 ns of FS falling.

| crossing | settle (ns), M4 bus | settle (ns), local | REF at FS fall, M4 bus | REF at FS fall, local |
|---|---|---|---|---|
| ss, -40 C, 1.62 V, res high | 17.55 | 17.68 | -1.32 % | -0.91 % |
| ss, -40 C, 1.98 V, res high | 17.42 | 17.49 | -1.81 % | -1.47 % |
| ss, -40 C, 1.62 V, res low | 17.53 | 17.66 | -1.00 % | -0.63 % |
| ss, -40 C, 1.98 V, res low | 17.41 | 17.47 | -1.68 % | -1.41 % |
| ff, 85 C, 1.62 V, res low | 17.41 | 17.48 | -1.54 % | -1.21 % |
| ff, 85 C, 1.62 V, res high | 17.42 | 17.50 | -1.64 % | -1.27 % |

Local wiring brings REF 0.3 to 0.4 % closer to its final value when FS falls, but settle_ns
rises by 0.07 to 0.12 ns, because the supply current enters its band later. REF is still
outside its band when FS falls at four of the six crossings. It enters the band through the
charge that the transmission gate leaves on it as FS falls, so the window keeps little margin
there.

## 8. Sizing faults on the schematic

The search reports what the two sizing faults would leave on the written design. rf1_half (a
second equal bar in parallel with Rf1) leaves 59.33 dBohm at ss_hot_rlow, and gm2_quarter (the
pair at a quarter of its finger width) leaves 1.839 GHz at ss_hot_rhigh. Both meet their rows,
so neither fault would be caught by the rows on this design. The design is not bent to catch
them, and the layout's fault rows are judged once the layout is drawn.

## 9. Layout

layout/sky130/tia.tcl draws the cell in Magic from the sizing file with the kit's device
generators (`make gds-sky130`, build/gds/tia_sky130.gds and its stamp). From bottom to top the
cell holds the guard ring's bottom side, which is the VSS rail and the only substrate tap; the
NMOS row with the resistors and the hold group; a band of one M4 bus per net; and the PMOS row
under the VDD tap strip. The floorplan is given below.

| band | content |
|---|---|
| NMOS row | minv_n, minvfs_n, mtail, rl, rf2, rf1, dummy, m1 half, dummy A B B A dummy, m1 half, dummy, then mchold, mfs_p, mfs_n, mrhold |
| bus band | IN G2EN MID tail OUT hd a FS EN enb fsb VDD, 0.8 um pitch on M4 |
| PMOS row | minv_p, minvfs_p, mhdr, mp2, mp1, mpu in the VDD n-well |

M1 is drawn in two equal halves about the common-centroid pair, and both are centred on one
line, so the pair and M1 share one centroid. Each matched array ends in a dummy at both sides.
mfs_p sits in the NMOS row in its own n-well tapped to OUT, and REF runs on one local M2 track
(section 7.1). Every port is labelled on metal in the top cell, REF on that M2 track and the
others on their M4 buses. The cell measures 86.77 um x 30.27 um (2655 um2), and the 18 fingers
of the 5 um wide header set its width. Text marks on 83/44 name every device for
layout/structure.py, which finds M1, m2a and m2b on one centroid, a dummy 1.38 um from each end
of each matched array and a closed ring about all 85 gates. tests/test_layout_sky130.py builds
the cell at the committed design, at both ends of the search space, with every size at the
layout's least, and with both sizing faults, and runs signoff's drc and lvs on each.

## 10. After extraction

The figures below are from `signoff run -v -j 4 signoff/tia_sky130.toml` on the layout of the
commit that merged the local REF wiring (`parasitics = "rc"`: 206.6 fF and 2692 resistors of
wiring). drc (the KLayout deck and Magic's full rules), lvs and pex pass. The table gives the
worst value of each row over the seven corners, or over the 30 mismatch samples at tt, beside
the schematic's (section 6).

| row | extracted | where | schematic | limit |
|---|---|---|---|---|
| zt | 60.53 dBohm | ss_hot_rlow | 59.91 dBohm | >= 54 |
| bw | 1.802 GHz | ss_hot_rhigh | 2.441 GHz | >= 1.2 |
| noise | 0.283 uA | ss_hot_rlow | 0.330 uA | <= 0.8 |
| idd | 3.98 mA | ff_cold_rlow | 4.86 mA | <= 8 |
| idd_off | 0.073 uA | fs | 0.059 uA | <= 10 |
| peaking | 0.89 dB | ff_cold_rhigh | 0.55 dB | <= 1.5 |
| overshoot | 13.06 % | ff_cold_rhigh | 10.55 % | <= 25 |
| settle | 17.596 ns | ss_hot_rhigh | 17.235 ns | <= 30 |
| zt_mismatch | 62.11 dBohm | tt, sample 12 | 61.55 dBohm | >= 54 |
| bw_mismatch | 2.195 GHz | tt, sample 22 | 2.997 GHz | >= 1.2 |
| peaking_mismatch | 0.59 dB | tt, sample 7 | 0.32 dB | <= 1.5 |
| overshoot_mismatch | 10.67 % | tt, sample 29 | 8.37 % | <= 25 |
| bw_ratio (stretch) | 1.306 | ss_hot_rlow | 1.486 | >= 1.5 |

Every binding row is met after extraction. Extraction takes 26 % of the bandwidth at
ss_hot_rhigh, far more than the 7.4 % of SG13G2 that the pick rule assumed (section 5); with
26 % the rule still picks trial 129 among the trials that pass the crossing. OUT carries 55.7 fF
of wiring, more than its 50 fF load, because every terminal reaches its M4 bus through a riser
and every bus runs the width of the cell. zt rises by 0.6 dB and idd falls by 18 % because
Magic's resistance extraction adds 18 to 31 ohm at each res_high_po terminal in series with the
device, whose model already holds its heads (372 ohm um in the fit of section 1); whether that
is counted twice was not settled. The peaking rises by 0.3 dB and the least bw_ratio falls
from 1.486 to 1.306; which node's wiring does that was not separated.

## 11. Cost of the common-centroid input device

M1's two halves sit one at each side of the pair, so that M1 and the pair share one centroid.
The variant layout/sky130/m1_one_array.patch draws the two halves side by side left of the pair
instead, with the same dummies. It was built and extracted in a copy of the tree (drc, lvs and
pex pass; 86.77 um x 30.27 um, as the committed layout). The table below gives the ac bench on
each extraction at the seven corners (`signoff sim signoff/tia_sky130.toml ac --samples 0`, one
run each, on the tree of the commit that merged the local REF wiring).

| corner | bw, common centroid (GHz) | bw, one array (GHz) | difference | bw_ratio, common centroid | bw_ratio, one array |
|---|---|---|---|---|---|
| tt | 2.223 | 2.218 | +0.24 % | 1.405 | 1.395 |
| ss_hot_rhigh | 1.802 | 1.798 | +0.25 % | 1.371 | 1.361 |
| ss_hot_rlow | 2.036 | 2.031 | +0.26 % | 1.306 | 1.298 |
| ff_cold_rlow | 2.710 | 2.704 | +0.21 % | 1.430 | 1.420 |
| ff_cold_rhigh | 2.410 | 2.405 | +0.21 % | 1.512 | 1.500 |
| sf | 2.232 | 2.227 | +0.22 % | 1.402 | 1.392 |
| fs | 2.209 | 2.204 | +0.25 % | 1.406 | 1.396 |

On this layout the split costs no bandwidth: the common-centroid layout is a quarter of a
percent faster, zt agrees within 0.001 dB and the peaking within 0.001 dB. On the earlier
layout, with REF on an M4 bus, the same comparison went the other way by about the same amount
(1.791 against 1.795 GHz at ss_hot_rhigh). The input device's placement therefore moves the
bandwidth by less than 0.3 % either way, within what the routing of the other nets moves it.

## 12. Faults and crossings after extraction

The sign-off run of section 10 planted each fault in a copy of the tree and rebuilt what it
touches (netlist and layout for the sizing faults). The table below gives what each left.

| fault | edit | row | figure left | result |
|---|---|---|---|---|
| rf1_half | a second equal res_high_po bar in parallel with Rf1 | zt | 59.96 dBohm at ss_hot_rlow | escaped |
| gm2_quarter | pair fingers 3.76 to 0.94 um, ng and units kept | bw | 1.487 GHz at ss_hot_rhigh | escaped |
| sequencer_skip_fs | the sequencer skips its fast-settle window | settle | no settle value in 7 of 7 runs | caught |

Both sizing faults escape because the design holds wide margins on zt and bw; it is not bent to
catch them, and both stand in signoff/pending with these figures (design review R24). rf_open
(Rf1's end at IN left off the IN bus in the layout script, tests/faults/rf_open_sky130.patch)
was added after that run and is judged by lvs in CI's run.

The op, ac and enable benches ran once on the extraction at the crossings, as in section 7
(`signoff sim signoff/tia_sky130.toml BENCH --samples 0` with the same `--corner` and `--at`
options, without `--schematic`; the settle figures are those of section 7.1). Every binding row
is met there, as the table below shows.

| crossing | zt (dBohm) | bw (GHz) | noise (uA) | idd (mA) | idd_off (uA) | peak (dB) | overshoot (%) | settle (ns) | bw_ratio |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, res high | 63.11 | 2.091 | 0.209 | 1.95 | 0.0001 | 0.53 | 9.7 | 17.68 | 1.350 |
| ss, -40 C, 1.98 V, res high | 63.61 | 2.350 | 0.222 | 3.06 | 0.0002 | 1.38 | 16.2 | 17.49 | 1.457 |
| ss, -40 C, 1.62 V, res low | 60.45 | 2.381 | 0.247 | 2.23 | 0.0001 | 0.31 | 8.1 | 17.66 | 1.292 |
| ss, -40 C, 1.98 V, res low | 60.93 | 2.647 | 0.273 | 3.53 | 0.0002 | 0.86 | 12.9 | 17.47 | 1.390 |
| ff, 85 C, 1.62 V, res low | 60.74 | 2.162 | 0.273 | 2.67 | 2.16 | 0.09 | 5.8 | 17.48 | 1.308 |
| ff, 85 C, 1.62 V, res high | 63.45 | 1.903 | 0.221 | 2.33 | 2.16 | 0.22 | 7.3 | 17.50 | 1.375 |

The peaking at ss, -40 C, 1.98 V with the resistors high, 1.38 dB, is 0.12 dB under the row:
this crossing, outside the seven corners, is where the design has least room. On the layout of
the earlier trial-191 sizing the enable bench failed at ss, -40 C, 1.62 V (REF 1.6 % short of its
final value when FS fell); on this sizing and layout it settles there, with REF still 0.9 %
short when FS falls (section 7.1).

## 13. Behavioural model against the extraction

The Verilog-A model views/veriloga/tia.va holds the block as a two-pole transimpedance for each
state of G2EN, an input noise current whose density is white plus a term rising as f^2, the
supply current, the output's DC level, and REF as OUT low-passed with the hold's time constant.
`python -m saunter.model fit --kit sky130` fitted views/veriloga/tia_sky130.params to the extraction
of `signoff run -v signoff/tia_sky130.toml` on the committed design (tree of commit adb6710, run on
2026-12-22). The fitted values are given below.

| parameter | G2EN high | G2EN low |
|---|---|---|
| zt (ohm) | 1301.6 | 1067.9 |
| f0 (GHz) | 1.953 | 2.344 |
| Q | 0.846 | 0.517 |

The input noise density is sqrt(1.556e-23 + 7.638e-42 f^2) A/sqrt(Hz), fitted
from 100 MHz to bw. OUT sits at 1.011 V and IN at 1.010 V. The hold's time constant is
749 ns with FS low and 0.52 ns with FS high, each from the -3 dB
frequency of v(REF)/v(OUT).

`python -m saunter.model check --kit sky130` ran the ac and op benches on the model at tt and
compared them with the same run's spec/values.csv, its step response and its noise density.
The result is given below.

| figure | model | extraction | unit | difference | tolerance | result |
|---|---|---|---|---|---|---|
| zt_dbohm | 62.29 | 62.28 | dBohm | +0.010 | 0.2 dBohm | met |
| bw_ghz | 2.2624 | 2.2228 | GHz | +1.78 % | 5 % | met |
| peak_db | 0.41108 | 0.52999 | dB | -0.119 | 0.3 dB | met |
| in_rms_ua | 0.24884 | 0.25155 | uA | -1.08 % | 10 % | met |
| bw_ratio | 1.4343 | 1.4046 |  | +2.11 % | 5 % | met |
| idd_ma | 2.8667 | 2.8667 | mA | +0.00 % | 5 % | met |
| idd_off_ua | 0.018559 | 0.018559 | uA | -0.00 % | 5 % | met |
| step_mv | -13.016 | -12.977 | mV | -0.30 % | 5 % | met |
| density_100mhz | 3.954 | 4.0848 | pA/rtHz | -3.20 % | 10 % | met |
| density_half_bw | 4.9997 | 5.0019 | pA/rtHz | -0.04 % | 10 % | met |
| density_bw | 7.2987 | 7.3173 | pA/rtHz | -0.25 % | 10 % | met |

The model leaves out every corner but tt, mismatch, the dependence on cpd and cload (the fit
holds only for 150 fF and 50 fF), the input impedance (IN is a 1 ohm resistor to its DC level),
the output impedance (1 ohm), large-signal limits, the disabled state and the enable transient,
and the flicker noise below 100 MHz. Without it in_rms on the model is 1.1 % under the extraction's.

## 14. Kit and tools behind the figures

The figures come from ngspice 45 with the sky130A continuous models under PDK_ROOT (sections
`tt`, `ss`, `ff`, `sf`, `fs` and the res_high_po corners), `signoff` 1.6c and the Python packages
of constraints.txt. The gm/ID tables of the pre-design were taken at the 1.38 um finger width
that the search draws (`saunter table --kit sky130 --w 1.38`).

## 15. Not done here

- The search assumed SG13G2's 7.4 % extraction loss; the SKY130 layout costs 26 %. The search was
  not run again with a SKY130 margin, and the layout's wiring on OUT was not reduced.
- Whether Magic's extraction counts the res_high_po heads twice (section 10) was not settled.
- The noise closed form uses the long-channel channel-noise estimate; no comparison against a
  short-channel expression was made.
- The crossings, the tail comparison and the fast-settle sizing ran once, outside CI.
- The n-well of mfs_p at OUT adds a junction to the substrate that the schematic does not model.
- At four of the six crossings REF is still outside its band when FS falls and enters it through
  the charge the gate leaves (section 7.1); the window has little margin there.
