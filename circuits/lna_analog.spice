* lna_analog: core, replica-bias loop and bias, with estimated wire loads

.subckt lna_analog VDDA VSS RFIN OUTP OUTN IREF PD_IN CS_PD_IN FC_IN

xbias VDDA VSS IREF PD_IN CS_PD_IN FC_IN VBCG VBN VBP0 VTAIL PD PDB FC FCB lna_bias
xcmfb VDDA VSS VBCG VBN VTAIL VBP0 PD PDB FC FCB VBP VBP lna_cmfb
xcore VDDA VSS RFIN OUTP OUTN VBCG VBN VBP FC FCB lna_core

* estimated wire loads, from the planned floorplan
CWRFIN RFIN VSS 40f
CWOUTP OUTP VSS 30f
CWOUTN OUTN VSS 30f
CWVBCG VBCG VSS 20f
CWVBN VBN VSS 20f
CWVBP VBP VSS 20f
CWVBP0 VBP0 VSS 10f
CWFC FC VSS 15f
CWFCB FCB VSS 15f
CWPD PD VSS 15f
CWPDB PDB VSS 15f

.ends lna_analog
