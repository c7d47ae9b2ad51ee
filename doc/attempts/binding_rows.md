# Binding rows missed by the first cut

Three binding rows were missed by the first cut and are met by the second. Each figure is the worst over the four corners (or the ten seeds at tt) from `signoff run signoff/topcsa.toml`, the first cut's on the schematic netlists and the second cut's with the CSA extracted from its layout.

| Row | Limit | First cut | Second cut | What changed |
|---|---|---|---|---|
| enc | at most 250 e- | 288.8 e- at ss_hot (the kit's half shot noise of Mf uncorrected) | 204.7 e- at ss_hot, with the reset's missing shot noise added (200.0 e- with the CSA's schematic) | output pole after the buffer's gain, lower-impedance biquad, slower PZ pole, degenerated sink, quieter bias lines |
| undershoot | at most 1% | 1.41% at ff_hot, mid codes | 0.0015% at ss_cold, trimmed codes (0.18% with the CSA's schematic) | Cpz driven from the follower node s, so the input holds during the reset |
| undershoot_mismatch | at most 1% | 1.18% at tt, seed 5 | 0 in every seed (0.14% with the CSA's schematic) | Mf and its copies as regular-Vt units of 120 um2, copy-ratio sigma 1.03% over 100 seeds (`make copy-ratio`, schematic) |

Between the two, the measurement changed as well: undershoot and linearity now run at the trimmed codes, and the noise bench adds the reset's missing shot noise. At the mid codes the first cut's tt undershoot was 0.65%, and the second cut's is 0.04% with the CSA's schematic (undershoot bench at tt).
