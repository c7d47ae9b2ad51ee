# Design notes

Each note is a failure met while building the channel, with its cause and the fix now in the design. The first sections cover the first cut, and the last one the second cut, which repaired the findings R10 to R22 of the design review. Every figure is from the schematic netlists, at tt unless a corner is named. In the block sections the figures come from the block benches (csa_dc, csa_pulse, csa_block_loop, ota_open, shaper_pulse, shaper_noise, buffer_loop, buffer_pulse, buffer_noise, bias_dc) and from scratch decks run while a block was sized. The scratch decks are not kept, so those figures can't be repeated from the project as it stands. In the channel section each figure names the bench that `signoff sim signoff/topcsa.toml BENCH --corner CORNER` ran.

## CSA

- Mf as a regular-Vt pfet needed 0.8 V of Vsg at 1 nA, which put s at 1.75 V and left no room for the follower's current source. Mf and its copies are now pfet_01v8_lvt.
- With the lvt Mf's bulk at s, s sat only 100 mV above in at ff and 85 C. The bulk now goes to vdd, and body effect keeps s at least 0.25 V above in.
- The vgf replica at the input device's own current density sat 13 to 30 mV below in, because it runs at 0.84 V of Vsd against 1.4 V (DIBL). It now runs at 0.7 of the density.
- The folding node sat at 0.20 V and put the sink in triode. The vbn2 diode was lengthened.
- Open-loop gain was 1610 at ss and -40 C. A wider, longer sink and a 40/1 cascode bring it above 3388 at every corner.
- The 1:67 sink mirror and the bias mirrors multiplied the reference noise to about 3150 e-. Chains of NMOS triode devices with MIM capacitors now filter each bias gate.
- The filter resistors' thermal noise and the sink's 1/f noise still landed in band. The filters use a large R C^2, the sink has L = 8 um and the cascode more area.
- The CSA took 2.5 ms to start, because the filter capacitor to vdd held the PMOS sources off during the supply ramp. The filter capacitors are split between vdd and vss, so the ramp sets each level.
- Filter devices of W 0.42 um, L 20 um made the operating point fail at ss and -40 C. They are now W 1 um.

## Input sizing tool

- Bias points chosen by gm/Id fell where junction leakage dominates. The noise runs are biased by current density, and points below 1 nA/um are dropped.
- The tool first read .noise from the integrated plot instead of the spectrum. It now reads the spectrum.

## OTA, PZ stage and biquad

- The open-loop bench's operating point failed silently, because the node between two series capacitors floated. The node has 1 Gohm to vg1.
- pfet_01v8 needed 1.23 V of Vsg at 10 uA and pushed the input pair out of saturation. The OTA's PMOS are lvt.
- v2 carried 270 uV of noise from OTA2's bias diode and sink above its loop bandwidth. A 200 kohm, 2 pF filter on the bias line and 6.7 pF (C4) on v2 bring it to 98 uV.
- Gain steps were 1.6%, because the switch resistance ate into the least segment. The gain segments and switches were enlarged together.
- Gain compressed by 8% at 100 fC, because the 30 uA output sink could not carry the C1, Ra and R1 currents. The sink is 60 uA.
- A voltage injection at the OTA output reported 85 to 95 degrees where the true margin was 41 and 22 degrees, because the output impedance is not small against the load. Every loop is now opened at the amplifier's gate.
- The biquad's resistors are about twice their noise line, because Rc sees the noise gain (1 + G) of the MFB. This is not mended yet (see signoff/pending).

## Buffer and bias

- pfet_01v8 has about 0.95 V of threshold, which left the PMOS mirrors no headroom. Every PMOS in the buffer and bias is lvt.
- A four-resistor difference amplifier draws signal current from vg1, which would move the shaper's reference. The buffer is a two-amplifier instrumentation amplifier that takes v2 and vg1 on gates.
- The reference amplifier had 4 mV of systematic offset from unequal current densities in its pair and load. The densities were matched.
- The class-AB bias sink put 80 uV of noise at the output. Its bias line has an RC filter and the class-AB bias nodes have capacitors.
- The output cascode went into triode at ff and 85 C and lifted the baseline by 22 mV. The output PMOS was narrowed and the cascode bias lowered.
- A 4/1 output PMOS left 19 degrees of margin at ss and -40 C. It is 12/1 with larger Miller capacitors.
- The vbl follower had only 34 dB of loop gain at fs and 85 C, because its input pair was in triode. Its pair and mirror were resized and its compensation enlarged.

## Channel

- With the shaper designed for 1.00 us alone, the channel peaked at 1.24 us at peaking code 3, and the tester needed code 0. The CSA rise, both OTA loops and the buffer's band limit add about 0.38 us. Every shaper resistor was scaled to 0.725 of its value, and Ra by a further 0.94 to bring the gain back to 10 mV/fC, so code 3 gives 0.997 us and 9.79 mV/fC (pulse and tester benches).
- The start-up bench's operating point put in at -989 V, because the detector leakage flows while the supply is off and nothing clamped the node. The benches now model the chip's input pad with its clamp diode to vss. The same run had reported the output settled while it sat at 1.3 V, since it compared the output with its own final value. The measurement now compares with the baseline at full supply, and fails when the output never reaches it (startup bench).
- The buffer's loops were first read closed (the inverting input over the input difference). At ff_hot this gave 36.7 degrees from a crossing near 100 MHz, where capacitive feed-forward through the input pair spoils that reading, and a 0.1 ns transient showed no ringing. The buffer's amplifier gates are now ports beside their feedback nodes, and shaper_loops opens each loop there (89.0 degrees at ff_hot). The 0.1 ns transient was a scratch copy of the pulse bench's deck.
- The noise breakdown counted each element twice, because ngspice lists its parts (drain noise, 1/f, resistances) beside its total. The parts are now left out, and the shares add up to the total.
- .noise aborted, because the detector's pulse source has no AC value. The noise deck has its own input source.

## Second cut

These figures come from the benches named, run as `signoff sim signoff/topcsa.toml BENCH --corner CORNER` on the schematic netlists of the second cut unless a note says otherwise. Figures marked as scratch come from decks that were run while a block was changed and are not kept.

### CSA

- The first cut's 100 fC gain sat 7 to 8% high and its undershoot came late, because Cpz hung on vo. The current into pz is N times the current through Cf and Mf, so every movement of the input adds N C_in v_in of charge at pz. With 10 pF of Cpz on vo the one-stage CSA needs an input offset of about Cpz |dvo/dt| / gm1 to carry the Cpz current while vo resets, and at 100 fC the reset is fast enough to make that offset large. The input sat 509 uV high for about 2 us at 5 pF (csa_reset, first cut), and the charge parked on the input came back as undershoot. Parking 0.5 mV on 7.8 pF explains about 4 of the 7 to 8%, and the rest was not traced. Cpz now hangs on s, the node of a source follower on vo, and the input moves 76 uV (csa_reset).
- Without Cpz on vo the CSA loop had 38.7 degrees at 0 pF, since Cpz had been its compensation. A 1.5 pF MIM on vo restores 59.8 degrees or more (csa_loop, every corner).
- The follower's gain is 0.957, not the 0.98 first assumed, so 408 Cpz units left the pole-zero cancellation 2% short. Cpz is 419 units, 40 Cf / 0.957.
- Mf of W 1 um, L 16 um lvt gave the copy ratio a sigma of 5.35% (review R11). Mf and its 40 copies are regular-Vt units of W 6 um, L 20 um, in one well tied to s, and 100 seeds give a sigma of 1.03% on the schematic (`make copy-ratio`, doc/copy_ratio.md). The first run, before the cascode and filter capacitor changes, gave 0.91%.
- With the degenerated sink, the channel's operating point failed by gmin and source stepping when the sink reference ran 6 uA through 32.6 kohm. The reference is now 24 uA.
- NMOS triode filter units with their gates at vdd measured 1.2 Mohm at ff_hot and 2.6 Gohm at ss_cold (scratch), so the filter corners spread over three decades. The vbn1 and vbn2 filters use lvt PMOS units with their gates at vss.
- Doubling the W 1 um units of the vbp1 filter did not lower its noise, because their own gate capacitance made the chain a distributed line. Narrower units of higher resistance did.
- nfet_01v8 at W 0.42 um, L 20 um has no operating point at ss_cold. The units are L 19 um.
- The first headroom bench negated every PMOS margin, because the model reports a PMOS's vds as Vsd already.
- vo's rest level still moves from 0.53 V (ss_cold) to 1.17 V (ff_hot). It no longer follows the input, but it follows the follower's Vsg and the supply, and three attempts found no fixed level for which s stays 150 mV above the input and under vdd less MPF's saturation at the 100 fC peak (doc/attempts/vo_rest_level.md). Every device keeps a positive margin at the four corners and the crossings (csa_headroom).

### Shaper, buffer and bias

- The buffer's 119 e- came from its gain after the shaper's last pole. The buffer's gain is now 2.5 and an RC (RO 10.3 kohm at code 3, 24 pF and the 2 pF load) after it is the shaper's last pole.
- With the output pole fixed, the peaking code moved the gain by +18% at ff_hot, and the gain search ended at code 0 with 10.86 mV/fC (tester, scratch netlist). RO is scaled by the peaking code like R1, Ra, Rb and Rc.
- The first lower-impedance biquad (C2 46.7 pF, C3 13.3 pF) gave Rc 3.4 kohm, too low for its trim segments and switches. C2 is 31.7 pF and C3 10 pF.
- A 330 ohm gain segment at W 1.41 um needed L 0.55 um. The gain segments are W 2.85 um.
- The 180 ohm trimswb switch was comparable to Rc's 0.6 kohm LSB. The switch is three times wider, about 60 ohm.
- The peaking range of 0.67 to 1.11 of the unit could not cover the passive corners once a fixed pole was added. The segments are 0.64 plus 0.12, 0.24 and 0.48 of the unit.
- OTA1's loop crossed at 70.8 MHz at ss_cold with 9.9 dB of gain margin, from a gain floor of gm1 Rz near 0 dB. Rz is 2.5 kohm, for 17.8 MHz, 95 degrees and 18 dB.
- The buffer slewed at 1.4 V/us against the 2 V/us that 100 fC needs, and INL reached 3.16% at ss_cold. The folded branch carries 10 uA into 2.35 pF Miller capacitors.
- The reference amplifier had 7.7 dB of gain margin at ss_cold (shaper_loops, gm_min_db). Its loop crossed at 21 MHz, near its second pole, because C2 makes its feedback factor 1 at high frequency. Its Miller capacitor is 7.2 pF and its zero resistor 6.5 kohm, which gives 12.4 dB or more at every corner.
- INL was 1.17% at ff_hot (linearity at the trimmed codes p6/g1), where the detector gain is 11.3 mV/fC and the buffer swings to 1.74 V. At the 100 fC peak the gain network returns about 19 uA into the reference amplifier's output, whose 5 uA sink could not take it, so its output rose with the signal. The sink is 15 uA, and INL is 0.50% at ff_hot.
- bias_dc compared outputs of different nominal currents and read a 51% spread. Each output is now compared with its own nominal.

### Benches and measurements

- The kit gives the regular-Vt Mf 0.38 of 2qI of white drain noise at tt, not the qI that the lvt device gets, so a fixed qI resistor left the reset 12% short. The noise command now runs Mf alone at the corner first (`make reset-device` at tt) and adds the share that is missing.
- Loop sweeps from 1 kHz found the CSA loop at -90 degrees, like an integrator, which the new refusal of a loop that is not positive and real at its lowest frequency rejects. The sweeps start at 10 mHz, where every loop is within 1.2 degrees of real.
- A 1 F blocking capacitor left in the transients moved the detector gain by 0.14%. The shot-noise branches come in for .noise alone.
- The noise breakdown counted the pad diode's parts a second time. Its part names are left out.
- The loop-step measurement first read the step after part of its droop. It now carries the fitted level back to the step's start.

### Drawn CSA

The CSA is drawn by layout/csa.tcl (`make layout`) as rows of the kit's generated devices along channels of m2 tracks. These figures come from the netlist that `signoff extract signoff/csa.toml csa` writes and from `signoff sim signoff/topcsa.toml BENCH --corner tt` with that netlist in the channel.

- With the input's track between the pz and plate tracks over the channel's length, in coupled 46 fF to pz, 21 fF to plate and 11 fF to vgf. The plate coupling added to Ctest, so the test-charge gain at the mid codes read 11.65 mV/fC and the gain search ended at code 0 with 11.0 mV/fC, above the gain row. The input now runs between vss and a wide space, and the couplings fell to 11, 6.6 and 2.4 fF. The test-charge gain at the mid codes then read 10.40 mV/fC, and the search trimmed it to 10.01 mV/fC at code 1 (tester).
- 33 fF from vo to the filtered vbp1f line turned the CSA loop's phase round at 300 Hz at ff_hot with 2 to 10 pF at the input, for a gain margin of -52 dB, while the 0 pF figure still passed. It was found by deleting groups of extracted capacitors. Supply tracks now keep vbn1, vbn2 and vbp1f away from vo, fold and s, and csa_loop on the extracted block gives 66.5 to 83.1 degrees and at least 25 dB at ff_hot over 0, 2, 5 and 10 pF.
- tp_en ran beside vgr (31 fF) and vo (26 fF), and tp_enb beside plate (60 fF). The enables now run beside vss and vtp, with 1.5 fF or less to any signal node (the plate).
- Magic extracts the fringe between each MIM unit's plates as wiring capacitance, about 2.8 fF a unit, beside the device's own edge term. Cf gains 28 fF to vo and 13 fF to s, and Cpz 1.47 pF between pz and s, so the ratio of Cpz to Cf moves by under 1% and the undershoot stays at 0.001% at tt.
- Raising tp_en with vtp at rest moved the output by 7.3 mV at tt (pulse bench, tp_en_kick_mv), about 0.7 fC at the input, against 3 uV on the schematic. The tp_enb join strap ran 0.4 um from the vbn1 strap (4.5 fF), so the fall of tp_enb stepped the folding sink's filtered gate by 0.5 mV, and the amplifier's offset with it. The enable straps now sit between those of vss and vtp, and tp_en and tp_enb run as a pair beside them in both channels and cross the same bias straps, so their opposite edges cancel on each line. The kick is 0.03 mV at tt, and the attempts are recorded under tp_en kick of the drawn CSA.
- The extracted input adds capacitance, so the ENC at tt reads 183.9 e- against 179.0 e- on the schematic, and the stretch row of 180 e- is missed.
- The extracted layout adds 6.6 fF between in and the Ctest plate, mostly the fringe of the two units' plates, so a 0.5 V step injected 6% more than 50 fC at tt (net of the plate's coupling to pz, scratch deck on the extracted CSA). Every gain search at ff ended at code 0, and held at -40 C and 1.89 V the gain reached 10.43 mV/fC on one seed (tester, rows gain_fast_cold, gain_mismatch_fast_trim and gain_mismatch_fast_cold at d16cd8f). Ctest's units are now 4.70 um, sized on the extracted value, and 50 fC of test and of detector charge give peaks within 0.1% at tt (a scratch deck on the extracted CSA, in that record). The searches end at codes 2 to 5 over the corners and seeds (doc/attempts/gain_trim_room.md).
- Magic writes a MOS's drain and source in either order, so the noise bench counted 20 of the 40 PZ copies. The bench now reads each device with its terminal at in, or at s, as its drain.
- Trimmed at 1.8 V and held at 1.71 V, the gain left its row on ss transistors under mismatch, down to 9.26 mV/fC at ss_hot (tester bench, rows gain_mismatch_slow and gain_mismatch_supply). vo moves one for one with the supply while fold was set from vss, so the cascode MNC kept about 0.1 V and the CSA's open-loop gain fell below 1000, and the 2 uA sources that set vbn2 and s added 13 to 15 mV rms each (scratch operating point on the schematic). vbn2 now sits one MNB2 Vgs over a res_high_po drop that follows sn, fed by a four-unit 8 uA source, and the PMOS reference runs four units wide. The held gain stays within 1.6% of its trimmed value on those seeds (doc/attempts/held_gain_low_supply.md).
- A quarter of RG's 243 kohm, with four times the current, halved the spread of s but lowered the peak at 50 fC by 0.7% at tt (pulse bench on schematic copies, scratch; 0.9% on the extracted CSA): the gates of Mf and its 40 copies, tied to vgf, must follow s through their own capacitance during a pulse, and the lower resistance held them. RG keeps its value.

## Model

model/topcsa.va is the channel as equations: an amplifier of DC gain a0 and unity-gain frequency gbw with Cf and the reset across it, Cpz and the copies following vo and delivering n_cap and n_res times the currents of Cf and Mf into the PZ stage, R1 and C1 with OTA1's excess pole, the biquad's pair with OTA2's excess pole, the buffer's gain with the output pole and the buffer's own pole, a cubic bend and soft limits at the rails. Series white and 1/f voltage noise sits at the amplifier's input, so its share grows with the input's total capacitance, and the shot noise of the leakage (detector and Mf) with any other parallel noise sits at in. The shaper's noise is a current at the PZ stage's summing node and a voltage at the biquad's and the buffer's inputs, each white and 1/f. The model bench (`signoff sim signoff/topcsa.toml model --corner tt`) fits every parameter from two block runs at the corner, the CSA from its extracted netlist with pz held and the shaper with a CSA stand-in at pz, at the codes that the tester's search finds, and stores them at codes 3 and 3 for the code table to scale. The bend comes from the transistors' peaks at 20, 40, 60, 80 and 100 fC, and the gain from the blocks alone, so the compared peak at 50 fC is no fitted point.

- A first fit of single poles and a plain pair over 1 kHz to 3 MHz put the model 6.2% above the transistors at tt, codes 3 and 3. OTA1, OTA2 and the buffer add phase above 1 MHz that those forms can't follow, and the fit traded it against C1, Q and the output pole in the pulse's own band. Each stage now has one excess pole, and the fits stop at 1 MHz, which left 1.8% at those codes. The rest was the charge ratio (next point), and the error is 0.6% there.
- The charge ratio into pz fell from 39.1 at 0 pF to 38.5 at 10 pF, because the CSA's finite gain leaves charge on the input. The model's amplifier got its DC gain a0, fitted from the ratio's slope against the detector capacitance.
- The CSA's three noise spectra came out equal, and the input capacitance fitted to 113 pF. Each .noise run adds two plots, and `setplot noise1` read the first run's spectra every time. The plots are destroyed before each run.
- The PZ current first followed vo - in, which left Cf out of the series noise's capacitance. Cpz and the copies follow vo, as they do on the chip, and the model's input-referred series noise is en |1/Rf + j w (Cf + Cin + Cdet)|, as ``tests/test_model.py`` checks on the compiled model.
- With the shaper's noise as one current at pz, white, 1/f and rising with f^2, the model's ENC at 5 pF was 164 e- against the transistors' 184 e- at tt. Referred back to pz, the biquad's and the buffer's noise rises much faster than f^2 above 1 MHz, and the fit missed it. Each later stage now has its own input noise, fitted so that the model's output noise follows the shaper block's, and the model read 177 e-.
- The CSA's noise fit weighted every frequency alike, and its share of the ENC at 5 pF came out 4.7% low, because the form misses by up to 12% near 250 kHz where the shaper passes most. The fit is weighted by the shaper's |H|^2 df, which leaves -0.6% at 5 pF and +1.8% and -2.3% at 0 and 10 pF, and the model reads 183.6 e- at tt against 183.9 e- (doc/enc_cdet.md).
- The polynomial fits of the blocks' transfers were ill-conditioned with s in rad/s up to the cube, and the noise fits with columns nine decades apart. The powers are taken of s over the band's top, and each column is scaled to unit length before the solver.
- The model's gain code first added segments to Ra as the code rose, the reverse of the circuit, where a set bit closes its switch and shorts them. The model bench fits and compares at the same codes, so the bench could not see it. The code now shorts the segments, and ``tests/test_model.py`` checks one step against the 287 ohm LSB.
- The first slip planted for the model, the biquad's peaking bus reversed, left the tester unable to trim (its search refused a peaking time that fell from code 1 to 2), so the model bench would have crashed rather than missed its row. The planted slip reverses the output pole's bus, which trims at every corner and moves the transistors' peak by 8 to 10%, and the model row misses by 9.4% at tt and 5.2% at ff_hot (model bench on the patched copy).

## Datasheet runs

- The pad diode in the benches was given area=25e-12 and perim=20e-6, but the kit's diode model takes um2 and um, so the simulated pad had 7e-22 F in place of 23 fF, and every figure up to the second cut left it out. The fixture and the CSA loop bench now give area=25 and perim=20 (a one-diode AC run at tt gives 23.2 fF at 1.1 V), and the figures of the datasheet and the README come from runs with it.
- The trimmed gain of detector charge was about 6% under that of test charge at tt (9.4 against 10.0 mV/fC at codes 3 and 1), because the extracted Ctest gained its units' plate fringe and some wiring to the input while the schematic C1 gains nothing. The tester trims on test charge, so the detector gain was trimmed low by that ratio. Ctest is now sized on its extracted value (Drawn CSA). C1 will gain a like fringe once the PZ stage is drawn, about 3.4 fF a unit as Cf and Cpz do, which will lower the gain by about 7% unless C1 is sized on its extracted value too.
- The peaking code moves the gain by up to 13% from code 0 to 7 at gain code 0 (trim sweep at tt), because Ra scales with the peaking code and the gain segments do not. The tester trims the peaking time first, so the gain search sees the final Ra.
- The start-up bench settles at every leakage from 1 nA down to none (62 to 70 us at tt, 188 to 189 us at ss_cold), so start-up sets no least leakage, against the plan's expectation that the input has no DC point without leakage. Mf then carries only the input's junction currents at almost no drain-source voltage, and its copies are no longer matched to it, so every other row is held at 1 nA.

## Operating point

- Every channel run's operating point failed plain Newton iterations from zero, and ngspice fell back to gmin stepping, true gmin stepping at tt and ss_cold. A lone OTA in unity feedback (its schematic in a scratch deck) fails the same way and converges in 7 iterations with a nodeset on its output alone, so the cause is the blocks' high-gain loops, started with every node at 0 V. Nodesets on the loop nodes alone (in, vo, s, vgf, pz, v1, v2, out and vbl), even at each corner's own levels, left most of the corners and crossings stepping. Every labelled node of the channel now has a nodeset.
- Nodesets from the operating point at tt stepped at ss_cold, where the input and the class-AB gates sit about 0.26 V lower. Those from ss_cold converge in 11 to 20 iterations at all four corners, at 27 C and 1.8 V for each process, at ten seeds at tt and three at each other corner, and at the sf, fs and ss 1.89 V crossings. The ff crossing at 1.71 V and 85 C still steps, which only `make crossings` runs. With every node moved at random by up to 50 mV from its own solution the channel still converged at tt, and by 100 mV it stepped in two cases of three.
- With the nodesets at the default reltol of 1e-3, Newton's method stopped 0.45 mV from the operating point on vgf, s and vo (0.2 mV on in), along the reset's slow mode. The channel then drifted through every transient (`signoff sim signoff/topcsa.toml BENCH --corner tt`, extracted CSA): the undershoot at tt read 0.30% against 0, the tp_en kick 0.68 mV against 0.03 mV, the model's peak error 2.6% against 0.8%, and the ENC 185.0 e- against 184.0 e-. At reltol 1e-4 the same start lands within 2 uV of the solution that gmin stepping found, which a run at reltol 1e-7 confirms. Both configurations set it.
- The start-up bench begins with the supply off, where every level is near zero and in sits at -0.3 V (tt) to -0.5 V (ss_cold) on the pad diode, so the blocks' nodesets sent it back to gmin stepping. A nodeset given at the top of a deck did not replace the one inside the instance, because of two nodesets on one node ngspice keeps the later. The start-up nodesets now follow the instance line and give each node its level with the supply off or on.

## Simulation time

- Magic extracts each finger of a transistor as its own device, so the CSA's extracted netlist held 563 MOSFETs against 136 in its schematic, and a tester pulse at tt took several times as long as on the schematic. ngspice's time follows the device count, and the 465 wiring capacitors cost almost nothing. `make layout` now writes build/layout/csa_merged.spice from signoff's extraction (topcsa/merge.py). The fingers of each schematic transistor, which share a model, a length, a finger width, a gate, a bulk and a pair of source and drain nets, become one finger of the drawn width with mult and m set to their count, and the 14 shorted dummies of the Mf array become one such device. Capacitors, resistors and wiring pass unchanged. The channel configuration signs off on this netlist through the CSA's `extracted` key, which still requires the LVS match and Magic's capacitance, and signoff/csa.toml keeps signing off the layout as Magic writes it.
- The first merge wrote each transistor as w = n times the finger width with nf = n, as the schematic does. At tt every figure agreed, but the ss_cold operating point moved by 8 mV on vo (0.523 V against 0.515 V, `make nodesets` at commit abdb5d4, which runs `signoff sim signoff/topcsa.toml levels --corner ss_cold --samples 0` on the extracted CSA). The kit scales each corner's threshold shift by the instance's w (the factor 0.028 x 7/w + 0.972 of the pfet_01v8 at ss), so a finger of 5 um and a device of 1455 um get different shifts. Four fingers of the input device at ss carry 1.2% less current than one device of nf = 4 (tests/cases/merge/fingers.sp). One finger with mult = m = n gets the shift of a finger, its mismatch sigma falls with 1/sqrt(l w mult) as for n fingers drawn one by one, and ngspice multiplies it by m. The ss_cold levels then matched Magic's netlist within 0.1 nV at each of the 790 nodes that both netlists have (the same levels run at commit 5dd63c2, once with the merged netlist and once with the configuration of 4782c68).
- One wide finger without nf or m stops ngspice with "could not find a valid modelname", because the kit's models are binned by finger width.
- Each merged transistor draws one mismatch value where Magic's netlist drew one for each finger, with the same spread. The seeds of a mismatch run are therefore new draws after the merge, and doc/ci_time.md compares their figures as groups.
