CS current with mismatch, attempt 4: the NMOS reference pair at L = 4 um
========================================================================

Circuit: commit 98c1e8f with XMREF and XMNPR at w = 20, l = 4 um in place of w = 10, l = 2 um, so
that the pair's VDS difference, which grows with VDDA, moves its current less. Not committed as a
design.

Runs: ``signoff sim signoff/iris_lna.toml op --corner C --samples 20`` at tt, ss_cold and ff_hot,
on the extracted core with its gate feeds.

- I_CS at tt: 4.701 mA (4.679 mA in the design).
- I_CS, 20 samples, ss_cold and ff_hot: 4.011 to 4.814 mA, 4.636 to 5.465 mA (row 3.977 to 5.381).
- Sigma(I_CS)/I_CS at tt, 20 samples: 4.79 %.
- Op power at tt, 20 samples: up to 14.02 mW, one sample over 14.

A run of our own with VDDA stepped at tt had shown the pair's share of I_CG's rise from 1.62 to
1.98 V falling from 3.3 % to 2.3 %, out of 8.7 %. The ss_cold sample comes inside the row, the
ff_hot sample stays 1.6 % above it, and the slightly larger current breaks the power row with
mismatch. Most of the rise is M_CG's own VDS and the PMOS mirror, which this pair does not reach.
