CS current spread, attempt 2: the servo's copy at 1/5
=====================================================

Circuit: commit 08eb420, which differs from attempt 1 only in the servo's series unit on C_VBN (no DC
figure moves), with the copy at 1/5 (24 fingers, 1.0 mA) over 4.5 units (four strings of 18).
Not committed as a design, since it breaks the power budget.

Runs: ``signoff sim signoff/iris_lna.toml op --corner C --samples 20`` at tt, ss_cold and ff_hot,
and ``--samples 300`` at tt, on the extracted core with its gate feeds.

- Sigma(I_CS)/I_CS at tt, the row's 20 samples: 3.63 %.
- The same, 300 samples: 3.06 %.
- I_CS, 20 samples, ss_cold and ff_hot: 3.957 to 4.635 mA, 4.681 to 5.415 mA (row 3.977 to 5.381).
- Op power at tt, 20 samples: up to 14.66 mW, 9 samples over 14.

Doubling the copy takes its share from 2.72 % to 1.92 %, and the rest (servo, reference mirrors,
VBCG diode, M_CSN itself, CG replica and resistors) still leaves about 2.5 %. The extra 0.47 mA breaks the 14 mW
row.
