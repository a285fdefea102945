* wire loads of lna_analog, for decks that instantiate its blocks one by one
CWVBCG vbcg 0 20f
CWVBN vbn 0 20f
CWVBP vbp 0 20f
CWVBP0 vbp0 0 10f
CWFC fc 0 15f
CWFCB fcb 0 15f
CWTIE tie 0 15f
CWTIEB tieb 0 15f
CWTH th 0 15f
CWTHB thb 0 15f
CWPD pd 0 15f
CWPDB pdb 0 15f
