# Design notes: tia_sg13g2

The SG13G2 transimpedance amplifier core and its offset hold, as sized in
`designs/sg13g2/tia.json`, which is the output of

    saunter size tia --kit sg13g2 --cpd 150f --cload 50f --zt 54dB --trials 150 --seed 1 --out designs/sg13g2 --force

(section "Sizing by saunter size tia"). The sections on the operating point, the closed-form
estimates at tt and the offset hold measured the hand sizing that came before it (the design of
commit 3ba5dc7); each says so. The cell has the pins IN OUT REF EN FS G2EN VDD VSS; the burst-mode
sequencer (rtl/sequencer.v) drives EN and FS. Sources: Groeneveld, "Bandwidth extension and noise cancelling for TIAs", sections 3.3
(common-source TIA and its 102 ohm pre-design), 4.1.3 (asymmetric resistance), 4.2 and 4.2.1
(bandwidth extension with gm2, second-order w0 and Q), 4.2.2 (the gm2 cell as a differential
pair with a mirror).

## Circuit

| device | role | size (total W / L, fingers) |
|---|---|---|
| m1 | common-source input, gate IN, drain OUT | 30.0 um / 0.13 um, 15 fingers, one dummy finger each end |
| rl | load, hd to OUT (rppd) | w 4.0 um, l 5.57 um: 379 ohm at tt |
| mhdr | EN header, VDD to hd (PMOS, gate enb) | 23.82 um / 0.13 um, 6 fingers |
| rf1 | feedback IN to MID (rppd) | w 1.0 um, l 0.785 um: 273 ohm at tt |
| rf2 | feedback MID to OUT (rppd) | w 1.0 um, l 1.865 um: 552 ohm at tt |
| m2a, m2b | gm2 pair: gates OUT and MID, drains a and OUT | 11.96 um / 0.13 um each, 4 fingers, common centroid ABBA |
| mp1, mp2 | PMOS mirror, diode on a, output into OUT | 13.84 um / 0.13 um each, 8 fingers |
| mtail | resistive tail and G2EN switch | 9.44 um / 0.13 um, 4 fingers, gate G2EN |
| mpu | pulls the mirror node a to VDD while EN is low | 1 um / 0.13 um, gate EN |
| minv_p, minv_n | EN inverter for the header gate | 2 um and 1 um / 0.13 um |
| mrhold | hold resistance OUT to REF (PMOS, gate at VSS, n-well at VDD) | 0.3 um / 8.5 um |
| mchold | hold capacitor, gate REF, source and drain at VSS | 5 um / 5 um |
| mfs_n, mfs_p | FS transmission gate across mrhold; OUT on the shared middle drain | 2 um / 0.13 um each, 2 fingers |
| minvfs_p, minvfs_n | FS inverter for the PMOS switch's gate fsb | 1 um and 0.5 um / 0.13 um |

rppd values are the kit model's: 260 ohm/sq over w + 6 nm, plus about 70 ohm um / w of heads
(kits.py; the op deck of `saunter size tia` reads 198.5 ohm for the 1 um x 0.5 um body that
the formula puts at 199.2 ohm).

The pair's output current is gm2 (v(OUT) - v(MID)) entering OUT: mp1 mirrors m2a's current into
OUT, m2b draws from OUT. It is the negative conductance of section 4.2, sensed across Rf2 only
(the asymmetric resistance of section 4.1.3), so the pair's gate capacitance sits on MID and OUT,
not on IN.

### No constant-gm reference: a resistive tail

The first plan of the work asked for a tail current source mirrored from an EN-gated constant-gm reference with
start-up. That topology was simulated first (same netlist with a beta-multiplier reference, rppd
RB, start-up and a mirrored tail) and searched with optuna, in scratch scripts that are not in
the repository (`saunter size tia` has replaced them), over M1, RL, Rf1, Rf2, pair, mirror,
tail and RB at tt, ss_hot_rhigh, ss_hot_rlow and ff_cold_rlow (150 trials, seed 1): with every
saturated device at VDS - VDSAT >= 55 mV the best worst-corner bandwidth was 1.96 GHz at
55.4 dBohm. Dropping the headroom condition gave 2.95 GHz, with the tail 100 mV into triode.
This is the design review's R11: OUT and MID sit at M1's VGS (0.65 to 0.70 V), a pair at useful
gm leaves its common source near 0.05 to 0.15 V, and IHP's gate overlap capacitance
(0.46 fF/um a side) forbids a wide low-overdrive pair.

The cell therefore uses a resistive tail (Architecture, section 2): the pair's sources meet at `tail`, which
mtail ties to VSS when G2EN is high (VDS 34 to 41 mV, deep triode, not a saturated device). Its
gates sit at M1's gate voltage in the dark (Rf carries no DC current, so IN = MID = OUT), so each
pair device carries a copy of M1's current scaled by width (0.41 mA at tt against M1's 1.68 mA
in the hand sizing).
M1's current is set by RL (VDD - VGS over RL plus header), so it scales as 1/R, and gm2 scales
with it: gm2 Rf2 holds over the resistor corners, which is what the first plan wanted of the
constant-gm reference. There is no zero-current state to start from: the block biases itself
through Rf and RL as soon as the header conducts. The same search over this topology at all
seven corners (160 trials, seed 7) gave the hand sizing after rounding to whole fingers;
`saunter size tia` now searches the same topology (below).

G2EN low opens mtail and the pair carries no current; EN low opens the header and every branch
is off.

### Off state (hand sizing, commit 3ba5dc7)

Without mpu the mirror node a floats when EN is low. mp2 then leaks into OUT, OUT rises until
m2a (gate OUT) conducts, m2a pulls a down and mp2 conducts more: the op bench read 11.0 uA at
tt and 47.7 uA at ff_cold_rlow with EN low, over the 10 uA row. mpu (gate EN) holds a at VDD
while EN is low and the loop cannot close: 3.3 nA to 19.0 nA over the seven corners (op bench,
schematic). At tt the 7.3 nA are mhdr 2.2 nA, mpu 4.2 nA (feeding m2a, whose gate sits at the
76 mV that OUT floats to), mp2 0.9 nA and the inverter 0.1 nA; tests/test_bench_op.py sums the
same devices, each simulated alone at its off-state bias, and agrees within 0.3 %.

## Offset hold and fast settle (hold devices as committed; figures of the hand sizing, commit 3ba5dc7)

REF is OUT low-passed: mrhold, a long PMOS with its gate at VSS, feeds the MOS capacitor mchold.
OUT - REF is the differential signal for the CTLE. FS closes a transmission gate across mrhold,
so that REF reaches OUT's level in nanoseconds after the enable request; FS low releases REF to
the long time constant. Figures below are from scratch ngspice runs of the schematic (device
operating points at REF = 0.67 V; the hold devices alone for the charge step), and from the
enable bench where named.

| corner | C_hold (fF) | R_hold (kohm) | tau_hold (ns) | gate leakage (nA) | OUT - REF, DC (mV) | REF step at release (mV) | REF within 1 % (ns) |
|---|---|---|---|---|---|---|---|
| tt | 299 | 1003 | 300 | 0.45 | 0.47 | -0.32 | 5.5 |
| ss_hot_rhigh | 284 | 1284 | 365 | 0.16 | 0.20 | -0.24 | 10.2 |
| ss_hot_rlow | 284 | 1284 | 365 | 0.16 | 0.21 | -0.20 | 9.6 |
| ff_cold_rlow | 317 | 724 | 229 | 1.02 | 0.80 | -0.53 | 2.9 |
| ff_cold_rhigh | 317 | 724 | 229 | 1.02 | 0.76 | -0.62 | 2.8 |
| sf | 293 | 883 | 259 | 0.22 | 0.23 | -0.07 | 5.1 |
| fs | 306 | 1143 | 349 | 0.89 | 1.00 | -0.58 | 5.0 |

C_hold, R_hold and the leakage are the hold devices alone at REF = 0.67 V and the corner's
supply. The last three columns are from the enable bench on the schematic: OUT less REF in the
DC operating point of its instance xfin, REF's step across FS's fall (27.2 ns less 26.9 ns), and
the last time REF is more than 1 % from its final value, from the request.

### The capacitor against charge injection

When FS falls, each switch leaves charge on REF: half its channel charge and the gate swing after
turn-off through its REF-side overlap (about 0.5 fF/um). Near mid-rail the NMOS switch sits at
threshold (vgt 3 mV at tt, with 0.67 V of source-bulk bias), so its term is nearly all overlap:
1.06 fF x 1.20 V = 1.27 fC. The PMOS switch gives 0.37 fC of channel charge and 0.97 fC of
overlap. Alone, each would step REF by -3.9 mV and +3.6 mV at tt (hold devices alone,
tests/test_hold.py; hand estimate -4.3 and +4.5 mV). Together they cancel to -0.25 mV.

The settle row's band is 1 % of REF, 6.5 to 6.9 mV over the corners. The capacitor is sized so
that even one switch's whole step, should the cancellation fail with skewed FS edges, stays
inside the band: C_hold >= 1.3 fC / 6.5 mV = 200 fF. 5 um x 5 um gives 284 to 317 fF, and the
transmission gate's step in the enable bench is -0.07 mV (sf) to -0.62 mV (ff_cold_rhigh):
under a tenth of the band.

### The released time constant against droop

After release REF follows OUT's mean with tau_hold = R_hold C_hold, 229 ns at the fastest corner
(ff_cold). A run of N equal bits at 5 Gb/s moves REF by the half swing (10 mV for 40 uA peak to
peak at 501 ohm) times N x 0.2 ns / tau_hold: 0.06 mV for PRBS7's longest run of 7 bits and
0.63 mV for a run of 72 bits. Over a burst of any length REF cannot drift further than the
capacitor's gate leakage through R_hold allows: at most 1.0 mV (fs), 0.15 % of REF. A longer
mrhold would slow REF's tracking of OUT's level, which moves with temperature; a shorter one
would let long runs pull REF towards the data.

### The fast-settle window

The sequencer raises EN and FS together at the first 500 MHz clock edge after the request and
holds FS for FS_CYCLES = 8 cycles (16 ns), then WAIT_CYCLES = 2 before ready. Through the 2 um
switches REF comes within 1 % of its final value 2.8 ns after the request at ff_cold_rhigh,
5.5 ns at tt and 10.2 ns at ss_hot_rhigh, where both switches are weakest near mid-rail at
1.08 V (enable bench on the schematic, each condition measured alone). OUT is within 1 %
after 1.5 to 1.8 ns. FS falls 17.05 ns after the request, 6.9 ns after REF has settled at the
slowest corner. Wider switches would settle faster but load OUT with their drain junctions.

settle_ns, the enable bench's figure, also waits for the supply current to come within 1 % of
its DC value. The FS inverter's switching at release is the last excursion, so settle_ns is
17.09 to 17.12 ns on the schematic at all seven corners: 1.05 ns from the request to the clock
edge, 16 ns of window and about 50 ps of glitch.

## Operating point (hand sizing, commit 3ba5dc7)

Figures from an ngspice operating point of the schematic (cells/tia_sg13g2.spice, dark input,
EN and G2EN high) at each corner of the specification: a scratch deck during sizing, before mpu
was added (mpu is off with EN high and moves none of these figures). `benches/sg13g2/sat.sp`
prints the VGS, VDS and VDSAT columns again; tests/test_sat_margin.py runs it at every corner.
VDS - VDSAT uses the PSP model's vdss.

| corner | VDD (V) | OUT (V) | a (V) | tail (mV) | I(m1) (mA) | I(pair, each) (mA) | idd (mA) | least VDS - VDSAT |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0.673 | 0.574 | 37 | 1.68 | 0.41 | 2.53 | mp2 300 mV |
| ss_hot_rhigh | 1.08 | 0.660 | 0.459 | 34 | 1.14 | 0.27 | 1.71 | mp2 205 mV |
| ss_hot_rlow | 1.08 | 0.674 | 0.449 | 38 | 1.29 | 0.29 | 1.91 | mp2 186 mV |
| ff_cold_rlow | 1.32 | 0.688 | 0.693 | 41 | 2.36 | 0.59 | 3.55 | mp1 397 mV |
| ff_cold_rhigh | 1.32 | 0.671 | 0.705 | 37 | 2.06 | 0.54 | 3.12 | mp1 393 mV |
| sf | 1.20 | 0.697 | 0.608 | 36 | 1.63 | 0.41 | 2.46 | mp2 277 mV |
| fs | 1.20 | 0.649 | 0.537 | 37 | 1.74 | 0.42 | 2.60 | m2a 290 mV |

Headroom at ss_hot_rhigh (1.08 V, 85 C), each saturated device:

| device | VGS (V) | VDS (V) | VDSAT (V) | margin (mV) |
|---|---|---|---|---|
| m1 | 0.660 | 0.660 | 0.210 | 450 |
| m2a | 0.626 | 0.425 | 0.195 | 230 |
| m2b | 0.626 | 0.626 | 0.195 | 430 |
| mp1 | 0.621 | 0.621 | 0.219 | 402 |
| mp2 | 0.621 | 0.420 | 0.216 | 205 |

mtail (34 mV) and mhdr (57 mV across it at 1.21 mA) are switches in triode by design.

Supply current: the worst corner is ff_cold_rlow, 3.55 mA against the 8 mA row (tt 2.53 mA,
ratio 1.40, as expected of a resistor-set design). The budget is not the binding
constraint here; capacitance is. A larger M1 or pair buys gm with capacitance that costs more
bandwidth than it gives.

## gm2 against the value that zeroes zin (hand sizing, commit 3ba5dc7)

zin = (Ro + Rf1 + Rf2 - gm2 Rf2 Ro) / (gm Ro + 1) is zero at gm2 = (Ro + Rf1 + Rf2) / (Ro Rf2).
gm2 is largest at ff_cold_rlow: 5.0 mS (m2a's gm). There Ro = (RL + header) || rds1 ||
(m2b and mp2 output) = (246 + 22) ohm || 1222 ohm || 1869 ohm = 197 ohm, Rf1 = 179 ohm,
Rf2 = 600 ohm (resistors low), so the zeroing gm2 is (197 + 179 + 600) / (197 x 600) = 8.3 mS.
gm2 stands at 0.61 of it. The step response there overshoots 8.8 % and the transfer peaks
0.36 dB; ff_cold_rhigh, with the larger resistors, is the least damped: 10.7 % and 0.59 dB.

## Closed-form estimates at tt (hand sizing, commit 3ba5dc7)

From the operating point at tt: gm1 = 13.29 mS, gds1 = 0.686 mS, RL plus header = 307 ohm,
pair and mirror output conductance at OUT 0.43 mS, so Ro = 229 ohm; Rf = 866 ohm; gm2 = 3.71 mS.

- Transimpedance (section 3.3 extended with gm2): zt = Ro (gm Rf + gm2 Rf2 - 1) / (1 + gm Ro)
  = 229 x 12.99 / 4.04 = 735 ohm = 57.3 dBohm. Without gm2: 545 ohm.
- Input impedance: zin = 131 ohm; with Cin = 150 fF + m1's cgg, cgs overlap and cgd overlap
  (16.6 + 17.8 + 16.7 fF) = 201 fF the input pole alone is at 6.1 GHz.
- Second order (section 4.2.1): Cin = 184 fF, Cl = 50 fF + drains and the pair gate at OUT
  = 86 fF, Cf = 16.7 fF: f0 = 5.0 GHz, Q = 0.73 with gm2 Rf2 in place of gm2 Rf, so a -3 dB
  bandwidth of 5.2 GHz. The simulated 3.76 GHz is lower: the mirror node a, the MID node and
  the pair's own delay add phase that the two-pole model leaves out.
- Input noise: Rf's 4kT/Rf over 3.76 GHz gives 0.27 uA rms; m1's channel noise, referred to
  the input through (2 pi f Cin / gm1), integrates to 0.19 uA; RL and the gm2 cell add about
  0.12 uA. Total about 0.35 uA rms against 1.0 uA.

### Closed forms against ngspice

`saunter size tia` computes each closed form from the operating point of the cell netlist at tt
(src/saunter/decks/smallsig_sg13g2.sp) and prints it beside ngspice on the same netlist (that
deck's 10 MHz impedances and the ac bench). gm2 there is (4.30) with the mirror's small-signal
gain mp2_gm / (mp1_gm + mp1_gds + m2a_gds) on m2a's side, as (4.31) says the output
resistances lower it. From the command that wrote the committed design (its output, kept in
`size_tia.closed_form_tt` of the sizing file), and from `--start` on the hand sizing at commit
3ba5dc7:

| figure | committed: closed form | ngspice | ratio | hand sizing: ratio |
|---|---|---|---|---|
| zt (ohm) | 661.3 | 651.3 | 1.015 | 1.014 |
| zin (ohm) | 159.6 | 169.5 | 0.941 | 0.934 |
| input pole against bw (GHz) | 4.16 | 3.84 | 1.081 | 1.068 |
| two-pole bw (GHz) | 4.89 | 3.84 | 1.273 | 1.323 |
| peaking (dB) | 0.14 | 0.29 | 0.488 | 0.128 |
| input noise (uA rms) | 0.370 | 0.469 | 0.788 | 0.852 |

Tracking: zt and zin, which are exact for the small-signal model; the input pole, because the
input node dominates; the noise within 21 %, the rest being the gm2 cell's and the mirror's own
noise, which the form leaves out. Not tracking: the two-pole bandwidth (27 % high) and its
peaking (Q 0.78 gives 0.14 dB against 0.29 dB): the model has two nodes, while the mirror node
a and MID add poles and phase; the peaking case stands as a listed miss in
tests/test_size_tia.py. With gm2 Rf2 = 1.45 the resistance seen from OUT through Rf1 and Rf2
with IN grounded is negative, (Rf1 + Rf2) / (1 - Rf2 gm2) = -1806 ohm: in parallel with Ro
(343 ohm) it leaves 423 ohm, which is the bandwidth extension at work.

## Sizing by saunter size tia

The search (src/saunter/search.py) starts from the pre-design of the gm/ID tables and moves
M1's finger count, RL's length, the header's finger count, Rf1's and Rf2's lengths and the
finger widths of the pair, the mirror and the tail, at every length the kit's least, on the
5 nm grid and above the layout's least sizes (below). Each batch of 10 trials is one ngspice
process per corner running the sat, ac and op benches' own measure blocks. A trial rings on or
overshoots past 25 % at any corner: rejected before it is scored. Otherwise its value is the
least bw over the seven corners, and every binding row of the op and ac benches is a
constraint with a margin for extraction: zt 0.5 dB, bw 0.25 GHz, noise 0.1 uA, idd 0.4 mA,
peaking 0.3 dB, overshoot 3 %, and sat_margin_mv >= 50 mV.

The committed design is the best feasible trial of 150 (seed 1; 148 scored, 2 rejected; 105
ngspice processes for the search, 121 in all; about 3.6 minutes on this machine with two
workers). On the schematic:

| corner | zt (dBohm) | bw (GHz) | noise (uA) | idd (mA) | peak (dB) | overshoot (%) | sat margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 56.28 | 3.84 | 0.469 | 1.72 | 0.29 | 8.4 | 298 |
| ss_hot_rhigh | 56.27 | 3.02 | 0.435 | 1.13 | 0.05 | 5.5 | 209 |
| ss_hot_rlow | 54.52 | 3.31 | 0.527 | 1.25 | 0.02 | 4.8 | 192 |
| ff_cold_rlow | 56.08 | 4.76 | 0.460 | 2.46 | 0.67 | 11.5 | 395 |
| ff_cold_rhigh | 57.73 | 4.32 | 0.407 | 2.18 | 0.94 | 13.4 | 404 |
| sf | 56.24 | 3.82 | 0.472 | 1.68 | 0.29 | 8.3 | 273 |
| fs | 56.34 | 3.89 | 0.465 | 1.75 | 0.32 | 8.6 | 270 |

Against the hand sizing (worst bw 2.94 GHz at ss_hot_rhigh, zt 55.39 dBohm at ss_hot_rlow, idd
3.55 mA at ff_cold_rlow, all on the schematic) the search gains 2.6 % of worst-corner bandwidth
and halves the current to 2.46 mA, and spends the transimpedance margin: 0.52 dB at ss_hot_rlow
against the 0.5 dB it must keep. It does so with a smaller M1 (30 um against 40 um, less gate
capacitance at IN) and a larger RL, with the gm2 cell doing less of the work (bw_ratio 1.09
after extraction, against 1.18). With the default of 60 trials the same command gives 2.928
GHz, below the hand sizing: the pre-design starts at a third of the current, and 60 trials of
eight sizes do not climb that far; 150 do. The enable bench on the chosen design: settle_ns
17.086 to 17.115 ns over the corners.

The two sizing faults, edited as their scripts edit the sizing file (tests/faults/), at their
worst corner on the schematic: `rf1_half` leaves zt 52.97 dBohm at ss_hot_rlow, which the zt
row catches; `gm2_quarter` leaves bw 2.741 GHz at ss_hot_rhigh, above the 2.5 GHz row, and
its build is refused anyway (section "Sizes on the layout grid"): it stands in signoff/pending.
The design is not bent to catch it.

## Expected figures on the schematic (hand sizing, commit 3ba5dc7)

`signoff sim signoff/tia_sg13g2.toml ac --schematic` (the ac bench on cells/tia_sg13g2.spice
with the offset hold, FS low, before layout):

| corner | zt (dBohm) | bw (GHz) | bw_ratio | peak (dB) | overshoot (%) | noise (uA) |
|---|---|---|---|---|---|---|
| tt | 57.06 | 3.72 | 1.30 | 0.15 | 6.8 | 0.40 |
| ss_hot_rhigh | 57.14 | 2.94 | 1.22 | 0.00 | 4.2 | 0.37 |
| ss_hot_rlow | 55.39 | 3.23 | 1.19 | 0.00 | 3.4 | 0.43 |
| ff_cold_rlow | 56.79 | 4.59 | 1.38 | 0.44 | 9.6 | 0.41 |
| ff_cold_rhigh | 58.46 | 4.18 | 1.42 | 0.69 | 11.5 | 0.37 |
| sf | 57.03 | 3.70 | 1.30 | 0.16 | 6.8 | 0.40 |
| fs | 57.11 | 3.76 | 1.30 | 0.16 | 6.8 | 0.39 |

The same run's 30 mismatch samples at tt: zt 56.91 to 57.35 dBohm, bw 3.62 to 3.79 GHz, peak at
most 0.28 dB, overshoot at most 8.0 %. The hold's transmission gate adds its drain junction to
OUT: against the core alone the bandwidth falls 0.7 % at ss_hot_rhigh (2.96 to 2.94 GHz) and
peaking rises 0.09 dB at ff_cold_rhigh. The stretch row bw_ratio (1.5) is missed at every
corner: the gm2 cell adds 19 to 42 % of bandwidth, held back by its own capacitance at OUT and MID.

The binding margins are zt at ss_hot_rlow (1.4 dB) and bw at ss_hot_rhigh (18 %). Layout
parasitics on IN and OUT take bandwidth directly; the extracted figures decide.

## After extraction

`signoff run signoff/tia_sg13g2.toml` in the CI run of commit 4b1d3f7 (doc/ci-budget.md; layout
35.10 um x 21.85 um, 767 um2; R/C extraction, `parasitics = "rc"`: 62.5 fF and 369 resistors of
wiring): drc, lvs and pex pass; the faults `rf1_half` and `sequencer_skip_fs` are caught, and
`gm2_quarter`'s build is refused (signoff/pending). Worst value of each row over the seven
corners, or over the 30 mismatch samples at tt, with the hand sizing's from the CI run of
commit d1eed61 beside it:

| row | worst | where | hand sizing (d1eed61) | limit |
|---|---|---|---|---|
| zt | 54.62 dBohm | ss_hot_rlow | 55.48 dBohm, ss_hot_rlow | >= 54 |
| bw | 2.791 GHz | ss_hot_rhigh | 2.705 GHz, ss_hot_rhigh | >= 2.5 |
| noise | 0.490 uA | ss_hot_rlow | 0.402 uA, ss_hot_rlow | <= 1.0 |
| idd | 2.40 mA | ff_cold_rlow | 3.45 mA, ff_cold_rlow | <= 8 |
| idd_off | 0.0092 uA | sf | 0.019 uA, sf | <= 10 |
| peaking | 0.77 dB | ff_cold_rhigh | 0.47 dB, ff_cold_rhigh | <= 1.5 |
| overshoot | 12.3 % | ff_cold_rhigh | 9.8 %, ff_cold_rhigh | <= 25 |
| settle | 17.165 ns | ss_hot_rhigh | 17.145 ns, ss_hot_rhigh | <= 30 |
| zt_mismatch | 56.27 dBohm | tt sample 20 | 57.01 dBohm | >= 54 |
| bw_mismatch | 3.46 GHz | tt sample 27 | 3.34 GHz | >= 2.5 |
| peaking_mismatch | 0.26 dB | tt sample 29 | 0.11 dB | <= 1.5 |
| overshoot_mismatch | 8.1 % | tt sample 29 | 6.3 % | <= 25 |
| bw_ratio (stretch) | 1.09 | ss_hot_rlow | 1.18 | >= 1.5, missed |

settle_ns runs from 17.105 to 17.165 ns over the corners. With FS skipped, REF charges only
through mrhold and is still far from its final value when the run ends, 140 ns after the
request: settle_ns prints failed at all seven corners. With Rf1 at half its resistance, zt
falls to 53.08 dBohm at ss_hot_rlow.

Extraction takes 7.4 % of the bandwidth at ss_hot_rhigh (3.015 GHz on the schematic, 2.791 GHz
extracted), within the 0.25 GHz that the search keeps; zt did not fall (54.52 dBohm on the
schematic, 54.62 extracted). The worst-corner bandwidth after extraction rises 3.2 % over the
hand sizing's 2.705 GHz; the transimpedance margin at ss_hot_rlow falls from 1.48 dB to 0.62 dB.

## Kit and tools behind the figures

Every figure in these notes comes from the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, whose
CHANGELOG.md opens with "[Unreleased] - 2024-10-14", with the MOS corner library
`libs.tech/ngspice/models/cornerMOSlv.lib` of sha256
03d505847c880d233b341be115a1e5460edf4d8e9b3e8a7df791a52fa4455d67 (its model file
sg13g2_moslv_mod.lib: 124c48af28aee8f4788170b50dbb4d798e7d830c6bb37516f749e16f676fa9db), run
with ngspice 45, KLayout 0.30.8, Magic 8.3.629, Netgen 1.5.321 and signoff 1.6c.

## Sizes on the layout grid

Every drawn size of the sizing file lies on the kit's 5 nm grid: MOS lengths and finger widths
(w_um / ng), rppd w and l. The rule and the layout's other limits (least length 0.13 um, least
finger 0.3 um, least rppd w and l 0.5 um, m2a equal to m2b, pair units even and dividing ng, a
dummy at each end) stand once, in `src/saunter/kits.py` and `src/saunter/sizes.py`
(Architecture, section 10). The netlist and the layout script refuse a file that breaks them.
`saunter size tia` takes its bounds from there and writes only sizes on the grid, so that what
it simulated is what the layout draws; the committed sizes all lie on the grid.

The layout script also has least sizes of its own, found by building it and running signoff's
drc and lvs at the ends of the search space: pair fingers of 2.5 um (narrower, the pair's two
drain tracks or its Via2 find no room, or the hold block comes down onto mchold's Activ), mirror
and tail fingers of 1.5 um, 14 fingers of M1, and RL 3.94 um long (shorter, the hold block runs
into mp1's gate bar). They stand in kits.py (`least_finger_um`, `least_ng`, `least_l_um`) and
sizes.py refuses a file under them. The same probe found five places where the script drew a
violation without refusing, each now mended and checked on the committed layout, which is
unchanged by all five (KLayout's LayoutDiff): the PMOS row lifts when the hold block is taller
than the room under it; the resistor band rises above an NMOS item under its SalBlock (Sal.d);
a REF bar under 180 nm above mchold's gate strap is joined to it (M1.b); a hold drain track or
rf2's drop under 210 nm from the OUT bus is joined to it (M2.b); a terminal of the shorter of
Rf1 and Rf2 under 180 nm from the MID bar is joined to it (M1.b). With those, the 18 ends of
the space (each size alone at each end, all low, all high) and 40 points drawn at random after
the mends (seed 99) are clean, but one: rl 15.88 um, 26 fingers of M1 and a wide header leave
the hold block's PMOS more than 20 um from an n-well tie (LU.a). The script does not refuse
that case; the search may in principle pick such a design, and signoff's drc would then fail it.

## Not done here

No trim of gm2. Mismatch is not part of the sizing search; the 30 samples at tt are simulated by
signoff on the extracted netlist. The search runs on the schematic; its margins stand in for
extraction. The hold figures above were not measured again on the searched design (OUT's dark
level moved from 0.673 V to 0.659 V at tt).
