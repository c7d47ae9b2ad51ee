# CSA output rest level (design review R12)

The review asked that vo's rest level not follow the input, which moves from 0.70 V (ss_cold) to 1.22 V (ff_hot) with the input device's Vsg. Three constraints meet at s, the follower's node that drives Mf, its copies and Cpz:

- s must rest at least 150 mV above the input, so that Mf is saturated.
- s at the 100 fC peak must stay under vdd less MPF's saturation voltage.
- s is one follower Vsg above vo, and that Vsg is smallest at ff_hot, where the input is highest.

With the follower's gain near 1 and a fixed vo, no common window remains unless the swing at vo is under about 0.15 V. Each attempt below was run on the CSA schematic with `signoff sim signoff/topcsa.toml csa_headroom --corner CORNER` at the four corners.

| Attempt | Change | vo at rest over the corners | Least margin |
|---|---|---|---|
| 1 | vgf from a replica of M1 less a resistor drop, holding s near vdd - 0.45 V, 40 uA follower | 0.546 to 1.184 V | MPC -167 mV and MPF -44 mV at the ff_hot peak |
| 2 | MPF widened, 80 uA follower | 0.471 to 1.085 V | MNC -30 mV at ss_hot |
| 3 | Cf of 10 units (0.2 V at 100 fC), MPC, MPB2 and RG resized | 0.533 to 1.171 V | every margin positive, least 14 mV (MPF at the ff_hot peak) |

The third attempt is the design. vo no longer tracks the input directly, but it still moves 0.64 V over the corners. The review item stays open on this point. Every saturation margin is positive at the four corners and at the crossings sf and fs at 27 C, ff at 1.71 V and 85 C, and ss at 1.89 V and -40 C. The passive crossings miss (`make crossings`, doc/crossings.md): MPF at the 100 fC peak by 7.8 mV with ss and the passives low at -40 C, and Mf at rest by 39 mV with ff and the passives high at 85 C. vgf is set by 2 uA through RG, a res_high_po, so its 0.46 V drop moves by 15% with the res corner while the input does not. A drop that tracks the input device rather than the resistor is the next step.
