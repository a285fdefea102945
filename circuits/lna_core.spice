* lna_core: CG/CS noise-cancelling balun core

* The CS pair has its own source pins, VDDCS and VSSCS, and R_CG its own top
* pin, VDDCG, which lna_analog ties to the rails. Benches feed them through
* ammeters, because the extracted core has no device names to probe.
.subckt lna_core VDDA VSS RFIN OUTP OUTN VBCG VBN VBP TIE TIEB TH THB VDDCS VSSCS VDDCG

* common-gate stage
* 60 um at 1.45 mA: gm+gmb with R_SRC makes 50 ohm (S11 -11.5 dB at tt).
* At 75 um the device ran at less overdrive than the CS pair, and its gm
* rose faster at cold: the nominal gain imbalance reached 2.0 dB at ff,
* -40 C with low passives, 1.0 dB at 60 um. 50 um gained nothing more
* and cost noise (balance, ac and noise benches on the schematic).
* Thirty 2 um fingers in one row: at L = 0.15 um each finger is contacted
* at one end only, and these give 12.5 ohm of gate resistance where ten of
* 6 um gave 79 ohm.
XMCG OUTP VBCG RFIN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30
+ ad=8.7 as=9.28 pd=38.7 ps=41.28
* Every resistor whose ratio sets the bias or the balance is built from one
* unit, res_high_po_5p73 at l = 0.9 (124 ohm at tt), because the kit adds
* about 73 ohm of contact with no temperature coefficient to each segment.
* R_CG, 3.5 units (434 ohm), near 0.65 V drop: OUTN sits at the same level,
* so M_CSP keeps 0.5 V of |VDS| at ss, and gain and noise favour a large R_CG
XRCG1 VDDCG NCG1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRCG2 NCG1 NCG2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRCG3 NCG2 NCG3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRCG4 NCG3 OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRCG5 NCG3 OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.9
* R_SRC, 2 units (248 ohm), keeps RFIN near 0.37 V, so VBCG clears VDDA
* by 0.25 V at ss_cold
XRSRC1 RFIN NSRC VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSRC2 NSRC VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.9
* OUTN trim, 460 fF: this pole on the low-impedance OUTN gives the CS path
* OUTP's lag. It moves the CS phase at ss, 85 C more than at ff, -40 C, so
* its size splits the phase error between those two
XCTRIM OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* gate bypass, 3.2 pF against the 600 ohm bias diode
XCBG VBCG VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* complementary common-source stage
* 5.0 mA shared at tt; the CS pair is the largest noise source, so it
* takes the current that the power row leaves.
* 120 fingers of 2 um in five rows: 3.1 ohm of gate resistance in the
* fingers, where twenty of 12.5 um gave 74 ohm. 240 um rather than 250, so
* that the servo's copy in lna_bias, six of these fingers, is exactly 1/20.
XMCSN OUTN GN VSSCS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120
+ ad=34.8 as=37.7 pd=154.8 ps=167.7
* 440 um: a wide PMOS adds gm at the same current, and the input
* capacitance of a wider one costs more S11 at 2 GHz than it saves noise.
* 220 fingers of 2 um in five rows of 44, 1.9 ohm of gate resistance in
* the fingers where thirty of 15 um gave 58 ohm. An even row ends on a
* source, so the end dummies sit on VDDCS rather than OUTN.
XMCSP OUTN GP VDDCS VDDA sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=220
+ ad=63.8 as=66.7 pd=283.8 ps=296.7
* several times each gate with Miller, for little coupling loss
XCCN GN RFIN sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCCP GP RFIN sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 5 and 3 kohm: the gate RCs settle in about 15 ns after fast charge,
* and each gives under 1% of the output noise at 1 GHz
XRBN VBN GN VSS sky130_fd_pr__res_high_po_1p41 l=20
XRBP VBP GP VSS sky130_fd_pr__res_high_po_1p41 l=12

* CS load, returned through C_CS
* one unit, 124 ohm, sets A_CS equal to the CG gain with the devices'
* output resistance, for balance and cancellation
XRCS OUTN NCS VSS sky130_fd_pr__res_high_po_5p73 l=0.9
* 20 pF, 20 ohm at 0.4 GHz
XCCS NCS VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* fast-charge switches
* S_BN and S_BP short the gate resistors while charging and until the trim
* takes over, so the gates follow the lines as they come up, and the loop
* settles with C_CP on VBP directly rather than behind R_BP. They cannot
* hold a gate that RFIN pushes past its line, so the sequencer keeps the
* CS lines down until RFIN has settled.
* S_BP is 5 um, because the channel charge that a switch leaves on its
* gate line as the trim takes over is a current step, 5% for a 10 um S_BN
* S_BN is a transmission gate of low-Vt devices. VBN sits near 0.87 V at
* ss, -40 C, where a standard-Vt NMOS had no overdrive and GN lagged VBN by
* 3 mV at the trim hand-over, 40 mV on OUTN that settled after READY. The
* low-Vt NMOS is still at threshold there, so the PMOS carries the switch.
* The op bench prints its overdrive and on-resistance in the charge state.
* The PMOS is 30 um in six 5 um fingers. Its conductance falls only 1.5
* times from tt to ss, -40 C, so Ron there is about 0.9 kohm, a sixth of
* R_BN, where the 4 um pair gave 5.7 kohm.
* The NMOS is 5 um at L = 0.5 um. A long channel holds more charge for
* the same conductance, so it cancels the PMOS's channel charge at tt
* (about 0.3 mV left on GN) while carrying under half of the tt
* conductance. Ron at ss, -40 C is then 2.2 times the tt figure, against
* 12 times for the 4 um pair at L = 0.15 um.
* THB rises about 0.25 ns before TH falls, so the PMOS's charge reaches GN
* first. The CS current spikes for about 0.2 ns at the hand-over, 9% at
* ff, 85 C, and the wake bench reads its settling at that edge. The pair
* also loads GN a little more, 0.02 dB of CS gain.
XSBN VBN TH GN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XSBNP VBN THB GN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
* S_BP is a transmission gate, because GP comes down from VDDA, where an
* NMOS switch is off
XSBPN VBP TH GP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XSBPP VBP THB GP VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* S_OUT ties OUTN to OUTP until a cycle after the loop closes, so that the
* loop balances the CS currents while OUTN sits on R_CG's low impedance,
* and OUTN is near its own level when it opens. A transmission gate, so
* that it conducts at VDDA in power-down and also below 1 V while the bias
* comes up, where a PMOS alone is off at ss, -40 C.
* Low-Vt devices: near 1 V at ss, -40 C a standard-Vt pair is off, since
* Vtn + |Vtp| with body effect exceeds the 1.62 V supply. The PMOS is at
* the kit's 0.35 um minimum length for low Vt, so twice the width.
XSOUTP OUTP TIEB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XSOUTN OUTP TIE OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends lna_core
