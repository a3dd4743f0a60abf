Design review
=============

This is the project's one review table. Each row gives a finding, the case in which it fails,
its severity, the fix or the reason for none, and the test or run that covers it. Findings R1
to R15 come from the design review of the architecture, read against the plan, the locked
specification and the sign-off manual, and R16 to R27 from the later rounds of that review on
what had landed. S1 to S3 are the cases of the second review, B1 to B9 come from the review of
the resistive tail, and D1 from a reading of the documents against scratch runs. A finding is
serious where its failing case lets a wrong design pass sign-off or breaks CI, and minor
otherwise. A step is one of the order of work in Architecture (doc/architecture.md), and nothing
is claimed for a step that is not built. Test files are in tests/.

1. Design review of the architecture
------------------------------------

Table 1 lists the findings of the design review of the architecture, with the state this
repository shows.

.. list-table:: Table 1. Findings R1 to R27
   :header-rows: 1
   :widths: 5 15 28 7 25 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Sizing overwrote the committed design
     - ``make demo`` on a fresh clone runs ``size tia``, which stops at designs/sg13g2/tia.json
       or, with ``--force``, replaces the signed-off design and breaks the views and faults.
     - serious
     - ``size tia`` writes to ``--out DIR``. designs/ changes only with
       ``--out designs/KIT --force``, and then only tia.json.
     - test_size_tia.py ``test_existing_sizing_file_needs_force``,
       ``test_designs_folder_needs_force``
   * - R2
     - Every AC row passes an unstable design
     - gm2 at twice the value that zeroes zin reads zt 58.0 dBohm, bw 9.1 GHz and no peaking
       while the loop diverges.
     - serious
     - Binding rows overshoot and overshoot_mismatch (10 uA step, at most 25 %), where a
       diverging run fails its measure. The search rejects a ringing or diverging trial.
     - test_bench_ac.py ``test_overshoot_fails_on_a_diverging_response``, test_search.py
       ``test_stand_in_past_the_zeroing_gm2_is_rejected``,
       ``test_ringing_or_overshoot_past_the_limit_is_rejected``, and both rows in every
       ``signoff run``
   * - R3
     - Fault patches on a generated sizing file break on re-sizing
     - After re-sizing, rf1_half.patch no longer applies, which fails the faults check and CI.
     - serious
     - tests/faults/rf1_half.sh and gm2_quarter.sh edit the copy's sizing file by key, then
       rebuild.
     - test_search.py ``test_fault_script_edits_by_key``, on the committed file and on one with
       other values
   * - R4
     - saunter's SKY130 corners differ from sign-off's
     - ``.lib ... ss`` leaves res_high_po at nominal while sign-off takes the corner's passives
       (-14.8 % at ss_hot_rlow), so a design met in ``size tia`` misses spec:zt.
     - serious
     - src/saunter/kits.py composes each corner as the locked specification does, SKY130's from
       the process's FET parameters and the corner's res and cap.
     - test_table.py ``test_corner_resistance_agrees_with_signoff`` (rppd and res_high_po at
       ss_hot_rlow and ff_cold_rhigh, within 0.1 %),
       ``test_sky130_process_section_alone_keeps_nominal_passives``
   * - R5
     - A clean off state voids idd_off
     - Header leakage of 0.9 to 8.9 nA is under 1e-3 of the 10 uA limit, which signoff reads as
       a unit slip, so the row fails on every landing.
     - serious
     - signoff/tia_sg13g2.toml lists ``idd_off_ua`` under ``as_printed``.
     - test_bench_op.py ``test_idd_off_against_single_device_runs`` (the devices on VDD, each
       run alone at its off-state bias)
   * - R6
     - Verify simulated a stale layout
     - After re-sizing, verify extracts the old GDS and reports the old zt for the new design.
     - serious
     - layout/sg13g2/tia.py writes build/gds/tia_sg13g2.stamp, the sha256 of the sizing file.
       ``saunter verify`` simulates the extraction only when the stamp is that of the sizing file
       given and the configured schematic is its rendered netlist, and says which it ran.
     - test_verify.py ``test_extraction_only_for_the_stamped_design``
   * - R7
     - rf1_half may escape at a small Rf1
     - With Rf1 at 100 ohm and Rf2 at 550 ohm, halving Rf1 moves zt from 55.03 to
       54.38 dBohm, still a pass.
     - serious
     - The design is never bent to catch it. ``size tia`` prints the zt the fault leaves, and
       an escape stands in signoff/pending with its figure.
     - signoff's faults check in every ``signoff run``. On the committed design rf1_half escapes
       (54.60 dBohm at ss_hot_rlow) and stands in signoff/pending with that figure
   * - R8
     - SKY130 sign-off ran before its configuration existed
     - ``signoff run signoff/tia_sky130.toml`` on a missing file is SIGNOFF ERROR, exit 2, on
       every landing of steps 1 to 4.
     - serious
     - tools/signoff_all.sh runs sign-off for every locked limits file. A missing configuration
       fails unless its ``block:`` row stands in signoff/pending.
     - test_signoff_all.py ``test_missing_configuration_without_block_row_fails``,
       ``test_missing_configuration_with_block_row_passes``
   * - R9
     - Bandwidth read at the wrong edge
     - "Highest frequency 3 dB below" gives 50 GHz for every design, and "last crossing" gives
       3.1 GHz for a response that fell through -3 dB at 1.9 GHz and recovered.
     - serious
     - bw is the first fall (``fall=1``) through the 10 MHz value minus 3 dB. No crossing is a
       failed measure.
     - test_bench_ac.py
       ``test_bw_is_the_first_fall_when_a_notch_dips_through_3db_and_recovers``,
       ``test_bw_takes_a_dip_just_past_3db``,
       ``test_bw_skips_a_shallow_dip_that_stays_above_3db``,
       ``test_bw_fails_on_a_flat_response``
   * - R10
     - The eye stimulus disagreed with its row
     - The row's 10 uA peak to peak gives at most 5 mV of eye against a 10 mV row, while the
       bench drove 40 uA from a committed PWL file.
     - serious
     - The locked row reads 40 uA peak to peak on a 20 uA mean. The eye bench is not handled
       yet (step 8).
     - None yet. Step 8.
   * - R11
     - The gm2 tail has no headroom
     - At 1.08 V an NMOS pair leaves its tail at 0.07 to 0.13 V, in triode at every corner.
     - serious
     - The tail is resistive (G2EN switch) and the pair is biased as a copy of M1
       (doc/design-notes-sg13g2.md). Every saturated device keeps VDS - VDSAT >= 50 mV.
     - test_sat_margin.py ``test_sat_margin_at_corner``, at all seven corners on the schematic
   * - R12
     - 8 mA budgeted at the wrong corner
     - Currents at ff_cold_rlow are 1.40 times those at tt, so 4.65 mA of M1 and a 1.24 mA tail
       make 8.31 mA there.
     - serious
     - The budget is held at the worst corner, about 5.5 mA at tt for everything.
     - spec:idd at all seven corners after extraction in every ``signoff run``
   * - R13
     - The search took hours
     - 60 trials at 7 corners with 3 benches on SKY130, one ngspice start per run, take 2 h
       in series against the 60 min CI budget.
     - serious
     - Trials run in batches of 10, one ngspice process per corner per batch, each trial set
       by alterparam and reset.
     - test_search.py ``test_twenty_trials_in_two_batches_over_two_corners`` (4 search
       processes, one model load per run), tools/bench_search.py (doc/performance.md)
   * - R14
     - Verify multiplied samples by corners
     - ``--corners tt,ff,ss --mc 40`` became 200 mismatch runs, and the fault's test would add
       about 34 min to CI.
     - serious
     - ``saunter verify`` makes two ``signoff sim`` calls: the corners with ``--samples 0``, then
       the samples of the ac bench at tt alone. ``--corners tt,ff,ss --mc 40`` is 56 runs and
       took 98 s on three cores. The fault's test reads committed values and simulates nothing.
     - doc/performance.md, section 3; the verify_fast_corner fault (about 1 s in ``signoff run``)
   * - R15
     - Step 1 was several issues and needed step 2's output
     - About 15 device groups, three benches, the configuration and CI fell in one issue, and
       the enable bench needed the sequencer of step 2.
     - minor
     - Step 1 became the core (pins IN OUT EN G2EN VDD VSS) without the offset hold. The hold,
       rtl/sequencer.v and benches/sg13g2/enable.sp came as step 2.
     - ``make rtl-test`` (Icarus bench), enable.sp in every ``signoff run``, and
       test_bench_enable.py for the settle measure
   * - R16
     - Extraction without wire resistance
     - With ``parasitics`` left at "c" no wiring resistor was extracted, against the R/C
       extraction the mission asks for. With "rc" the worst bw falls from 2.78 to 2.73 GHz and
       every row is still met.
     - minor
     - signoff/tia_sg13g2.toml sets ``parasitics = "rc"``.
     - Every ``signoff run`` after extraction (doc/design-notes-sg13g2.md, After extraction)
   * - R17
     - A size off the 5 nm grid
     - rf2.l_um at 0.5775 um fails DRC (off-grid GatPoly, Cont, Metal1) while the netlist
       prints 0.578 um.
     - serious
     - src/saunter/sizes.py, read by ``saunter netlist`` and layout/sg13g2/tia.py, refuses an
       off-grid size. The search writes sizes on the grid.
     - test_sizes.py ``test_off_grid_size_is_refused_by_netlist_and_layout``,
       ``test_next_grid_value_builds``, ``test_committed_design_builds``
   * - R18
     - Random sizing mutants
     - Of six mutants drawn with seed 20261221, mhdr w at 0.5 times survives with every row
       met.
     - minor
     - None. The mutants are a score, not a gate, and the survivor is benign because the header
       is an EN switch.
     - Not run here. Kept on record.
   * - R19
     - Fault edits that cannot build
     - Halving rf1.l_um to 0.50 um falls under the layout's least length, and a failed build is
       no catch. A quarter of the pair's fingers falls off the grid.
     - serious
     - rf1_half doubles w with l kept (0.50 times). gm2_quarter keeps ng and rounds each finger
       to the grid. Both builds accept both edits, gm2_quarter since R25.
     - test_search.py ``test_rf1_half_builds``, ``test_gm2_quarter_builds``,
       ``test_rf1_half_halves_the_resistance``, ``test_gm2_quarter_quarters_the_pair``
   * - R20
     - An escaping fault with no row to stand in
     - With the tia_sg13g2:faults:* rows pruned from the lock, an escaping rf1_half could not be
       listed, and CI could pass only by weakening the design.
     - serious
     - The lock keeps every fault row until the fault is planted and caught. The
       tia_sg13g2:faults:* rows stand on the locked pending list.
     - signoff's lock check in every ``signoff run``
   * - R21
     - The search picks sizes the layout refuses
     - A winner with rf1 l under the layout's 0.50 um meets every schematic row and breaks
       ``make gds``.
     - serious
     - ``bounds()`` in src/saunter/search.py raises each low to the layout's least sizes in
       src/saunter/kits.py.
     - test_search.py ``test_bounds_take_the_layout_s_least_sizes``,
       ``test_layout_builds_at_the_corners_of_the_search_space``
   * - R22
     - Tool versions missing from apt
     - This OS's apt has ngspice 44.2, KLayout 0.30.0, Netgen 1.5.133 and no Magic, so
       installing from it would move every figure or fail.
     - serious
     - .ci/run checks each tool's version and stops with one line per missing tool (README,
       Tools).
     - Every CI run (.ci/run)
   * - R23
     - A block with no layout fails its own pending rows
     - SKY130 part 1 sets ``layout = ""``, so drc, lvs, pex, lef, rebuilt and the faults judge
       nothing, and signoff fails the nine pending rows under which nothing fails.
     - serious
     - Part 1 set ``layout = ""`` and left the drc, lvs, pex, lef, rebuilt and fault rows out of
       signoff/pending while the lock kept them. Part 2 draws the layout
       (layout/sky130/tia.tcl) and lists four faults. The lef and rebuilt rows stay pending
       until the views step, and rf1_half and gm2_quarter, which escape, with their figures.
     - ``signoff run signoff/tia_sky130.toml`` in every CI run on the extracted layout;
       tests/test_layout_sky130.py
   * - R24
     - Re-sizing undoes a catch
     - A design at 57.1 dBohm at ss_hot_rlow keeps about 55.1 dBohm with Rf1 halved, so
       rf1_half escapes, and with its row pruned CI goes red unless the design is bent.
     - serious
     - ``size tia`` prints a Pareto table of the feasible trials with the zt that rf1_half and
       the bw that gm2_quarter would leave for each, recorded as ``size_tia.pareto`` in the
       sizing file. An escape stands in signoff/pending with its figure.
     - test_search.py ``test_twenty_trials_in_two_batches_over_two_corners`` (the record);
       the faults check of ``signoff run`` on the committed design, where gm2_quarter is caught
       and rf1_half escapes (design notes, section 9)
   * - R25
     - The quarter pair's limit becomes the search's floor
     - With the least pair finger at 0.745 um, a searched pair finger of 2.0 um quarters to
       0.5 um and is refused again. At 0.9 um the quarter is 0.225 um, which the IHP PCell
       draws without contacts.
     - serious
     - kits.py holds the layout's least pair finger (0.5 um) and the search's low of four times
       it (2.0 um). ``size tia`` runs the size check on each fault edit before it prints what
       the fault would leave (``fault_edits`` in src/saunter/size_tia.py).
     - test_search.py ``test_search_low_of_the_pair_is_four_least_drawable_fingers``,
       ``test_gm2_quarter_builds`` on the committed SG13G2 design and at the search's low
   * - R26
     - rf1_half cannot be drawn on SKY130
     - The kit's Magic generator draws res_high_po only at w 0.35, 0.69, 1.41, 2.85 and
       5.73 um, so no doubled width exists and the build fails or snaps silently.
     - serious
     - sizes.py refuses a SKY130 res_high_po body at any other width, and the search picks its
       resistor widths from that list. rf1_half on SKY130 adds a second equal bar in parallel
       (``"parallel": 2``, w and l kept); the fault scripts take the kit and rebuild that kit's
       netlist and layout.
     - test_sizes.py ``test_sky130_resistor_only_at_the_widths_its_generator_draws``;
       test_search.py ``test_sky130_sizing_faults_render_at_the_ends_of_the_space``,
       ``test_sky130_rf1_half_halves_the_resistance``, ``test_fault_script_edits_by_key``;
       test_layout_sky130.py draws the second bar and passes drc and lvs with it.
   * - R27
     - Verify's schematic fallback simulated the committed design
     - After ``size tia --out designs/sg13g2 --force``, or with
       ``--design build/demo/tia.json``, ``signoff sim --schematic`` takes the configured cells/
       netlist and reports the old design's figures for the new.
     - serious
     - ``saunter verify`` renders the sizing file it is given into its own run folder and runs
       ``signoff sim`` through a configuration of its own there, which includes the locked limits
       and names that netlist. The schematic cells/ file is never simulated for another design.
     - test_verify.py ``test_a_re_sized_file_shows_its_own_figure`` (Rf2 lengthened, one corner,
       two samples: zt rises by more than 1 dB over the committed design's)

2. Second review
----------------

Table 2 holds the cases found by reading the first plan of the work and the specification. Each
held for that plan as written, and the state is what this repository shows now.

.. list-table:: Table 2. Cases S1 to S3
   :header-rows: 1
   :widths: 5 15 28 7 25 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Settle judged against the value at 1 us
     - With a long hold time constant, REF released 50 mV short of OUT creeps only a few
       millivolts by 1 us and counts as settled while the error is twice the signal.
     - serious
     - Fixed. benches/sg13g2/enable.sp takes the final values of OUT, REF and the supply current
       from a DC operating point of a second instance (``xfin``) with EN high, FS low and the
       same dark input.
     - test_bench_enable.py ``test_ref_released_far_from_out_fails``,
       ``test_ref_just_inside_the_band``, ``test_ref_just_outside_the_band_fails``
   * - S2
     - No row sees the gm2 bias start late
     - A constant-gm reference has a zero-current state, and OUT and REF reach the same dark
       levels with the gm2 tail on or off, so a reference that starts late leaves the gm2-off
       bandwidth while ``ready`` is high.
     - serious
     - Cause gone. The SG13G2 core has no constant-gm reference, and the pair runs from a
       resistive tail biased at M1's gate voltage. settle_ns also waits for the VDD current to
       come within 1 % of ``xfin``'s operating point.
     - test_startup.py ``test_supply_current_settles_after_enable`` (tt, ss_hot_rhigh,
       ff_cold_rlow), test_bench_enable.py ``test_settle_is_the_latest_entry`` with the supply
       current last
   * - S3
     - REF captured in the dark
     - If data starts after FS is released, REF holds the dark level and OUT - REF swings from
       0 to -20 mV, yet the eye figure reads an opening near 20 mV and passes.
     - serious
     - Not built yet (eye bench, step 8). The sequencer holds FS for a fixed count of cycles, so
       the rule falls on the eye bench, which must drive a balanced preamble through the FS
       window and measure the opening about OUT - REF = 0 from ``ready`` on.
     - None yet. The rule stands in the reason of the pending row ``stretch:eye``.

3. Review of the resistive tail
-------------------------------

Attempt (b) of the bandwidth-extension study (doc/design-notes-sg13g2.md, section 6.5) puts a
kit resistor between the gm2 pair's sources and the G2EN switch. Its review read only the
specification and the proposal, before the change was built, and ran nothing; Table 3 gives the
findings with what the study then did about each. The change was not taken into the committed design.

.. list-table:: Table 3. Findings B1 to B9
   :header-rows: 1
   :widths: 5 15 28 7 25 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The tail current still follows the supply through VGS1, so the spread of gm2 Rf2 shrinks
       but stays
     - Hand estimate: 2.1 times becomes about 1.6 times; bw_ratio >= 1.5 needs Q >= 0.84 at every
       corner while peaking allows Q <= 1.03
     - serious
     - Checked first, as the review asked: 1.73, 1.64 and 1.56 times for rt of 0.5, 1 and
       2 um. Built anyway as the recorded attempt; it reached 1.177, no better than (a)
     - Design notes, section 6.5 (scratch runs of the op deck for the check; the search run
       recorded in designs/sg13g2/attempts/b_tail_resistor.json)
   * - B2
     - The tail current rests on a 0.1 V difference of unmatched VGS; no check holds gm2 below
       the zeroing value
     - Body effect and ΔVt between M1 and the pair move the current by several percent; the
       mismatch rows run only at tt
     - serious
     - Not taken into the committed design, so not built further. The committed design's gm2
       stands at most 0.65 of the zeroing value (ff_cold_rhigh)
     - Design notes, section 4 (committed design)
   * - B3
     - The tail is a virtual ground only while the mirror is fast and the halves match
     - OUT and MID carry mostly common mode; a slower mirror lets m2b alone act above its pole
     - serious
     - The search resized the mirror with the pair; the cell's transadmittances from OUT and
       from MID were measured on the committed design, which shows the imbalance the review
       named (g_out 0.68 to 0.82 of g_mid)
     - Design notes, section 6.4; tests/test_study.py
       ``test_cell_transadmittances_against_the_operating_point``
   * - B4
     - bw_ratio can rise because the G2EN-low reference loses bandwidth
     - A wider pair adds overlap and junction capacitance that stays with G2EN low
     - serious
     - The attempts are judged on worst-corner bw beside bw_ratio, and the study reports the
       capacitance at each node with G2EN high and low
     - Design notes, sections 6.2 and 6.5
   * - B5
     - The headroom check looks at a margin that the resistor does not use
     - The tail costs the pair overdrive, not VDS
     - minor
     - sat_margin_mv was reported at every corner for (b): least 158 mV at ss_hot_rlow, 175 mV at
       ss_hot_rhigh
     - Design notes, section 6.5
   * - B6
     - More bandwidth raises the integrated noise
     - The noise row integrates to the run's own bw
     - minor
     - Noise margin tracked: (b) 0.438 uA at worst against 1.0 uA
     - Design notes, section 6.5
   * - B7
     - The pair's offset and the photocurrent move OUT and gm2
     - About 0.7 mV at OUT for 5 mV of offset; 20 uA of mean photocurrent lowers the current
       about 6 %
     - minor
     - Not measured: the change was not taken into the committed design
     - None
   * - B8
     - No check covers a G2EN edge with EN high, or G2EN high with EN low
     - OUT dips at G2EN's rise; EN's rise with G2EN high could briefly pass the zeroing gm2
     - minor
     - Start-up from EN's edge with G2EN high ran at five corners for (b) (0.45 to 0.61 ns). G2EN
       edges with EN high were not run, for (b) or for the committed design
     - Design notes, section 6.5
   * - B9
     - A short resistor of 1 um width will not track Rf2
     - Heads dominate a one-square rppd
     - minor
     - The search drew rt at Rf2's width (1 um); its length came out at 0.64 um, where the heads
       dominate, as the review expected
     - designs/sg13g2/attempts/b_tail_resistor.json

4. Review of the documents
--------------------------

Table 4 gives a finding on the words of the datasheets and the README, with the state this
repository shows.

.. list-table:: Table 4. Finding D1
   :header-rows: 1
   :widths: 5 15 28 7 25 20

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Documents claimed unmeasured conditions
     - EN low was said to hold REF, which falls toward VSS; the model's disabled state, the settle
       clock and the dark input went unstated.
     - minor
     - Datasheets, README and design notes reworded
     - Scratch runs, not kept
