# tp_en kick of the drawn CSA (design review R9)

With tp_en low the plate of Ctest is held at vdd, and vtp rests at vdd, so raising tp_en should put no charge on the input. The pulse bench prints the output's largest excursion after the edge as tp_en_kick_mv, a magnitude.

The second cut is the layout of commit 72069f9 and attempt 2 that of commit 30459ec, which the layout has kept since. We ran both again in scratch copies of those commits, and the figures below are from those runs. At 72069f9 the output moves by 0.003 mV on the CSA schematic (`signoff sim signoff/topcsa.toml pulse --corner tt --samples 0 --schematic`) and by 7.34 mV on the CSA extracted from its layout (the same command without `--schematic`), about 0.7 fC at the input.

## Path

The extracted CSA of 72069f9 holds 41 capacitors to tp_en or tp_enb. The largest to a bias line is 4.54 fF from tp_enb to vbn1, the filtered gate line of the folding sink, against 0.37 fF from tp_en. The join straps at the left end of the channels were placed in alphabetical order, so the tp_enb strap ran close beside the vbn1 strap between the channels. The fall of tp_enb puts about 8 fC on vbn1, which recovers only through its filter, so the amplifier's offset steps and the charge that lifts the input passes through Cf.

The enables also ran beside sn in channel 1 (25.1 fF to tp_enb) and near vo, s and snr in channel 2 where the s and casp tracks end (7.6, 5.1 and 4.5 fF to tp_en). These act only during the edge, and their effects on the output nearly cancel.

The path was found by deleting groups of extracted capacitors from a copy of that run's netlist and running the same deck at tt. Those runs were not kept, so their figures are not repeated here. Deleting every capacitor that touches an enable removed the kick, deleting the one from tp_enb to vbn1 removed most of it, and the rest came from the other bias lines, where the enable tracks pass under the bias straps. The two enables have opposite edges, so these charges cancel only when both enables cross the same straps in the same way.

## Attempts

Each layout was built with `make layout` and measured with `signoff sim signoff/topcsa.toml pulse --corner tt --samples 0` on the extracted CSA.

| Attempt | Change in the layout script | tp_en_kick_mv at tt |
|---|---|---|
| second cut (72069f9) | enable straps between the snr and vbn1 straps, tp_enb beside sn in channel 1, tp_en beside s and near vo in channel 2 | 7.34 |
| 1 | enable straps between the vss and vtp straps, tp_en, tp_enb and vtp side by side above vss in both channels, tp_enb's tracks out to the left edge like those of the tp_en port | not kept |
| 2 (30459ec) | as 1, with tp_en and tp_enb swapped in channel 1 | 0.030 |

Attempt 1 matched the capacitance of every bias line to the two enables closely, and left vbn1 with slightly more to tp_en. Swapping the pair in channel 1 turned that difference round, so it lies at the channel 1 crossings, where the enable beside the wide vss track takes the larger share. In the extracted CSA of 30459ec, vbn1 has 0.018 fF less to tp_en than to tp_enb, and vbn2, vbp1f, vbp2 and vgr have up to 0.011 fF more, opposite in sign to vbn1. The 0.030 mV of attempt 2 is the net effect of these residuals.

Attempt 2 is the layout. Its other figures at tt, extracted CSA, beside those of the second cut, from the runs at the two commits:

| Figure | Run | Second cut (72069f9) | Attempt 2 (30459ec) |
|---|---|---|---|
| tp_en_kick_mv | `signoff sim signoff/topcsa.toml pulse --corner tt --samples 0` | 7.34 | 0.030 |
| peak_mv at 50 fC | same | 519.82 | 519.75 |
| enc_e | `signoff sim signoff/topcsa.toml noise --corner tt --samples 0` | 183.85 | 183.85 |
| pm_deg at 0 and 10 pF | `signoff sim signoff/topcsa.toml csa_loop --corner tt --samples 0` | 64.41, 81.26 | 64.51, 81.28 |
| gm_db at 0 and 10 pF | same | 24.83, 35.89 | 24.98, 36.05 |

These commits ran at ngspice's default reltol and without the blocks' nodesets. At commit 4782c68, with both, the pulse bench gives tp_en_kick_mv of 0.030 at tt, and the table of bench figures in the datasheet gives it at every corner.

The noise run of 30459ec ended once inside ngspice during its gmin stepping, and the figure above is from the second run of the same command. The pulse bench was run at tt only and without mismatch seeds. `signoff run signoff/csa.toml` was not run again for either commit.
