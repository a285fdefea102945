CS current spread, attempt 1: long reference mirrors, a quiet servo and a 1/10 copy
====================================================================================

Circuit: the revision at commit 27bf73c. The reference mirrors run at L = 2 um (NMOS) and 1 um
(PMOS), the servo OTA has one 25 uA tail, no source degeneration and 2:1 output mirrors, and the servo's copy of M_CSN
is 1/10 (twelve 2 um fingers) over 9 units. The core runs at 1.20 mA (CG) and 4.68 mA (CS).

Runs, on the extracted core with its gate feeds:

- ``signoff sim signoff/iris_lna.toml op --corner C --samples 20`` at the five corners.
- ``signoff sim signoff/iris_lna.toml op --corner tt --samples 300`` for a better estimate of sigma.
- A DC-match run of our own at tt (a 5 mV gate offset on each MOS in turn, the change in I_CS
  weighted by the kit's sigma of that device's threshold), not committed.

- Sigma(I_CS)/I_CS at tt, the row's 20 samples: 4.46 %.
- The same, 300 samples: 3.76 %.
- The same, DC-match sum of the MOS alone: 3.63 %.
- Contributors (DC match): copy 2.72 %, servo 1.45 %, reference mirrors 1.12 %, VBCG diode 1.05 %, M_CSN 0.87 %, CG replica 0.76 %.
- I_CS, 20 samples, ss_cold and ff_hot: 3.965 to 4.718 mA, 4.652 to 5.435 mA (row 3.977 to 5.381).
- Op power at tt, 20 samples: at most 13.90 mW (row 14).

The copy alone is above the 2.5 % budget. The kit draws each device's threshold from 1/sqrt(WL) with
no term for position, and the copy must run at M_CSN's current density and length, so its sigma
falls only with the square root of its current.
