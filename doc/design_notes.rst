Design notes
============

How it works
------------

The input pin RFIN is the source of the common-gate device M_CG, whose
1/(gm + gmb) in parallel with R_SRC makes the 50 ohm match. M_CG drives
OUTP through R_CG (434 ohm) in phase with RFIN. The same node drives the
gates of the complementary common-source pair M_CSN and M_CSP through MIM
coupling capacitors, and the pair drives OUTN in antiphase into R_CS,
which returns to ground through the 20 pF C_CS. The channel noise of M_CG
appears at RFIN and OUTP with the same sign, so the CS path takes most of
it out of the differential output.

We size for output balance, A_CS = gm' R_CG, rather than for full noise
cancelling, which would need more CS gain. Balance is measured at the
output, and the residual costs little noise. The CS pair is the largest
noise source after the source itself, so it takes the current that the
power budget leaves: 4.7 mA at tt, in a 240 um M_CSN and a 440 um M_CSP,
both drawn in 2 um fingers for a small gate resistance (below).
A wider PMOS adds gm at the same current, and beyond 450 um its input
capacitance costs more S11 at 2 GHz than it saves noise. On the schematic
at ss_hot the shares of the output noise were 38% source, 17% M_CSN, 8%
M_CSP, 13% R_CG, 10% R_SRC and 8% M_CG, from the noise bench with the
core's devices named, in the sizing runs. The extracted core has no device
names, so the bench in CI names only the fixture's resistors.

Every resistor whose ratio sets the bias or the balance is built from one
unit, res_high_po_5p73 at l = 0.9 um (124 ohm at tt), in series and
parallel: R_CG is 3.5 units, R_SRC 2 and R_CS 1, because the kit adds
about 73 ohm of contact with no temperature coefficient to every segment,
and ratios of unequal segments moved with the passive corner and
temperature.

OUTN has no DC path to a rail. Its level is where the NMOS and PMOS
currents of the CS pair agree, and the replica-bias loop holds it there.
VBCG comes from a 1/10 copy of M_CG over ten times R_SRC (twenty units)
in lna_bias. The CG replica in lna_cmfb is a 1/5 copy over five times
R_CG and R_SRC, so its drain VCMT tracks the DC level of OUTP.

M_CSN's gate line VBN is not a mirror's diode, whose VDS would differ
from the core's. A servo in lna_bias sets VBN so that a 1/10 copy of
M_CSN (twelve of its 2 um fingers), its drain held at VCMT, carries
(VDDA - VCMT) over 9 units (two strings of 18), which is 17.5/9 of
I_CG/5. So I_CS = 3.89 I_CG from unit ratios. The op bench reads I_CS from
4.32 to 5.03 mA over the corners against 4.68 mA at tt, with I_CG 1.11 to
1.29 mA against 1.20 (rows ics and cs_cg_ratio). The CS replica (1/20 of
M_CSN and M_CSP, with the core's finger widths) drives the OTA through
the sensing node S, and the OTA drives VBP until S equals VCMT. The core
PMOS takes VBP through R_BP, so both outputs sit near VDDA - I_CG R_CG.

The OTA has a PMOS input pair behind two NMOS source followers. VBP must
reach 0.45 V at ss, 1.62 V, -40 C with low resistance, while VCMT is
1.27 V there, and no NMOS-input pair fits between those two levels. The
followers run into matched 60 kohm resistors, which are opened in
power-down.

The core trim path
------------------

A replica alone leaves OUTN wherever the replica's current error puts it
through the core's output resistance, up to 85 mV from VCMT at ss_cold
with 20 mismatch samples. So S is a complementary RC: R_F (100 kohm) from
OUTN and C_F (1 pF) from the replica's drain VCSR. Above 1.6 MHz S follows
VCSR, and the loop is the fast replica loop with its margin. At DC S
equals OUTN, so the core's offset from VCMT is the OTA's own. With the
trim the largest offset over 20 samples at each corner is 13.6 mV.

The trim must start from a good state, because it removes any error it
is handed with a time constant near 100 ns. While the sequencer holds
trim_hold, the OTA's follower gate G senses VCSR alone through S_R, and
S_F holds S on OUTN, so C_F takes up the replica's offset from the core.
One cycle before READY, S_R and S_F open and S_G joins G to S, which
starts on OUTN's own level. S_G is in the loop's fast path; it is 5 and
10 um wide, because the channel charge of a wider one stepped S as the
trim took over. The loop bench opens the loop at S, with a copy of the
follower gate on the returned side, and a 50 uA current step into OUTN
(the step bench) shows the trim's damping, which the phase margin alone
cannot.

Power-down and wake-up
----------------------

PD high holds every flop of the sequencer in reset and the kit clock
gate stops its clock. bias_pd then grounds IREF and every NMOS gate line
and lifts every PMOS gate line to VDDA, csp_pd and csn_pd hold VBP0 at
VDDA and VBN at VSS, and tie closes S_OUT, which holds OUTN at OUTP and
keeps C_CS charged. On release two flops absorb a runt first edge, and
a counter then walks the steps below, one 20 ns cycle each.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Count
     - Output that changes
     - What happens
   * - before 0
     - bias_pd low
     - CG bias up, RFIN and the DC block settle (counts 0 to 2)
   * - 2
     - csp_pd low
     - PMOS line comes down, the tied outputs rise
   * - 3
     - csn_pd low
     - NMOS line comes up, the outputs come down to their level
   * - 5
     - fc low
     - VBP preset released, the loop closes on the replica
   * - 6
     - tie low
     - S_OUT opens
   * - 8
     - trim_hold low
     - S_BN and S_BP open, the trim takes over
   * - 9
     - ready high
     - READY

READY comes 220 ns after release when PD falls just before a CLK edge
and 240 ns when it falls just after one. S_BN and S_BP short the gate
resistors until count 8, so the loop settles with C_CP on VBP directly
rather than behind R_BP. The PMOS line leads because, in a race, the NMOS
line won and pulled the tied outputs 0.85 V down, and C_CS then took
100 ns to come back.

The largest DC block that the board may put in front of RFIN is 100 pF.
A larger one leaves RFIN charging through the source and R_SRC when
READY rises.

Layout
------

lna_core is drawn by layout/lna_core.tcl in Magic from the kit's device
generators; the core is 50,317 um2 (about 208 by 242 um). Bottom to top:
C_CN and C_CP under the CS gates, the input bus, a VSS rail, the CS row
(M_CSN and M_CSP in five rows each, two dummy fingers at each end of
every row, C_TRIM beside their drains), a VSS rail, the array row (the resistor array, M_CG and S_OUT),
the output bus, the VDDA strap, C_CS and C_BG. The gain-step network's
room and the gate-bias switches with R_BN and R_BP take the full height
at the right.

Every resistor of the core is a unit segment in one row inside one guard
ring, with a shorted dummy at each end. R_CS sits near R_CG's centroid,
right above the CS drains, and R_SRC's units stand apart. RFIN, OUTP and
OUTN never run side by side without a VSS line between them: on the
output bus the tracks are VSS, OUTP, VSS, OUTN, VSS, NCS, and in the
array row a VSS line runs between the OUTP and RFIN links and between
S_OUT's risers. In the extracted netlist the coupling reads 12.2 fF from
RFIN to OUTP and 11.9 fF from OUTP to OUTN, none from RFIN to OUTN; the
first drawing, with the three nets side by side, read 22.3, 16.8 and
1.9 fF. C_TRIM sits beside the OUTN devices, its top plate on M_CSP's
drain strap; on the extracted balance it went from 250 to 460 fF, and
stays there with the drawn gate feeds (see the balance below).

The CS pair's sources have their own pins, VDDCS and VSSCS, and R_CG's
top its own pin, VDDCG, which lna_analog ties to the rails, so that the
benches read the CS and CG currents through ammeters. The extracted
netlist has no device names to probe. M_CSP's VDSAT in the op bench is
read from the replica PMOS, which has the core's VSG and current density
(within 1 mV of the core's own on the schematic at ss_hot).

Extraction is capacitance only, so every DC path is sized by
construction to the kit's DC current rules (technology LEF, Tj = 90 C:
0.36 mA a licon or mcon cut, 0.29 mA a via1, 0.48 mA a via2 or via3,
2.8 mA/um of metal1 or metal2, 6.8 mA/um of metal3 or metal4), with its
current written beside it in the script: 1.7 mA for the CG paths and
6.2 mA for the CS paths, each above the largest that the op bench reads
(1.43 and 5.58 mA at ff_hot). Each row of the CS pair carries a fifth,
1.24 mA, on 0.5 um straps of metal2 with a metal3 strip over each
through a row of via2, and the rows' sources meet on 1.6 um metal3
spines at the devices' outer ends. The series resistance of each path,
computed from the drawn widths, lengths and cuts with the kit's sheet and
via resistances, straps that collect current along their length counted
as a third (these figures are not from a simulation; the CS and M_CG
paths were taken on the drawing with M_CSP in rows of 45, one finger a
row more than now, and the rows before it from the drawing before the
2 um fingers):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Path
     - Current
     - Resistance
   * - VDDCS pin to the M_CSP sources
     - 6.2 mA
     - 0.36 ohm, and 1.02 ohm in the diffusion contacts
   * - M_CSN sources to the VSSCS pin
     - 6.2 mA
     - 0.35 ohm, and 0.57 ohm in the diffusion contacts
   * - OUTN between the CS drains
     - 6.2 mA
     - 0.46 to 0.54 ohm
   * - R_CS ends to NCS and to OUTN
     - 6.2 mA
     - 0.42 and 0.69 ohm
   * - VDDCG pin to R_CG's first unit
     - 1.7 mA
     - 0.43 ohm
   * - R_CG's links between units, in all
     - 1.7 mA
     - 4.6 ohm (1.1% of R_CG)
   * - R_CG's last units to the M_CG drain (OUTP)
     - 1.7 mA
     - 1.3 ohm
   * - M_CG source to R_SRC's first unit
     - 1.7 mA
     - 1.8 ohm
   * - R_SRC's link between units
     - 1.7 mA
     - 2.29 ohm
   * - R_SRC's second unit to VSS
     - 1.7 mA
     - 0.23 ohm
   * - RFIN pin to the M_CG source and to C_CP
     - signal
     - 1.4 and 0.7 ohm

Extraction adds about 2 pF of wiring and plate capacitance, most of it
on the C_CS bottom plate. In the runs made when the core's layout key
was added, it cost 0.6 dB of gain at tt and about 0.9 dB of S11 at
ff_cold, and added 0.06 dB of noise figure at tt.

Gate resistance
---------------

The kit's MOS models carry no gate resistance and the extraction is
capacitance only, so the layout itself must keep it small and the
benches must be given it. At L = 0.15 um the kit's generator contacts
each finger at one end only, alternating ends, so a finger of width W
has 48.2 ohm/sq W/(3L) of gate poly, its neck from the channel to the
contact pad, the pad's poly around the licon, the licon (152 ohm) and
one mcon (9.3 ohm). The neck is 0.275 um (NMOS) or 0.32 um (PMOS) from
the channel's edge to the contact's centre, as the generator draws it,
which adds 47 and 61 ohm. A 2 um finger is then 423 ohm (NMOS) or
437 ohm (PMOS); the 12.5 um fingers that M_CSN had before gave 1547 ohm
each, 77 ohm for the twenty.

The RF devices are therefore drawn in 2 um fingers: M_CSN 120 fingers in
five rows of 24, M_CSP 220 in five rows of 44, M_CG 30 in one row. With
alternating contacts the bar between two rows takes the top contacts of
one row and the bottom contacts of the next. Each bar is 1.0 to 1.28 um of
metal1, fed at the centre of its taps through a via stack from a 4 um
metal4 strap (metal3 for M_CG), which meets the gate track's metal3 drop
at the bottom bar. The layout script gives each device's figure beside
it:

.. list-table::
   :header-rows: 1
   :widths: 16 34 25 25

   * - Device
     - Fingers
     - Fingers alone
     - Gate resistance
   * - M_CSN
     - 120 of 2 um, 5 rows
     - 3.52 ohm
     - 3.96 ohm (budget 5)
   * - M_CSP
     - 220 of 2 um, 5 rows
     - 1.99 ohm
     - 2.47 ohm (budget 5)
   * - M_CG
     - 30 of 2 um, 1 row
     - 14.09 ohm
     - 14.95 ohm (budget 20)

The script describes each feed as it draws it, through layout/gate.tcl:
the device, each metal piece between two nodes with its layer, length and
width, each via with its cut count, and each bar with its taps. The kit's
sheet and cut resistances come from its Magic technology file. A device's
figure is the first-order series resistance of that tree, the sum over
its resistors of R times the square of the share of gate capacitance
downstream, so that a line fed at one end reads a third of its
resistance and N equal fingers on one node read R/N.

``make gates`` runs ``signoff extract`` with the core's own netlist
switched off (core_netlist empty) to get Magic's netlist, and
layout/gate.tcl adds the feeds to it: each bar's fingers become one
device behind the bar's equivalent resistor, and the straps, drops and
vias become resistors from the gate net. That netlist (build/gate) is
the core's ``extracted`` in both configurations, so every bench that
simulates lna_core, at every corner and in every mismatch run, carries
the drawn gate resistance; signoff checks it against the schematic and
against Magic's capacitance. The script checks each finger's W and L
against the drawing and the finger count against the feed's taps, and
fails on a line it cannot read. tests/gate.test holds its tests.

Grouping by bar keeps the first-order resistance exactly and the run
time of a netlist with 14 RF devices. With every finger a device behind
its own resistor, on a trial netlist of the previous extraction with the
fingers cut to 2 um, the iip3 bench at ss_cold took 600 s against 98 s
grouped (118 s for the old 60 fingers), while the figures agreed within
0.006 dB of noise figure and 0.008 dB of gain at tt and 0.1 dB of IIP3.
The gate RC of a finger, near 1.5 ps, is far above the band, so the
grouping loses nothing there.

The noise bench (benches/noise.tcl) runs .noise on that netlist and again
on a copy with the feeds taken out, and prints the difference as
nf_gate_cost_db with each device's gate resistance. On the schematic
(``--schematic``) it stops with an error, because that netlist has no
feeds to take out. On this revision the
cost is 0.11 to 0.14 dB over the corners (row nf_gate_cost, at most
0.2 dB), and the noise figure 3.62 dB at tt and 4.63 dB at ss_hot
(``signoff sim ... noise`` at each corner on commit e2acbe3).

What the redraw moved
~~~~~~~~~~~~~~~~~~~~~

Without the feeds, the drawn core with 2 um fingers reads 3.49 dB of noise
figure at tt where the 12.5 um fingers read 3.37 dB: the narrow fingers
sit in another model bin, and the extracted coupling from GN and GP to
OUTN rose from 15 to 46 fF with six times as many finger ends. That
coupling alone costs the CS path 0.2 dB of gain at 1 GHz (a copy of the
netlist with the old values). The nominal balance moved most: the CS gain
now falls against the CG gain by about 1.7 dB from ss to ff, and at 22
units it read 1.33 dB low at ff, 1.98 V, -40 C against the 1.0 dB row.

The balance was re-centred with the CS reference's units and C_TRIM, by
balance runs at the five corners (-40, 27 and 85 C) on copies of the
netlist. Each unit fewer raises I_CS/I_CG by about 5% and the CS gain by
about 0.12 dB at every corner. A smaller C_TRIM raises the CS gain and
phase at ss with high passives more than at ff, so it trades the phase
error between ss, 85 C (CS lagging) and ff, -40 C (CS leading) and
widens the gain spread; 460 fF (15 um) stays. 18 units put the worst
nominal gain imbalance at 0.92 dB (ff, 1.98 V, -40 C, CS low) and
0.78 dB (ss, 1.62 V, 85 C, CS high), and the worst phase error at 2.96
degrees. The extra CS current is paid for by the VBCG mirror, 2.8:1 in
place of 3.2:1: the balance follows I_CS/I_CG and not I_CG itself (a
5% lower I_CG left every balance figure within 0.04 dB), so I_CG went
from 1.46 to 1.29 mA and the active power stays near 16.8 mW at tt. With
the lower I_CG the outputs sit about 0.06 V higher, M_CSP's margin falls
to 0.14 V at ss_hot and the OTA tail's to 0.105 V at ss_cold, both still
above their rows. A CS pair a sixth wider at the same current moved the
balance by under 0.15 dB and cost 0.7 dB of S11 at ff_cold, so it was
not kept.

Benches
-------

Every bench drives RFIN through the fixture in benches/env/rf_fixture.spice
(50 ohm, 100 pF DC block, 1 nH bond wire with Q = 20 at 1 GHz, 100 fF pad)
and loads each output with the mixer-input model (2 pF into 150 fF and
2 kohm). Controls and clocks reach the macro through kit buffers on the
driving chip's own rail, and IREF comes from a 50 uA source with 1 Mohm of
output resistance that follows PD. The RF benches use lna_analog with
static controls. power, wake and func use the whole macro with the
sequencer in d_cosim, pdown uses it with the routed sequencer as kit
transistors, and startup ramps both rails with fc held low. The
measurements that read these records are the Tcl scripts in
benches/post, and tests/measure.test checks each of them on records with
known answers.

The noise figure is taken against a source at 290 K. ngspice runs the
source resistor at the corner's temperature, so the bench removes its
own noise and adds 4kT0 50 referred to the output. The noise bench is a
command bench, because it runs the netlist twice, with and without the
gate feeds (see Gate resistance).

The wake bench runs two wake-ups in one transient, because ngspice can
hold only one Icarus d_cosim instance a run. The first starts from C_CS
at 0 V with PD released 0.4 ns after a CLK edge, and the second starts
after 250 ns of power-down with PD released 0.2 ns before an edge. The
bench prints both offsets against the CLK pin, and the lowest output
level from release to the end of the charge step (out_low_v).

The IIP3 deck takes its 40 ns record from 360 ns, after the bias and the
trim have settled under the tones, through a Hann window. Between -35 and
-25 dBm tones on the extracted core (signoff sim iip3 with the tone
level edited in a copy of the deck, and the whole run for -30 dBm), the
figure reads +7.24, +7.23 and +7.15 dBm at tt and +6.62, +6.59 and
+6.51 dBm at ss_cold, so it moves 0.1 dB. With the earlier 10 to 50 ns record and a rectangular window it
had read -3.1 dBm with -40 dBm tones and +3.8 dBm with -30 dBm tones at
tt, because the drift of the first 200 ns leaked into the IM3 bins.

The behavioural model
----------------------

model/iris_lna_model.sv is a real-number complex-envelope model of the
whole macro, with the real sequencer RTL inside it. Every 0.25 ns it takes
the envelope of the RFIN pin voltage at the carrier, adds the amplifier's
own noise referred to the pin, and applies

.. code-block:: text

   y = g(t) H(fc) x / sqrt(1 + 2 |x|^2 / A3^2)

where A3 is the pin amplitude at IIP3 and H(fc) the differential gain
from the pin, read from a table of AC points (magnitude and phase linear
between points). An output limit ``z / (1 + (|z| / Vs)^6)^(1/6)`` follows.
It has no third-order term, so Vs sets compression without moving the
IIP3, which moves by less than 0.03 dB at -30 dBm tones. g(t) is zero
until the sequencer has released every step up to the output tie, and
then rises as 1 - exp(-t / tau) so that it is within 3% at the settling
time of the block run. The output settled goes high at that time,
counted from the step after which the block run settled.

The model bench (benches/model/model.tcl) runs at each corner through
the corner's header and netlists, extracted core included:

1. the model's own sequencer in Icarus, for the step times after a
   release 0.45 ns after a CLK edge;
2. AC from 0.4 to 2.0 GHz in 0.1 GHz steps (pin gain and match), and
   .noise at the same points (the noise added by the amplifier, referred
   to the pin);
3. two -30 dBm tones at 1.0 and 1.1 GHz, read as in the iip3 bench, which
   give A3, and one -10 dBm tone at 1 GHz, which gives Vs;
4. lna_analog on the sequencer's step times, from C_CS at 0 V, read by
   the wake bench's script for the settling time;
5. the model with these parameters (gain, noise figure, IIP3 and wake-up);
6. one -30 dBm tone at 1 GHz on the transistors, whose gain the model
   must match within 0.5 dB.

At tt (signoff sim signoff/iris_lna.toml model --corner tt) the model
reads 18.47 dB of gain against 18.46 dB on the transistors, 3.23 dB of
noise figure against 3.22 dB from .noise, +7.21 dBm of IIP3 against
+7.23 dBm, and settles 190.8 ns after release against 190.6 ns. The
-10 dBm tone reads 17.88 dB, which puts Vs at 1.04 V.

make sweeps runs the model bench at every corner and then sweeps the
model: IIP3 with tones 100 MHz apart centred from 0.45 to 1.95 GHz, and
the gain at 1 GHz from -40 to +10 dBm. At tt it also runs the transistors
with two tones centred at 0.55 and 1.85 GHz and with one tone at -20, -10,
-5 and 0 dBm, so that the model's curves can be read against them. The
datasheet gives the results of its last run.

Sequencer verification and flow
-------------------------------

benches/seq/seq_tb.sv checks the sequencer inside the model in Icarus.
It releases PD at ten phases against CLK, asserts PD again 3 ns after
each of the seven output changes and then wakes fully, pulses RST_N after
each step and while PD is high, and keeps CLK running through a 2 us
power-down. Each wake-up must step bias_pd, csp_pd, csn_pd, fc, tie,
trim_hold and READY in that order, one step on each expected edge of the
internal clock. Every output must reach its reset state within 1 ps of
PD rising or RST_N falling. READY must rise only with settled high and
within 300 ns of release. The internal clock must not rise with PD high
after the first CLK edge that follows PD's rise, and it must have no
phase shorter than half a CLK period. A reset test first counts any x or
z on the outputs, from an all-unknown start, with PD high and with PD
low. benches/seq/run.tcl compiles and runs the testbench, and prints
failures and unknown_outputs.

flow/run.tcl runs the kit's stock OpenROAD flow on sky130hd from the RTL
(make flow, part of make build, about 75 s on two threads). It repairs at
the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with
0.1 ns of setup and hold margin. It places the 54 logic cells on a 60 by
60 um die with a fixed router seed. The SDC sets CLK to 20 ns with 5% early and
late derates. PD and RST_N have no phase relation to CLK, so their
recovery and removal and the clock-gate latch's setup and hold are not
timed. A 10 ns max delay bounds the path from either pin to every reset
pin and to the latch instead, and their hold is false. This is safe
because after release only the first flop can change on the first gated
edge, and every other flop loads its reset value until bias_pd falls one
edge later. flow/timing.tcl reads the final design and the flow's SPEF in
OpenROAD, one Liberty corner a session, and prints the worst setup and
hold slack over both corners and the detailed router's violation count.
Both corners use the flow's single nominal extraction.

flow/spice.tcl turns the routed design into build/flow/lna_seq_routed.spice,
a subcircuit of kit cells on VDDD. Taps and fillers are dropped, and each
net's extracted wire capacitance, with coupling folded in, is lumped to
ground. lna_top_routed in circuits/iris_lna.spice uses it in place of the
d_cosim flops and the hand-placed clock gate, and the pdown bench runs it.
The bench holds PD high with the 50 MHz clock running and counts crossings
of VDDD/2 by the clock gate's output and by the seven sequencer outputs
from 200 to 400 ns. The row pd_gated_clock holds the gated clock at zero
edges, at the pd_current row's 1.98 V and 85 C. The wake, func and power
benches still run the flops in d_cosim.

Planted faults
--------------

Each planted fault is a patch that signoff applies to a copy of the
project, and each must turn a passing row into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - ota_inputs_swapped
     - the OTA's inputs swapped in lna_cmfb, so the loop feeds back with
       the wrong sign
     - startup row (1068 to 1341 mV over the corners in the fault run of
       ``signoff run signoff/iris_lna.toml --only faults`` on commit
       e2acbe3)
   * - vbn_copy_narrow
     - the copy of M_CSN that the VBN servo holds drawn as one 2 um
       finger in place of six, the finger width typed as the total
     - ics row (25.2 to 31.1 mA over the corners in the same run). With
       the earlier mirror this kind of slip failed the gain row; under
       the servo the gain holds and the ics row catches it.
   * - cs_lines_swapped
     - the sequencer releases csn_pd one cycle before csp_pd
     - seq_failures row (78 failed checks)
   * - cg_drain_via_missing
     - a via2 missing on M_CG's drain in the layout script
     - LVS, in the core's own configuration

An earlier fault of the same kind, a narrow VBN mirror before the servo,
left the CS pair at 0.61 mA in place of 4.6 mA and moved every figure of
the model. With that patch applied to a scratch copy of that revision, the model bench at tt read a model gain of 14.92 dB in place
of 18.47 dB, a noise figure of 5.12 dB in place of 3.23 dB, 3.55 mA in
place of 8.65 mA, and a settling time of 476 ns after release, 237 ns
after READY, in place of 191 ns. The model still matched the transistors'
gain within 0.09 dB.

Crossings of the ranges
-----------------------

The runs of this section were made on the circuit before the robust-core
revision (unit resistors, the servoed CS reference, low-Vt switches, the
redrawn core, M_CG at 60 um) and have not been repeated on it, nor on the
RF devices redrawn for gate resistance. On this
revision the crossings are judged by rows only where the configuration
names them: the tail margin, start-up, loop margin and step at ss,
1.62 V, -40 C with low passives, and nominal balance at -40, 27 and 85 C
at every corner.

Outside CI, every bench (op, ac, noise, loop, step, startup, balance,
iip3, power, pdown, wake and func) was run once on the extracted core at
eight crossings that the locked corners do not hold, through a scratch
copy of the configuration with those corners and no rows: ss at 1.62 V
and -40 C with low passives, ss at 1.98 V and -40 C, ss at 85 C with high
passives, ff at 1.62 V and 85 C with low and with high passives, ff at
1.98 V and -40 C with low passives, sf at 1.62 V and 85 C, and fs at
1.62 V and -40 C. Every binding row and every row of the project's own
held at all of them. The worst figures there were 15.4 dB of gain and
4.11 dB of noise figure (ff, 1.62 V, 85 C, low passives), -9.07 dB of
S11 and 0.69 uA in power-down (ff, 1.62 V, 85 C, high passives),
+4.7 dBm of IIP3 at ff, 1.98 V, -40 C, a loop margin of 71 degrees at ss,
1.98 V, -40 C, 0.68% of step overshoot and 2.0 mV of start-up error at
ss, 1.62 V, -40 C with low passives, 0.19 V of M_CSP margin, and
240 ns of wake-up with READY at least 19 ns after settling. Power reads
21.2 mW at ff, 1.98 V, -40 C (the power row is stated at tt only), and
the untrimmed balance at the same crossing 1.13 dB and 6.9 degrees (the
balance rows are stated at tt only). The slow and cold crossing with low
passives stays as rows of the project's own for start-up, loop margin
and the closed-loop step. Earlier crossing runs on this design's way
found the READY failures that are noted below.

Bias and its spread
-------------------

The bias was cut to what the running macro needs, and its spread was
budgeted by contributor. A DC-match run of our own (a gate offset on
each MOS in turn, weighted by the kit's sigma for that device's size)
named the contributors at tt. The kit's mismatch is a draw per device
scaled by 1/sqrt(WL), with no term for position, so only area and
offset help.

.. list-table::
   :header-rows: 1

   * - Contributor to sigma(I_CS)/I_CS at tt
     - Before
     - Now
   * - Servo's copy of M_CSN (1/20, then 1/10)
     - 3.8 %
     - 2.7 %
   * - Servo OTA (degenerated pair, then one tail, no degeneration)
     - 3.9 %
     - 1.5 %
   * - Reference mirrors (L = 0.5 um, then 2 and 1 um)
     - 3.2 %
     - 1.1 %
   * - VBCG diode, 1/10 of M_CG
     - 0.9 %
     - 1.1 %
   * - LEVEL copy, then the CG replica's VCMT
     - 1.3 %
     - 0.8 %
   * - M_CSN itself
     - 0.9 %
     - 0.9 %
   * - Sum of the MOS
     - 6.5 %
     - 3.6 %

With the resistors the 300-sample figure is 3.8 % and the row's 20
samples read 4.8 % in CI, against 2.5 %. The copy must run at M_CSN's length
and current density, so its sigma falls only with the square root of its
current, and a copy that meets the budget costs more than the 14 mW row
allows. That row and the CS current with mismatch at ss_cold and ff_hot
stand in signoff/pending, with three attempts in doc/attempts.

The currents at tt, VDDA only:

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - Core, I_CS and I_CG
     - 4.68 and 1.20 mA
   * - IREF diode and the PMOS reference
     - 50 and 50 uA
   * - VTAIL diode
     - 50 uA
   * - VBCG diode (1/10 of M_CG)
     - 120 uA
   * - CG replica (1/5, VCMT and the servo's level)
     - 240 uA
   * - CS replica (1/20)
     - 230 uA
   * - Servo's copy (1/10)
     - 470 uA
   * - Servo OTA and the CMFB OTA
     - 75 and about 85 uA
   * - VBP0 preset (1.0 mA) and slew helper
     - only while FC is high

The VBP0 sink and the slew helper sit on VWAKE, a diode of their own
that runs only while FC is high, so they stop once the loop takes over
and come back with PD as FC does. The servo reads VCMT, the CG replica's
drain, in place of a LEVEL copy of its own, and the helper reads the
replica's half tap VCMH. The copy's gate is the port VBNC, which
lna_analog joins to VBN, so the servo bench can open the loop there.
The servo is one 25 uA tail, a long low-Vt pair and 2:1 mirrors at
L = 0.5 um, with one unit in series with C_VBN for a zero near 300 MHz.
The core runs 7 % lower than before (VBCG mirror 2.4:1), which pays for
the 1/10 copy. In single runs the lowest gain fell 0.27 dB (ss_hot), S11
improved 0.15 dB (ff_cold) and NF rose 0.06 dB (ss_hot).

The model bench's own wake-up block run starts IREF with the release,
and at ss_cold its CS current now settles 320 ns after release, because
the longer reference mirrors start later from a cold IREF. No row reads
that run's settling. The macro's wake bench, with IREF running as on the
board, settles 11.6 ns before READY at ss_cold (CI of 6fba125).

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
   The VBP0 diode sits at \|VDS\| = VSG while the core PMOS has 0.45 V, so
   the preset gave 9.8% of PMOS overshoot at ss_cold against 10% allowed.
   The VBP0 current was cut by 7%.

READY margin at ss_cold
   With five settle cycles the output common mode settled 4 ns before
   READY at ss_cold. A sixth cycle was added then. The present sequence
   has nine counted cycles in all (see above).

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
   from VDDA, and VBP lagged VBP0 by 0.3 V, so the VBP0 copy was made 1/5,
   C_CC 3 pF and the preset switches 10 um (20 um since). S_OUT was a
   PMOS alone, which is off at ss, -40 C once OUTN falls below about
   1 V, and OUTN fell to 4 mV while the NMOS came up first; it is now a
   transmission gate. Last, RFIN rises 0.37 V while the DC block charges,
   and C_CN couples that into the NMOS gate. S_BN, then a standard-Vt
   NMOS, could not hold the gate, because at 0.84 V with its gate at
   1.62 V it is off at ss and -40 C, whatever its width (40 um and a
   1.5 kohm R_BN were tried). S_BN is now a low-Vt transmission gate
   (below), which still cannot hold a gate that RFIN pushes.
   The sequencer now keeps the CS lines down for three cycles while RFIN
   settles, and the gates then rise from below, where S_BN conducts. The
   worst overshoot was then about 1%, with READY 42 ns after settling at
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
   OUTP from VCMT was well above the 20 mV row, because the loop sensed
   only the replica. Attempts, each against the 20 mV row: 1/10 replicas,
   51.5 mV at ss_hot. With 1/5 replicas, 28.6 mV at ss_hot (31.3 mV at
   ss_cold in a whole run). With an OTA pair of four times the area,
   27.1 mV, but 6 dB less loop gain at ss_cold, so it was taken back.
   After the OTA change above, 85 mV at ss_cold. The core trim path fixed it: 14.7 mV on the schematic
   at ss_cold, and 13.6 mV at worst (ff_cold) on the extracted core.

Noise and headroom margins
   The first circuit read 4.54 dB at ss_hot and 0.029 V of M_CSP margin
   with mismatch. A larger R_CG alone (330 to 390 ohm) gave 4.48 dB. A CS
   pair 1.25 times wider at the same current density gave 4.22 dB, and a
   PMOS 1.5 times wider on top 4.16 dB, with R_CG at 450 ohm and R_CS
   re-tuned for balance (runs of the noise, balance, ac and op benches at
   tt, ss_hot and ff_cold on scratch copies). A PMOS twice as wide read
   4.14 dB but -8.9 dB of S11 at ff_cold, so 1.5 was kept. The lower
   OUTP level also gives M_CSP more \|VDS\|. The extracted core reads
   4.25 dB, 0.75 dB under the limit and a little short of the 0.8 dB
   aimed at. More would need more current than the power row leaves.

Trim capacitor loaded with the preset error
   The plan's order, S_OUT opening a cycle before S_F and the VBP preset
   are released with S held on OUTN, stored 0.46 V on C_F at ss_cold,
   because VBP's open-loop preset sits far from its level there and VCSR
   ends near a rail. At tt the first wake-up then settled 363 ns after
   release. A second form held S on VCSR until a cycle after the loop
   closed, which works off the core's offset through the trim alone. It
   failed at ss_cold (308 ns). The third, in use, takes up the offset in
   C_F while the loop runs on the replica and hands the OTA over to S one
   cycle before READY.

S_BP as an NMOS switch
   GP comes down from VDDA at wake-up, where an NMOS switch with its gate
   at VDDA is off, so GP lagged VBP by up to 0.3 V and the PMOS current by
   several mA. S_BP is now a transmission gate.

The NMOS line won the race
   With both CS lines released together, the NMOS current led the PMOS
   current by 5 to 10 ns, and the tied outputs fell to 0.4 V at tt. A
   capacitor on VBN helped at tt and, above 4 pF, hurt at ss_cold, and a VBP0
   preset fed from a copy of M_CSN at VBN was worse (0.38 V), because
   VBP0 then starts from VDDA. The PMOS line now comes up a cycle
   earlier, and the outputs come down to their level from above. The
   4 pF on VBN stays.

Replica finger widths
   The CS replica first had 22.5 um PMOS fingers against the core's 15 um.
   The kit's models are binned by width, and the replica sat 60 mV from
   the core at ss, 1.62 V, 85 C with high passives, which the trim then had
   to work off during wake-up. With the core's finger widths the op bench
   reads it within 5 mV at tt, ss_cold and six of the crossings, and at
   17 to 18 mV at sf and fs, where the NMOS and PMOS move apart.

Switch charge at the hand-over
   A 10 um S_BN left enough channel charge on GN when it opened to step
   the NMOS current by about 5%, which restarted the 3% settling window
   one cycle before READY. S_BN is now 4 um and S_BP 5 and 5 um.

A series switch in the loop
   S_G, between S and the follower gate, was first 2 and 4 um. With the
   follower gate it made a pole near 50 MHz, and the loop read 50 degrees
   of margin at ss_cold with 7 dB of gain margin. At 20 and 40 um it reads
   74 degrees, and 80 with S_G shorted.

Slow settling of OUTN at ss_cold
   At ss_cold the core's output resistance with C_CS settles OUTN with a
   time constant near 40 ns, and S_F at 2 and 4 um let S lag OUTN by
   20 mV when the trim took over, so READY came 28 ns before the PMOS
   current had settled on the extracted core. S_F is now 10 and 20 um,
   S_OUT 20 and 20 um, and the loop closes a cycle earlier in the charge
   step. The READY margin at ss_cold is 14.7 ns, the thinnest of the
   corners.

Device names in the extracted core
   The op, noise and wake benches probed the core's devices by name, which
   the extracted netlist does not keep. The CS currents are now read
   through ammeters on the CS pair's own source pins, M_CSP's VDSAT from
   the replica PMOS, and the noise bench names only the fixture's
   resistors.

Benches broken by the new hierarchy
   Once iris_lna wrapped lna_top, the pdown bench's probe of the internal
   clock (xdut.gclk) named no vector and the power-down row gave no value,
   and the planted OTA fault's patch no longer applied to the changed
   lna_cmfb. The probe is now xdut.xtop.gclk and the patch was made anew
   against the present netlist. Both were found by a whole run.

IIP3 floor
   See Benches. The deck's tolerances and time step made no difference
   (reltol 1e-5, a 1 ps step, Gear). The drift under the tones did.

Steps with breakpoints in the model's wake-up block run
   The first wake-up block run drove the sequencer's steps from PWL
   sources with 50 ps edges, and ngspice stopped with "timestep too
   small" at the csp_pd step, whatever the edge time, solver or
   integration method. The steps are now B-sources with tanh edges of
   15 ps and no breakpoints, as the clock already was, and the run takes
   13 s at tt.

Output limit that moved the IIP3
   The model's first output limit, ``z / (1 + (|z| / Vs)^4)^(1/4)``, has a
   fifth-order term that makes IM3 products of its own, and the model read
   +6.73 dBm of IIP3 at tt against +7.23 dBm on the transistors. With the
   sixth power the two agree within 0.03 dB.

Wake-up record too short under a fault
   A first planted bias fault (the VBN diode drawn 2.5 um wide) left the
   output common mode settling 556 ns after release, beyond the model
   bench's 480 ns record, and the bench stopped, so no model figure could
   be read under it. It would have been caught by the power row. The
   record is now 1000 ns, and the planted circuit fault that stands
   is a narrow VBN mirror, which lowers the gain of the circuit and of its
   model.

Band ends left out of the AC figures
   ngspice's meas min and max over a range read only the sweep's points
   inside it, so the gain's worst missed 2.0 GHz by 0.02 to 0.03 dB and
   S11 missed 0.4 GHz. The AC measurement now lives in benches/post/ac.tcl,
   which adds points interpolated at the band's ends.

Figures echoed twice
   A command bench's stderr is read with its stdout, so the timing script
   that echoed each corner's figures gave signoff two values of each. The
   model, sequencer and timing scripts now print every line of a child's
   output behind a bar or a corner name.

No reset edge at time zero in the model's testbench
   The first model testbench started with PD high from time zero. The
   sequencer's asynchronous reset waits for a rising edge, which an
   initial value does not give, so every flop stayed unknown and the
   schedule run never ended. The testbench now raises PD just after time
   zero.

Sweep runs writing outside their folder
   The sweep's transistor runs at tt started ngspice in the project's
   root, so their records landed there and the post scripts, run in the
   model bench's folder, found none. The block-run procedure now starts
   ngspice in the run's own folder, and the sweep fails if any of its six
   transistor runs gives no figure.

Complex vectors and printed digits in records
   wrdata writes a complex vector as two columns under one name, which the
   record reader rejects, so the decks write real() and imag() columns.
   wrdata and print keep about nine digits, too few for the nanovolt
   differences between 1.2 V nodes in the op and startup figures, so
   those decks set numdgt to 12.

READY before settling at ss_cold, from S_BN
   With the servoed CS reference, the wake bench at ss_cold read a READY
   margin of -12.5 ns for PD released just before a CLK edge: READY came
   220.8 ns after release, and the PMOS CS current entered its 3% band at
   233.3 ns. GN lagged VBN by 3 mV at the trim hand-over, because VBN was
   still settling from the servo and the standard-Vt S_BN, with no
   overdrive at 0.84 V, charged GN with a time constant near 22 ns. OUTN
   was then 40 mV above VCSR, and the trim (R_F C_F = 100 ns) pulled it
   there over some 300 ns, dragging the CS current through the pair's
   output conductance. A low-Vt NMOS gave 40.6 and 53.2 ns of margin, but
   the op bench read its overdrive in the charge state at -34 mV at
   ss_cold, so it held by a subthreshold current. S_BN is now a low-Vt
   transmission gate (4 um NMOS, 4 by 0.35 um PMOS, whose channel charges
   cancel in part): 0.13 V of overdrive at ss_cold, 0.11 V with mismatch,
   held by the row s_bn_overdrive, and 39.2 and 56.1 ns of READY margin.

R_CS far from the CS drains
   The first drawing for the unit-resistor netlist put the resistor array
   in one row with the CS pair beside it, so R_CS met the CS drains 55 um
   away through 9.5 ohm of wire, which is 8% of R_CS and moved the CS
   gain. The floorplan went to two rows, the CS pair right under R_CS.

C_TRIM's plate shorted to its stack
   The first C_TRIM top-plate connection placed its via stack from the
   nominal capacitor size, and the stack shorted OUTN to the plate below
   it. The plate edges are now taken from the generator's own geometry.

MIM spacing
   The DRC flagged capm.11 and capm.2b_a between neighbouring MIMs; the
   gaps are now 1.5 and 1.3 um.

Metal1 area at S_OUT's PMOS gate
   S_OUT's PMOS gate contact left metal1 under the minimum area; a bar at
   the bottom of the gate now meets it.

Wide metal2 near M_CG
   A VSS metal2 line beside M_CG broke the wide-metal2 spacing rule; it
   is now 0.24 um wide.

C_TRIM onto the RFIN riser
   A trial of the CS pair at L = 0.3 um widened the CS row and pushed
   C_TRIM under the RFIN riser. M_CG is now placed after the CS row, from
   C_TRIM's right edge, so the riser keeps clear at any CS size.

Kick from a wide S_G
   At 20 and 40 um, the channel charge that S_G's PMOS draws as the trim
   takes over stepped S down about 50 mV at ff_hot, and the wake took
   320 ns. At 5 and 10 um the step stays within 5 mV at every corner, and
   S_G's pole with the follower gate stays above 500 MHz.

OTA input pair in triode at ff_hot
   A low-Vt input pair, tried first for the tail margin at ss_cold, put
   the pair in triode at ff_hot. The pair is standard-Vt behind a deeper
   level shift (6 by 6 um followers), with a wide tail of 75 to 105 mV
   VDSAT, which leaves 0.134 V of tail margin at ss_cold.

OTA offset from its mirror
   With the mirror M3 and M4 at L = 2 um, VBP's distance of up to 0.42 V
   from NDIO turned into 11 mV of offset on OUTN at ff_hot through the
   mirror's output conductance; at L = 8 um it is 6 mV.

Op bench lost its level after the AC point
   The op bench kept the VDDD level in a vector, which belongs to the
   operating-point plot and was gone once the AC point made a new plot,
   so the charge-state alters read nothing. It is now a control variable.

Nominal gain imbalance at ff and cold
   With M_CG at 75 um the nominal gain imbalance read 2.0 dB at ff,
   1.98 V, -40 C with low passives (schematic): the CG gain rose faster at
   cold than the CS gain, whose load is R_CS in parallel with the CS
   pair's own output resistance (139 ohm at tt against R_CS's 124 ohm).
   M_CG at 60 um, with its three replicas scaled alike, runs at more
   overdrive, and the worst reads 0.95 dB on the extracted core. The
   plan's 0.5 dB stays open there; the attempts are in the row
   balance_gain_nominal_goal.

Bias copies at the old finger width
   With the core's RF devices in 2 um fingers and the servo's copy still
   one 12.5 um finger, the op bench read I_CS 3.39 mA against 4.63 mA at
   tt and 3.66 dB of noise figure, because the kit bins its models by
   finger width. Every copy and replica of M_CSN, M_CSP and M_CG is now in
   the core's 2 um fingers, and M_CSN is 240 um so that six fingers make
   the servo's copy exactly 1/20.

A netlist with every finger behind its own resistor
   The first netlist with the feeds kept all 375 RF fingers as devices,
   and the iip3 bench at ss_cold took 600 s against 118 s before. Each
   bar's fingers are now one device behind the bar's equivalent, which
   keeps the first-order resistance exactly and took 98 s.

A dummy on OUTN
   Rows of 45 ended on a drain, so each row's end dummies sat on OUTN,
   and Magic's netlist gave one of them the whole OUTN diffusion (91 um2
   and 644 um) on top of the fingers' own areas. That cost the CS path
   0.17 dB and 1.7 degrees at 1 GHz at tt (a copy of the netlist with
   that area removed). M_CSP is now in rows of 44, 440 um, whose ends are
   sources, and its replicas follow.

The contact neck left out
   The first feed counted each finger's W/(3L) of gate poly, its licon
   and its mcon, but not the poly from the channel to the contact pad,
   47 ohm on the NMOS and 61 ohm on the PMOS as the generator draws
   them. Counting it moved the three devices from 3.57, 2.16 and 13.38 to
   3.96, 2.47 and 14.95 ohm, still within their budgets.

Layout rules met on the redraw
   2 um strips left too little room around a single via1 in a 0.3 um via
   area (Magic's via.5a, about 3,000 marks), so the areas are 0.35 um
   tall. In rows of 45 two neighbouring fingers at the right end had
   their contacts on the same side (poly.2, li.3), which a mirrored dummy
   pair mended until the rows became even. The OUTN plate and the 4 um
   gate drops came too near the source strips for wide metal3 (m3.3cd)
   and the via2 rows ended flush with their strips (m3.4), so both moved
   back. With M_CSP one finger a row shorter, C_CP's drop to GP stood
   0.34 um beside a top-plate stub (met4.5a), and it now stands on the
   stub.

Source straps and the gate's lowest via
   The first redraw took the CS sources on metal2 alone, 0.6 to 0.7 ohm;
   metal3 strips over each row and 1.6 um spines halved it. The via3 of
   the lowest bar carried 90% of the gate current through 16 cuts, and
   runs 2 um down the drop with 56 cuts now, 0.13 ohm less.

Nominal balance after the redraw
   With the drawn feeds and 22 CS reference units the nominal gain
   imbalance read 1.33 dB at ff, 1.98 V, -40 C against the 1.0 dB row,
   the CS path low. 18 units and a smaller CG current centre it (see
   Gate resistance).

Reference node too slow at wake-up
   With the PMOS reference mirrors at L = 2 um, VPREF took about 200 ns
   to come down at ss_cold through 5 pF of gate, so VBCG and the CS lines
   came up after READY. They are at L = 1 um now and the NMOS pair at
   L = 2 um, with VPREF down within 20 ns.

Wake bias through a switch
   VWAKE was first VTAIL passed through a transmission gate. At ss_cold
   it sat 0.1 V under VTAIL while it charged the 70 um sink's gate, the
   VBP0 preset was too weak and OUTN fell to 0.74 V. VWAKE is now a diode
   of its own, fed while FC is high.

Preset left for a slower loop
   With the 1/20 CS replica the CMFB loop is four times slower, and a
   VBP0 preset 90 mV above the loop's VBP settled the CS current 350 ns
   after release at ss_cold. A 900 uA sink (a fifth of I_CS at ss_cold)
   put READY 14 ns after settling there, and once the wider S_BN was in,
   43 ns before it, because the PMOS current then lagged the NMOS. The
   sink is 1.0 mA now, and READY comes 11.6 ns after settling at ss_cold.

Servo margin without degeneration
   The servo without its source resistor crossed at 109 MHz with 64
   degrees at ff_cold. A longer pair cost margin (58 degrees), and 1:1
   mirrors left VBN too slow at ss_cold. One unit in series with C_VBN
   gives 84 degrees or more at every corner.

S_BN open at ss_cold
   S_BN, a 4 um low-Vt pair, read 0.41 kohm at tt and 4.9 kohm at
   ss_cold, about R_BN itself, because the low-Vt NMOS sits at threshold
   there and its conductance falls 37 times while the PMOS's falls 1.5
   times. S_BN is now a 30 um PMOS at L = 0.35 um in six fingers and a
   5 um NMOS at L = 0.5 um, whose channel charges cancel at tt, and it
   reads 916 ohm at ss_cold against 420 ohm at tt. THB rises about
   0.25 ns before TH falls, so the PMOS's charge reaches GN first and the
   CS current steps for about 0.2 ns at the hand-over (8.8 % at ff_hot).

Metal1 area on a one-finger switch
   Drawing S_BN and S_BP through the multi-finger strap and gate
   routines left a 0.31 by 0.23 um bottom bar on S_BP's single-finger
   devices, under the kit's 0.083 um2 metal1 minimum. The loop adds the
   0.29 by 0.3 um pad the old drawing had.

