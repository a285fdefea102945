* lna_analog: core, replica-bias loop and bias, with estimated wire loads

.subckt lna_analog VDDA VSS RFIN OUTP OUTN IREF PD_IN CSP_PD_IN CSN_PD_IN FC_IN TIE_IN TRIM_IN VDDCS VSSCS VDDCG

xbias VDDA VSS IREF PD_IN CSP_PD_IN CSN_PD_IN FC_IN TIE_IN TRIM_IN VBCG VBN VBN VBP0 VTAIL VCMT VCMH PD PDB FC FCB TIE TIEB TH THB lna_bias
xcmfb VDDA VSS VBCG VBN VTAIL VBP0 PD PDB FC FCB TH THB OUTN VBP S S VCMT VCMH lna_cmfb
xcore VDDA VSS RFIN OUTP OUTN VBCG VBN VBP TIE TIEB TH THB VDDCS VSSCS VDDCG lna_core

* estimated wire loads between the blocks, from the planned floorplan; the
* core's own wiring comes from its extracted layout
CWVBCG VBCG VSS 20f
CWVBN VBN VSS 20f
CWVBP VBP VSS 20f
CWVBP0 VBP0 VSS 10f
CWFC FC VSS 15f
CWFCB FCB VSS 15f
CWTIE TIE VSS 15f
CWTIEB TIEB VSS 15f
CWTH TH VSS 15f
CWTHB THB VSS 15f
CWPD PD VSS 15f
CWPDB PDB VSS 15f

.ends lna_analog
