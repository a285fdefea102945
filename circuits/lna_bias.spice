* lna_bias: reference mirrors, bias diodes and control inverters

.subckt lna_bias VDDA VSS IREF PD_IN CSP_PD_IN CSN_PD_IN FC_IN TIE_IN TRIM_IN VBCG VBN VBNC VBP0 VTAIL VCMT VCMH PD PDB FC FCB TIE TIEB TH THB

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

* reference mirrors
* Long devices for matching: at L = 0.5 um the four reference devices gave
* the CS current 3.4 percent of spread with mismatch, and their VDS
* difference moved it with the supply. L stays at 2 and 1 um, because
* VPREF and VBCG must come up within the charge cycles (at L = 2 um on the
* PMOS side VPREF took 200 ns).
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNPR VPREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS reference, five 8 um fingers, 50 uA
XMPREF VPREF VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5
+ ad=6.96 as=6.96 pd=25.74 ps=25.74

* VBCG: 1/10 copy of M_CG, three of its 2 um fingers, over twenty R_SRC units
* 2.4:1 runs the core at 1.20 mA. That is 7 percent below the 1.29 mA of
* the revision before, and with I_CS following it pays for the 1/10 servo
* copy within the 14 mW budget.
XMPCG VBCG VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12
+ ad=13.92 as=16.24 pd=51.48 ps=60.06
XMCGR VBCG VBCG NCGS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=5.16 ps=5.16
XRS1 NCGS NS1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS2 NS1 NS2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS3 NS2 NS3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS4 NS3 NS4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS5 NS4 NS5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS6 NS5 NS6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS7 NS6 NS7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS8 NS7 NS8 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS9 NS8 NS9 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS10 NS9 NS10 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS11 NS10 NS11 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS12 NS11 NS12 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS13 NS12 NS13 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS14 NS13 NS14 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS15 NS14 NS15 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS16 NS15 NS16 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS17 NS16 NS17 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS18 NS17 NS18 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS19 NS18 NS19 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRS20 NS19 VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.9

* VBN: 1/10 copy of M_CSN, twelve of its 2 um fingers, with its drain held
* at the OUTP level
* The servo sets VBN so that SENSE equals VCMT. The copy then runs at the
* core's VDS and carries (VDDA - VCMT)/9 units, which is 17.5/9 of I_CG/5,
* so I_CS = 3.89 I_CG from unit ratios alone, whatever the mirror's VDS
* dependence at L = 0.15 um. Two strings of 18 units make the 9, so that
* the balance can be set in steps of about 0.06 dB.
XMCSR SENSE VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12
+ ad=3.48 as=4.06 pd=15.48 ps=18.06
XRX1 VDDA NX1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX2 NX1 NX2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX3 NX2 NX3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX4 NX3 NX4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX5 NX4 NX5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX6 NX5 NX6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX7 NX6 NX7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX8 NX7 NX8 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX9 NX8 NX9 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX10 NX9 NX10 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX11 NX10 NX11 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX12 NX11 NX12 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX13 NX12 NX13 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX14 NX13 NX14 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX15 NX14 NX15 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX16 NX15 NX16 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX17 NX16 NX17 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRX18 NX17 SENSE VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY1 VDDA NY1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY2 NY1 NY2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY3 NY2 NY3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY4 NY3 NY4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY5 NY4 NY5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY6 NY5 NY6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY7 NY6 NY7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY8 NY7 NY8 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY9 NY8 NY9 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY10 NY9 NY10 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY11 NY10 NY11 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY12 NY11 NY12 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY13 NY12 NY13 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY14 NY13 NY14 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY15 NY14 NY15 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY16 NY15 NY16 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY17 NY16 NY17 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRY18 NY17 SENSE VSS sky130_fd_pr__res_high_po_5p73 l=0.9

* servo amplifier
* Symmetrical OTA with its output on VBN, so C_VBN is the dominant pole. The
* inputs sit at 1.0 to 1.4 V and VBN at 0.7 to 0.85 V, so the pair is low-Vt
* NMOS with low-Vt PMOS loads, and the output swings below the pair's sources.
* One 25 uA tail and no degeneration, because a tail mismatch across a source
* resistor was an offset of its own. The pair is long and wide for its offset.
* The loads and 2:1 output mirrors stay at L = 0.5 um, so that their poles
* sit above the crossing (56 to 117 MHz).
XMT NT VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSA NDA VCMT NT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=10.58 ps=21.16
XMSB NDB SENSE NT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=10.58 ps=21.16
XMLA NDA NDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB NDB NDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOA NMD NDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=9.16
XMOB VBN NDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=9.16
XMND NMD NMD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO VBN NMD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 pF slows VBN's rise, so the NMOS current arrives gently on the tied
* outputs, which the PMOS line has already lifted. One unit in series puts
* a zero near 300 MHz: without it the margin was 64 degrees at ff_cold, and
* 1:1 mirrors in its place left VBN too slow to settle before READY at
* ss_cold.
XCVBN NCV VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRCV VBN NCV VSS sky130_fd_pr__res_high_po_5p73 l=0.9

* wake-up bias
* VWAKE is a diode of its own at the VTAIL current while FC is high and VSS
* after, so the slew helper and the VBP0 sink draw nothing once the loop has
* taken over. Passing VTAIL through a switch instead left VWAKE 0.1 V short
* at ss_cold, and the preset too weak.
XMPW NWP VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5
+ ad=6.96 as=6.96 pd=25.74 ps=25.74
XSWP VWAKE FCB NWP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNW VWAKE VWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XSWC VWAKE FCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* slew helper
* The OTA alone slews VBN at 12.5 uA, far too slowly for the charge cycles.
* This comparator adds 10 x 34 uA while SENSE is above VCMH, the replica's
* half tap, that is while the copy carries less than half its current. Its
* tails sit on VWAKE, so it is off once FC falls.
* Low-Vt followers take both inputs down by a VGS, because with SENSE at VDDA
* the pair's drain would otherwise sit above its load's reach at ss_cold.
* The sensing device is a quarter of the tap's for about 50 mV more offset,
* which keeps the helper's leakage into VBN low until FC falls.
* S_H keeps the helper off VBN until the NMOS line is released, and so off
* the NMOS clamp in power-down. An NMOS switch, since a PMOS one at VBN's
* level is off at ss_cold.
XMFT VDDA VCMH NFT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS VDDA SENSE NFS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTFT NFT VWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTFS NFS VWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH NHS VWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHA VDDA NFT NHS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHB NHD NFS NHS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMLH NHD NHD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOH NHP NHD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSH NHP CSNPDB VBN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBP0: 1/5 copy of M_CSP at 1.0 mA, the open-loop preset, on VWAKE so it
* runs only while FC is high. That is a little over a fifth of the CS
* current at ss_cold, so VBP0 sits near the loop's VBP and the trim has
* little left to take up once FC falls. At 700 uA it sat 90 mV high, and
* with the 1/20 replica the slower loop then settled the CS current after
* READY; at 900 uA the wider S_BN brought that back at ss_cold. The 1/5
* scale is for speed: this sink alone pulls VBP and C_CC down from VDDA.
XMNBP VBP0 VWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=6
+ ad=14.5 as=19.3333 pd=51.74 ps=68.9867
XMPBP VBP0 VBP0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=44
+ ad=12.76 as=13.34 pd=56.76 ps=59.34

* VTAIL: own diode, keeps pin noise off the OTA tails, 50 uA
XMPT VTAIL VPREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5
+ ad=6.96 as=6.96 pd=25.74 ps=25.74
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
* 0.4 V while the NMOS line wins the race. The NMOS clamp holds against the
* servo and its helper, and the PMOS clamp against its running 1 mA diode.
XSBN VBN CSNPD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBP VBP0 CSPPDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lna_bias
