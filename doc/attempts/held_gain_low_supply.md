# Held gain at the low supply on slow transistors

The gain row holds the tester's codes, trimmed at 27 C and 1.8 V, over supply and temperature. The locked mismatch rows draw their seeds at tt, so nothing judged the held gain on seeds at the slow corners until the rows gain_mismatch_slow (ten seeds at ss_cold and ss_hot) and gain_mismatch_supply (the same seeds on ss transistors at 27 C, 1.71 and 1.8 V) were added to signoff/topcsa.toml. The tester prints MNC's vo - fold at rest at the held supply beside the gain (mnc_vds_rest_mv).

## The fault

`signoff sim signoff/topcsa.toml tester` with the two rows added and the CSA of commit 8cf0e13 (extracted, merged), figures from each run's command.log:

| Where | Held gain (mV/fC) | Gain at 27 C and 1.8 V | MNC vo - fold at rest (mV) |
|---|---|---|---|
| ss_cold, no mismatch | 9.827 | 9.938 | 90.5 |
| ss_hot, no mismatch | 9.713 | 9.938 | 98.8 |
| ss_cold, seed 6 | 9.555 | 9.928 | 53.7 |
| ss_hot, seed 6 | 9.262 | 9.928 | 62.7 |
| ss_hot corner at 27 C and 1.71 V, seed 6 | 9.324 | 9.928 | 54.6 |
| ss_hot corner at 27 C and 1.8 V, seed 6 | 9.928 | 9.928 | 125.7 |
| tt, no mismatch | 10.007 | 10.007 | 355.3 |

gain_mismatch_slow missed with 5 of 20 values outside, down to 9.262 mV/fC; gain_mismatch_supply with 2 of 20, down to 9.324 mV/fC, against 9.88 to 10.11 mV/fC for the same seeds at 1.8 V. The loss comes with the supply, not with the temperature.

## Cause

vo rests one follower Vsg below s, which sits about 0.45 V under vdd, so vo moves one for one with the supply. fold sits one MNC Vgs below vbn2, which MNB2 sets from vss. At 1.71 V on ss transistors MNC was left with about 0.1 V, near the edge of saturation for a device in weak inversion, and its output conductance rose five to seven times over tt. An operating-point estimate of the CSA's open-loop gain, gm1 times the cascode's output resistance, read 1186 at ss_cold and 746 at ss_hot against 5005 at tt, on the schematic netlists of 8cf0e13 in a scratch deck that is not kept. With the 0.5 pF Cf and about 8 pF at the input, a gain of 746 leaves about 2% of the charge on the input, which a trim at 1.8 V does not see.

Mismatch widened the spread. In the same scratch deck, over ten seeds on the schematic, vbn2 varied by 14 to 15 mV rms and s by 12 to 13 mV rms. With an ideal 2 uA source in place of MPB4, vbn2's spread fell to 1.1 mV, so MPB4's current (W 2 um, L 1 um) set it. s followed the 2 uA that MNB5 pulls through the 243 kohm RG.

## Attempts

Each attempt was run on a copy of the CSA's schematic in a scratch configuration under build/, with an operating point at the four corners and on ten seeds at ss_cold and ss_hot, and for the last two also the tester on those seeds; attempts 4 and 5 were then drawn and run on the extracted CSA. The copies and the scratch decks are not kept, so these figures can't be repeated from the project as it stands. Margins are Vds - Vdsat as the csa_headroom bench reads them.

| Attempt | Change | Result |
|---|---|---|
| 1 | MNB2 wider (0.55 um, then 1 um with L 16 um), so vbn2 and fold sit lower | MNC gained 70 to 90 mV, but MN1 left saturation at ss_cold (margin -9 mV nominal, -34 mV on a seed) |
| 2 | follower MFOL twice as wide, so vo rests higher | vo rose 45 mV at ss_cold and the open-loop gain there doubled, but vo also rose 63 mV at ff_hot, where MPC's margin at the 100 fC peak fell from 66 to 4 mV |
| 3 | cascode MNC with L 1.5 or 2 um at the same density, with vbn2 over a resistor as in attempt 4 | open-loop gain unchanged within 5% at ss_cold |
| 4 | vbn2 from MNB2 (W 4 um, L 8 um) over a res_high_po RB2, fed 8 uA by a four-unit MPB4; the PMOS reference pair MPB1 and MNB1 four times as wide; MNB5 and MPR four times as wide with RG a quarter as long, to halve the spread of s | every row held on the extracted CSA, but the peak at 50 fC fell 0.7% at tt and the undershoot rose from 0.0015% to 0.034% at ss_cold: with RG at 63 kohm the gates of Mf and its copies followed s less closely during a pulse. A pulse bench at tt on schematic copies put that loss on the vgf part alone |
| 5 | attempt 4 without the change to MNB5, MPR and RG | kept, below |

In attempt 5 fold follows sn through RB2, which is the same resistor type as RSN, and MNB2's lower overdrive gives vbn2 a smaller temperature coefficient, so MN1 keeps 33 to 44 mV of margin at the four corners and MNC takes the rest. The four-unit MPB4 and reference pair halve the mismatch of the current that sets vbn2. The channel draws about 11 uA more (power at tt below).

## Design

Attempt 5 is the design, drawn in layout/csa.tcl and extracted. `signoff sim signoff/topcsa.toml tester noise csa_loop startup undershoot linearity pulse power model shaper_loops` on the tree of commit 01d19b1, extracted CSA (the after column below; its row figures equal the values.csv of the clean-clone `signoff run` that the results table reads), gave 9.777 to 9.976 mV/fC on the 20 seeds of gain_mismatch_slow and 9.792 to 10.107 mV/fC on those of gain_mismatch_supply. From the tester's command.log of the same runs, the held gain lay 0.5 to 1.6% under the gain at 27 C and 1.8 V, the most on seed 1 at ss_cold (10.107 trimmed, 9.947 held). From 1.8 V to 1.71 V at 27 C the seeds lost 0.7 to 1.4%, and at 1.71 V the temperature moved them by 0.2% at most. MNC's vo - fold at rest was 113.3 mV at ss_cold and 167.6 mV at ss_hot without mismatch, and 85.6 mV on the lowest seed. The results table gives the rows as the sign-off measured them.

The other rows hold at each corner (the before figures from the results table at commit 72b1da4):

| Figure | Before | After |
|---|---|---|
| ENC at ss_hot, tt (e-) | 205.3, 184.0 | 208.4, 184.7 |
| csa_pm least (deg) | 64.2 at ss_cold | 61.4 at ss_cold |
| start-up at ss_cold, 10 pF (us) | 199.0 | 217.6 |
| undershoot, worst corner and worst seed (%) | 0.0015, 0.0044 | 0.0046, 0.0039 |
| power at tt (mW) | 1.632 | 1.651 |

`signoff sim signoff/topcsa.toml csa_headroom --corner tt,ss_cold,ss_hot,ff_hot --schematic` (schematic netlists) gives a least saturation margin of 39.6, 32.9, 37.0 and 14.6 mV at 01d19b1 (MN1 at rest at the first three, MPF at the 100 fC peak at ff_hot), against 82.7, 56.3, 36.2 and 14.3 mV at 8cf0e13.

The listed misses move by less than a tenth: enc_stretch from 184.0 to 184.7 e- at tt (extracted CSA), and the CSA's noise lines (`signoff sim signoff/topcsa.toml noise_breakdown --corner tt --schematic` at 8cf0e13 and 01d19b1, schematic netlists, grouped as doc/attempts/csa_noise_lines.md describes, with RB2 among the bias lines) from 63.1 to 65.2 e- for the sink, cascode and load and from 32.8 to 33.4 e- for the bias lines.
