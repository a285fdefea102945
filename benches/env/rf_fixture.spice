* RF test fixture: 50 ohm source resistance, DC block at its largest
* allowed value, 1 nH bond wire with Q = 20 at 1 GHz, pad, and the
* mixer-input model on each output
.subckt rf_fixture SRC BRD RFIN OUTP OUTN
RSRC SRC BRD 50
CBLK BRD BW 100p
LBW BW BWR 1n
RBW BWR RFIN 0.314
CPAD RFIN 0 100f
CMP OUTP MP 2p
CMPL MP 0 150f
RMP MP 0 2k
CMN OUTN MN 2p
CMNL MN 0 150f
RMN MN 0 2k
.ends rf_fixture
