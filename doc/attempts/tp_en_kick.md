# tp_en kick of the drawn CSA (design review R9)

With tp_en low the plate of Ctest is held at vdd, and vtp rests at vdd, so raising tp_en should put no charge on the input. On the CSA schematic the output moves by 0.003 mV when tp_en rises (`signoff sim signoff/topcsa.toml pulse --corner tt --samples 0 --schematic`, figure tp_en_kick_mv). The same run on the CSA extracted from its layout (without `--schematic`) gave 7.34 mV, about 0.7 fC at the input.

## Path

The plate is not in the path. It returns to vdd within 20 ns of the edge. After tp_en rose, the extracted CSA's vo settled 1.37 mV higher and its input 0.095 mV higher, and both stayed there. A ratio of 14 is about that of the input's total capacitance to Cf, so the amplifier's offset had stepped, and the charge that lifted the input passed through Cf. The offset came from vbn1, the filtered gate line of the folding sink, which fell by 0.50 mV and recovers only through its filter.

The join straps at the left end of the channels were placed in alphabetical order, so the tp_enb strap ran 0.4 um from the vbn1 strap over the 45 um between the channels. Magic extracts this as 4.5 fF from tp_enb to vbn1. The 1.8 V fall of tp_enb puts about 8 fC on vbn1, which carries about 20 pF with the gate of MN1. The enables also ran beside sn in channel 1 (25 fF to tp_enb) and 2.5 um from vo in channel 2 where the s and casp tracks end (7.6 fF to tp_en). These two act only during the edge, and their effects on the output nearly cancel.

The path was found by deleting groups of extracted capacitors from a copy of the netlist of the pulse run above and running the same deck to 9.5 us at tt (extracted CSA). The figure is the output's largest excursion after the edge, signed, with the sign of a test pulse's output taken as positive.

| Capacitors deleted | Excursion (mV) |
|---|---|
| none | 7.34 |
| all 41 that touch tp_en or tp_enb | -0.008 |
| tp_enb to vbn1 (4.54 fF) | -0.74 |
| tp_enb to vbn1, tp_en to vbn1 (0.37 fF) | -0.18 |
| the two above, tp_enb to sn (25.1 fF), tp_en to vo (7.6 fF), tp_en to s (5.1 fF), tp_en to snr (4.5 fF) and three under 0.5 fF | -0.071 |

The rest is 0.3 to 0.6 fF from each enable to each bias line, where the enable tracks pass under the bias straps. The two enables have opposite edges, so these charges cancel only when both enables cross the same straps in the same way.

## Attempts

Each layout was built with `make layout` and measured with `signoff sim signoff/topcsa.toml pulse --corner tt --samples 0` (extracted CSA, tp_en_kick_mv is a magnitude).

| Attempt | Change in the layout script | tp_en_kick_mv at tt |
|---|---|---|
| second cut | enable straps between the snr and vbn1 straps, tp_enb beside sn in channel 1, tp_en beside s and 2.5 um from vo in channel 2 | 7.34 |
| 1 | enable straps between the vss and vtp straps, tp_en, tp_enb and vtp side by side above vss in both channels, tp_enb's tracks out to the left edge like those of the tp_en port | 0.068 |
| 2 | as 1, with tp_en and tp_enb swapped in channel 1 | 0.030 |

After attempt 1 the capacitance of every bias line to tp_en matched that to tp_enb within 0.02 fF. vbn1 still had 0.018 fF more to tp_en, which alone accounts for about 0.03 mV. Swapping the pair in channel 1 turned that difference into -0.018 fF, so it lies at the channel 1 crossings, where the enable beside the wide vss track takes the larger share. The 0.030 mV of attempt 2 is the sum of this residual and the smaller differences on vbn2, vbp1f, vbp2 and vgr, which have opposite signs. vbn1 now moves by 2 uV when tp_en rises, against 497 uV before.

Attempt 2 is the layout. Its other figures at tt, extracted CSA, beside those of the second cut:

| Figure | Run | Second cut | Attempt 2 |
|---|---|---|---|
| tp_en_kick_mv | `signoff sim signoff/topcsa.toml pulse --corner tt --samples 0` | 7.34 | 0.030 |
| peak_mv at 50 fC | same | 519.82 | 519.75 |
| enc_e | `signoff sim signoff/topcsa.toml noise --corner tt --samples 0` | 183.85 | 183.85 |
| pm_deg at 0 and 10 pF | `signoff sim signoff/topcsa.toml csa_loop --corner tt --samples 0` | 64.41, 81.26 | 64.51, 81.28 |
| gm_db at 0 and 10 pF | same | 24.83, 35.89 | 24.98, 36.05 |

`signoff run signoff/csa.toml` ends with SIGNOFF PASS for attempt 2 (DRC, LVS, csa_pm on the extracted block, and the planted open_cpz_plate caught by LVS). The pulse bench was run at tt only and without mismatch seeds.
