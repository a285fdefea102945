* lna_bias: reference mirrors, bias diodes and control inverters

.subckt lna_bias VDDA VSS IREF PD_IN CSP_PD_IN CSN_PD_IN FC_IN TIE_IN TRIM_IN VBCG VBN VBP0 VTAIL PD PDB FC FCB TIE TIEB TH THB

* control inverters on VDDA
XIPDBN PDB PD_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPDBP PDB PD_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPDN PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPDP PD PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICSPBN CSPPDB CSP_PD_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICSPBP CSPPDB CSP_PD_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICSNBN CSNPDB CSN_PD_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICSNBP CSNPDB CSN_PD_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICSNN CSNPD CSNPDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICSNP CSNPD CSNPDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* FCB, TIEB, TH and THB drive 10 um or larger gates, so those pairs are
* twice the size
XIFCBN FCB FC_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIFCBP FCB FC_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIFCN FC FCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIFCP FC FCB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XITIEBN TIEB TIE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XITIEBP TIEB TIE_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XITIEN TIE TIEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XITIEP TIE TIEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XITHBN THB TRIM_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XITHBP THB TRIM_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XITHN TH THB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XITHP TH THB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode, 50 uA from the IREF pin
* L = 0.5 um in every mirror for output resistance and matching
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS reference, 1:1
XMNPR VPREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPREF VPREF VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBCG: 1/10 copy of M_CG over ten R_SRC units, 150 uA
XMPCG VBCG VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMCGR VBCG VBCG NCGS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
XRS1 NCGS NS1 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS2 NS1 NS2 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS3 NS2 NS3 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS4 NS3 NS4 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS5 NS4 NS5 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS6 NS5 NS6 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS7 NS6 NS7 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS8 NS7 NS8 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS9 NS8 NS9 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS10 NS9 VSS VSS sky130_fd_pr__res_high_po_5p73 l=3.5

* VBN: 1/10 copy of M_CSN at 375 uA; the core runs near 12x by its higher VDS
XMPBN VBN VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMNBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=2
+ ad=3.63 as=7.25 pd=13.08 ps=26.16
* 4 pF slows VBN's rise, so the NMOS current arrives gently on the tied
* outputs, which the PMOS line has already lifted
XCVBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* VBP0: 1/5 copy of M_CSP at 700 uA, the open-loop preset. It follows IREF
* while the CS current does not, so it sits 50 to 80 mV above the loop's
* VBP at tt and ss_cold, and the loop takes that up once fc falls. The 1/5
* scale is for speed: this sink alone pulls VBP and C_CC down from VDDA.
XMNBP VBP0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=4
+ ad=10.15 as=15.23 pd=36.16 ps=54.24
XMPBP VBP0 VBP0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=6
+ ad=13.05 as=17.4 pd=46.74 ps=62.32

* VTAIL: own diode, keeps pin noise off the OTA tail, 50 uA
XMPT VTAIL VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNT VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down clamps
XSREF IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCG VBCG PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST VTAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPR VPREF PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The CS lines follow CSP_PD and CSN_PD, which the sequencer holds high in
* power-down and for the first charge cycles, and releases the PMOS line one
* cycle before the NMOS line. The tied outputs then rise toward VDDA and come
* down to their level as the NMOS current arrives, rather than fall to
* 0.4 V while the NMOS line wins the race. Both clamps hold against their
* running diode currents, 375 and 700 uA.
XSBN VBN CSNPD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBP VBP0 CSPPDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lna_bias
