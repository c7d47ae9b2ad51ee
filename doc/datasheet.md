# topcsa datasheet

topcsa is a trimmed charge-sensitive amplifier and semi-Gaussian shaper channel for pixel X-ray and gamma detectors, a hard macro in SKY130 at 1.8 V. It reads negative charge (electrons collected at the pixel anode) and gives a unipolar pulse of 1.00 us peaking time on a 300 mV baseline, at 10 mV/fC of test charge after trim, into a 2 pF sampling load.

The chain has five blocks. A bias block makes every current and level from the 10 uA bench current at ibias. The CSA integrates the input charge on Cf, with a subthreshold PMOS (Mf) as its continuous reset, and 40 copies of Mf feed the PZ stage with 40 times the reset current, so the reset pole and its nonlinearity cancel. The PZ stage (OTA1 with R1 and C1) sets the shaper's real pole, and the biquad (OTA2 in a multiple-feedback network) its complex pair. The buffer adds a gain of 2.5 and sets the baseline, and an RC after it (RO with CO and the load) is the shaper's last pole. A 3-bit code scales every shaper resistor to trim the peaking time, another switches resistor segments in series with the biquad's input resistor to trim the gain, and a test capacitor injects charge on command.

Every figure below says what it was simulated on. The channel figures come from the CSA as extracted from its layout (with wiring capacitance) and the other blocks from their schematic netlists. That is called extracted CSA below.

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

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). The passives sit at their high corner with ss and at their low corner with ff. Mismatch rows run ten fixed seeds at tt.

## Results

<!-- BEGIN RESULTS TABLE: make datasheet-table -->
| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| enc | ENC at 5 pF, 1 nA, peaking code trimmed | at most 250 e- | 184 | 167.2 | 205.3 | 196 | extracted CSA | met |
| gain | Gain of test charge after trim | 9.7 to 10.3 mV/fC | 10.01 | 9.827 | 9.713 | 10.22 | extracted CSA | met |
| gain_mismatch | Gain after trim, ten mismatch seeds | 9.7 to 10.3 mV/fC | 9.938 (seed 3 of 10) | n/a | n/a | n/a | extracted CSA | met |
| peaking | Peaking time after trim | 0.9 to 1.1 us | 0.9992 | 0.959 | 1.063 | 1.032 | extracted CSA | met |
| peaking_mismatch | Peaking time after trim, ten mismatch seeds | 0.9 to 1.1 us | 0.9908 (seed 5 of 10) | n/a | n/a | n/a | extracted CSA | met |
| inl | INL of full scale, six points 0 to 100 fC | at most 1% | 0.1938 | 0.1731 | 0.212 | 0.34 | extracted CSA | met |
| undershoot | Undershoot after 100 fC with 1 nA leakage | at most 1% | 0 | 0.001507 | 0 | 2.079e-05 | extracted CSA | met |
| undershoot_mismatch | Undershoot after 100 fC, ten mismatch seeds | at most 1% | 0.0006155 (seed 3 of 10) | n/a | n/a | n/a | extracted CSA | met |
| csa_pm | CSA loop phase margin, 0 and 10 pF at the input | at least 55 deg | 64.6 (cdet 0.0) | 64.21 (cdet 0.0) | 69.88 (cdet 0.0) | 66.84 (cdet 0.0) | extracted CSA | met |
| power | Power at typical | at most 2 mW | 1.632 | n/a | n/a | n/a | extracted CSA | met |
| function_tt | Pulse amplitude at 50 fC, mid codes, typical | 450 to 550 mV | 519.8 | n/a | n/a | n/a | extracted CSA | met |
| function | Pulse amplitude at 50 fC, mid codes | 350 to 650 mV | 519.8 | 519.1 | 513.2 | 508.4 | extracted CSA | met |
| function_baseline | Output baseline, mid codes | 240 to 360 mV | 304.8 | 288.5 | 292.7 | 327.3 | extracted CSA | met |
| shaper_pm | Least phase margin of the shaper and buffer loops | at least 45 deg | 54.44 | 57.46 | 55.88 | 56.42 | extracted CSA | met |
| startup | Baseline settled within 5 mV after a supply ramp, 5 and 10 pF | at most 1000 us | 69.46 (cdet 1e-11) | 199 (cdet 1e-11) | 201.1 (cdet 1e-11) | 158.5 (cdet 1e-11) | extracted CSA | met |
| model | Model against transistors, peak at 50 fC | at most 2% | 0.8822 | 0.3709 | 0.2559 | 1.544 | model against extracted CSA | met |
| enc_stretch (stretch) | ENC at typical, stretch | at most 180 e- | 184 | n/a | n/a | n/a | extracted CSA | missed (stretch) |
| baseline_mismatch (stretch) | Untrimmed baseline offset from 300 mV, ten mismatch seeds | at most 20 mV | 10.57 (seed 8 of 10) | n/a | n/a | n/a | extracted CSA | met (stretch) |
| csa_gm | CSA loop gain margin, 0 and 10 pF at the input | at least 10 dB | 25.03 (cdet 0.0) | 26.93 (cdet 0.0) | 28.29 (cdet 0.0) | 25.41 (cdet 0.0) | extracted CSA | met |
| shaper_gm | Least gain margin of the shaper and buffer loops | at least 10 dB | 12.04 | 10.87 | 12.17 | 11.3 | extracted CSA | met |

Generated by `python3 -m topcsa.datasheet build/signoff/topcsa/spec` from `signoff run signoff/topcsa.toml`. Each corner gives the worst value there, over the seeds or parameters where a row has several. n/a marks a corner at which the row is not held. Extracted CSA means that CSA was simulated as extracted from its layout, with wiring capacitance, and every other block from its schematic netlist.
<!-- END RESULTS TABLE -->

The table is generated by topcsa/datasheet.py. `make datasheet-table` regenerates it from the values.csv and table.md that `signoff run signoff/topcsa.toml` leaves in build/signoff/topcsa/spec, and the table above comes from the single-bench runs listed under it. Its status is signoff's own verdict, and a row with no figure at a corner is printed as not run there.

## Output pulse

![Output pulses at 10, 50 and 100 fC](plots/pulses.png)

Generated by `make plots` (topcsa/plots.py) from `signoff sim signoff/topcsa.toml detector_pulses --corner tt --samples 0`, extracted CSA. The bench trims the channel with the production tester's search and then injects the charge from the detector model.

At tt the trimmed codes (ptrim 3, gtrim 1) give 94.2, 471.5 and 937.0 mV at 10, 50 and 100 fC of detector charge, a gain of 9.37 to 9.43 mV/fC, with the peak 0.99 to 1.02 us after the charge. The gain of detector charge is lower than the 10.0 mV/fC that the tester trims on test charge, as explained under Gain of detector charge.

## Trim

The production tester trims with the test pulse alone, at 27 C and 1.8 V, peaking time first and then gain, with 50 fC. It holds the codes at the corner's own supply and temperature. Both searches are binary from the mid code 3 and end at the code nearest the target.

| Code | Acts on | Step |
|---|---|---|
| ptrim | R1, Ra, Rb, Rc and RO together | each is 0.64 + 0.12 x code of its value at code 3 (0.64 to 1.48), as a base segment and three switched segments of 0.12, 0.24 and 0.48 |
| gtrim | segments in series with Ra | (7 - code) x 287 ohm, not scaled by the peaking code |

![Gain and peaking time against the trim codes at tt](plots/trim_map.png)

Generated by `make plots` (topcsa/plots.py) from `signoff sim signoff/topcsa.toml trim_sweep --corner tt --samples 0`, extracted CSA, 50 fC of test charge at all 64 codes.

At tt the peaking time rises by 0.09 us a code, from 0.73 us at ptrim 0 to 1.38 us at ptrim 7, and the gain code moves it by under 0.01 us. At ptrim 3 the gain code steps the gain by 0.19 to 0.24 mV/fC (1.9 to 2.2%) a code, from 9.82 mV/fC at gtrim 0 to 11.26 mV/fC at gtrim 7. The peaking code moves the gain too, by 12.5% from ptrim 0 to 7 at gtrim 0 and by 2.1% at gtrim 7, because Ra scales with the peaking code while the gain segments keep their value. The tester therefore trims the peaking time first. The gain code reaches 0.18 mV/fC below the 10.0 mV/fC target at ptrim 3, so it has little room at the low end.

The spreads before and after trim come from the tester in `signoff run signoff/topcsa.toml`, with the extracted CSA. `signoff sim signoff/topcsa.toml tester --corner tt` repeats the nominal and the ten mismatch seeds, and `--corner CORNER --samples 0` another corner. Untrimmed means the mid codes (3, 3) at the corner's own supply and temperature.

| Case | ptrim | gtrim | Gain untrimmed (mV/fC) | Gain trimmed (mV/fC) | Peaking untrimmed (us) | Peaking trimmed (us) |
|---|---|---|---|---|---|---|
| tt | 3 | 1 | 10.39 | 10.01 | 1.004 | 0.999 |
| ss_cold | 1 | 2 | 10.38 | 9.83 | 1.192 | 0.959 |
| ss_hot | 1 | 2 | 10.26 | 9.71 | 1.308 | 1.063 |
| ff_hot | 6 | 0 | 10.17 | 10.21 | 0.827 | 1.032 |
| tt, 10 seeds | 3 in each | 1 in each | 10.32 to 10.44 | 9.94 to 10.04 | 0.995 to 1.010 | 0.991 to 1.005 |

Over the corners, the untrimmed gain spans 10.17 to 10.39 mV/fC and the untrimmed peaking time 0.83 to 1.31 us. After trim they span 9.71 to 10.21 mV/fC and 0.96 to 1.06 us. The trimmed figures move away from the 27 C values because the codes are held: at ss_hot the gain trimmed to 9.94 mV/fC at 27 C falls to 9.71 at 85 C, and the peaking time rises from 1.007 to 1.063 us with the resistors' temperature coefficient. Mismatch moves the gain by 0.042 mV/fC and the peaking time by 0.0035 us (one sigma over the ten seeds), and every seed ends at the same codes.

Note that at ff_hot the gain search ends at its lowest code with 10.27 mV/fC at 27 C, so the gain code has no room left at that corner.

## Test pulse

Ctest is two 50 fF cap_mim_m3_1 units (about 100 fF) between the plate and the input. With tp_en high the plate follows vtp. vtp rests at vdd, and a falling step of Q/Ctest injects the charge Q (0.5 V for 50 fC). With tp_en low the plate is held at vdd, so switching tp_en with vtp at rest injects nothing by design. With the extracted CSA, raising tp_en with vtp at rest moves out by 0.026 mV at tt, 0.053 mV at ss_cold, 0.035 mV at ss_hot and 0.023 mV at ff_hot (pulse bench, tp_en_kick_mv), under 0.006 fC at the input. The two enables run as a pair in the layout and cross the same bias lines, so their opposite edges cancel there.

vtp must return to vdd at 1 mV/us or slower, a tenth of I_leak/Ctest at 1 nA. A rising plate injects positive charge, which only the leakage can remove through Mf, and a return at I_leak/Ctest would take the whole leakage from Mf. The tester returns vtp at 1.0 mV/us and measures the baseline during the return and for 50 us after it (return_rate_mv_us and return_shift_mv): the baseline moves 1.43 mV at tt, 1.32 mV at ss_cold, 1.42 mV at ss_hot and 1.54 mV at ff_hot, and 1.41 to 1.47 mV over the ten seeds. With less leakage the return must be slower in proportion.

## Input

The chip's input pad is modelled as the kit diode sky130_fd_pr__diode_pw2nd_05v5 of 25 um2 and 20 um perimeter from in to vss (cathode at in). It also keeps the input sane while the supply is off and the leakage still flows. Its capacitance counts as part of the input, in parallel with the detector: at tt the kit's model gives 24.4, 23.2 and 21.8 fF at 0.9, 1.1 and 1.4 V of reverse bias, the range of the input's rest level, and 0.06 pA of reverse current at 1.4 V (a one-diode AC run at tt, not kept).

The benches (benches/fixture.spice) give the diode area=25 and perim=20 in the kit's units. Its 23 fF is under 0.5% of the detector's 5 pF.

Two routes are not drawn yet and are estimated in the channel netlist: 200 fF from in to vss (pad to CSA) and 300 fF from pz to vss (CSA to PZ stage). The CSA's own wiring comes from its extracted layout.

The baseline moves with the detector leakage, because the 40 PZ copies carry 40 times the leakage through R1 and the shaper. At tt it is 304.8 mV at 1 nA and 290.8 mV without leakage, and at ss_cold 288.5 and 273.4 mV (startup bench at full supply).

### Leakage and start-up

At power-up the input starts low and Mf charges it at its full current, so start-up does not wait for the leakage. We stepped the leakage down in the start-up bench at 5 pF (`make least-leakage`, which runs `signoff sim signoff/topcsa.toml startup --corner tt,ss_cold --samples 0 --at cdet=5e-12 --at ileak=1e-9,1e-10,3e-11,1e-11,1e-12,0`, extracted CSA). The figure is the time after the supply ramp at which the output stays within 5 mV of its baseline at full supply, against the startup row's 1000 us.

| Leakage | tt settle (us) | tt baseline (mV) | ss_cold settle (us) | ss_cold baseline (mV) |
|---|---|---|---|---|
| 1 nA | 65.5 | 304.8 | 189.0 | 288.5 |
| 100 pA | 63.4 | 292.2 | 189.1 | 274.9 |
| 30 pA | 63.1 | 291.3 | 189.1 | 273.8 |
| 10 pA | 62.8 | 291.0 | 189.2 | 273.5 |
| 1 pA | 62.4 | 290.9 | 189.2 | 273.4 |
| 0 | 62.3 | 290.8 | 189.4 | 273.4 |

The baseline settles within the startup row at every leakage down to zero, at both corners, so start-up sets no least leakage. At 10 pF without leakage it settles in 62.8 us at tt and 199.4 us at ss_cold (`signoff sim signoff/topcsa.toml startup --corner tt,ss_cold --samples 0 --at cdet=1e-11 --at ileak=0`). Without leakage the loop still has an operating point, with Mf at almost no drain-source voltage carrying only the junction currents at the input (inferred from the settled baseline, Mf's voltages were not probed). A run at tt without leakage and with the simulator's GMIN lowered from 1e-12 to 1e-15 S settled in 62.2 us at 290.8 mV, so the result does not rest on that conductance (a scratch configuration that added the option, not kept, run before the pad diode was given its area in the kit's units).

Every other row is held at 1 nA. Below that the reset slows in proportion to the leakage, because Mf's gm follows its current, and s falls toward the input, which takes Mf toward its linear region, where the PZ copies no longer carry exactly 40 times its current. The pulse shape and the undershoot below 1 nA have not been run.

## Gain of detector charge

The charge gain into the shaper is N/C1, with C1 the PZ stage's feedback capacitor of 133 cap_mim_m3_1 units of 50 fF (6.65 pF). The absolute gain for detector charge therefore rests on the absolute tolerance of cap_mim_m3_1 (+11.5/-11% at the cap corners), which no trim of test charge removes. The trimmed gain of test charge rests on the ratio Ctest/C1 instead, and Ctest and C1 are made of one unit size so that the kit's edge term moves them alike.

The detector-charge peak at 100 fC spreads over the corners as follows (detector_pulses bench, trimmed codes, extracted CSA, `signoff sim signoff/topcsa.toml detector_pulses --corner CORNER --samples 0`).

| Corner | Codes (p, g) | 10 fC (mV) | 50 fC (mV) | 100 fC (mV) | Gain at 100 fC (mV/fC) |
|---|---|---|---|---|---|
| tt | 3, 1 | 94.2 | 471.5 | 937.0 | 9.37 |
| ss_cold | 1, 2 | 79.1 | 402.9 | 803.3 | 8.03 |
| ss_hot | 1, 2 | 77.6 | 397.7 | 797.8 | 7.98 |
| ff_hot | 6, 0 | 111.3 | 555.9 | 1100.3 | 11.00 |

The 100 fC peak spans 797.8 to 1100.3 mV, -15% to +17% of tt. At the slow corners C1 is high and the detector gain low, and at the fast corners the reverse, while the tester holds the test-charge gain within 9.71 to 10.21 mV/fC at the same codes. A system that needs absolute charge calibrates each channel with a known source.

At tt the trimmed detector gain is 9.4 mV/fC, about 6% under the trimmed test-charge gain of 10.0 mV/fC at the same codes. In the extracted CSA, Ctest gains the fringe between its unit plates and some wiring to the input (design notes, section Drawn CSA), so the test pulse injects more than its nominal 100 fF times the step, while C1 in the schematic PZ stage gains nothing. The tester therefore trims the detector gain low by that ratio. By contrast the pulse bench, with 50 fC of test charge at the mid codes and no trim, gives 519.7 mV at tt, 519.1 mV at ss_cold, 513.2 mV at ss_hot and 508.4 mV at ff_hot, a spread of 2.2%, because the test charge and the gain both follow the MIM unit (`signoff sim signoff/topcsa.toml pulse --corner CORNER --samples 0`).

## Noise

The ENC is computed from .noise at 5 pF and 1 nA, at the tester's peaking code for the corner and the mid gain code, and is converted with the detector-charge gain measured at the same codes, supply and temperature (noise bench in `signoff run signoff/topcsa.toml`, or alone by `signoff sim signoff/topcsa.toml noise --corner CORNER --samples 0`, extracted CSA). The detector's shot noise 2qI comes from a resistor behind a DC block. The kit gives the subthreshold reset device less than 2qI of white drain noise, so the bench measures Mf alone at each corner and adds the share that is missing, for Mf at in and for the 40 copies at pz. The output noise is integrated from 10 Hz, where the readout's baseline tracking sets the band, and the figure from 0.1 Hz is given beside it.

| Corner | ENC from 10 Hz (e- rms) | ENC from 0.1 Hz (e- rms) | Output noise (uV rms) | Detector gain at the noise codes (mV/fC) |
|---|---|---|---|---|
| tt | 184.0 | 185.0 | 288.8 | 9.80 |
| ss_cold | 167.2 | 168.4 | 220.8 | 8.24 |
| ss_hot | 205.3 | 206.6 | 267.7 | 8.14 |
| ff_hot | 196.1 | 196.9 | 365.2 | 11.63 |

The worst is 205.3 e- at ss_hot, against the 250 e- row. At tt the 184.0 e- misses the 180 e- stretch row.

![Output noise spectrum at tt by block](plots/noise_spectrum.png)

Generated by `make plots` (topcsa/plots.py) from `signoff sim signoff/topcsa.toml noise_breakdown --corner tt --samples 0`, extracted CSA. `make noise-breakdown` runs the same bench. Each block's density is the quadrature sum of its elements' densities, and the bench refuses the breakdown unless the blocks add up to the total within 1% at every frequency.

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

The shares add in quadrature. Within the CSA, Mf gives 75.7 e- (47.7 e- from the kit's model and 58.8 e- from the share of 2qI that the bench adds), the same as the detector's own 2qI at 1 nA, since Mf carries that current.

![ENC against detector capacitance](plots/enc_cdet.png)

Generated by `make enc-cdet` (topcsa/records.py) from the Verilog-A model, with the parameters that the model bench fitted at tt and at ss_hot, the corner with the highest ENC, beside the transistors' .noise at 5 pF (extracted CSA). At 5 pF the model gives 183.8 e- at tt and 208.9 e- at ss_hot, against 184.0 and 205.3 e- from the transistors. Near 5 pF the ENC grows by about 7.5 e- a picofarad at tt and 8.5 e- at ss_hot, and it reaches the 250 e- of the row at about 12 pF at tt and 9 pF at ss_hot. The full table is the record ENC against detector capacitance, made by the same target.

## Behavioural model

model/topcsa.va is a Verilog-A model of the channel that OpenVAF compiles (`make model` writes build/model/topcsa.osdi, which ngspice loads with `osdi` or `pre_osdi`). Its ports are in, out, vdd and vss, and its parameters are the trim codes ptrim and gtrim, the CSA's gain, bandwidth, Cf, input capacitance and reset, the PZ charge ratios, R1 and C1, the biquad's gain, frequency and Q, the buffer's gain and output pole, each stage's excess pole, the baseline, a cubic bend, the output's limits and the noise sources (series white and 1/f at the CSA's input, the leakage's shot noise, and the shaper's own noise at each stage's input). The code table scales the time constants and the gain as the resistor segments do.

The model bench (`signoff sim signoff/topcsa.toml model --corner CORNER`, row model) fits the parameters at each corner from a CSA block run on the extracted netlist and a shaper block run, at the codes that the tester's search finds, and compares the model's peak at 50 fC of detector charge with the transistors'. The largest difference is 1.5% at ff_hot (results table). The bench writes the fitted parameters into its run folder as model.params, which `python3 -m topcsa.records` reads.

The model's linearity in 1 fC steps at tt is the record Linearity in 1 fC steps (`make linearity-record`): its INL over 101 points is 0.28%, against 0.19% over the transistors' six points at the same codes. The model's bend is fitted to the transistors' peaks at 20 to 100 fC, so the model shows their curvature and no finer detail.

## Layout

![CSA layout](plots/csa_layout.png)

Generated by `make layout-plot` (layout/plot.py) from the layout that `make layout` draws (layout/csa.tcl). The CSA measures 680 by 309 um. Its Cf, Ctest and Cpz units form one common-centroid MIM array inside a ring of dummies, and Mf with its 40 copies one array of units with Mf at the centre. The rest of the channel is not drawn yet.

## Open points

- The CSA's output vo rests between 0.53 V (ss_cold) and 1.17 V (ff_hot), because it sits one follower Vsg under s. Every CSA device keeps a positive saturation margin at the four corners and at the process and supply crossings, but two crossings of the passives against the transistors miss by 7.8 mV (MPF at the 100 fC peak, ss with the passives low at -40 C) and 39 mV (Mf at rest, ff with the passives high at 85 C). They are recorded with their attempts in the project's crossing record and its pending list.
- The ENC at tt is 184.0 e-, above the 180 e- stretch row. The CSA's folding sink, cascode and load and its bias lines give more than the plan's lines for them.
- The routes from the pad to in and from the CSA to the PZ stage are estimates (200 and 300 fF), and only the CSA is drawn.

## Reproducing the figures

The plots and the figures above are remade by:

- `make netlist layout` once, then `make plots` for the three simulated plots at tt (matplotlib is needed beside numpy).
- `make least-leakage` for the leakage table.
- `signoff sim signoff/topcsa.toml BENCH --corner CORNER --samples 0` for one bench at one corner, and without `--samples 0` at tt for the ten seeds.
- `make datasheet-table` after `signoff run signoff/topcsa.toml` for the results table.
