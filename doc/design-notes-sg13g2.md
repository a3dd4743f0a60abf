# Design notes: tia_sg13g2

The SG13G2 transimpedance amplifier core and its offset hold, as sized in
`designs/sg13g2/tia.json`. That file is the output of

    saunter size tia --kit sg13g2 --cpd 150f --cload 50f --zt 54dB --trials 300 --seed 8 --score bw --floor bw_ratio=1.2 --jobs 4 --out designs/sg13g2 --force

and replaces the design of commit ef7fda7 (section 7). The cell has the pins IN OUT REF EN FS
G2EN VDD VSS; the burst-mode sequencer (rtl/sequencer.v) drives EN and FS. Sources: Groeneveld,
"Bandwidth extension and noise cancelling for TIAs", sections 3.3 (common-source TIA), 4.1.3
(asymmetric resistance), 4.2 and 4.2.1 (bandwidth extension with gm2, second-order w0 and Q),
4.2.2 (the gm2 cell as a differential pair with a mirror) and 5.2 (its simulated results).
Sections 1.2, 2 and 5.1 measured the hand sizing of commit 3ba5dc7 and say so.

## 1. Circuit

The devices and their sizes are listed below.

| device | role | size (total W / L, fingers) |
|---|---|---|
| m1 | common-source input, gate IN, drain OUT | 28.0 um / 0.13 um, 14 fingers, one dummy finger each end |
| rl | load, hd to OUT (rppd) | w 4.0 um, l 5.085 um: 347 ohm at tt |
| mhdr | EN header, VDD to hd (PMOS, gate enb) | 31.76 um / 0.13 um, 8 fingers |
| rf1 | feedback IN to MID (rppd) | w 1.0 um, l 0.52 um: 204 ohm at tt |
| rf2 | feedback MID to OUT (rppd) | w 1.0 um, l 2.425 um: 693 ohm at tt |
| m2a, m2b | gm2 pair: gates OUT and MID, drains a and OUT | 12.2 um / 0.13 um each, 4 fingers, common centroid ABBA |
| mp1, mp2 | PMOS mirror, diode on a, output into OUT | 12.0 um / 0.13 um each, 8 fingers |
| mtail | resistive tail and G2EN switch | 8.36 um / 0.13 um, 4 fingers, gate G2EN |
| mpu | pulls the mirror node a to VDD while EN is low | 1 um / 0.13 um, gate EN |
| minv_p, minv_n | EN inverter for the header gate | 2 um and 1 um / 0.13 um |
| mrhold | hold resistance OUT to REF (PMOS, gate at VSS, n-well at VDD) | 0.3 um / 8.5 um |
| mchold | hold capacitor, gate REF, source and drain at VSS | 5 um / 5 um |
| mfs_n, mfs_p | FS transmission gate across mrhold; OUT on the shared middle drain | 2 um / 0.13 um each, 2 fingers |
| minvfs_p, minvfs_n | FS inverter for the PMOS switch's gate fsb | 1 um and 0.5 um / 0.13 um |

rppd values are the kit model's: 260 ohm/sq over w + 6 nm, plus about 70 ohm um / w of heads
(kits.py). Resistances above are from one-resistor ngspice decks at tt.

The pair's output current enters OUT: mp1 mirrors m2a's current into OUT, m2b draws from OUT.
It is the negative conductance of section 4.2, sensed across Rf2 only (the asymmetric resistance
of section 4.1.3), so the pair's gate capacitance sits on MID and OUT, not on IN. Section 6.4
shows that the cell is not the balanced gm2 (v(OUT) - v(MID)) of (4.30).

### 1.1 The resistive tail

The first plan of the work asked for a tail current source mirrored from an EN-gated
constant-gm reference with start-up. That topology was searched first, in scratch scripts that
`saunter size tia` has replaced, at tt, ss_hot_rhigh, ss_hot_rlow and ff_cold_rlow (150 trials,
seed 1): with every saturated device at VDS - VDSAT >= 55 mV the best worst-corner bandwidth was
1.96 GHz at 55.4 dBohm. OUT and MID sit at M1's VGS (0.65 to 0.72 V), so a pair at useful gm
leaves its common source near 0.05 to 0.15 V (design review R11), and IHP's gate overlap
capacitance (0.46 fF/um a side) forbids a wide low-overdrive pair.

The pair's sources therefore meet at `tail`, which mtail ties to VSS when G2EN is high (49 to
60 mV, deep triode, not a saturated device). The gates sit at M1's gate voltage in the dark (Rf
carries no DC current, so IN = MID = OUT), and each pair device carries a copy of M1's current
scaled by width. M1's current is set by RL, so gm2 Rf2 holds over the resistor corners without a
zero-current state. It does not hold over the supply and temperature corners (section 6.3).
G2EN low opens mtail and the pair carries no current; EN low opens the header and every branch
is off.

### 1.2 Off state (hand sizing, commit 3ba5dc7)

Without mpu the mirror node a floats when EN is low. mp2 then leaks into OUT, OUT rises until
m2a (gate OUT) conducts, m2a pulls a down and mp2 conducts more: the op bench read 11.0 uA at
tt and 47.7 uA at ff_cold_rlow with EN low, over the 10 uA row. mpu (gate EN) holds a at VDD
while EN is low, so the loop cannot close: 3.3 nA to 19.0 nA over the seven corners (op bench,
schematic). At tt the 7.3 nA are mhdr 2.2 nA, mpu 4.2 nA (feeding m2a, whose gate sits at the
76 mV that OUT floats to), mp2 0.9 nA and the inverter 0.1 nA; tests/test_bench_op.py sums the
same devices, each simulated alone at its off-state bias, and agrees within 0.3 %.

## 2. Offset hold and fast settle (figures of the hand sizing, commit 3ba5dc7)

REF is OUT low-passed: mrhold, a long PMOS with its gate at VSS, feeds the MOS capacitor mchold.
OUT - REF is the differential signal for the CTLE. FS closes a transmission gate across mrhold,
so that REF reaches OUT's level in nanoseconds after the enable request; FS low releases REF to
the long time constant. The hold devices are unchanged since commit 3ba5dc7. The figures below
are from scratch ngspice runs of that schematic (device operating points at REF = 0.67 V; the
hold devices alone for the charge step), and from the enable bench where named.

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

### 2.1 The capacitor against charge injection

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

### 2.2 The released time constant against droop

After release REF follows OUT's mean with tau_hold = R_hold C_hold, 229 ns at the fastest corner
(ff_cold). A run of N equal bits at 5 Gb/s moves REF by the half swing (10 mV for 40 uA peak to
peak at 501 ohm) times N x 0.2 ns / tau_hold: 0.06 mV for PRBS7's longest run of 7 bits and
0.63 mV for a run of 72 bits. Over a burst of any length REF cannot drift further than the
capacitor's gate leakage through R_hold allows: at most 1.0 mV (fs), 0.15 % of REF. A longer
mrhold would slow REF's tracking of OUT's level, which moves with temperature; a shorter one
would let long runs pull REF towards the data.

### 2.3 The fast-settle window

The sequencer raises EN and FS together at the first 500 MHz clock edge after the request and
holds FS for FS_CYCLES = 8 cycles (16 ns), then WAIT_CYCLES = 2 before ready. Through the 2 um
switches REF comes within 1 % of its final value 2.8 ns after the request at ff_cold_rhigh,
5.5 ns at tt and 10.2 ns at ss_hot_rhigh, where both switches are weakest near mid-rail at
1.08 V (enable bench on the schematic, each condition measured alone). OUT is within 1 %
after 1.5 to 1.8 ns. FS falls 17.05 ns after the request, 6.9 ns after REF has settled at the
slowest corner. Wider switches would settle faster but load OUT with their drain junctions.

settle_ns, the enable bench's figure, also waits for the supply current to come within 1 % of
its DC value. The FS inverter's switching at release is the last excursion, so settle_ns is
about 17.1 ns at every corner: 1.05 ns from the request to the clock edge, 16 ns of window and
about 50 ps of glitch.

## 3. Operating point

The operating point of the schematic (cells/tia_sg13g2.spice, dark input, EN and G2EN high) at
each corner is given below, from the op deck of `saunter size tia`
(src/saunter/decks/smallsig_sg13g2.sp) and the op bench.

| corner | VDD (V) | OUT (V) | tail (mV) | I(m1) (mA) | I(pair, each) (mA) | idd (mA) |
|---|---|---|---|---|---|---|
| tt | 1.20 | 0.677 | 53 | 1.21 | 0.34 | 1.86 |
| ss_hot_rhigh | 1.08 | 0.661 | 49 | 0.81 | 0.23 | 1.23 |
| ss_hot_rlow | 1.08 | 0.674 | 54 | 0.91 | 0.25 | 1.36 |
| ff_cold_rlow | 1.32 | 0.694 | 60 | 1.73 | 0.46 | 2.65 |
| ff_cold_rhigh | 1.32 | 0.677 | 54 | 1.52 | 0.42 | 2.35 |
| sf | 1.20 | 0.701 | 54 | 1.18 | 0.33 | 1.81 |
| fs | 1.20 | 0.652 | 54 | 1.25 | 0.34 | 1.90 |

The headroom of each saturated device at ss_hot_rhigh (1.08 V, 85 C) is given below, from
`benches/sg13g2/sat.sp` (VDSAT is the PSP model's vdss). tests/test_sat_margin.py holds the least
margin at 50 mV at every corner; the least is m2a's 159 mV at ss_hot_rlow.

| device | VGS (V) | VDS (V) | VDSAT (V) | margin (mV) |
|---|---|---|---|---|
| m1 | 0.661 | 0.661 | 0.211 | 451 |
| m2a | 0.612 | 0.364 | 0.187 | 177 |
| m2b | 0.612 | 0.612 | 0.188 | 425 |
| mp1 | 0.667 | 0.667 | 0.245 | 422 |
| mp2 | 0.667 | 0.419 | 0.240 | 179 |

mtail and mhdr are switches in triode by design. The supply current is largest at
ff_cold_rlow, 2.65 mA against the 8 mA row (tt 1.86 mA, ratio 1.42, as expected of a
resistor-set design). The search sits at the layout's least 14 fingers of M1 and near the least
mirror finger (section 6.6), so the current budget is not what binds.

## 4. gm2 against the value that zeroes zin

zin = (Ro + Rf1 + Rf2 - gm2 Rf2 Ro) / (gm Ro + 1) is zero at gm2 = (Ro + Rf1 + Rf2) / (Ro Rf2).
The table below gives gm2 by (4.30) with the mirror's gain on m2a's side, against that value,
from the operating point of the schematic (`python -m saunter.study`, section 6).

| corner | gm2 (mS) | zeroing gm2 (mS) | share |
|---|---|---|---|
| tt | 2.77 | 5.61 | 0.49 |
| ss_hot_rhigh | 1.92 | 4.78 | 0.40 |
| ss_hot_rlow | 2.01 | 5.56 | 0.36 |
| ff_cold_rlow | 3.80 | 6.54 | 0.58 |
| ff_cold_rhigh | 3.60 | 5.57 | 0.65 |
| sf | 2.75 | 5.62 | 0.49 |
| fs | 2.81 | 5.60 | 0.50 |

gm2 is at most 0.65 of the zeroing value, at ff_cold_rhigh, where the step overshoots 14.6 % and
the transfer peaks 1.12 dB on the schematic (13.2 % and 0.90 dB after extraction). That is
below the value, and the overshoot and peaking rows hold it there with their margins, but it is
closer than the 0.6 that the pre-design allows itself: the search trades it for bandwidth at the
slow corners.

## 5. Closed forms against ngspice

`saunter size tia` computes each closed form from the operating point of the cell netlist at tt
and prints it beside ngspice on the same netlist (the op deck's 10 MHz impedances and the ac
bench). gm2 there is (4.30) with the mirror's small-signal gain mp2_gm / (mp1_gm + mp1_gds +
m2a_gds) on m2a's side, as (4.31) says the output resistances lower it. The table below is from
the command that wrote the committed design (kept in `size_tia.closed_form_tt` of the sizing
file).

| figure | closed form | ngspice | ratio |
|---|---|---|---|
| zt (ohm) | 741.8 | 729.7 | 1.017 |
| zin (ohm) | 154.8 | 166.9 | 0.928 |
| input pole against bw (GHz) | 4.24 | 3.83 | 1.107 |
| two-pole bw (GHz) | 4.98 | 3.83 | 1.300 |
| peaking (dB) | 0.246 | 0.322 | 0.763 |
| input noise (uA rms) | 0.356 | 0.437 | 0.815 |

zt and zin track, being exact for the small-signal model; the input pole tracks because the input
node dominates; the noise is within 19 %, the rest being the gm2 cell's and the mirror's own
noise, which the form leaves out. The two-pole bandwidth reads 30 % high and its peaking 24 %
low: section 6.4 gives the reason, that the two-pole model takes the cell as a balanced
transconductor without delay. The pre-design's peaking (0.22 against 0.37 dB) stands as a listed
miss in tests/test_size_tia.py.

### 5.1 Estimates of the hand sizing (commit 3ba5dc7)

For the hand sizing at tt: gm1 = 13.29 mS, gds1 = 0.686 mS, RL plus header = 307 ohm, pair and
mirror output conductance at OUT 0.43 mS, so Ro = 229 ohm; Rf = 866 ohm; gm2 = 3.71 mS. zt =
Ro (gm Rf + gm2 Rf2 - 1) / (1 + gm Ro) = 735 ohm = 57.3 dBohm (545 ohm without gm2); zin =
131 ohm and the input pole alone sits at 6.1 GHz; Rf's 4kT/Rf over 3.76 GHz gives 0.27 uA rms
and M1's channel noise 0.19 uA, about 0.35 uA rms in all against 1.0 uA.

## 6. Bandwidth extension

The gm2 cell is why this TIA exists, yet it adds 20 % of bandwidth at ss_hot_rlow in the
committed design (schematic) where the thesis reports about three times (section 5.2.1). This
section says why, in numbers, from `python -m saunter.study` (src/saunter/study.py, `make study`
on the committed design and its extraction). At every corner the study fits a two-pole low-pass
to the ac response with G2EN high and with G2EN low (src/saunter/fit.py: Levy's linear fit from
10 MHz to the response's own -3 dB frequency; tests/test_fit.py returns f0 and Q within 1 % on
an ideal R-L-C stand-in with Q 1.0 and 0.5), computes (4.28) and (4.29) from the operating
point, sums the device capacitances at IN, OUT, MID and the mirror node a, and characterises the
gm2 cell alone.

### 6.1 Two-pole fits and (4.28), (4.29)

The table below gives the fit with G2EN high (on) and low (off), the measured bandwidths and
their ratio, and (4.28) and (4.29) from the operating point, on the schematic of the committed
design. gm2 Rf2 stands in for gm2 Rf in (4.29), because gm2 senses Rf2 only.

| corner | f0 on (GHz) | Q on | f0 off (GHz) | Q off | bw on (GHz) | bw off (GHz) | bw_ratio | (4.28) f0 (GHz) | (4.29) Q on | (4.29) Q off | gm2 Rf2 | gm1 Ro |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.43 | 0.814 | 4.07 | 0.538 | 3.837 | 2.931 | 1.309 | 4.44 | 0.808 | 0.524 | 1.922 | 2.94 |
| ss_hot_rhigh | 2.92 | 0.733 | 3.38 | 0.535 | 2.994 | 2.423 | 1.235 | 3.72 | 0.720 | 0.515 | 1.456 | 2.53 |
| ss_hot_rlow | 3.30 | 0.708 | 3.81 | 0.535 | 3.275 | 2.723 | 1.203 | 4.23 | 0.686 | 0.509 | 1.272 | 2.39 |
| ff_cold_rlow | 3.98 | 0.901 | 4.80 | 0.538 | 4.765 | 3.457 | 1.378 | 5.21 | 0.899 | 0.528 | 2.395 | 3.36 |
| ff_cold_rhigh | 3.49 | 0.966 | 4.23 | 0.541 | 4.341 | 3.068 | 1.415 | 4.57 | 0.981 | 0.535 | 2.708 | 3.56 |
| sf | 3.41 | 0.812 | 4.04 | 0.536 | 3.810 | 2.896 | 1.316 | 4.42 | 0.803 | 0.521 | 1.907 | 2.88 |
| fs | 3.46 | 0.818 | 4.11 | 0.540 | 3.884 | 2.976 | 1.305 | 4.46 | 0.818 | 0.527 | 1.950 | 3.02 |

At tt the closed forms stand against the fit as follows: Q with G2EN high 0.808 against 0.814
(0.99), Q with G2EN low 0.524 against 0.538 (0.97), f0 with G2EN high 4.44 against 3.43 GHz
(1.29). tests/test_study.py holds each ratio between 0.7 and 1.4 at tt, G2EN high and low.
(4.29) tracks Q at every corner within 5 %. (4.28) says that gm2 leaves w0 alone; the fit shows
f0 falling by 13 to 18 % when the cell is switched on, and that fall is most of what the
extension loses (section 6.4).

### 6.2 Capacitance at the nodes

The table below gives the capacitance at each node, the sum of the device capacitances at the
operating point (src/saunter/decks/nodecap_sg13g2.sp) without cpd and cload, and the part of the
gm2 cell (m2a, m2b, mp1, mp2, mtail). tests/test_study.py checks MID's against m2b simulated
alone at its bias, Im(Y11) / w at 10 MHz, within 5 %.

| corner | C at IN (fF) | C at OUT (fF) | gm2 cell at OUT | C at MID (fF) | gm2 cell at MID | C at a (fF) | C at OUT, G2EN low | C at MID, G2EN low |
|---|---|---|---|---|---|---|---|---|
| tt | 36.1 | 62.5 | 31.0 | 16.5 | 16.2 | 34.2 | 57.1 | 12.3 |
| ss_hot_rhigh | 33.9 | 61.2 | 30.2 | 15.5 | 15.1 | 33.4 | 56.5 | 11.8 |
| ss_hot_rlow | 34.1 | 61.4 | 30.4 | 15.5 | 15.2 | 33.5 | 56.6 | 11.8 |
| ff_cold_rlow | 38.7 | 64.3 | 32.1 | 17.7 | 17.3 | 35.2 | 57.9 | 12.8 |
| ff_cold_rhigh | 38.5 | 64.1 | 31.9 | 17.6 | 17.3 | 35.0 | 57.8 | 12.8 |
| sf | 35.6 | 62.6 | 30.8 | 16.3 | 15.9 | 34.5 | 57.2 | 12.1 |
| fs | 36.7 | 62.4 | 31.3 | 16.7 | 16.4 | 34.0 | 56.9 | 12.5 |

The gm2 cell is half of OUT's device capacitance (31.0 of 62.5 fF at tt, or 28 % of OUT's 113 fF
with cload) and all of MID's, and node a carries 34 fF. The extraction adds 3.5 fF at IN,
15.2 fF at OUT, 2.5 fF at MID and 8.4 fF at a (section 8). Switching the cell off removes only
5 fF at OUT and 4 fF at MID: the pair's overlaps and junctions stay, so bw_ratio compares
against a stage that still carries most of the cell's capacitance.

### 6.3 Why Q and bw_ratio spread from ss to ff

Without the cell the stage is equally damped everywhere: Q off is 0.535 to 0.541 at all seven
corners, so bw_ratio follows how far gm2 raises Q, which (4.29) sets by gm2 Rf2. gm2 Rf2 runs
from 1.27 at ss_hot_rlow to 2.71 at ff_cold_rhigh, 2.1 times. It is the product of three
spreads between those corners: the pair's current (0.25 to 0.42 mA, 1.69 times), Rf2 (633 to
753 ohm, 1.19 times) and gm/ID (8.1 to 8.6 S/A, 1.06 times). The pair copies M1's current, which
RL sets from VDD - V(OUT): 0.41 V at 1.08 V supply against 0.64 V at 1.32 V, which is where most
of the 1.69 comes from. Q with the cell on follows, 0.71 at ss_hot_rlow to 0.97 at ff_cold_rhigh.
Every trial of the search must keep peaking and overshoot at the fast corners, so gm2 is set
there and the slow corners get what is left: the ratio is 1.20 at ss_hot_rlow and 1.42 at
ff_cold_rhigh. For the design of ef7fda7 the same study gave Q off 0.57 everywhere, gm2 Rf2 from
0.96 to 2.05 and bw_ratio from 1.10 to 1.27 (run on its extraction: 1.09 to 1.25).

### 6.4 The cell is not a balanced transconductor

Driven alone at its operating point (OUT and MID held by sources, src/saunter/study.py
`cell_alone`), the cell's current into OUT is g_out v(OUT) + g_mid v(MID). A balanced cell has
g_out = -g_mid = gm2. The table below gives both at 10 MHz, and the bandwidth of the TIA with
G2EN low and the cell replaced by ideal sources: first with the measured g_out and g_mid, then
balanced at -g_mid. tests/test_study.py checks g_mid against -gm(m2b) and g_out against the
mirrored gm(m2a) less the output conductances at OUT, within 10 % at tt.

| corner | g_out (mS) | g_mid (mS) | ideal cell as measured: bw (GHz) | bw_ratio | balanced ideal cell: bw (GHz) | bw_ratio |
|---|---|---|---|---|---|---|
| tt | 2.231 | -2.988 | 4.145 | 1.414 | 5.125 | 1.749 |
| ss_hot_rhigh | 1.450 | -2.127 | 3.032 | 1.251 | 3.982 | 1.643 |
| ss_hot_rlow | 1.507 | -2.233 | 3.312 | 1.216 | 4.314 | 1.584 |
| ff_cold_rlow | 3.221 | -3.990 | 5.435 | 1.572 | 6.322 | 1.829 |
| ff_cold_rhigh | 3.068 | -3.755 | 5.007 | 1.632 | 5.766 | 1.879 |
| sf | 2.234 | -2.951 | 4.116 | 1.421 | 5.062 | 1.748 |
| fs | 2.250 | -3.044 | 4.216 | 1.417 | 5.213 | 1.752 |

A balanced cell of the same gm, without delay and without the on-state capacitance, would meet
the stretch row at every corner (1.58 to 1.88). The real cell falls short of it twice. First,
g_out is only 0.68 to 0.82 of |g_mid|: the mirror's gain is 0.76 (ss) to 0.87 (ff) and m2b's and
mp2's output conductances load OUT, so a quarter of the negative conductance is lost and the
rest of g_mid acts as a forward transconductance from MID, which lowers the pole pair (measured
ideal cell: 1.22 to 1.63). Second, the mirror node a (34 fF against mp1's gm and the
conductances there, 2.4 mS at tt: a pole near 11 GHz) delays half of the current, and the
on-state capacitance adds 5 fF at OUT and 4 fF at MID (real cell: 1.20 to 1.42). The mirror's
gain is lowest at the slow corners, so the first loss widens the spread of section 6.3.

### 6.5 Three attempts toward bw_ratio >= 1.5

Each attempt is a run of `saunter size tia` scored on the least bw_ratio over the corners, every
binding row held at the search's margin (zt 0.5 dB, bw 0.25 GHz, noise 0.1 uA, idd 0.4 mA,
peaking 0.3 dB, overshoot 3 %, sat_margin_mv >= 50), seed 7. The figures of each attempt's best
trial on the schematic follow; its sizing file is in designs/sg13g2/attempts/ where named.

(a) The committed topology, scored on the least bw_ratio (`saunter size tia --kit sg13g2 --cpd
150f --cload 50f --zt 54dB --trials 300 --seed 7 --score bw_ratio`, from the pre-design). Its
best trial (296) reaches 1.228 at ss_hot_rlow, at a worst bw of 2.750 GHz, the search's margin
exactly. With 150 trials the same search reached 1.171 (trial 143, worst bw 2.797 GHz).

(b) A gm2 bias that rises at the slow corners: a tail resistor rt (rppd, w 1 um, as Rf2's)
between the pair's sources and the G2EN switch, so that the pair's current is about
(VGS1 - VGS2) / rt instead of a copy of M1's; it rises with temperature (the slow corners are
hot) and falls as 1/R. Start: designs/sg13g2/attempts/tail_resistor_start.json, the design of
ef7fda7 with rt; `--vary rt.l_um=0.5:3 --vary m2.finger_um=2:8 --vary mtail.finger_um=1.5:10`,
150 trials; result designs/sg13g2/attempts/b_tail_resistor.json (rt l 0.64 um, pair 19.3 um).
Before it was built, the change went to one review that read only the specification and the
proposal (doc/design_review.rst, rows B1 to B9). The check the review asked for first (B1) ran
first, in scratch runs of the op deck that are not in the repository, on the design of ef7fda7 with rt of 0.5, 1 and 2 um and the pair at 6 um fingers:
the spread of gm2 Rf2 falls from 2.13 to 1.73, 1.64 and 1.56, because the pair moves towards weak
inversion, where its gm/ID is 1.25 times higher cold than hot (rt 0.5 um: 13.1 against 10.5 S/A),
which undoes most of the current's temperature coefficient. The searched design reaches 1.177 at ss_hot_rlow (worst bw 2.753 GHz) and 1.315 at
ff_cold_rhigh: the spread is smaller, the level is not higher. Headroom at ss_hot_rhigh: the
least VDS - VDSAT is 175 mV. Start-up from EN's edge (tests/cases/benches/startup.sp, every node
at 0 V, EN rising at 1 ns): the supply current settles within 1 % of the operating point's in
0.46 ns (tt), 0.61 ns (ss_hot_rhigh), 0.57 ns (ss_hot_rlow), 0.45 ns (ff_cold_rlow) and 0.51 ns
(ff_cold_rhigh).

(c) A mirror closer to unity gain: the mirror's length and mp2's finger searched apart from mp1's
(`--start` the design of ef7fda7, `--vary mp.l_um=0.13:0.5 --vary mp2.finger_um=1.5:8`, 150
trials; result designs/sg13g2/attempts/c_mirror.json). The search kept the mirror at 0.13 um and
mp2 4 % narrower than mp1: a longer mirror slows node a more than its gain helps, and a wider
mp2 raises Q at the fast corners first (in scratch runs of the ac bench, mp2 1.3 times mp1 takes peaking at
ff_cold_rhigh from 0.94 to 2.0 dB while bw_ratio at ss_hot_rlow moves from 1.103 to 1.109). It
reaches 1.173 at ss_hot_rlow, at a worst bw of 2.857 GHz.

The figures of each attempt's best trial at the seven corners are given below (schematic).

| corner | (a) zt / bw / ratio | (b) zt / bw / ratio | (c) zt / bw / ratio |
|---|---|---|---|
| tt | 58.29 / 3.554 / 1.353 | 57.37 / 3.425 / 1.248 | 57.59 / 3.657 / 1.281 |
| ss_hot_rhigh | 58.34 / 2.750 / 1.264 | 57.56 / 2.753 / 1.202 | 57.67 / 2.857 / 1.205 |
| ss_hot_rlow | 56.52 / 3.010 / 1.228 | 55.82 / 3.044 / 1.177 | 55.90 / 3.138 / 1.173 |
| ff_cold_rlow | 58.03 / 4.448 / 1.438 | 57.02 / 4.138 / 1.290 | 57.32 / 4.548 / 1.356 |
| ff_cold_rhigh | 59.76 / 4.060 / 1.481 | 58.66 / 3.726 / 1.315 | 59.02 / 4.142 / 1.396 |
| sf | 58.25 / 3.527 / 1.361 | 57.34 / 3.404 / 1.258 | 57.55 / 3.629 / 1.290 |
| fs | 58.34 / 3.598 / 1.349 | 57.44 / 3.465 / 1.241 | 57.66 / 3.705 / 1.275 |

Their other rows, at the worst corner: (a) noise 0.401 uA, idd 3.03 mA, peaking 0.98 dB,
overshoot 13.6 %, sat margin 146 mV; (b) 0.438 uA, 2.53 mA, 0.30 dB, 8.4 %, 158 mV; (c) 0.445 uA,
2.69 mA, 0.83 dB, 12.6 %, 174 mV. The best least-corner ratio of the three is (a)'s 1.228. The
search that wrote the committed design (section 7), scored on bw with a floor of 1.2 on the
ratio, went a little further on its way, 1.245 at 2.810 GHz (trial 267). In every run the bw row
binds: each step of bw_ratio is bought with worst-corner bandwidth, and none comes near 1.5
while bw keeps its margin. The stretch row stays in signoff/pending with these figures.

### 6.6 What would reach 1.5

Section 6.4 puts the loss in the cell, not in the damping: a cell whose gain from OUT matches its
gain from MID, with a fast mirror, reaches 1.55 to 1.87 in the ideal replacement. Two directions
follow that no attempt here has built: a balanced cell (a mirror whose gain stays at one over the
corners, for example a cascoded or gds-matched mirror within the 1.08 V headroom, or a pair
without a mirror), and a bias that makes gm2 Rf2 flat, which needs a current referred to R and
to temperature together rather than to VGS1 (review row B1). The search also sits at the
layout's limits: M1 at its least 14 fingers and the mirror at its least finger (1.5 um) in the
committed design, and RL within 0.3 um of its least length (3.94 um) in the front of attempt
(a); lowering them is layout work (kits.py, least_*).

## 7. Sizing by saunter size tia

The search (src/saunter/search.py) starts from the pre-design of the gm/ID tables and moves M1's
finger count, RL's length, the header's finger count, Rf1's and Rf2's lengths and the finger
widths of the pair, the mirror and the tail, at the kit's least length, on the 5 nm grid and
above the layout's least sizes (section 11). Each batch of 10 trials is one ngspice process per
corner running the sat, ac and op benches' own measure blocks. A trial that rings on or
overshoots past 25 % at any corner is rejected before it is scored. The sampler is optuna's
multivariate TPE; every binding row is a constraint with its margin, each as a share of its
limit, so that the sampler ranks infeasible trials by how far they miss and a floor on bw_ratio
(`--floor bw_ratio=1.2`) steers it as a row does. `--score` selects bw, bw_ratio or both; the
command prints the Pareto table of its feasible trials, worst-corner bw against worst-corner
bw_ratio, with the zt that rf1_half and the bw that gm2_quarter would leave for each, after the
size check has accepted each fault's edit; `--pick` writes a trial of that table.

The Pareto table of the committed design's run (300 trials, seed 8, scored on the least bw with
a floor of 1.2 on the least bw_ratio; 97 trials feasible) is given below, on the schematic. The
review of the plan had probed the same score and floor with 150 trials of seed 8 and found no
feasible trial. With the constraints now steering the sampler, the same command with
`--trials 150` still finds none, which stands as a miss of this work, and 300 trials find 97.

| trial | worst bw (GHz) | least bw_ratio | least zt (dBohm) | rf1_half leaves zt | gm2_quarter leaves bw |
|---|---|---|---|---|---|
| 299 (written) | 2.991 | 1.204 | 55.49 | 54.51 dBohm | 2.626 GHz |
| 293 | 2.957 | 1.235 | 55.81 | 54.87 dBohm | 2.546 GHz |
| 263 | 2.868 | 1.238 | 56.11 | 55.15 dBohm | 2.454 GHz |
| 267 | 2.810 | 1.245 | 56.53 | 55.57 dBohm | 2.400 GHz |

The trials of a seeded search depend on the versions of optuna, numpy, scipy and spicelib,
which constraints.txt pins at 5.1.0, 2.4.6, 1.17.1 and 1.6.4; a sizing file records them. The
committed command line, run again on commit 648b47a at those versions with `--jobs 2` and `--out
build/repro`, gave the same 300 trial records, the same Pareto table and trial 299 again
(2.99061 GHz at ss_hot_rhigh, 97 feasible trials), in about 12 minutes on a shared 8-core
machine.

Two other runs gave fronts that this one passes. Attempt (a) (section 6.5), scored on bw_ratio:
2.933 GHz at 1.172 and 54.86 dBohm (trial 246), down to 2.750 GHz at 1.228. A two-objective run
(`--score bw,bw_ratio`, 200 trials, seed 1): 3.046 GHz at 1.120 and 54.50 dBohm, then 2.934 at
1.142, 2.901 at 1.148 and 2.806 at 1.160.

The committed design is chosen for its binding rows. bw_ratio is a stretch row out of reach
(section 6.5), so it decides only between designs of equal margin. The margins that bind are
bw at ss_hot_rhigh and zt at ss_hot_rlow; extraction took 7.4 % of the bandwidth of the design
of ef7fda7 and none of its transimpedance. Taking bw 7.4 % lower, trial 299 keeps the greatest
least margin of the two, 10.8 % in bw against 18.7 % in zt (in ohms); 293 keeps 9.5 %, trial 246
of attempt (a) 8.6 % and the 3.046 GHz design 5.9 % (in zt). Least margins within half a percent
would count as equal; none is. What the faults leave played no part in the choice: the design
chosen lets rf1_half escape (section 9).

The table below sets each row's worst figure of the committed design beside that of the design
of ef7fda7, on the schematic (each run's `size_tia.figures_per_corner`) and after extraction
(section 8), with the margin to the limit.

| row | ef7fda7, schematic | committed, schematic | ef7fda7, extracted | committed, extracted | limit |
|---|---|---|---|---|---|
| zt (dBohm) | 54.52 (+0.52) | 55.49 (+1.49) | 54.62 (+0.62) | 55.58 (+1.58) | >= 54 |
| bw (GHz) | 3.015 (+0.515) | 2.991 (+0.491) | 2.791 (+0.291) | 2.757 (+0.257) | >= 2.5 |
| noise (uA) | 0.527 (-0.473) | 0.465 (-0.535) | 0.490 (-0.510) | 0.451 (-0.549) | <= 1.0 |
| idd (mA) | 2.46 (-5.54) | 2.65 (-5.35) | 2.40 (-5.60) | 2.58 (-5.42) | <= 8 |
| peaking (dB) | 0.94 (-0.56) | 1.12 (-0.38) | 0.77 (-0.73) | 0.90 (-0.60) | <= 1.5 |
| overshoot (%) | 13.4 (-11.6) | 14.6 (-10.4) | 12.3 (-12.7) | 13.2 (-11.8) | <= 25 |
| bw_ratio (stretch) | 1.103 | 1.204 | 1.091 | 1.184 | >= 1.5 |

Against the design of ef7fda7 the committed one gains 0.96 dB of transimpedance margin and 0.093
of least bw_ratio after extraction, for 0.034 GHz of worst-corner bandwidth, 0.13 dB of peaking
and 0.9 % of overshoot at ff_cold_rhigh.

## 8. After extraction

The figures below are from `signoff run -v signoff/tia_sg13g2.toml` on the working tree that
became the commit of this design (R/C extraction, `parasitics = "rc"`: 62.3 fF and 414 resistors
of wiring; layout 739 um2, against 767 um2 before). drc, lvs and pex pass. The table gives the
worst value of each row over the seven corners, or over the 30 mismatch samples at tt, beside
that of the design of ef7fda7 (CI run of 4b1d3f7).

| row | worst | where | ef7fda7 | limit |
|---|---|---|---|---|
| zt | 55.58 dBohm | ss_hot_rlow | 54.62 dBohm, ss_hot_rlow | >= 54 |
| bw | 2.757 GHz | ss_hot_rhigh | 2.791 GHz, ss_hot_rhigh | >= 2.5 |
| noise | 0.451 uA | ss_hot_rlow | 0.490 uA, ss_hot_rlow | <= 1.0 |
| idd | 2.58 mA | ff_cold_rlow | 2.40 mA, ff_cold_rlow | <= 8 |
| idd_off | 0.0109 uA | sf | 0.0092 uA, sf | <= 10 |
| peaking | 0.90 dB | ff_cold_rhigh | 0.77 dB, ff_cold_rhigh | <= 1.5 |
| overshoot | 13.2 % | ff_cold_rhigh | 12.3 %, ff_cold_rhigh | <= 25 |
| settle | 17.155 ns | ss_hot_rhigh | 17.165 ns, ss_hot_rhigh | <= 30 |
| zt_mismatch | 57.23 dBohm | tt sample 21 | 56.27 dBohm | >= 54 |
| bw_mismatch | 3.46 GHz | tt sample 14 | 3.46 GHz | >= 2.5 |
| peaking_mismatch | 0.31 dB | tt sample 12 | 0.26 dB | <= 1.5 |
| overshoot_mismatch | 8.6 % | tt sample 12 | 8.1 % | <= 25 |
| bw_ratio (stretch) | 1.184 | ss_hot_rlow | 1.091, ss_hot_rlow | >= 1.5, missed |

bw_ratio after extraction is 1.284 (tt), 1.214 (ss_hot_rhigh), 1.184 (ss_hot_rlow), 1.349
(ff_cold_rlow), 1.386 (ff_cold_rhigh), 1.291 (sf) and 1.280 (fs); the study's own bandwidths on
the same extraction (`make study`, read from the response at 100 points a decade) give each ratio
within 0.15 % of these. Extraction takes 7.8 % of the bandwidth at ss_hot_rhigh (2.991 to
2.757 GHz) and adds 0.09 dB of transimpedance at ss_hot_rlow. The study's fits on the extraction
lower f0 by 6 to 9 % against the schematic, G2EN high and low, and move Q by at most 0.036
(ff_cold_rhigh, G2EN high). The extracted fits, at each corner, are given below.

| corner | f0 on (GHz) | Q on | f0 off (GHz) | Q off | bw on (GHz) | bw off (GHz) | bw_ratio |
|---|---|---|---|---|---|---|---|
| tt | 3.19 | 0.799 | 3.72 | 0.548 | 3.526 | 2.749 | 1.283 |
| ss_hot_rhigh | 2.70 | 0.729 | 3.08 | 0.546 | 2.760 | 2.275 | 1.213 |
| ss_hot_rlow | 3.05 | 0.707 | 3.46 | 0.547 | 3.027 | 2.560 | 1.183 |
| ff_cold_rlow | 3.71 | 0.875 | 4.40 | 0.547 | 4.378 | 3.248 | 1.348 |
| ff_cold_rhigh | 3.26 | 0.930 | 3.88 | 0.549 | 3.986 | 2.879 | 1.385 |
| sf | 3.16 | 0.798 | 3.69 | 0.545 | 3.499 | 2.713 | 1.290 |
| fs | 3.21 | 0.804 | 3.75 | 0.550 | 3.572 | 2.794 | 1.278 |

### 8.1 Cost of the common-centroid input device

m1 is drawn as one plain array: 14 fingers in one PCell between a dummy finger at each end, on
the left of the gm2 pair (`layout/sg13g2/tia.py`, and the structure check's line "centroid m1").
No common-centroid split of m1 exists in this layout, so a variant drawing m1 as one plain array
is the committed layout itself, and its bandwidth cost is zero by construction. That comparison
was not run. The common-centroid part of the layout is the gm2 pair (A B B A). A variant with the
order string of the layout script changed to A A B B was drawn (`make gds-sg13g2` in a copy of
commit 76c5615); the structure check fails it (centroids 2040 nm apart), and
`signoff sim signoff/tia_sg13g2.toml ac --samples 0` refuses its extraction because OUT and REF
are shorted: the pair's gate straps and OUT stubs assume the A B B A order. The pair's cost in
bandwidth was therefore not measured either. The committed layout's extracted bandwidth, from
`signoff sim signoff/tia_sg13g2.toml ac --samples 0` on commit 76c5615, is given below.

| corner | tt | ss_hot_rhigh | ss_hot_rlow | ff_cold_rlow | ff_cold_rhigh | sf | fs |
|---|---|---|---|---|---|---|---|
| bw (GHz) | 3.523 | 2.757 | 3.024 | 4.375 | 3.984 | 3.496 | 3.569 |

The SKY130 layout draws M1 in two halves, one at each side of the pair, and its cost is measured
there (doc/design-notes-sky130.md, section 11): it moves the bandwidth by less than 0.3 % either way.

## 9. Faults on the committed design

The same run planted each fault in a copy of the project and rebuilt what it touches. The table
below gives the figure each fault left at its worst corner.

| fault | edit | row | figure left | result |
|---|---|---|---|---|
| rf1_half | rf1 w doubled, l kept (0.50x) | zt | 54.60 dBohm at ss_hot_rlow | escaped |
| gm2_quarter | pair fingers 3.05 to 0.76 um, ng and units kept | bw | 2.456 GHz at ss_hot_rhigh | caught |
| sequencer_skip_fs | no fast-settle window | settle | no value at any corner (REF still charging when the run ends) | caught |

rf1_half escapes: the design's 1.58 dB of transimpedance margin at ss_hot_rlow is more than the
halved Rf1 takes away (Rf1 is 204 ohm of 897 at tt, the smaller share of the two), which is the
case of design review R24. The design is not bent to catch it; the fault's row stands in
signoff/pending with the figure it left. gm2_quarter is caught by 0.044 GHz, so a design with a
little more bandwidth margin would let it escape too, and its row stays on the locked pending
list until the release.

## 10. Crossings

Before the corners count as closed, the op, ac and enable benches ran once on the extraction of
the committed design at the crossings that the corners' ranges allow (`signoff sim
signoff/tia_sg13g2.toml op ac enable --samples 0`, with `--corner ss_hot_rhigh,ss_hot_rlow --at
temp=-40 --at vdd=1.08,1.32` and `--corner ff_cold_rlow,ff_cold_rhigh --at temp=85 --at
vdd=1.08`). Every binding row is met there, as the table below shows.

| crossing | zt (dBohm) | bw (GHz) | noise (uA) | idd (mA) | idd_off (uA) | peak (dB) | overshoot (%) | settle (ns) | bw_ratio |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, res high | 57.59 | 2.933 | 0.314 | 1.12 | 0.00002 | 0.09 | 6.1 | 17.155 | 1.217 |
| ss, -40 C, 1.32 V, res high | 58.49 | 3.683 | 0.351 | 1.87 | 0.00004 | 0.66 | 11.4 | 17.125 | 1.316 |
| ss, -40 C, 1.08 V, res low | 55.86 | 3.216 | 0.362 | 1.25 | 0.00002 | 0.03 | 5.1 | 17.145 | 1.189 |
| ss, -40 C, 1.32 V, res low | 56.79 | 4.036 | 0.401 | 2.10 | 0.00004 | 0.43 | 9.7 | 17.125 | 1.285 |
| ff, 85 C, 1.08 V, res low | 56.06 | 3.385 | 0.455 | 1.81 | 0.287 | 0.04 | 5.4 | 17.115 | 1.259 |
| ff, 85 C, 1.08 V, res high | 57.82 | 3.086 | 0.397 | 1.62 | 0.287 | 0.12 | 6.5 | 17.115 | 1.297 |

The least bandwidth of the crossings, 2.933 GHz (ss, -40 C, 1.08 V, resistors high), lies above
that of the corners (2.757 GHz at ss_hot_rhigh), and the least transimpedance, 55.86 dBohm
(ss, -40 C, 1.08 V, resistors low), above the corners' 55.58 dBohm: heat, not cold, is what slows
the slow process here. The largest off-state current, 0.29 uA at ff and 85 C, is the header's
and mpu's leakage, 35 times under the row. No row was missed, so no case was added.

## 11. Sizes on the layout grid

Every drawn size of the sizing file lies on the kit's 5 nm grid: MOS lengths and finger widths
(w_um / ng), rppd w and l. The rule and the layout's other limits (least length 0.13 um, least
finger 0.3 um, least rppd w and l 0.5 um, m2a equal to m2b, pair units even and dividing ng, a
dummy at each end) stand once, in `src/saunter/kits.py` and `src/saunter/sizes.py`. The netlist
and the layout script refuse a file that breaks them, and the layout script refuses a device it
does not draw (the tail resistor of attempt (b)). `saunter size tia` takes its bounds from there
and writes only sizes on the grid, so that what it simulated is what the layout draws.

The layout script also has least sizes of its own, found by building it and running signoff's
drc and lvs at the ends of the search space: pair fingers of 0.5 um, mirror and tail fingers of
1.5 um, 14 fingers of M1 and RL 3.94 um long (shorter, the hold block runs into mp1's gate bar).
For the pair kits.py keeps two numbers (design review R25): the least pair finger the layout
draws, 0.5 um, and the search's low of four times it rounded up to the grid, 2.0 um, so that the
quarter pair of gm2_quarter can always be drawn. tests/test_search.py builds gm2_quarter, size
check, netlist and layout, on the committed design and at the search's low.

### 11.1 Narrow pair fingers

Pair fingers of 1.18 um and more hold both M2 drain tracks of the pair in the Activ, each at
least 390 nm high, the room that the a track's Via2 needs. Narrower fingers keep only the a
track in the Activ, centred. The OUT track then runs on M2 0.40 to 0.70 um below the Activ,
between the source stubs, and the B drains reach it through M1 patches; it runs left under the
first dummy into the OUT link. The pair's tail rail moves down to 0.94 to 1.50 um below the
Activ, so that the rail and its M2 bridge keep 240 nm from the track (M2.e) and 200 nm from the
guard ring. The common-centroid order, the dummies and the gate side are drawn as before. At
0.5 um the PCell still places one contact in each strip; under 0.49 um the a track's Via2 has no
room, and the script refuses the file.

A short pair also brings the hold block down, because the block sits just above the NMOS items
under it. Two floors now hold it: the REF bar stays on or above mchold's gate strap (lower, it
crossed mchold's strips and shorted REF to VSS), and mfs_p's Activ stays within 19.5 um of the
VDD tap strip through the n-well (LU.a, 20 um), which a long RL would otherwise lift out of
reach. The second floor also mends the case that the earlier probe of the space had left open
(rl 15.88 um, 26 fingers of M1 and a wide header: LU.a). Where mp2's drop sets the OUT bus's
left end next to rf2's drop, rf2's drop now runs up to the bus's top and a gap under 240 nm
between the two drops is filled (M2.a, M2.b, M2.e); that drawing had failed at pair fingers of
2.86 um, between the 10 nm steps that the earlier probe took.

The layout of the design of ef7fda7 and that of the committed design are unchanged by all of it
(KLayout's LayoutDiff on every layer against the script before the change). The probe of the
change ran on the design of ef7fda7, each case built and checked with `signoff run
signoff/tia_sg13g2.toml --only drc,lvs`; the table below gives what it built, every build clean
in both checks.

| case | pair fingers (um) | builds |
|---|---|---|
| design of ef7fda7 | 2.99 | 1 |
| its `gm2_quarter` | 0.75 | 1 |
| that design with the pair changed | every 5 nm step from 0.5 to 5.0 | 901 |
| each other searched size alone at each end, all low, all high | 0.5, 2.0 and 5.0 | 48 |
| random points of the whole space (seed 2024) | 0.5 to 5.0 | 40 |
| random points with the pair under 1.25 um (seed 2025) | 0.5 to 1.25 | 16 |
| rl 15.88 um, 26 fingers of M1, 20 fingers of the header | 0.5, 1.0, 2.99 and 5.0 | 4 |

The committed script was taken from the probe's working copy while the probe was still running.
It was checked again on the committed design with the pair at 0.5, 0.76, 1.0, 1.175, 1.18, 1.5,
2.0, 2.86 and 5.0 um fingers (`signoff run --only drc,lvs`), clean at each.
The committed design's own gm2_quarter (fingers of 0.76 um) was built, extracted and simulated
by the faults check of section 9, and is clean in `signoff run --only drc,lvs` on a copy.

## 12. Behavioural model against the extraction

The Verilog-A model views/veriloga/tia.va holds the block as a two-pole transimpedance for each
state of G2EN, an input noise current whose density is white plus a term rising as f^2, the
supply current, the output's DC level, and REF as OUT low-passed with the hold's time constant.
`python -m saunter.model fit --kit sg13g2` fitted views/veriloga/tia_sg13g2.params to the extraction
of `signoff run -v signoff/tia_sg13g2.toml` on the committed design (tree of commit adb6710, run on
2026-12-22). The fitted values are given below.

| parameter | G2EN high | G2EN low |
|---|---|---|
| zt (ohm) | 735.2 | 616.0 |
| f0 (GHz) | 3.185 | 3.716 |
| Q | 0.799 | 0.548 |

The input noise density is sqrt(2.673e-23 + 4.879e-42 f^2) A/sqrt(Hz), fitted
from 100 MHz to bw. OUT sits at 0.677 V and IN at 0.677 V. The hold's time constant is
310 ns with FS low and 1.23 ns with FS high, each from the -3 dB
frequency of v(REF)/v(OUT).

`python -m saunter.model check --kit sg13g2` ran the ac and op benches on the model at tt and
compared them with the same run's spec/values.csv, its step response and its noise density.
The result is given below.

| figure | model | extraction | unit | difference | tolerance | result |
|---|---|---|---|---|---|---|
| zt_dbohm | 57.328 | 57.323 | dBohm | +0.005 | 0.2 dBohm | met |
| bw_ghz | 3.5444 | 3.5231 | GHz | +0.60 % | 5 % | met |
| peak_db | 0.20993 | 0.25347 | dB | -0.044 | 0.3 dB | met |
| in_rms_ua | 0.40442 | 0.40559 | uA | -0.29 % | 10 % | met |
| bw_ratio | 1.3067 | 1.2842 |  | +1.76 % | 5 % | met |
| idd_ma | 1.8229 | 1.8229 | mA | -0.00 % | 5 % | met |
| idd_off_ua | 0.0043281 | 0.0043281 | uA | -0.00 % | 5 % | met |
| step_mv | -7.3518 | -7.3369 | mV | -0.20 % | 5 % | met |
| density_100mhz | 5.1746 | 5.2216 | pA/rtHz | -0.90 % | 10 % | met |
| density_half_bw | 6.4712 | 6.4706 | pA/rtHz | +0.01 % | 10 % | met |
| density_bw | 9.3407 | 9.3496 | pA/rtHz | -0.10 % | 10 % | met |

The model leaves out every corner but tt, mismatch, the dependence on cpd and cload (the fit
holds only for 150 fF and 50 fF), the input impedance (IN is a 1 ohm resistor to its DC level),
the output impedance (1 ohm), large-signal limits, the disabled state and the enable transient,
and the flicker noise below 100 MHz. Without it in_rms on the model is 0.3 % under the extraction's.

## 13. Kit and tools behind the figures

Every figure in these notes comes from the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, whose
CHANGELOG.md opens with "[Unreleased] - 2024-10-14", with the MOS corner library
`libs.tech/ngspice/models/cornerMOSlv.lib` of sha256
03d505847c880d233b341be115a1e5460edf4d8e9b3e8a7df791a52fa4455d67 (its model file
sg13g2_moslv_mod.lib: 124c48af28aee8f4788170b50dbb4d798e7d830c6bb37516f749e16f676fa9db), run
with ngspice 45, KLayout 0.30.8, Magic 8.3.629, Netgen 1.5.321 and signoff 1.6c.

## 14. Not done here

No trim of gm2. Mismatch is not part of the sizing search; the 30 samples at tt are simulated by
signoff on the extracted netlist, and none ran at ff_cold_rhigh, where gm2 is largest (review
row B2). The search runs on the schematic; its margins stand in for extraction. The hold figures
of section 2 were not measured again on the searched designs. G2EN's edges with EN high were not
simulated (review row B8). The balanced gm2 cell of section 6.6 is not built. With the probe's
150 trials of seed 8 the floor on bw_ratio still finds no feasible trial (section 7).
