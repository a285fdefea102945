* lna_cmfb: replica-bias loop for the OUTN common mode

.subckt lna_cmfb VDDA VSS VBCG VBN VTAIL VBP0 PD PDB FC FCB TH THB OUTN VBP S SG VCMT VCMH

* CG replica, 1/5 of the core
* its drain VCMT is the DC level of OUTP and only feeds the OTA gate
* 1/5 rather than 1/10, for a smaller share of the OUTN offset
XMCGR VCMT VBCG NRS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6
+ ad=1.74 as=2.32 pd=7.74 ps=10.32
* Both resistors are five times the core's, from its unit (res_high_po_5p73
* at l = 0.9), so that contact and body keep the core's ratio at every corner.
* drain, 17.5 units
XRC1 VDDA NC1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC2 NC1 NC2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC3 NC2 NC3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC4 NC3 NC4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC5 NC4 NC5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC6 NC5 NC6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC7 NC6 NC7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC8 NC7 NC8 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC9 NC8 VCMH VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC10 VCMH NC10 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC11 NC10 NC11 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC12 NC11 NC12 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC13 NC12 NC13 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC14 NC13 NC14 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC15 NC14 NC15 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC16 NC15 NC16 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC17 NC16 NC17 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC18 NC17 VCMT VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRC19 NC17 VCMT VSS sky130_fd_pr__res_high_po_5p73 l=0.9
* source, 10 units
XRS1 NRS NS1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS2 NS1 NS2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS3 NS2 NS3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS4 NS3 NS4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS5 NS4 NS5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS6 NS5 NS6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS7 NS6 NS7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS8 NS7 NS8 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS9 NS8 NS9 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS10 NS9 VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.9

* CS replica, 1/20 of M_CSN and M_CSP at the core's VDS, with the core's
* finger widths, because the kit's models are binned by width
XMNR VCSR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6
+ ad=1.74 as=2.32 pd=7.74 ps=10.32
XMPR VCSR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=11
+ ad=3.48 as=3.48 pd=15.48 ps=15.48

* core trim path
* S follows VCSR above 1/(2 pi R_F C_F), near 1.6 MHz, and OUTN at DC, so
* the replica sets the loop's speed and the core its level. S and SG are
* joined one level up; the loop bench opens the loop between them.
XRF S OUTN VSS sky130_fd_pr__res_high_po_0p35 l=92
XCF S VCSR sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* While TH is high the follower gate G senses VCSR alone and S_F holds S
* on OUTN, so once the replica loop has settled C_F holds the replica's
* offset from the core. TH then hands G over to S, which
* starts on OUTN's own level, so the trim starts with only what OUTN has
* left to settle.
* Low-Vt devices in S_F, S_R and S_G: near 1 V at ss, -40 C a standard-Vt
* pair is off, since Vtn + |Vtp| with body effect exceeds the 1.62 V supply.
* Each PMOS keeps near 0.28 V of overdrive there, at the kit's 0.35 um
* minimum length for low Vt.
* S_F 10 and 20 um, so that S follows OUTN within a few ns at ss_cold,
* where only its PMOS conducts near 1 V
XSFN S TH OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSFP S THB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSRN G TH VCSR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRP G THB VCSR VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S_G sits in the loop's fast path, 1.4 kohm at ss_cold, which with the
* follower gate still leaves its pole above 500 MHz. It is small because the
* channel charge its PMOS draws as the trim takes over comes off S: at 20 and
* 40 um that stepped S down 50 mV at ff_hot and the trim took 300 ns to
* recover, while at 5 and 10 um the step stays within 5 mV at every corner.
XSGN G THB SG VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSGP G TH SG VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level shift: NMOS followers take both inputs down by a VGS
* VBP must reach 0.49 V at ss, -40 C and low resistance, while VCMT is
* 1.13 V there, so no NMOS-input pair fits between them. The followers
* are large and run into matched resistors rather than current sinks,
* because any mismatch here is an OTA offset and moves OUTN with it.
* At W/L = 1 and 7 to 20 uA they drop 0.84 to 1.01 V, which takes the
* pair's tail node down and keeps M5 out of triode.
XMF1 VDDA G NSP VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF2 VDDA VCMT NSM VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 19 kohm, 7 to 20 uA over the corners; opened in power-down
XRF1 NSP NRF1 VSS sky130_fd_pr__res_high_po_0p35 l=18
XRF2 NSM NRF2 VSS sky130_fd_pr__res_high_po_0p35 l=18
XSF1 NRF1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSF2 NRF2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* five-transistor OTA, PMOS pair, shifted S on the diode side so that
* VBP rises with S
XM1 NDIO NSP NTAIL VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
XM2 VBP NSM NTAIL VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74
* L = 8 um, because VBP sits up to 0.42 V from NDIO and the mirror's output
* conductance turns that into offset, 11 mV on OUTN at ff_hot with
* L = 2 um against 6 mV here
XM3 NDIO NDIO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=21.16
XM4 VBP NDIO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=21.16
* tail mirrored from VTAIL through a PMOS diode, 40 uA by size and 28 to
* 40 uA over the corners
* The tail node sits at OUTN - VGS(follower) + VSG(pair), which leaves M5
* only 0.17 V at ss, -40 C and low resistance, so M5 and its diode are wide
* for a VDSAT of 75 to 105 mV.
XM5 NTAIL VTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=41.16 ps=61.74
XMTP VTP VTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2
+ ad=5.8 as=11.6 pd=20.58 ps=41.16
XMTN VTP VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTP VTP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, referred to VDDA like the PMOS gates; 3 pF, because
* the VBP0 sink must also pull it down at wake-up
XCC VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* preset to VBP0 while charging, and VBP to VDDA in power-down
XSPN VBP FC VBP0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSPP VBP FCB VBP0 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSPD VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_cmfb
