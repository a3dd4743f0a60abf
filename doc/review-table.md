# Review table

Each finding of the first design review (R1 to R15) and of the later reviews (R16 on), with the test or run that shows it
handled, or the step of the order of work (Architecture, section 13) that will.
"Step N" names that order; nothing below is claimed for a step not yet built.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | sizing overwrote the committed design | `saunter size tia` writes designs/ only with `--out designs/KIT --force`, and there only tia.json; tests/test_size_tia.py refuses designs/ without --force and leaves an existing tia.json byte for byte | handled |
| R2 | every AC row passes an unstable design | ac bench's `overshoot_pct` fails its measure on a run that does not settle: tests/test_bench_ac.py (diverging stand-in); the overshoot and overshoot_mismatch rows run in `signoff run`; tests/test_search.py: a trial with the pair at four times its width, past the zeroing gm2 at ff_cold_rhigh, is rejected before it is scored | handled |
| R3 | fault patches on a generated sizing file break on re-sizing | tests/faults/rf1_half.sh and gm2_quarter.sh edit the sizing file by key; tests/test_search.py runs them on the committed file and on one with other values (0.50 and 0.25 of the original) | handled |
| R4 | saunter's SKY130 corners differ from sign-off's | src/saunter/kits.py composes both kits' corners from the locked specification, SKY130's from the process's FET parameters and the corner's res and cap; tests/test_table.py compares an rppd and a res_high_po at ss_hot_rlow and ff_cold_rhigh with `signoff sim --schematic` on tests/cases/table/res_KIT.toml (within 0.1 %), and shows the kit's own ss section giving the nominal, higher resistance | handled |
| R5 | a clean off state voids idd_off | signoff/tia_sg13g2.toml lists `idd_off_ua` under as_printed; tests/test_bench_op.py compares it with the sum of the devices on VDD, each simulated alone at its off-state bias (7.34 against 7.36 nA at tt); the header alone leaks 2.4 nA at VGS 0, VDS 1.2 V | handled |
| R6 | verify simulated a stale layout | layout/sg13g2/tia.py writes build/gds/tia_sg13g2.stamp (sha256 of the sizing file); `saunter verify` is not built | stamp done; verify is step 6 |
| R7 | rf1_half may escape at a small Rf1 | `saunter size tia` prints the zt it would leave: 52.97 dBohm at ss_hot_rlow on the searched design, and signoff's faults check catches it | handled |
| R8 | SKY130 sign-off ran before its configuration existed | tools/signoff_all.sh; tests/test_signoff_all.py fails a pending list without the `block:` row | handled |
| R9 | bandwidth read at the wrong edge | ac bench measures the first fall; tests/test_bench_ac.py: dip-and-recover in both orders, and no crossing fails | handled |
| R10 | the eye stimulus disagreed with its row | eye bench not built | step 8 |
| R11 | the gm2 tail has no headroom | the tail is resistive (G2EN switch) and the pair is biased as a copy of M1 (doc/design-notes-sg13g2.md); tests/test_sat_margin.py holds sat_margin_mv >= 50 at all seven corners on the schematic (least 186 mV, ss_hot_rlow) | handled |
| R12 | 8 mA budgeted at the wrong corner | op bench's idd at all seven corners after extraction in `signoff run`; ff_cold_rlow is the worst (3.55 mA on the schematic) | handled |
| R13 | the search took hours | batches of 10 trials, one ngspice process per corner per batch; tests/test_search.py counts 4 processes and one model load each for 20 trials over two corners; 150 trials at seven corners took about 3.6 minutes | handled |
| R14 | verify multiplied samples by corners | `saunter verify` not built | step 6 |
| R15 | step 1 was several issues and needed step 2's output | the core came first with pins IN OUT EN G2EN VDD VSS and no enable bench; the offset hold, rtl/sequencer.v with its Icarus bench (`make rtl-test`) and benches/sg13g2/enable.sp, which runs the sequencer's Verilator model (`make rtl`) through d_cosim against the extracted cell, came as step 2; tests/test_bench_enable.py tests the settle measure | handled |
| R16 | extraction without wire resistance | signoff/tia_sg13g2.toml sets `parasitics = "rc"`; the CI run of d1eed61 extracts 479 wiring resistors and every row stays met (doc/design-notes-sg13g2.md, After extraction) | handled |
| R17 | a size off the 5 nm grid | src/saunter/sizes.py, read by `saunter netlist` and layout/sg13g2/tia.py; tests/test_sizes.py: rf2 l 2.311 um and a 10.01 um total over 4 fingers are refused by both builds, 2.315 um and 10.02 um build, and the committed design builds | handled |
| R18 | random sizing mutants | a score, not a gate; not run here | on record |
| R19 | fault edits that cannot build | rf1_half doubles w (0.50x) and builds; gm2_quarter's quarter fingers fall under the layout's least pair finger, so both builds refuse it and it stands in signoff/pending | rf1_half handled; gm2_quarter open |
