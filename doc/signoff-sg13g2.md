# tia_sg13g2: sign-off summary

`signoff run -v signoff/tia_sg13g2.toml` ended SIGNOFF OPEN (not signed off).
It ran on the GDS of sha256 581495fc954605a3916c6e2f85378a7ec33580d227ff82ef6134969f7c4dcd79.

## 1. Checks

Each check's status and items are given below. The lock check, which compares the project's
copies of the specification with the locked files, runs only where those files are at hand and
is left out here.

| check | status | item | item status | text |
|---|---|---|---|---|
| drc | pass | tia_sg13g2 | pass | no violation |
| lvs | pass | tia_sg13g2 | pass | 19 devices and 8 ports match |
| lvs | pass | tia_sg13g2/port_order | pass | as the configuration's ports |
| pex | pass | tia_sg13g2 | pass | 62.3 fF and 414 resistors of wiring in build/signoff/tia_sg13g2/netlists/tia_sg13g2.spice |
| lef | pass | tia_sg13g2/cover | pass | 0 pieces of metal under no PIN or OBS |
| lef | pass | tia_sg13g2/pins | pass | 8 pins |
| lef | pass | tia_sg13g2/size | pass | 34.6 by 21.4 um |
| spec | pass | zt | pass | 55.6 dBohm (at least 54) at ss_hot_rlow; 7 values from 55.6 to 58.8 |
| spec | pass | bw | pass | 2.76 GHz (at least 2.50) at ss_hot_rhigh; 7 values from 2.76 to 4.37 |
| spec | pass | noise | pass | 0.451 uA (at most 1) at ss_hot_rlow; 7 values from 0.369 to 0.451 |
| spec | pass | idd | pass | 2.58 mA (at most 8) at ff_cold_rlow; 7 values from 1.21 to 2.58 |
| spec | pass | idd_off | pass | 0.0109 uA (at most 10) at sf; 7 values from 0.00199 to 0.0109 |
| spec | pass | peaking | pass | 0.904 dB (at most 1.50) at ff_cold_rhigh; 7 values from 0.00525 to 0.904 |
| spec | pass | overshoot | pass | 13.2 % (at most 25) at ff_cold_rhigh; 7 values from 4.41 to 13.2 |
| spec | pass | settle | pass | 17.2 ns (at most 30) at ss_hot_rhigh; 7 values from 17.1 to 17.2 |
| spec | pass | zt_mismatch | pass | 57.2 dBohm (at least 54) at tt sample 21; 30 values from 57.2 to 57.7 |
| spec | pass | bw_mismatch | pass | 3.46 GHz (at least 2.50) at tt sample 14; 30 values from 3.46 to 3.55 |
| spec | pass | peaking_mismatch | pass | 0.310 dB (at most 1.50) at tt sample 12; 30 values from 0.209 to 0.310 |
| spec | pass | overshoot_mismatch | pass | 8.60 % (at most 25) at tt sample 12; 30 values from 7.57 to 8.60 |
| spec | pass | corners | pass | tt, ss_hot_rhigh, ss_hot_rlow, ff_cold_rlow, ff_cold_rhigh and 2 more |
| rebuilt | pass | views/lef/tia_sg13g2.lef | pass | equals build/lef/tia_sg13g2.lef |
| faults | open | gm2_quarter | pass | caught by spec:bw: 2.46 GHz (at least 2.50) at ss_hot_rhigh; 7 values from 2.46 to 3.76, 1 outside |
| faults | open | rf1_half | fail | no item of spec:zt went from pass to fail; see build/signoff/tia_sg13g2/faults/rf1_half |
| faults | open | rf_open | pass | caught by lvs:tia_sg13g2: 15 nets in the layout, 14 in the schematic; in the layout, port IN lacks 1 rppd end; unmatched nets of the layout: net@(9.48,3.33) (1 rppd end) |
| faults | open | sequencer_skip_fs | pass | caught by spec:settle: 7 of 7 runs gave no value: at tt, settle_ns has no value: its measure found nothing, or it is not one finite real number; see build/signoff/tia_sg13g2/faults/sequencer_skip_fs/run/spec/enable/tt/run.log |
| faults | open | verify_fast_corner | pass | the command exited with 1 and printed 'worst bw picked at ff_cold_rlow' |
| goals | n/a | - | - | - |

## 2. Pending rows

The rows of signoff/pending for tia_sg13g2 and the release are listed below, with their reasons.

| row | reason |
|---|---|
| tia_sg13g2:faults:rf1_half | escaped on the committed design: Rf1 at half its resistance leaves zt 54.60 dBohm at ss_hot_rlow after extraction, above the 54 dBohm row; the design keeps 1.58 dB of margin and is not bent to catch it (design review R24; doc/design-notes-sg13g2.md, section 9) |
| saunter:size-ctle | sizing of the source-degenerated CTLE is not built |
| saunter:verify-eye | saunter verify does not run the eye bench yet (the eye bench comes with step 8) |
| saunter:demo-ctle | make demo does not run size ctle yet |
| stretch:bw_ratio | out of reach in this cell after three recorded attempts: 1.184 at ss_hot_rlow after extraction on the committed design (1.204 on the schematic); best least-corner ratio of the attempts on the schematic 1.228, attempt (a), trial 296 of `saunter size tia --kit sg13g2 --cpd 150f --cload 50f --zt 54dB --trials 300 --seed 7 --score bw_ratio` (b, tail resistor: 1.177; c, mirror length and ratio: 1.173; designs/sg13g2/attempts/), and 1.245 in the committed design's own search (trial 267), each at the bw row's margin; an ideal balanced gm2 cell gives 1.58 to 1.88 (doc/design-notes-sg13g2.md, sections 6.4 to 6.6); on SKY130 the least is 1.306 at ss_hot_rlow after extraction and 1.486 on the schematic (doc/design-notes-sky130.md, sections 6 and 10), with no attempt made there |
| stretch:ctle_boost | the CTLE boost is not measured |
| stretch:eye | the eye bench is not built; rule for it (second review, case 3): drive a balanced preamble from the request and measure the opening about OUT - REF = 0 from ready on |
| mutant:sg13g2:mchold_w_x0.25 | the hold capacitor at a quarter width met every row (draw seed 20261223): no row measures REF's droop over a long run of equal bits or its step when FS's edges skew |
| mutant:sg13g2:mchold_w_x0.5 | the hold capacitor at half width met every row (draw seed 20261223), for the same reason |
| mutant:sg13g2:minv_p_w_x2 | the EN inverter's PMOS at twice its width met every row (draw seed 20261223) |
| mutant:sg13g2:mhdr_w_x0.5 | the EN header at half width met every row (draw seed 20261221) |
| mutant:sg13g2:mhdr_w_x1.5 | the EN header at 1.5 times its width met every row (draw seed 20261222) |
| mutant:sg13g2:mchold_w_x1.5 | the hold capacitor at 1.5 times its width met every row (draw seed 20261224): no row measures REF at FS's fall or its droop |
| mutant:sg13g2:mtail_w_x2 | the gm2 tail switch at twice its width met every row and every crossing (draw seed 20261224): more gm2, peaking 1.27 dB at ff_cold_rhigh |
| mutant:sky130:mchold_w_x1.5 | the hold capacitor at 1.5 times its width met every row (draw seed 20261224), for the same reason as on SG13G2 |
| mutant:sky130:mtail_w_x2 | the gm2 tail switch at twice its width met every row at the seven corners (draw seed 20261224) and peaks 1.83 dB at the crossing ss, -40 C, 1.98 V, res high, which no sign-off row judges |
| mutant:sky130:m1_w_x0.7 | M1 at 0.7 of its width met every row at the seven corners (draw seed 20261224) and peaks 1.95 dB at the same crossing |
| release2:ctle_layout | the CTLE is not laid out |
| release2:limiting_amplifier | the limiting amplifier is not designed |
| release2:gm2_trim_dac | the gm2 trim DAC is not designed |
| release2:cpd_100f | sizing and sign-off at a 100 fF photodiode are not done |
| release2:cpd_300f | sizing and sign-off at a 300 fF photodiode are not done |
