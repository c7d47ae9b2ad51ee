# topcsa

topcsa is a trimmed charge-sensitive amplifier and shaper channel in SKY130, built as a hard macro for multichannel readout chips of pixelated X-ray and gamma detectors. It reads negative charge (electrons collected at the pixel anode) from a 5 pF detector with 1 nA of leakage, and gives a unipolar semi-Gaussian pulse on a 300 mV baseline at 10 mV/fC, with 1.00 us peaking time, into a 2 pF sampling load. Its main figure is an ENC of 250 e- rms or less at 5 pF and 1 us. A 3-bit code trims the gain and another the peaking time, and a test capacitor injects charge on command.

The design is the second cut, with transistors at every block. The CSA is drawn in Magic, and every channel figure below comes from the schematic netlists of the other blocks with the CSA extracted from its layout. A Verilog-A model of the channel (model/topcsa.va, compiled by OpenVAF) takes its parameters from block runs at each corner and gives the records that are too long for CI. The datasheet is doc/datasheet.md.

## Block diagram

```
 vtp ──[tp_en: vtp or vdd]── Ctest ─┐
                                    │      Cf
 in (detector) ─────────────────────┼──────||──────┐
                                    └──[ CSA ]─────┴── vo ──[PMOS follower]── s
                                    Mf: source s, gate vgf, drain in
            PZ copies: Cpz = 40 Cf / 0.957 from s, 40 Mf copies (source s, gate vgf), drains at pz
 pz ──[ PZ stage: OTA1, R1 || C1 ]── v1 ──[ biquad: OTA2, MFB ]── v2 ──[ buffer, x2.5 ]──[ RO, CO ]── out
 ibias (10 uA in) ──[ bias: cascoded mirrors, vg1 = vdd/2, vbl ]── every block
```

The CSA's continuous reset is a subthreshold PMOS (Mf) whose 40 copies feed the PZ stage with exactly 40 times the CSA's feedback current, so the reset pole and its nonlinearity cancel (De Geronimo and O'Connor, "A CMOS fully compensated continuous reset system", IEEE TNS 47, 2000). Cpz hangs on the follower's node s rather than on vo, so that the CSA's virtual ground holds while the copies carry the reset current, and its 419 units take the follower's gain of 0.957 into N. The PZ stage's real pole, the biquad's complex pair and the RC after the buffer's gain form the semi-Gaussian shaper, and the peaking code scales R1, Ra, Rb, Rc and RO together.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V), -40 to 85 C |
| in | analog input | detector (5 pF, 1 nA out of the pin, charge -1 to -100 fC) |
| out | analog output | pulse on a 300 mV baseline, 10 mV/fC, 2 pF load, through RO (10.3 kohm at code 3) |
| ibias | analog input | 10 uA into the pin, at about one NMOS Vgs |
| vtp | analog input | test-pulse step, resting at vdd (a 0.5 V fall injects 50 fC) |
| tp_en | digital input | high connects Ctest to vtp, low holds its plate at vdd |
| gtrim[2:0] | digital input | gain trim, gain rises with the code |
| ptrim[2:0] | digital input | peaking-time trim, 0.64 + 0.12 x code of the shaper's time constants |

| Block | Source |
|---|---|
| csa | xschem/csa.sch |
| ota (OTA1, OTA2) | xschem/ota.sch |
| trim switches | xschem/trimsw.sch, xschem/trimswb.sch |
| buffer | xschem/buffer.sch |
| bias | xschem/bias.sch |
| PZ stage, biquad, output pole, channel | spice/pzstage.spice, spice/biquad.spice, spice/outpole.spice, spice/channel.spice |

The OTAs and the buffer are biased above the plan's 2 x 60 and 100 uA, because their noise lines and the buffer's slew at full scale needed it, and the channel's power stays under its row (results below).

## Results

Each value is the worst over the four corners of the specification (tt; ss_cold at 1.71 V and -40 C; ss_hot at 1.71 V and 85 C; ff_hot at 1.89 V and 85 C, with the passives at their matching corners), or over ten mismatch seeds at tt where the row says so. They come from the `signoff run signoff/topcsa.toml` (SIGNOFF PASS) of the clean-clone `.ci/run` whose times doc/ci_time.md records under After, and were committed with that record in 172bde2. The CSA is extracted from its layout (capacitance only) and the other blocks are schematics, and `signoff sim signoff/topcsa.toml BENCH --corner CORNER` repeats any of them. Linearity and undershoot run at the corner's trimmed codes, which the production tester's own search finds first.

| Row | Limit | Value | At | Netlist | Status |
|---|---|---|---|---|---|
| enc | at most 250 e- | 205.3 e- (tt 184.0) | ss_hot | extracted CSA | met |
| gain | 9.7 to 10.3 mV/fC | 9.71 mV/fC | ss_hot | extracted CSA | met |
| gain_mismatch | 9.7 to 10.3 mV/fC | 9.94 to 10.04 mV/fC | tt, 10 seeds | extracted CSA | met |
| peaking | 0.90 to 1.10 us | 1.063 us | ss_hot | extracted CSA | met |
| peaking_mismatch | 0.90 to 1.10 us | 0.991 to 1.005 us | tt, 10 seeds | extracted CSA | met |
| inl | at most 1% | 0.34% | ff_hot | extracted CSA | met |
| undershoot | at most 1% | 0.0015% | ss_cold | extracted CSA | met |
| undershoot_mismatch | at most 1% | 0.0006% | tt, 10 seeds | extracted CSA | met |
| csa_pm | at least 55 deg | 64.2 deg | ss_cold, 0 pF | extracted CSA | met |
| power | at most 2.0 mW | 1.63 mW | tt | extracted CSA | met |
| function_tt | 450 to 550 mV | 519.8 mV | tt | extracted CSA | met |
| function | 350 to 650 mV | 508.4 to 519.8 mV | ff_hot, tt | extracted CSA | met |
| function_baseline | 240 to 360 mV | 327.3 mV | ff_hot | extracted CSA | met |
| shaper_pm | at least 45 deg | 54.4 deg | tt | extracted CSA | met |
| startup | at most 1000 us | 201 us | ss_hot, 10 pF | extracted CSA | met |
| model | at most 2% | 1.54% | ff_hot | model against extracted CSA | met |
| csa_gm (own row) | at least 10 dB | 25.0 dB | tt, 0 pF | extracted CSA | met |
| shaper_gm (own row) | at least 10 dB | 10.9 dB | ss_cold | extracted CSA | met |
| enc_stretch (stretch) | at most 180 e- | 184.0 e- | tt | extracted CSA | missed |
| baseline_mismatch (stretch) | at most 20 mV | 10.6 mV | tt, 10 seeds | extracted CSA | met |

The same run plants two circuit faults in copies of the project and sees each caught: the OTA's Miller capacitor on the wrong node (tests/faults/ota_miller_on_first.patch) fails shaper_pm, and the output pole's trim bus wired in reverse bit order in the channel (tests/faults/outpole_ptrim_reversed.patch) fails the model row, because the model's block runs drive the output pole's own pins.

The drawn CSA alone is signed off by `signoff run signoff/csa.toml` (SIGNOFF PASS): zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, and the csa_pm row met on the extracted block with the PZ stage as its load, with a planted open in the MIM array caught by LVS. That DRC leaves two sets of rules unchecked. It runs no antenna rules, and it runs the density rules only on a cell marked density = true (a finished tile), which the CSA is not (`signoff help drawn`). The CSA's antennas and densities have therefore not been checked.

The noise bench integrates from 10 Hz, where the readout's baseline tracking sets the band, and prints the figure from 0.1 Hz beside it, which the datasheet's table of bench figures gives for each corner. It adds the shot noise that the kit's models leave out of the subthreshold reset device and its copies, measured on Mf alone at each corner. The datasheet also splits the ENC at tt by block (`make noise-breakdown`). The Verilog-A model gives the ENC against detector capacitance from 1 to 20 pF at tt and ss_hot, and the capacitance at which it reaches 250 e-, in doc/enc_cdet.md (`make enc-cdet`). Its linearity in 1 fC steps at tt is in doc/linearity.md (`make linearity-record`).

The tester trims at 27 C and 1.8 V and holds its codes at the corner's own supply and temperature. The datasheet's table of bench figures gives, for each corner and the mismatch seeds, the codes at which the searches end, the gain and peaking time at the mid codes before trim, and the trimmed figures at 27 C, under the commands and the commit of the runs that printed them. The test charge reads high before trim, because the input's wiring adds to Ctest, and at ff_hot the gain search ends at its lowest code.

The held gain falls as the temperature rises from 27 C to 85 C, and at ss_hot it leaves the gain row under mismatch. In the design review's run of `signoff sim signoff/topcsa.toml tester --corner ss_hot`, 5 of 10 seeds end under 9.7 mV/fC, down to 9.356 mV/fC. The gain_mismatch row draws its seeds at tt only, so the sign-off does not see this miss, which stays open in signoff/pending until it is met.

At the 100 fC full scale the detector gain follows C1's absolute value, so the peak of detector charge moves with the cap corner (the linearity bench's peak at 100 fC among the bench figures). Absolute gain for detector charge rests on the cap_mim_m3_1 tolerance of C1, while the trimmed gain of test charge rests on the ratio of Ctest to C1, which are made of one unit size. The tester returns vtp at 1 mV/us. The baseline's movement during that return, and the output's step when tp_en rises with vtp at rest, are among the bench figures too.

The crossings that the ranges allow (sf and fs at 27 C, ff at 1.71 V and 85 C, ss at 1.89 V and -40 C, and the passives against the transistors) are run outside CI by `make crossings`, with a run that moves vg1 by +/-50 mV, and recorded in doc/crossings.md. The PZ copy ratio over 100 seeds is recorded in doc/copy_ratio.md (`make copy-ratio`, on the CSA's schematic). The open items, with their figures and reasons, are in signoff/pending, which CI prints.

## Layout of the CSA

layout/csa.tcl draws the CSA in Magic from the kit's device generators, joined by straight wires in two bands of m2 tracks (`make layout` writes build/layout/csa.gds). The Cf, Ctest and Cpz units form one common-centroid MIM array of 23 by 19 units inside a ring of dummies. Mf and its 40 copies form one array of 5 rows of 9 units with Mf at the centre and dummies at the row ends, in one well tied to s. The input device has 291 interdigitated fingers with its gate strapped at both ends. The cell measures 680 by 309 um, the bounding box of build/layout/csa.gds as `make layout` draws it at commit 4782c68. doc/plots/csa_layout.png is generated from the built layout by `make layout-plot` (layout/plot.py).

## Building and running

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, OpenVAF, xschem, Magic, KLayout, Python 3 with numpy (and matplotlib for the plots), and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

Build the netlists and run the channel's pulse bench at tt:

```
python3 -m pip install numpy pytest && make pulse
```

Run the tests and the whole sign-off, as CI does (`.ci/run` runs the first command above, installs what the project uses, and then calls this):

```
make test
```

`.ci/run` prints its wall time at the end, and doc/ci_time.md records it for a clean clone with an empty HOME, before and after the nodesets. Every channel bench starts ngspice's operating point from the blocks' nodesets (spice/nodesets/, written by `make nodesets` from the operating point at ss_cold), so no run of `signoff run` needs gmin stepping (the block benches outside CI still do), and both configurations set reltol to 1e-4, so that Newton's method lands on the reset's operating point rather than near it. doc/ci_time.md gives each bench's share of CI's time, before and after these, and the row figures of both.

Other targets are `make noise-breakdown` (each element's share of the output noise, also above 1 MHz), `make trim-sweep` (gain and peaking time at all 64 codes), `make loop-steps` (small closed-loop steps at vo and v1), `make reset-device` (Mf's white noise against 2qI), `make sizing` (the inversion-coefficient choice of the CSA's input device), `make nodesets` (the blocks' nodesets from the operating point at ss_cold), `make copy-ratio` (100 seeds of the PZ copy ratio), `make crossings` (the crossing corners and the vg1 shift), `make model` (the Verilog-A model, which `make test` builds too), `make enc-cdet` and `make linearity-record` (the model's records), `make plots` (the datasheet's simulated plots), `make least-leakage` (start-up against the leakage) and `make datasheet-table` (the datasheet's results table and bench figures from the last `signoff run`). The design runs take `CORNER=ss_hot` for another corner.

## Instantiation

The channel is the subcircuit topcsa in spice/channel.spice, with this port order:

```
.subckt topcsa vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0
```

After `make netlist`, a deck includes two files of the project after the kit's models. spice/leaves.spice brings the leaf cells that xschem writes into build/xschem, and spice/channel.spice brings the PZ stage, the biquad, the output pole, the channel and the blocks' nodesets.

```
.include /path/to/topcsa/spice/leaves.spice
.include /path/to/topcsa/spice/channel.spice
```

Each netlist names the files it includes relative to its own folder, so the deck may sit in any folder and ngspice may run from any other. ngspice 45 looks for a relative include in the folder where it runs first, and then in the folder of the file that includes it. A file in the run folder with the name of one of ours (pzstage.spice, biquad.spice, outpole.spice, nodesets/csa.spice and the like) would therefore be read in its place, so such names should be kept out of the run folder.

ngspice 45 expands $PDK_ROOT in .include and .lib lines, and an unset variable stops the run with "Cannot read environmental variable PDK_ROOT". The run folder needs the kit's ngspice settings as its .spiceinit (a copy of $PDK_ROOT/sky130A/libs.tech/combined/spinit). The leaf netlists give a multi-finger device its total width, and without `ngbehavior=hsa` ngspice looks for a model bin of that whole width and stops at the CSA's input device with "could not find a valid modelname". We set `.option reltol=1e-4` in every deck, because at the default reltol the operating point can stop 0.5 mV short along the reset's slow mode. Every instance brings its blocks' nodesets, so the operating point converges without gmin stepping for two channels as for one (examples/two_channels.sp at tt).

examples/two_channels.sp puts two channels on one supply, each with its own detector (5 pF, 1 nA), its own 10 uA bias, trims at code 3 and a 2 pF load, and prints both baselines from an operating point. examples/pins.sp measures the load of the digital pins and the level of ibias on one channel. Both run from any folder:

```
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
ngspice -b /path/to/topcsa/examples/two_channels.sp
```

tests/test_example.py (`python3 -m pytest -q tests/test_example.py`) runs both from a scratch folder and checks that the operating point needed no stepping and that every figure lies in its band. The examples use the CSA's schematic, so their figures differ slightly from the benches' with the extracted CSA.

Each channel takes its own 10 uA at its ibias pin. A chip copies one reference current once for each channel, as the two ideal copies of examples/two_channels.sp do. Two ibias pins must not be tied together, because their input mirrors would then share the current by their mismatch.

| Pin | Direction | Level | Current and load |
|---|---|---|---|
| vdd | supply | 1.8 V (1.71 to 1.89 V) | 903 uA for each channel at tt (power bench, extracted CSA, as given above) |
| vss | supply | 0 V | the channel's return |
| in | analog input | rests at 966 mV at tt (examples/two_channels.sp, schematic CSA) | detector of 5 pF with 1 nA out of the pin, charge -1 to -100 fC |
| out | analog output | baseline 304.8 mV at tt, 327.3 mV at ff_hot (see below) | 10 mV/fC above the baseline, into a 2 pF load through RO (10.3 kohm at code 3) |
| ibias | analog input | 781 mV at tt, 755 to 813 mV over the corners (see below) | 10 uA into the pin from a current source |
| vtp | analog input | rests at vdd | a fall of 0.5 V injects 50 fC through Ctest (about 100 fF), and the return must be 1 mV/us or slower (datasheet) |
| tp_en | digital input | CMOS, 0 or vdd | 9.0 fF low, 5.6 fF high |
| gtrim2, gtrim1, gtrim0 | digital input | CMOS, 0 or vdd | 75 fF low, 198 fF high, each |
| ptrim2, ptrim1, ptrim0 | digital input | CMOS, 0 or vdd | 1326 fF low, 482 fF high, each |

The digital pins drive gates alone, with no pull resistor inside, so each must be driven and none may float. A floating trim bit leaves its switches partly on. A ptrim bit carries the most load because it drives five PMOS switches of 120 um width, one in each of R1, Ra, Rb, Rc and RO. The pin loads come from examples/pins.sp at tt, with 1 V of AC at 100 kHz on all seven pins at once and every pin low and then high. It runs the schematic netlists, so the wiring of tp_en inside the drawn CSA is not counted.

The out baseline is 304.8 mV at tt (`signoff sim signoff/topcsa.toml pulse --corner tt`, and 304.8 mV as well in examples/two_channels.sp) and 327.3 mV at ff_hot, the highest of the four corners (function_baseline, Results above). At 100 fC of detector charge the pulse peaks 937 mV above the baseline at tt, 798 mV at ss_hot and 1100 mV at ff_hot (detector_pulses bench at the trimmed codes, in the datasheet), so out spans about 0.3 to 1.43 V.

The ibias pin sits at one NMOS Vgs. It is 781 mV at tt, and over the four corners and supplies from 1.71 to 1.89 V it spans 755 mV (ff_hot) to 813 mV (ss_cold) (`signoff sim signoff/topcsa.toml bias_dc --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, figure ibias_v). A source fed from vdd must therefore hold its 10 uA with 0.9 V across it at worst (1.71 V less 813 mV). At tt the pin moves from 768 to 792 mV as the current goes from 9 to 11 uA (examples/pins.sp).

Only the CSA is drawn, and its layout (build/layout/csa.gds, from `make layout`) measures 680 by 309 um (see Layout of the CSA). The PZ stage, the biquad, the buffer, the output pole and the bias block are schematics, so the channel's own area is not known yet.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and their symbols |
| layout/ | the Magic script that draws the CSA, and the script that plots it |
| spice/ | stage and channel netlists above the leaves, and the blocks' nodesets (generated) |
| model/ | the Verilog-A model of the channel |
| benches/ | ngspice testbenches and the channel fixture (detector, pad, pins, load) |
| topcsa/ | Python: input sizing, shape factors, production tester, ENC, measurements, model fitting, records, datasheet tables and plots, nodesets, CI time record |
| signoff/ | configurations, the locked limits, pending list |
| crossings/ | the crossing corners and the vg1 shift run, outside CI |
| examples/ | decks that instantiate the channel from another folder, with two channels on one supply and with the pins' loads and levels |
| tests/ | pytest, with tests/cases for the inputs that the tests write and tests/faults for the planted faults |
| doc/ | datasheet, design review table, design notes, attempts, crossing, copy-ratio and model records, plots |
