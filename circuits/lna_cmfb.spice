* lna_cmfb: replica-bias loop for the OUTN common mode

.subckt lna_cmfb VDDA VSS VBCG VBN VTAIL VBP0 PD PDB FC FCB VBP VBPR

* CG replica, 1/5 of the core with five unit resistors each side
* its drain VCMT is the DC level of OUTP and only feeds the OTA gate
* 1/5 rather than 1/10 halves the replica's share of the OUTN offset
XMCGR VCMT VBCG NRS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2
+ ad=2.18 as=4.35 pd=15.58 ps=16.16
XRC1 VDDA NC1 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
XRC2 NC1 NC2 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
XRC3 NC2 NC3 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
XRC4 NC3 NC4 VSS sky130_fd_pr__res_high_po_5p73 l=4.55
XRC5 NC4 VCMT VSS sky130_fd_pr__res_high_po_5p73 l=4.55
XRS1 NRS NS1 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS2 NS1 NS2 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS3 NS2 NS3 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS4 NS3 NS4 VSS sky130_fd_pr__res_high_po_5p73 l=3.5
XRS5 NS4 VSS VSS sky130_fd_pr__res_high_po_5p73 l=3.5

* CS replica, 1/5 of M_CSN and M_CSP at the core's VDS
* VBPR is joined to VBP one level up; it is a port of its own so that
* the loop bench can open the loop there
XMNR VCSR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=21.16 ps=31.74
XMPR VCSR VBPR VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4
+ ad=8.7 as=13.05 pd=31.16 ps=46.74

* five-transistor OTA, VCSR on the diode side so that VBP rises with VCSR
* the pair runs near weak inversion to keep its tail low and M2 saturated
XM1 NDIO VCSR NTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 VBP VCMT NTAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide loads keep VSG near 0.8 V, so M1 keeps its VDS with VCSR high
XM3 NDIO NDIO VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=13.16 ps=26.32
XM4 VBP NDIO VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=13.16 ps=26.32
* 40 uA against the 50 uA VTAIL diode
XM5 NTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole, referred to VDDA like the PMOS gates
XCC VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset to VBP0 while charging, and VBP to VDDA in power-down
XSPN VBP FC VBP0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPP VBP FCB VBP0 VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPD VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_cmfb
