Design notes
============

How it works
------------

The input pin RFIN is the source of the common-gate device M_CG, whose
1/(gm + gmb) in parallel with R_SRC makes the 50 ohm match. M_CG drives
OUTP through R_CG in phase with RFIN. The same node drives the gates of
the complementary common-source pair M_CSN and M_CSP through MIM coupling
capacitors, and the pair drives OUTN in antiphase into R_CS, which returns
to ground through the 20 pF C_CS. The channel noise of M_CG appears at
RFIN and OUTP with the same sign, so the CS path takes most of it out of
the differential output (M_CG is about 5% of the output noise at tt).

We size for output balance, A_CS = gm' R_CG, rather than for full noise
cancelling, which would need 2.7 dB more CS gain. Balance is measured at
the output, and the residual costs little noise.

OUTN has no DC path to a rail. Its level is where the NMOS and PMOS
currents of the CS pair agree, and the replica-bias loop holds it there.
VBCG comes from a 1/10 copy of M_CG over ten R_SRC units in lna_bias. The
CG replica in lna_cmfb is a 1/5 copy over five R_CG and five R_SRC units,
so its drain VCMT tracks the DC level of OUTP. The CS replica (1/5 of
M_CSN and M_CSP) sits at the core's VDS, and the five-transistor OTA
drives VBP until the replica's drain equals VCMT. The core PMOS takes VBP
through R_BP, so both outputs sit near VDDA - I_CG R_CG.

The OTA has a PMOS input pair behind two NMOS source followers. VBP must
reach 0.45 V at ss, 1.62 V, -40 C with low resistance, while VCMT is
1.27 V there, and no NMOS-input pair fits between those two levels. The
followers run into matched 60 kohm resistors, which are opened in
power-down.

Power-down and wake-up
----------------------

PD high holds every flop of the sequencer in reset and the kit clock
gate stops its clock. bias_pd then grounds IREF and every NMOS gate line
and lifts every PMOS gate line to VDDA, cs_pd holds VBN at VSS and VBP0 at
VDDA, and fc closes S_OUT, which holds OUTN at OUTP and keeps C_CS charged
near its working level. On release two flops absorb a runt first edge.
Then the bias comes up with the CS pair still held off for three cycles,
while the CG stage brings RFIN and the DC block to their level. cs_pd
falls and the CS lines rise from below for two more cycles with fc high,
so S_BN and S_BP tie the CS gates to VBN and VBP0 and the OTA output is
preset to VBP0. Six settle cycles follow with fc low before READY rises.
READY comes 240 ns after release when PD falls just before a CLK edge and
260 ns when it falls just after one.

The largest DC block that the board may put in front of RFIN is 100 pF.
A larger one leaves RFIN charging through the source and R_SRC when
READY rises.

Benches
-------

Every bench drives RFIN through the fixture in benches/env/rf_fixture.spice
(50 ohm, 100 pF DC block, 1 nH bond wire with Q = 20 at 1 GHz, 100 fF pad)
and loads each output with the mixer-input model (2 pF into 150 fF and
2 kohm). Controls and clocks reach the macro through kit buffers on the
driving chip's own rail, and IREF comes from a 50 uA source with 1 Mohm of
output resistance that follows PD. The RF benches use lna_analog with
static controls. power, pdown, wake and func use the whole macro with the
sequencer in d_cosim, and startup ramps both rails with fc held low.

The noise figure is taken against a source at 290 K. ngspice runs the
source resistor at the corner's temperature, so the bench removes its
own noise and adds 4kT0 50 referred to the output.

The wake bench runs two wake-ups in one transient, because ngspice can
hold only one Icarus d_cosim instance a run. The first starts from C_CS
at 0 V with PD released 0.4 ns after a CLK edge, and the second starts
after 250 ns of power-down with PD released 0.2 ns before an edge. The
bench prints both offsets against the CLK pin.

Crossings of the ranges
-----------------------

Outside CI, op, ac, noise, loop and startup were run once on the final
circuit at eight crossings that the locked corners do not hold, through a
scratch copy of the configuration with extra corners: ss at 1.62 V and
-40 C with low passives, ss at 1.98 V and -40 C, ss at 85 C with high
passives, ff at 1.62 V and 85 C with low and with high passives, ff at
1.98 V and -40 C with low passives, sf at 1.62 V and 85 C, and fs at
1.62 V and -40 C. wake was run at four of them. Every binding row and
every row of the project's own held there, except the common-mode offset
with mismatch, which misses everywhere. The thinnest results were 3.4 ns
of READY margin at fs and -40 C, 0.055 V of M_CSP margin at ff, 1.62 V
and 85 C, and a noise figure of 4.43 dB at sf and 85 C. The first run,
on the earlier OTA, found the failure described above, which is now a row.
iip3, power, pdown and func were not run at the crossings.

Failures met and their fixes
----------------------------

OTA input in triode
   The first OTA had 4 um PMOS loads, whose VSG of 1.2 V put M1's drain
   36 mV above the tail, and OUTN sat 61 mV off VCMT at tt. The loads are
   now 40 um, with VSG near 0.8 V, and the offset is under 1 mV.

CS current above plan
   The VBN diode runs at VDS = VGS while the core's M_CSN sees 1.3 V, so
   the core carries near 11 times the diode current, not 10. The diode
   current was set to 300 uA with that ratio in mind.

Noise of the source resistor
   ngspice took temp=16.85 on the source resistor as an offset from the
   nominal temperature and gave it 317 K of noise, and dtemp with the
   corner's temperature cannot be written in the deck. The noise bench
   now removes the resistor's own noise and adds 4kT0 50, so it needs no
   resistor temperature.

Timestep too small in the macro benches
   With a pulse source on CLK, ngspice stopped with "timestep too small"
   at a CLK falling edge once the sequencer ran, under trapezoidal and
   Gear integration. A sine clock squared by the kit buffer ran, but its
   edge at the pin moved by 0.7 ns across corners, so PD fell on the wrong
   side of the edge at ss_cold. The clock is now a B-source with smooth
   0.2 ns edges and no breakpoints, with Gear integration.

PMOS overshoot at ss_cold
   The VBP0 diode sits at |VDS| = VSG while the core PMOS has 0.45 V, so
   the preset gave 9.8% of PMOS overshoot at ss_cold against 10% allowed.
   The VBP0 current was cut by 7%.

READY margin at ss_cold
   With five settle cycles the output common mode settled 4 ns before
   READY at ss_cold. A sixth cycle was added.

OTA out of headroom at a crossing of the ranges
   The crossing runs (ss at 1.62 V and -40 C with low resistance) found
   the first OTA, an NMOS pair with PMOS loads, with its output device at
   34 mV of VDS, and the start-up bench read 26.8 mV of common-mode error
   against 20 mV. A narrow NMOS pair only traded VDS for VDSAT. The OTA
   now has a PMOS pair behind NMOS followers, and that crossing reads
   4 mV. It is kept as two rows, startup_ss_cold_res_low and
   loop_pm_ss_cold_res_low.

CS gates pushed by RFIN at wake-up
   With the new OTA the wake bench at ss_cold read 17% PMOS overshoot,
   then 65% NMOS overshoot once S_OUT was mended (below). Three causes
   were found in turn. The VBP0 sink had to pull VBP, C_CC and C_CP down
   from VDDA, and VBP lagged VBP0 by 0.3 V, so the VBP0 copy is now 1/5
   (560 uA), C_CC is 3 pF and the preset switches are 10 um. S_OUT was a
   PMOS alone, which is off at ss, -40 C once OUTN falls below about
   1 V, and OUTN fell to 4 mV while the NMOS came up first; it is now a
   transmission gate. Last, RFIN rises 0.37 V while the DC block charges,
   and C_CN couples that into the NMOS gate. S_BN cannot hold the gate,
   because an NMOS switch at 0.84 V with its gate at 1.62 V is off at ss
   and -40 C, whatever its width (40 um and a 1.5 kohm R_BN were tried).
   The sequencer now keeps the CS lines down for three cycles while RFIN
   settles, and the gates then rise from below, where S_BN conducts. The
   worst overshoot is now about 1%, with READY 42 ns after settling at
   ss_cold.

DC block of 1 nF
   With a 1 nF DC block the wake bench at tt settled 386 ns after release
   (common mode; NMOS 161 ns, PMOS 232 ns), against 300 ns. The largest
   DC block is therefore 100 pF, and every bench uses that value.

Tone gain of a silent input
   The first gain script printed 308 dB for an input with no tone,
   because its no-tone test compared the amplitude only with the record's
   own AC level. It now also needs a microvolt at the tone.

Common-mode offset with mismatch
   With 20 mismatch samples at each corner the largest offset of OUTN or
   OUTP from VCMT is well above the 20 mV row. The core's output
   resistance, about 180 ohm, turns the replica's current error into an
   OUTN offset, near 25 mV for one sigma. Attempts, each against the 20 mV
   row: 1/10 replicas, 51.5 mV at ss_hot; 1/5 replicas, 28.6 mV at ss_hot
   (31.3 mV at ss_cold in the whole run); an OTA pair of four times the
   area, 27.1 mV, with 6 dB less loop gain at ss_cold, so it was taken
   back. After the OTA change above, one sample at tt reads 61 mV, from the
   replica alone (VCSR is within 3 mV of VCMT there). The row stays open.
   Sensing the core's OUTN in the loop would remove the cause, but it
   changes the architecture and needs its own review first.
