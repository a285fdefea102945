CS current spread, attempt 3: the VBCG diode at 1/5
===================================================

Circuit: commit 08eb420 (as in attempt 2) with the VBCG diode at 1/5 of M_CG (six 2 um fingers over 10 units) and its PMOS
mirror doubled (24 fingers, 240 uA), the copy back at 1/10. Not committed as a design.

Runs: ``signoff sim signoff/iris_lna.toml op --corner tt --samples 20`` and ``--samples 300``, on the
extracted core with its gate feeds.

- Sigma(I_CS)/I_CS at tt, the row's 20 samples: 3.14 %.
- The same, 300 samples: 3.59 %.
- Op power at tt, 20 samples and 300 samples: at most 13.66 mW and 14.26 mW.

The diode's share falls from 1.05 % to about 0.74 %, which moves the 300-sample figure by 0.1 %.
The 20-sample figure moves more because the added devices change every sample's draws. With the
copy, the CG replica and M_CSN, the budget of 2.5 % is out of reach within 14 mW, which the 0.12 mA
more of this attempt also strains.
