# Binding rows missed by the first cut

Three binding rows were missed by the first cut and are met by the second. Each figure is the worst over the four corners, or over the ten seeds at tt.

- The first cut's figures are those of the README's results at commit 15459f7, from `signoff sim signoff/topcsa.toml BENCH --corner CORNER` on the schematic netlists.
- The second cut's figures are those of the `signoff run signoff/topcsa.toml` in the clean-clone `.ci/run` that doc/ci_time.md records under After, with the CSA extracted from its layout. They were committed with that record in 172bde2.

| Row | Limit | First cut | Second cut | What changed |
|---|---|---|---|---|
| enc | at most 250 e- | 288.8 e- at ss_hot (the kit's half shot noise of Mf uncorrected) | 205.3 e- at ss_hot, with the reset's missing shot noise added | output pole after the buffer's gain, lower-impedance biquad, slower PZ pole, degenerated sink, quieter bias lines |
| undershoot | at most 1% | 1.41% at ff_hot, mid codes | 0.0015% at ss_cold, trimmed codes | Cpz driven from the follower node s, so the input holds during the reset |
| undershoot_mismatch | at most 1% | 1.18% at tt | 0.0006% at tt, seed 3 | Mf and its copies as regular-Vt units of 120 um2, with the copy ratio's spread over 100 seeds in the record of the PZ copy ratio (`make copy-ratio`, schematic) |

Between the two, the measurement changed as well. Undershoot and linearity now run at the trimmed codes, and the noise bench adds the reset's missing shot noise, so the two columns are not measured alike.
