Design review
=============

The channel plan was reviewed before design work by reading it against the requirements, with hand and numpy
arithmetic and no circuit simulation. Each finding below names its failing case, the fix that the plan now carries,
and the test or run that covers it. A second reading added S1 and S2. A review of the first cut, with short runs of
its own on the landed netlists, added R10 to R22. A review of the second cut, with the CSA drawn, found R23 to R34.
The table carries R32 and R33, which are mended. The others are open and stand in signoff/pending. A review of the
operating points, the buffer and the project as a new user sees it found R35 to R42, and one of the channel under
a detector's load found R43 to R48. The table carries R38 to R42 and R48 to R51, which are mended; R35 to R37 and
R43 to R47 are open and stand in signoff/pending. Where a run is still to come, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A falling vtp step injects negative charge. With a positive-charge channel the tester's 50 fC came out as
       -50 fC, the output was driven below vss, and every trimmed row failed.
     - high
     - The channel reads negative charge, so the falling test step has the signal's own sign and the output rises.
     - Rows function_tt, function (pulse bench). The measurement refuses an output that falls
       (``tests/test_measure.py::test_falling_output_is_refused``).
   * - R2
     - R1 of the PZ stage was missing from the noise budget. At N = 8 its 4kT/R1 referred to the input is six times
       the leakage shot noise and gives 210 e- alone.
     - high
     - N = 40 and 0.6 V full scale at v1, so R1 falls to about 57 e-. Every resistor has a budget line.
     - Row enc (noise bench), and ``make noise-breakdown``, which prints each element's share of the output noise.
   * - R3
     - The biquad at 0.32 uV per electron on v1 needed a gain near 8 and gave 250 to 300 e- by itself.
     - high
     - v1 carries 0.96 uV per electron (N = 40, C1 = 6.7 pF), so the biquad gain drops to about 1.7.
     - Row enc and ``make noise-breakdown``.
   * - R4
     - The peaking code scaled R1, Rb and Rc but not Ra, which moved the biquad gain by x0.84 to x1.26, beyond the
       gain trim at three of four corners.
     - high
     - The peaking code scales R1, Ra, Rb and Rc together. The gain segments sit in series with Ra.
     - Rows gain and gain_mismatch (tester), and ``make trim-sweep`` over all 64 codes.
   * - R5
     - With Mf's source at the input and the copies' at vg1, the copy ratio was exponential in their difference
       (3% per mV), and about one seed in three failed the undershoot row.
     - high
     - Mf and every copy share source s and gate vgf and run saturated, so a copy's current does not depend on vg1.
     - Rows undershoot and undershoot_mismatch, and the vg1 shift run of ``make crossings`` (doc/crossings.md), which
       moves vg1 by -50, 0 and +50 mV at tt and ff_hot.
   * - R6
     - With Mf diode-connected the CSA output rested at 0.30 V at ss_cold and fell to 0.05 V at 100 fC, out of the
       folded cascode's range.
     - high
     - The output rests low and rises with the signal. The follower keeps s above the input.
     - Row inl at every corner, and the sf and fs crossing runs of ``make crossings`` (doc/crossings.md).
   * - R7
     - With positive charge the input coupled high at power-up and the 1 nA leakage took milliseconds to bring it
       back. A start-up bench at 0 pF would have passed.
     - high
     - With negative charge the input starts low and Mf charges it at full current. The start-up row runs at 5 and
       10 pF, and the datasheet gives start-up against the leakage.
     - Row startup at cdet 5 and 10 pF, and ``make least-leakage`` (the datasheet's leakage table), which settles at
       tt and ss_cold at every leakage from 1 nA down to none.
   * - R8
     - A 300 mV level from 10 uA in res_high_po, with the copies' leakage through R1, reached 372 mV at ss_hot.
     - medium
     - The baseline level vbl is a res_high_po ratio of vdd, set 16 mV low.
     - Row function_baseline.
   * - R9
     - With the disabled plate at vss and vtp resting high, each tp_en edge injected 50 to 100 fC.
     - medium
     - The disabled plate is held at vdd and vtp rests at vdd. The tester returns vtp at 1 mV/us (R20). In the drawn
       CSA the two enables run as a pair and cross the same bias lines, so their opposite edges cancel there (the
       tp_enb strap beside vbn1 gave 7.3 mV at the output).
     - The pulse bench prints tp_en_kick_mv, the output excursion when tp_en rises with vtp at rest (0.03 mV at tt
       with the extracted CSA).
   * - S1
     - ENC and the CSA phase margin are bound to the extracted CSA, but a configuration of kind models judges
       schematics, so benches written from the plan would print schematic figures into enc and csa_pm. Wiring at
       the folding node of a millimetre-wide input device can take several degrees off the margin.
     - high
     - The CSA is drawn by layout/csa.tcl. Its extracted netlist replaces the schematic in every channel bench
       (layout key with parasitics = "c" in signoff/topcsa.toml), and signoff/csa.toml holds DRC, LVS and the
       extracted block's loop margin at every corner.
     - Rows enc and csa_pm of signoff/topcsa.toml on the extracted CSA, and row csa_pm of signoff/csa.toml with its
       DRC and LVS.
   * - S2
     - Signed errors pass a row that has only a maximum. A model 10% low, or a baseline 50 mV low, would print a
       negative figure and pass rows of 2% and 20 mV.
     - medium
     - baseline_offset_mv is the magnitude of the baseline's distance from 300 mV, taken for each run before the worst
       is chosen. The model's peak_error_pct is the magnitude of its relative error, taken at each corner before the
       worst is chosen.
     - ``tests/test_measure.py::test_baseline_offset_is_a_magnitude_on_either_side`` checks levels on both sides, and
       ``tests/test_model.py::test_peak_error_is_a_magnitude_in_both_directions`` gives the model 3% low and 3% high.
   * - R10
     - Undershoot after 100 fC was 1.41% at ff_hot. 10 pF of Cpz on vo left the CSA little loop gain at 0.1 to
       1 MHz, the input sat about 0.5 mV high while the copies carried the reset current, and the charge parked there
       came back late. The same loading lifted the 100 fC gain by 7 to 8%.
     - high
     - Cpz hangs on s, the node of an 80 uA source follower on vo, with its gain of 0.957 taken into N (419 units for
       40 Cf). A 1.5 pF capacitor on vo compensates the CSA in place of Cpz.
     - Rows undershoot and undershoot_mismatch, and the block bench csa_reset, which prints the input's excursion
       during the reset and the undershoot at cdet 0, 5 and 10 pF.
   * - R11
     - The copy ratio of 40 lvt copies against one Mf of 16 um2 had a sigma of 5.35%, and the two failing seeds of
       undershoot_mismatch were its two most negative ratios.
     - high
     - Mf and its copies are regular-Vt units of W 6 um, L 20 um (5.86 mV um against 10.89), each its own instance.
     - Row undershoot_mismatch, and ``make copy-ratio``, which runs 100 seeds and records mean, sigma and worst in
       doc/copy_ratio.md.
   * - R12
     - vo's rest level followed the input from 0.54 to 0.97 V, and the PMOS cascode left saturation at the 100 fC
       peak at ff_hot.
     - high
     - vgf is a replica of the input device less a resistor drop, so s rests near vdd - 0.45 V, and Cf of 10 units
       halves vo's swing. Every margin is positive at the four corners and at four of the six crossings. The two
       passive crossings miss, because the resistor that sets vgf follows the res corner. vo still rests between
       0.53 and 1.17 V, because s sits one follower Vsg above it. Three attempts are recorded in
       doc/attempts/vo_rest_level.md, and the point stays open in signoff/pending.
     - The block bench csa_headroom, which prints every CSA device's saturation margin at rest and at the 100 fC
       peak, at the crossings in ``make crossings`` (doc/crossings.md), and the row inl.
   * - R13
     - The kit gives a subthreshold MOS less than its 2qI of white drain noise, so Mf and its copies read low.
     - high
     - The noise command runs Mf alone at the corner first and adds the missing share at in (Mf) and at pz (the N
       copies) as resistors behind DC blocks. For the regular-Vt Mf the kit gives 0.38 of 2qI at tt.
     - Row enc, ``make reset-device``, and ``tests/test_benches.py::test_reset_device_shot_noise_against_2qi``.
   * - R14
     - The buffer gave 119 e-, 64% of it above 1 MHz, because its gain came after the shaper's last pole.
     - high
     - The buffer's gain is 2.5 and an RC after it, scaled by the peaking code, is the shaper's last pole.
     - Row enc, and ``make noise-breakdown``, which prints each block's share above 1 MHz.
   * - R15
     - The CSA's folding sink was as noisy as its input device, and its bias filters' corners sat at 2.9 to 32 kHz.
     - high
     - The sink is degenerated by 430 ohm and the bias filters use high-resistance triode chains. The sink and
       bias-line shares are still above their lines. Three attempts are recorded in doc/attempts/csa_noise_lines.md.
     - Rows enc and startup, and ``make noise-breakdown``.
   * - R16
     - The biquad gave 121 e-, because Rc's noise reaches v1 with the MFB noise gain.
     - medium
     - C2 is 31.7 pF and C3 10 pF with the resistors lowered, and OTA2's pair is larger.
     - Row enc and ``make noise-breakdown``.
   * - R17
     - The phase margin measurement passed a loop of the wrong sign, and margins above 90 degrees hid plateaus of
       loop gain near 1.
     - high
     - A loop whose T is not positive and above 1 at its lowest frequency is refused. Each margin is printed with its
       gain margin and the least abs(1 + T), and the project's own rows csa_gm and shaper_gm hold the gain margins
       at 10 dB. The loop_steps bench shows small closed-loop steps at vo and v1.
     - Rows csa_pm, shaper_pm, csa_gm and shaper_gm, and ``tests/test_benches.py``, which refuses -T.
   * - R18
     - Linearity ran at the mid codes only, where ss_cold read 0.48% against 0.72% at its trimmed codes.
     - medium
     - linearity and undershoot are command benches that run the tester's own search first.
     - Rows inl, undershoot and undershoot_mismatch.
   * - R19
     - The measurement tests passed a wrong worst case, a halved power and a short linearity run.
     - medium
     - Each bench function has a known-answer test from files, with worst cases in both orders and a garbled or short
       folder that must fail.
     - ``tests/test_benches.py``.
   * - R20
     - A test-pulse return at 10 mV/us takes the whole leakage and moves the baseline 12 to 15 mV.
     - medium
     - The tester returns vtp at 1 mV/us once per run and prints the baseline's largest shift during the return.
     - The tester's figure return_shift_mv at every corner.
   * - R21
     - Ctest and C1 were units of 4.85 um and 20.26 um, so Ctest/C1 moved 2.9% across the cap corners.
     - low
     - C1 is 133 units of the CSA's 4.85 um unit, and Ctest's 4.70 um units follow its edge term within 0.15%.
     - The untrimmed gain spread that the tester prints.
   * - R22
     - The ENC integral's lower limit was not stated.
     - low
     - The noise bench integrates from 10 Hz, where the readout's baseline tracking sets the band, and prints the
       figure from 0.1 Hz beside it (enc_0p1hz_e).
     - Row enc.
   * - R32
     - Every channel run's operating point failed plain Newton iterations from zero and converged only by gmin
       stepping (true gmin stepping at tt and ss_cold), about 5 s of a 27 s pulse run at tt. An operating point
       found by stepping can also land elsewhere.
     - medium
     - The blocks carry nodesets at their levels at ss_cold (spice/nodesets/, ``make nodesets``), and the start-up
       bench those of the supply-off state. reltol is 1e-4, because at 1e-3 Newton's method stopped 0.45 mV from
       the operating point along the reset's slow mode and the channel drifted through the transients. The
       operating point and every trimmed code at tt and ss_hot are the same, and 111 of 118 row figures agree
       within 0.1%. The other seven moved by the earlier runs' own numerical error (start-up at ss_hot,
       undershoot of three seeds) or within the model figure's resolution, as runs at reltol 1e-5 show.
     - ``tests/test_nodesets.py::test_the_product_nodesets_start_the_channel_at_once`` (converge bench at the four
       corners, R38), and the stepping column of doc/ci_time.md for every run of ``signoff run``.
   * - R33
     - In a fresh clone with an empty HOME, the README's first command stopped at once, because the design targets
       depended on the netlists alone and signoff found no layout of the CSA.
     - medium
     - Each design target depends on what it simulates, the layout among them.
     - ``.ci/run`` runs the README's first command, read from the README itself, before anything else is built.
   * - R38
     - The nodeset test ran the levels deck, whose start-up nodesets override every nodeset in spice/nodesets/, so
       it passed with the six product files emptied to their headers or written from tt levels, while the pulse
       deck at tt then needed true gmin stepping (2883 iterations against 18). Nothing compared the committed files
       with a fresh ``make nodesets``, which rewrote negative zeros, and a renamed instance only warned
       ("Nodeset on non-existent node ... ignored").
     - medium
     - A converge bench carries only the product's nodesets and runs at the four corners, failing on stepping or on
       a nodeset on a missing node. A test writes the nodesets afresh from a levels run at ss_cold into a scratch
       folder and compares them with the committed files to 1 mV. Levels are written with no negative zero.
     - ``tests/test_nodesets.py``. On a copy of commit 72b1da4 with the product's nodesets emptied to their
       headers it fails at the four corners (3018, 3335, 2600 and 2005 iterations of stepping at tt, ss_cold, ss_hot
       and ff_hot) and in the comparison, and passes on the clean copy. With one node renamed it fails on the
       warning (a copy of the tree before the merge).
   * - R39
     - The README's and the datasheet's prose gave figures from runs before the tolerance change, naming no run,
       and doc/attempts claimed that the ENC meets the 180 e- stretch at tt (184.0 misses it) and that undershoot
       is 0 in every seed (0.0006% at seed 3). The gain row under mismatch at ss_hot (5 of 10 seeds under
       9.7 mV/fC) stood only in a pending row while the README claimed 0.01 mV/fC of margin.
     - medium
     - Prose figures come from the run that the document names, with its command and commit, or are removed. The
       held gain under mismatch at ss_hot is judged by rows of its own (R49).
     - The datasheet generator's test (``tests/test_datasheet.py``).
   * - R40
     - A user could not instantiate the macro from the README: no subcircuit name, port order or files to include,
       and includes relative to the project's root, so a deck elsewhere stopped at "Could not find include file".
       The pins' levels and loads, the output's swing, the area and the fact that only the CSA is drawn were not
       given.
     - medium
     - The README's Instantiation section gives the .subckt line, the files to include, the kit's settings and a
       pin table. Every netlist includes its files relative to its own folder. examples/two_channels.sp runs two
       channels on one supply and bias reference.
     - ``tests/test_example.py`` runs both examples from a scratch folder outside the project, with no stepping.
   * - R41
     - The README said "zero DRC errors" for the CSA, while the sign-off runs no antenna rules and density rules
       only on cells marked as finished tiles. The input gate has 291 fingers on long metal.
     - low
     - The README states both gaps beside the DRC result. The antenna check is to come with the drawn shaper and
       will run on the CSA too.
     - The README's statement. No antenna check runs yet.
   * - R42
     - The pending row csa_noise_lines cited ``make noise-breakdown``, which runs the extracted CSA, whose devices
       are renumbered, so the row's device groups could not be formed from it.
     - low
     - The row names ``signoff sim signoff/topcsa.toml noise_breakdown --corner tt --schematic``.
     - The pending row's command.
   * - R48
     - Magic writes each finger as its own device, so the extracted CSA held 563 MOSFETs against 136 in its
       schematic, and each 7 us tester pulse at tt took 5.45 s against 1.57 s on the schematic. Every later block
       drawn the same way would have taken CI past 30 minutes.
     - medium
     - ``make layout`` writes a merged netlist from signoff's extraction (topcsa/merge.py): each schematic
       transistor's fingers as one finger of the drawn width with mult and m set to their count, which keeps the
       kit's corner shift of a finger (w = n fingers with nf = n moved the ss_cold operating point by 8 mV). The
       channel benches simulate it through the CSA's ``extracted`` key (LVS match and Magic's capacitance still
       required), and signoff/csa.toml signs off Magic's own netlist.
     - ``tests/test_merge.py``, the tester's time per pulse and the comparison of the row figures in
       doc/ci_time.md.
   * - R49
     - Held at 1.71 V on ss transistors, the gain fell to 9.26 mV/fC (tester, 8cf0e13): the cascode MNC kept 0.1 V.
     - medium
     - vbn2 over a resistor that follows sn; four-unit bias sources.
     - Rows gain_mismatch_slow, gain_mismatch_supply.
   * - R50
     - Every gain search at ff ended at code 0; held at -40 C, 1.89 V, gain reached 10.43 mV/fC (tester, d16cd8f).
     - low
     - Ctest's units sized on the extracted value.
     - Rows gain_fast_cold, gain_mismatch_fast_trim, gain_mismatch_fast_cold.
   * - R51
     - The datasheet gave the kit's area tolerance for detector gain; shaper_pm and shaper_gm read as margins over
       all codes.
     - low
     - Edge-term tolerance, span 8.64 to 11.31 mV/fC, and the rows' mid codes stated.
     - Linearity bench; shaper_loops at ptrim 7.
