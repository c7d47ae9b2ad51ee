# CSA output rest level (design review R12)

The review asked that vo's rest level not follow the input, which moves with the input device's Vsg from ss_cold to ff_hot. Three constraints meet at s, the follower's node that drives Mf, its copies and Cpz:

- s must rest at least 150 mV above the input, so that Mf is saturated.
- s at the 100 fC peak must stay under vdd less MPF's saturation voltage.
- s is one follower Vsg above vo, and that Vsg is smallest at ff_hot, where the input is highest.

With the follower's gain near 1 and a fixed vo, no common window remains unless the swing at vo is under about 0.15 V.

## Attempts

Each attempt was run on the CSA schematic with the csa_headroom bench at the four corners. The first two were run on working trees that were not kept, so their figures are not repeated here.

| Attempt | Change | Result |
|---|---|---|
| 1 | vgf from a replica of M1 less a resistor drop, holding s near vdd - 0.45 V, 40 uA follower | MPC and MPF out of saturation at the ff_hot peak |
| 2 | MPF widened, 80 uA follower | MNC out of saturation at ss_hot |
| 3 | Cf of 10 units (0.2 V at 100 fC), MPC, MPB2 and RG resized | every margin positive |

## Design

The third attempt is the design, with the cascode bias of the record of the held gain at the low supply (doc/attempts/held_gain_low_supply.md). `signoff sim signoff/topcsa.toml csa_headroom --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic` at commit 01d19b1 gives these figures (in_rest, vo_rest and sat_margin_min_mv in each run's run.log).

| Corner | Input at rest (V) | vo at rest (V) | Least saturation margin (mV) |
|---|---|---|---|
| tt | 0.967 | 0.844 | 39.6 (MN1 at rest) |
| ss_cold | 0.699 | 0.533 | 32.9 (MN1 at rest) |
| ss_hot | 0.972 | 0.693 | 37.0 (MN1 at rest) |
| ff_hot | 1.216 | 1.172 | 14.6 (MPF at the peak) |

vo no longer tracks the input directly, but it still moves by more than half a volt over the corners, and the review item stays open on this point. Every saturation margin is positive at the four corners. The crossing record (`make crossings`) adds the crossings sf and fs at 27 C, ff at 1.71 V and 85 C, and ss at 1.89 V and -40 C, where every margin is positive too, and two passive crossings that miss: MPF at the 100 fC peak with ss and the passives low at -40 C, and Mf at rest with ff and the passives high at 85 C. vgf is set by 2 uA through RG, a res_high_po, so its drop moves with the res corner while the input does not. A drop that tracks the input device rather than the resistor is the next step.
