# Gain trim room on fast transistors

The tester trims the gain at 27 C and 1.8 V with 50 fC of test charge, a 0.5 V fall of vtp on a Ctest of 100 fF, and holds the code over supply and temperature. The locked rows judge the held gain at ff_hot alone, where it falls, and draw their seeds at tt. Three rows in signoff/topcsa.toml judge it on fast transistors with the passives low: gain_fast_cold (held at -40 C and 1.89 V), gain_mismatch_fast_trim (ten seeds at 27 C and 1.8 V, where the tester trims) and gain_mismatch_fast_cold (the same seeds held at -40 C and 1.89 V).

## The fault

`signoff sim signoff/topcsa.toml tester` with the three rows added and the CSA of commit d16cd8f (extracted, merged):

| Where | Gain code | Gain (mV/fC) |
|---|---|---|
| ff, no mismatch, -40 C and 1.89 V | 0 | 10.329 |
| ff, ten seeds, 27 C and 1.8 V | 0 on every seed | 10.216 to 10.366, 5 of 10 above 10.3 |
| ff, ten seeds, -40 C and 1.89 V | 0 on every seed | 10.280 to 10.432, 9 of 10 above 10.3 |
| tt, no mismatch | 1 | 9.998 |
| ss_cold and ss_hot, ten seeds | 2 or 3 | 9.777 to 9.976 held |

All three rows missed. Every search at ff ended at the lowest gain code, so the tester's own result at the trim condition could not reach 10.0 mV/fC.

## Cause

The extracted CSA adds 6.59 fF between in and the Ctest plate, mostly the fringe between the two units' plates that Magic writes as wiring beside the kit's own edge term (Cf and Cpz gain about 3.4 fF a unit the same way). The two 4.85 um units give 2 x 50.00 fF at tt (the kit's cap_mim_m3_1 model as the benches include it, by ngspice's AC current through one unit), so the test pulse saw 106.59 fF against the 100 fF that the tester assumes. The plate's other couplings (34 fF to pz and 32 fF to s in the present layout) take back a little of that. A scratch deck on the channel fixture, 50 fC of test charge and then 50 fC of detector charge at the mid codes at tt on the extracted CSA, gave 519.3 and 489.2 mV, a ratio of 0.942. The test charge therefore read 6% high, and the searches ended two to three codes lower than they would with a true test charge.

## Attempts

### 1. Ctest sized on its extracted value

Ctest's two units were cut to 4.70 um (47.05 fF each at tt, found the same way) in the schematic and the layout. The layout keeps the MIM array's pitch, and the units' top-plate stubs and bottom-contact straps follow the smaller unit. The extraction now gives 6.27 fF between in and plate, so Ctest is 100.36 fF at tt. The same scratch deck gives 489.0 mV of test charge against 489.2 mV of detector charge (ratio 1.0004).

`signoff sim signoff/topcsa.toml tester` on this CSA (extracted, merged), and the `signoff run signoff/topcsa.toml` at commit b1e8a5b that the results table is generated from, give these codes and figures.

| Where | Gain code | Gain (mV/fC) |
|---|---|---|
| ff, no mismatch, -40 C and 1.89 V | 2 | 10.011 |
| ff, ten seeds, 27 C and 1.8 V | 2 or 3 | 9.929 to 10.057 |
| ff, ten seeds, -40 C and 1.89 V | 2 or 3 | 9.9995 to 10.129 |
| ff_hot, no mismatch | 2 | 9.881 |
| tt, no mismatch | 4 | 9.963 |
| tt, ten seeds | 4 | 9.911 to 10.062 |
| ss_cold and ss_hot, no mismatch | 5 | 9.981 and 9.980 held |
| ss_cold and ss_hot, ten seeds | 4 or 5 | 9.769 to 10.042 held |

Every row is met, and the gain code keeps two codes of room on either side over the corners and seeds. The mid code at tt now reads 9.78 mV/fC, 2.2% under the target, because the range is centred on the spread of the corners and tt sits nearer the slow end of it. The listed misses did not move: enc_stretch reads 184.69 e- (184.7 before), and the CSA's noise lines 65.2 and 33.4 e- (noise_breakdown at tt on the CSA's schematic). `signoff run signoff/csa.toml` passes with the smaller units (DRC, LVS, csa_pm and the planted open).

This attempt is the design. Two other places were weighed and not built. The test step could carry the extracted value (0.467 V for 50 fC), but the error sat in the capacitor, and the pin keeps its round 0.5 V for 50 fC. Moving the gain segments would shift the range but leave the test charge 6% above the detector charge, so the trimmed detector gain would stay low by that ratio.

C1 in the PZ stage is still a schematic of 4.85 um units. Once it is drawn it will gain the same fringe, about 6.8%, which will lower the gain by as much and move every search about three codes up; C1 must then be sized on its extracted value in the same way.
