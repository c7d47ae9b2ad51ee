# topcsa datasheet

topcsa is a trimmed charge-sensitive amplifier and semi-Gaussian shaper channel for pixel X-ray and gamma detectors, a hard macro in SKY130 at 1.8 V. It reads negative charge (electrons collected at the pixel anode) and gives a unipolar pulse of 1.00 us peaking time on a 300 mV baseline, at 10 mV/fC of test charge after trim, into a 2 pF sampling load.

The chain has five blocks. A bias block makes every current and level from the 10 uA bench current at ibias. The CSA integrates the input charge on Cf, with a subthreshold PMOS (Mf) as its continuous reset, and 40 copies of Mf feed the PZ stage with 40 times the reset current, so the reset pole and its nonlinearity cancel. The PZ stage (OTA1 with R1 and C1) sets the shaper's real pole, and the biquad (OTA2 in a multiple-feedback network) its complex pair. The buffer adds a gain of 2.5 and sets the baseline, and an RC after it (RO with CO and the load) is the shaper's last pole. A 3-bit code scales every shaper resistor to trim the peaking time, another switches resistor segments in series with the biquad's input resistor to trim the gain, and a test capacitor injects charge on command.

Every figure below says what it was simulated on. The channel figures come from the CSA as extracted from its layout (with wiring capacitance, and each transistor's fingers written as one device since commit e73f66c) and the other blocks from their schematic netlists. That is called extracted CSA below.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) |
| in | analog input | detector (5 pF, 1 nA out of the pin, charge -1 to -100 fC) |
| out | analog output | pulse on a 300 mV baseline, 10 mV/fC of test charge, 2 pF load, through RO (10.3 kohm at ptrim 3) |
| ibias | analog input | 10 uA into the pin, at about one NMOS Vgs |
| vtp | analog input | test-pulse step, resting at vdd (a 0.5 V fall injects 50 fC) |
| tp_en | digital input | high connects Ctest to vtp, low holds its plate at vdd |
| gtrim2, gtrim1, gtrim0 | digital input | gain trim, binary, gain rises with the code |
| ptrim2, ptrim1, ptrim0 | digital input | peaking-time trim, binary, time rises with the code |

The channel has no clocked logic. Each trim bit drives its switches through an inverter inside the switch cell.

## Operating conditions

| Parameter | Range |
|---|---|
| supply vdd | 1.71 to 1.89 V (1.8 V nominal) |
| temperature | -40 to 85 C |
| bias current into ibias | 10 uA |
| detector capacitance | 5 pF (the start-up and CSA loop rows also run at 10 pF, the loop at 0 pF) |
| detector leakage | 1 nA out of in |
| signal charge | -1 to -100 fC |
| output load | 2 pF |
| output baseline | 300 mV |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). The passives sit at their high corner with ss and at their low corner with ff. Mismatch rows run ten fixed seeds at tt, and the held-gain rows gain_mismatch_slow and gain_mismatch_supply run the same seeds on ss transistors: at ss_cold and ss_hot, and at 27 C on 1.71 and 1.8 V. On ff transistors with the passives low, gain_mismatch_fast_trim runs them at 27 C and 1.8 V and gain_mismatch_fast_cold at -40 C and 1.89 V, where gain_fast_cold also holds the channel without mismatch.

## Results

<!-- BEGIN RESULTS TABLE: make datasheet-table -->
| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| enc | ENC at 5 pF, 1 nA, peaking code trimmed | at most 250 e- | 184.7 | 168.4 | 208.3 | 197 | extracted CSA | met |
| gain | Gain of test charge after trim | 9.7 to 10.3 mV/fC | 9.963 | 9.981 | 9.98 | 9.881 | extracted CSA | met |
| gain_mismatch | Gain after trim, ten mismatch seeds | 9.7 to 10.3 mV/fC | 9.911 (seed 8 of 10) | n/a | n/a | n/a | extracted CSA | met |
| peaking | Peaking time after trim | 0.9 to 1.1 us | 1.002 | 0.9637 | 1.07 | 1.037 | extracted CSA | met |
| peaking_mismatch | Peaking time after trim, ten mismatch seeds | 0.9 to 1.1 us | 1.006 (seed 2 of 10) | n/a | n/a | n/a | extracted CSA | met |
| inl | INL of full scale, six points 0 to 100 fC | at most 1% | 0.2089 | 0.2309 | 0.1583 | 0.3327 | extracted CSA | met |
| undershoot | Undershoot after 100 fC with 1 nA leakage | at most 1% | 0 | 0.004951 | 0 | 6.094e-05 | extracted CSA | met |
| undershoot_mismatch | Undershoot after 100 fC, ten mismatch seeds | at most 1% | 0.004548 (seed 1 of 10) | n/a | n/a | n/a | extracted CSA | met |
| csa_pm | CSA loop phase margin, 0 and 10 pF at the input | at least 55 deg | 63.12 (cdet 0.0) | 61.38 (cdet 0.0) | 63.42 (cdet 0.0) | 65.59 (cdet 0.0) | extracted CSA | met |
| power | Power at typical | at most 2 mW | 1.651 | n/a | n/a | n/a | extracted CSA | met |
| function_tt | Pulse amplitude at 50 fC, mid codes, typical | 450 to 550 mV | 489 | n/a | n/a | n/a | extracted CSA | met |
| function | Pulse amplitude at 50 fC, mid codes | 350 to 650 mV | 489 | 491 | 490.5 | 477.5 | extracted CSA | met |
| function_baseline | Output baseline, mid codes | 240 to 360 mV | 304.8 | 288.5 | 292.7 | 327.3 | extracted CSA | met |
| shaper_pm | Least phase margin of the shaper and buffer loops | at least 45 deg | 54.44 | 57.46 | 55.88 | 56.42 | extracted CSA | met |
| startup | Baseline settled within 5 mV after a supply ramp, 5 and 10 pF | at most 1000 us | 64.01 (cdet 1e-11) | 217.7 (cdet 1e-11) | 113.8 (cdet 1e-11) | 148.8 (cdet 1e-11) | extracted CSA | met |
| model | Model against transistors, peak at 50 fC | at most 2% | 0.8433 | 0.1001 | 0.7225 | 1.495 | model against extracted CSA | met |
| enc_stretch (stretch) | ENC at typical, stretch | at most 180 e- | 184.7 | n/a | n/a | n/a | extracted CSA | missed (stretch) |
| baseline_mismatch (stretch) | Untrimmed baseline offset from 300 mV, ten mismatch seeds | at most 20 mV | 11.25 (seed 2 of 10) | n/a | n/a | n/a | extracted CSA | met (stretch) |
| csa_gm | CSA loop gain margin, 0 and 10 pF at the input | at least 10 dB | 26.07 (cdet 0.0) | 26.75 (cdet 0.0) | 26.74 (cdet 0.0) | 26.48 (cdet 0.0) | extracted CSA | met |
| shaper_gm | Least gain margin of the shaper and buffer loops | at least 10 dB | 12.04 | 10.87 | 12.17 | 11.3 | extracted CSA | met |
| gain_mismatch_slow | Gain after trim held at 1.71 V on slow transistors, ten mismatch seeds | 9.7 to 10.3 mV/fC | n/a | 9.769 (seed 9 of 10) | 9.771 (seed 9 of 10) | n/a | extracted CSA | met |
| gain_mismatch_supply | Gain after trim held at 27 C and 1.71 or 1.8 V on slow transistors, ten mismatch seeds | 9.7 to 10.3 mV/fC | n/a | n/a | 9.775 (seed 9 of 20, temp 27.0, vdd 1.71) | n/a | extracted CSA | met |
| gain_fast_cold | Gain after trim held at -40 C and 1.89 V on fast transistors | 9.7 to 10.3 mV/fC | n/a | n/a | n/a | 10.01 (temp -40.0, vdd 1.89) | extracted CSA | met |
| gain_mismatch_fast_trim | Gain after trim at 27 C and 1.8 V on fast transistors, ten mismatch seeds | 9.7 to 10.3 mV/fC | n/a | n/a | n/a | 9.929 (seed 10 of 10, temp 27.0, vdd 1.8) | extracted CSA | met |
| gain_mismatch_fast_cold | Gain after trim held at -40 C and 1.89 V on fast transistors, ten mismatch seeds | 9.7 to 10.3 mV/fC | n/a | n/a | n/a | 10.13 (seed 5 of 10, temp -40.0, vdd 1.89) | extracted CSA | met |

Generated by `python3 -m topcsa.datasheet build/signoff/topcsa/spec` from `signoff run signoff/topcsa.toml`, at commit b1e8a5b. Each corner gives the worst value there, over the seeds or parameters where a row has several. n/a marks a corner at which the row is not held. Extracted CSA means that CSA was simulated as extracted from its layout, with wiring capacitance, and every other block from its schematic netlist.
<!-- END RESULTS TABLE -->

The rows shaper_pm and shaper_gm are measured at the mid codes (3, 3), and at ptrim 7 OTA2's loop fails shaper_pm at tt and ff_hot, with 43.7 and 43.2 deg, and shaper_gm at ff_hot, with 9.52 dB (`signoff sim signoff/topcsa.toml shaper_loops --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at ptrim=7` at gtrim 3, extracted CSA, commit 5f35d1b).

The table is generated by topcsa/datasheet.py. `make datasheet-table` regenerates it from the values.csv and table.md that `signoff run signoff/topcsa.toml` leaves in build/signoff/topcsa/spec. Its status is signoff's own verdict, and a row with no figure at a corner is printed as not run there.

### Bench figures

The benches print more figures than their rows judge. The table below gives those that the rest of this datasheet discusses, for each corner and for the mismatch seeds, and `make datasheet-table` regenerates it with the results table from the run folders under build/signoff/topcsa/spec. Its caption names the runs and the commit.

<!-- BEGIN BENCH FIGURES: make datasheet-table -->
| Figure | Unit | tt | ss_cold | ss_hot | ff_hot | tt, 10 seeds | ss_cold, 10 seeds | ss_hot, 10 seeds | Bench |
|---|---|---|---|---|---|---|---|---|---|
| Peaking code found by the tester |  | 3 | 1 | 1 | 6 | 3 | 1 | 1 | tester |
| Gain code found by the tester |  | 4 | 5 | 5 | 2 | 4 | 4 to 5 | 4 to 5 | tester |
| Gain of test charge at the mid codes, before trim | mV/fC | 9.78 | 9.82 | 9.81 | 9.55 | 9.72 to 9.88 | 9.72 to 9.90 | 9.76 to 9.89 | tester |
| Peaking time at the mid codes, before trim | us | 1.003 | 1.191 | 1.308 | 0.827 | 0.999 to 1.007 | 1.186 to 1.196 | 1.302 to 1.312 | tester |
| Gain of test charge after trim, at 27 C and 1.8 V | mV/fC | 9.96 | 10.09 | 10.09 | 9.94 | 9.91 to 10.06 | 9.88 to 10.12 | 9.88 to 10.12 | tester |
| Peaking time after trim, at 27 C and 1.8 V | us | 1.002 | 1.013 | 1.013 | 0.991 | 0.998 to 1.006 | 1.004 to 1.016 | 1.004 to 1.016 | tester |
| Baseline shift while vtp returns to vdd and for 50 us after | mV | 1.43 | 1.34 | 1.46 | 1.50 | 1.41 to 1.46 | 1.29 to 1.37 | 1.40 to 1.48 | tester |
| Cascode MNC's vo - fold at rest, codes held at the corner | mV | 389.6 | 113.3 | 167.6 | 698.2 | 362.1 to 415.6 | 85.0 to 141.6 | 140.2 to 194.0 | tester |
| Output step when tp_en rises with vtp at rest | mV | 0.031 | 0.061 | 0.029 | 0.020 | 0.024 to 0.036 | not run | not run | pulse |
| ENC at 5 pF integrated from 0.1 Hz | e- | 185.5 | 169.5 | 209.4 | 197.8 | not run | not run | not run | noise |
| Peak at 100 fC of detector charge, trimmed codes | mV | 990.0 | 863.6 | 864.7 | 1131.3 | not run | not run | not run | linearity |

Generated by `python3 -m topcsa.datasheet build/signoff/topcsa/spec` from `signoff run signoff/topcsa.toml`, at commit b1e8a5b. Each corner gives the figure that its nominal run printed, and a seeds column the least and greatest over that corner's mismatch seeds, all at the corner's own supply and temperature; the results table gives the runs that rows make at others. Bench names the bench whose log holds the figure (command.log, or post.log of a deck).
<!-- END BENCH FIGURES -->

## Output pulse

![Output pulses at 10, 50 and 100 fC](plots/pulses.png)

Generated by `make plots` (topcsa/plots.py) from `signoff sim signoff/topcsa.toml detector_pulses --corner tt --samples 0`, extracted CSA. The bench trims the channel with the production tester's search and then injects the charge from the detector model.

At tt the gain of detector charge equals the gain of test charge that the tester trims, within 0.1%: this run gives 9.969 mV/fC for 50 fC of detector charge at codes 3 and 4, and the tester of the results table's run 9.963 mV/fC of test charge at the same codes (both extracted CSA). At the other corners it follows Ctest's absolute value, as explained under Gain of detector charge.

## Trim

The production tester trims with the test pulse alone, at 27 C and 1.8 V, peaking time first and then gain, with 50 fC. It holds the codes at the corner's own supply and temperature. Both searches are binary from the mid code 3 and end at the code nearest the target.

| Code | Acts on | Step |
|---|---|---|
| ptrim | R1, Ra, Rb, Rc and RO together | each is 0.64 + 0.12 x code of its value at code 3 (0.64 to 1.48), as a base segment and three switched segments of 0.12, 0.24 and 0.48 |
| gtrim | segments in series with Ra | (7 - code) x 287 ohm, not scaled by the peaking code |

![Gain and peaking time against the trim codes at tt](plots/trim_map.png)

Generated by `make plots` (topcsa/plots.py) from `signoff sim signoff/topcsa.toml trim_sweep --corner tt --samples 0`, extracted CSA, 50 fC of test charge at all 64 codes.

The figures of this paragraph are from `signoff sim signoff/topcsa.toml trim_sweep --corner tt --samples 0` at commit b1e8a5b (trim_sweep.txt in its run folder). At tt the peaking time rises by about 0.09 us a code, from 0.73 us at ptrim 0 to 1.38 us at ptrim 7 (gtrim 3), and the gain code moves it by under 0.01 us. At ptrim 3 the gain code steps the gain by 0.17 to 0.22 mV/fC (1.86 to 2.16%) a code, from 9.24 mV/fC at gtrim 0 to 10.60 mV/fC at gtrim 7. The peaking code moves the gain too, by 12.4% from ptrim 0 to 7 at gtrim 0 and by 2.0% at gtrim 7, because Ra scales with the peaking code while the gain segments keep their value. The tester therefore trims the peaking time first. At ptrim 3 the 10.0 mV/fC target lies between gtrim 4 and 5, and the gain code reaches 7.6% below it and 6.0% above.

The codes that the tester finds, and the gain and peaking time before and after trim, are in the table of bench figures for each corner and over the ten mismatch seeds at tt, ss_cold and ss_hot. The seeds on ff transistors run only at 27 C and 1.8 V and at -40 C and 1.89 V, so that table leaves them out, and their codes are in doc/attempts/gain_trim_room.md. Untrimmed means the mid codes (3, 3) at the corner's own supply and temperature, and the trimmed figures there are those at 27 C and 1.8 V. The gain and peaking rows of the results table give the figures with the codes held at the corner. `signoff sim signoff/topcsa.toml tester --corner tt` repeats the nominal and the ten mismatch seeds, and `--corner CORNER --samples 0` another corner.

The held figures move away from the values at 27 C and 1.8 V because the codes are held. The peaking time rises with the temperature, with the resistors' temperature coefficient (the peaking row of the results table). The held gain falls most with the supply on slow transistors, where the CSA's open-loop gain is lowest: vo rests about one follower Vsg and 0.45 V under vdd and so moves with the supply, while the cascode MNC's source is set from vss. The rows gain_mismatch_slow and gain_mismatch_supply judge it on ten seeds, and the tester prints MNC's vo - fold at rest beside the gain (mnc_vds_rest_mv). doc/attempts/held_gain_low_supply.md gives the runs behind the cascode's bias.

The gain searches end at codes 2 to 5 over the four corners and the seeds (tester runs of the results table's run, extracted CSA), two codes or more from either end, because Ctest is sized on its extracted value (Test pulse). On fast transistors the code is lowest and the held gain highest at -40 C and 1.89 V, which the rows gain_fast_cold, gain_mismatch_fast_trim and gain_mismatch_fast_cold judge. doc/attempts/gain_trim_room.md gives the runs.

## Test pulse

Ctest is two cap_mim_m3_1 units of 4.70 um between the plate and the input (47.05 fF each at tt), and the drawn layout adds 6.27 fF between the two nets, mostly the fringe of the units' plates, so Ctest is 100.4 fF at tt (the unit's value from the kit's cap_mim_m3_1 model, the added capacitance from the extracted CSA that `make layout` writes). With the plate's other couplings in the extracted CSA (34 fF to pz, 32 fF to s), the test charge equals the detector charge at tt within 0.1% (Output pulse). With tp_en high the plate follows vtp. vtp rests at vdd, and a falling step of Q/Ctest injects the charge Q (0.5 V for 50 fC). With tp_en low the plate is held at vdd, so switching tp_en with vtp at rest injects nothing by design. With the extracted CSA, raising tp_en with vtp at rest still moves out by a small step, which the pulse bench prints as tp_en_kick_mv and the table of bench figures gives for each corner. The two enables run as a pair in the layout and cross the same bias lines, so their opposite edges cancel there.

vtp must return to vdd at 1 mV/us or slower, a tenth of I_leak/Ctest at 1 nA. A rising plate injects positive charge, which only the leakage can remove through Mf, and a return at I_leak/Ctest would take the whole leakage from Mf. The tester returns vtp at 1.0 mV/us and measures the baseline during the return and for 50 us after it (return_rate_mv_us and return_shift_mv). The shift is among the bench figures. With less leakage the return must be slower in proportion.

## Input

The chip's input pad is modelled as the kit diode sky130_fd_pr__diode_pw2nd_05v5 of 25 um2 and 20 um perimeter from in to vss (cathode at in). It also keeps the input sane while the supply is off and the leakage still flows. Its capacitance counts as part of the input, in parallel with the detector.

The benches (benches/fixture.spice) give the diode area=25 and perim=20 in the kit's units.

Two routes are not drawn yet and are estimated in the channel netlist: 200 fF from in to vss (pad to CSA) and 300 fF from pz to vss (CSA to PZ stage). The CSA's own wiring comes from its extracted layout.

The baseline moves with the detector leakage, because the 40 PZ copies carry 40 times the leakage through R1 and the shaper. The table under Leakage and start-up gives the baseline at full supply against the leakage at tt and ss_cold.

### Leakage and start-up

At power-up the input starts low and Mf charges it at its full current, so start-up does not wait for the leakage. We stepped the leakage down in the start-up bench at 5 pF (`make least-leakage`, which runs `signoff sim signoff/topcsa.toml startup --corner tt,ss_cold --samples 0 --at cdet=5e-12 --at ileak=1e-9,1e-10,3e-11,1e-11,1e-12,0`, extracted CSA). The figure is the time after the supply ramp at which the output stays within 5 mV of its baseline at full supply, against the startup row's 1000 us. The table gives the settle_us and baseline_mv that this command printed at commit 4782c68.

| Leakage | tt settle (us) | tt baseline (mV) | ss_cold settle (us) | ss_cold baseline (mV) |
|---|---|---|---|---|
| 1 nA | 65.5 | 304.8 | 189.0 | 288.5 |
| 100 pA | 63.5 | 292.2 | 189.0 | 274.9 |
| 30 pA | 63.0 | 291.2 | 189.0 | 273.8 |
| 10 pA | 62.8 | 291.0 | 189.1 | 273.5 |
| 1 pA | 62.3 | 290.8 | 189.2 | 273.4 |
| 0 | 62.3 | 290.8 | 189.4 | 273.4 |

The baseline settles within the startup row at every leakage down to zero, at both corners, so start-up sets no least leakage. At 10 pF without leakage it settles in 62.8 us at tt and 199.4 us at ss_cold (`signoff sim signoff/topcsa.toml startup --corner tt,ss_cold --samples 0 --at cdet=1e-11 --at ileak=0` at commit 4782c68). Without leakage the loop still has an operating point, with Mf at almost no drain-source voltage carrying only the junction currents at the input (inferred from the settled baseline, Mf's voltages were not probed). Whether the settling without leakage rests on the simulator's GMIN of 1e-12 S has not been run with the present netlists.

Every other row is held at 1 nA. Below that the reset slows in proportion to the leakage, because Mf's gm follows its current, and s falls toward the input, which takes Mf toward its linear region, where the PZ copies no longer carry exactly 40 times its current. The pulse shape and the undershoot below 1 nA have not been run.

## Gain of detector charge

The charge gain into the shaper is N/C1, with C1 the PZ stage's feedback capacitor of 133 cap_mim_m3_1 units of 4.85 um (50.00 fF each and 6.65 pF in all at tt). The gain of test charge rests on the ratio Ctest/C1, and the tester trims it to 10 mV/fC for the 100 fF that it takes Ctest to be. The trim thus takes out C1 and the shaper's spread, and leaves the gain of detector charge equal to the trimmed gain of test charge times 100 fF/Ctest, so the absolute gain for detector charge rests on Ctest's absolute value, which no trim of test charge removes.

That value rests on two terms. The first is the tolerance of the 50 fF cap_mim_m3_1 unit, which the kit's edge term makes wider than its area figure of +11.5/-11%: the model adds 0.15 um to the side of a unit at tt, 0.245 um at the high cap corner and 0.055 um at the low, so a 4.85 um unit moves by +15.8/-14.3% at the cap corners (57.89 and 42.83 fF) and a 4.70 um unit of Ctest by +15.9/-14.5% (54.53 and 40.25 fF, against 47.05 fF at tt). The second is the drawn Ctest's excess, the 6.27 fF that the layout adds between in and the plate. It is sized into Ctest at tt (Test pulse), but the extracted netlist holds it fixed over the cap corners, so Ctest moves by +14.9/-13.5% (115.3 and 86.8 fF, against 100.4 fF at tt). The unit values are from ngspice's AC current through single units, on a scratch deck that includes the kit's models as the benches do (not committed), and the 6.27 fF is from the extracted CSA that `make layout` writes.

After trim the detector gain therefore spans 8.64 to 11.31 mV/fC over the four corners, from the peak at 100 fC of detector charge in the table of bench figures (linearity bench at the tester's codes, extracted CSA, commit b1e8a5b): 9.90 at tt, 8.64 at ss_cold, 8.65 at ss_hot and 11.31 mV/fC at ff_hot. The slow corners carry the passives high and the fast corners low. Against tt, these peaks follow Ctest's ratio to its value at tt times the held gain of test charge in the results table within 0.4% (computed from the figures above, not a run). A system that needs absolute charge calibrates each channel with a known source.

C1's 4.85 um units and Ctest's 4.70 um units move alike within 0.15% at the cap corners (from the unit values above), and with the fixed 6.27 fF Ctest/C1 moves by -0.7% at the high cap corner and +0.9% at the low (computed from the same values). The pulse bench, with 50 fC of test charge at the mid codes and no trim, therefore spreads little over the corners (the function row of the results table). At tt the trimmed detector gain equals the trimmed gain of test charge within 0.1% (Output pulse), because Ctest's units are sized on the extracted layout, while C1 in the schematic PZ stage gains no fringe.

## Noise

The ENC is computed from .noise at 5 pF and 1 nA, at the tester's peaking code for the corner and the mid gain code, and is converted with the detector-charge gain measured at the same codes, supply and temperature (noise bench in `signoff run signoff/topcsa.toml`, or alone by `signoff sim signoff/topcsa.toml noise --corner CORNER --samples 0`, extracted CSA). The detector's shot noise 2qI comes from a resistor behind a DC block. The kit gives the subthreshold reset device less than 2qI of white drain noise, so the bench measures Mf alone at each corner and adds the share that is missing, for Mf at in and for the 40 copies at pz. The output noise is integrated from 10 Hz, where the readout's baseline tracking sets the band, and the figure from 0.1 Hz is given beside it.

The results table gives the ENC at each corner in its enc row, against 250 e-, and at tt in its enc_stretch row, against the 180 e- stretch. The figure from 0.1 Hz is among the bench figures.

![Output noise spectrum at tt by block](plots/noise_spectrum.png)

Generated by `make plots` (topcsa/plots.py) from `signoff sim signoff/topcsa.toml noise_breakdown --corner tt --samples 0`, extracted CSA. `make noise-breakdown` runs the same bench. Each block's density is the quadrature sum of its elements' densities, and the bench refuses the breakdown unless the blocks add up to the total within 1% at every frequency.

The table gives the block shares that the same command printed at commit 4782c68.

| Block at tt | ENC share (e- rms) | Share above 1 MHz (e- rms) |
|---|---|---|
| CSA, with Mf's and the copies' added shot noise | 135.9 | 21.9 |
| detector leakage, 2qI at 1 nA | 75.6 | 3.4 |
| PZ stage (R1, OTA1) | 64.8 | 10.5 |
| biquad (Ra, Rb, Rc, OTA2) | 58.8 | 19.7 |
| buffer | 39.8 | 15.8 |
| bias | 19.3 | 1.7 |
| output pole (RO) | 7.9 | 4.4 |
| input pad | 2.5 | 0.2 |
| total | 184.0 | |

The shares add in quadrature. Within the CSA, Mf gives 75.7 e- in that run (47.7 e- from the kit's model and 58.8 e- from the share of 2qI that the bench adds, rmfshot), the same as the detector's own 2qI at 1 nA, since Mf carries that current.

![ENC against detector capacitance](plots/enc_cdet.png)

Generated by `make enc-cdet` (topcsa/records.py) from the Verilog-A model, with the parameters that the model bench fitted at tt and at ss_hot, the corner with the highest ENC, beside the transistors' .noise at 5 pF (extracted CSA). The record ENC against detector capacitance, made by the same target, gives the full table with its runs, and the capacitance at which each corner reaches the 250 e- of the row.

## Behavioural model

model/topcsa.va is a Verilog-A model of the channel that OpenVAF compiles (`make model` writes build/model/topcsa.osdi, which ngspice loads with `osdi` or `pre_osdi`). Its ports are in, out, vdd and vss, and its parameters are the trim codes ptrim and gtrim, the CSA's gain, bandwidth, Cf, input capacitance and reset, the PZ charge ratios, R1 and C1, the biquad's gain, frequency and Q, the buffer's gain and output pole, each stage's excess pole, the baseline, a cubic bend, the output's limits and the noise sources (series white and 1/f at the CSA's input, the leakage's shot noise, and the shaper's own noise at each stage's input). The code table scales the time constants and the gain as the resistor segments do.

The model bench (`signoff sim signoff/topcsa.toml model --corner CORNER`, row model) fits the parameters at each corner from a CSA block run on the extracted netlist and a shaper block run, at the codes that the tester's search finds, and compares the model's peak at 50 fC of detector charge with the transistors'. The model row of the results table gives the difference at each corner. The bench writes the fitted parameters into its run folder as model.params, which `python3 -m topcsa.records` reads.

The model's linearity in 1 fC steps at tt is the record Linearity in 1 fC steps (`make linearity-record`), which gives its INL over 101 points beside the transistors' over six points at the same codes. The model's bend is fitted to the transistors' peaks at 20 to 100 fC, so the model shows their curvature and no finer detail.

## Layout

![CSA layout](plots/csa_layout.png)

Generated by `make layout-plot` (layout/plot.py) from the layout that `make layout` draws (layout/csa.tcl). The CSA measures 692 by 311 um, the bounding box of build/layout/csa.gds from `make layout` at commit 01d19b1. Its Cf, Ctest and Cpz units form one common-centroid MIM array inside a ring of dummies, and Mf with its 40 copies one array of units with Mf at the centre. The rest of the channel is not drawn yet.

## Open points

- The ENC at tt misses the 180 e- stretch row (enc_stretch in the results table). The CSA's folding sink, cascode and load and its bias lines give more than the plan's lines for them.
- The CSA's output vo rests at a level that still moves with the corner, because it sits one follower Vsg under s. Every CSA device keeps a positive saturation margin at the four corners and at the process and supply crossings, but two crossings of the passives against the transistors miss (MPF at the 100 fC peak, ss with the passives low at -40 C, and Mf at rest, ff with the passives high at 85 C). The crossing record gives their margins, and they stand with their attempts in the pending list.
- The CSA's layout passes DRC without antenna rules and without density rules, which signoff runs only on a cell marked as a finished tile. Neither has been checked.
- The routes from the pad to in and from the CSA to the PZ stage are estimates (200 and 300 fF), and only the CSA is drawn.

## Reproducing the figures

The plots and the figures above are remade by:

- `make netlist layout` once, then `make plots` for the three simulated plots at tt (matplotlib is needed beside numpy).
- `make least-leakage` for the leakage table.
- `signoff sim signoff/topcsa.toml BENCH --corner CORNER --samples 0` for one bench at one corner, and without `--samples 0` at tt for the ten seeds.
- `make datasheet-table` after `signoff run signoff/topcsa.toml` for the results table and the table of bench figures.
