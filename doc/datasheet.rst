iris_lna datasheet
==================

iris_lna is a wideband low-noise amplifier hard macro for SKY130, for a
multi-standard receiver from 0.4 to 2.0 GHz. It takes a single-ended 50 ohm
antenna signal through a bond wire and drives the mixer with a differential
output. It needs no inductor. A common-gate stage makes the input match and
one output phase, and a complementary current-reuse common-source stage
driven from the same input node makes the other phase and cancels the
common-gate device's channel noise. A replica-bias loop holds the output
common mode, and a wake-up sequencer clocked at 50 MHz brings the bias up
from power-down and raises READY.

Where the figures come from
---------------------------

Every figure below names the run that made it and its source:

- *extracted*: the drawn lna_core, extracted by Magic with capacitance only,
  with the gate resistance of its RF devices added from the drawn feeds
  (fingers, contacts, bars, vias and straps), and lna_bias and lna_cmfb as
  schematics with estimated wire loads between the blocks (signoff's
  tables call this "schematic", because two of the three blocks are not
  drawn yet);
- *schematic*: every block as a schematic;
- *model*: the behavioural model of model/iris_lna_model.sv, with the
  parameters that its bench took at the same corner from the extracted
  runs.

Unless a row says otherwise, the figures come from one ``bash .ci/run``
on a clean clone of commit 6fba125 (16 min 42 s), read from its
build/signoff/iris_lna/spec/values.csv and its run folders. Every row of
that run is met but two rows of our own on the CS current with mismatch,
its spread at tt and its range at ss_cold and ff_hot, which stand open;
the README gives the run's verdict and the faults. The model's sweeps
(linearity, below) come from ``make sweeps`` on commit 43f6fcf, before
this revision of the core and bias, and were not run again.

The corners are those of the specification: tt at 1.8 V and 27 C; ss at
1.62 V, -40 C with resistors and capacitors high (ss_cold) and at 85 C with
them low (ss_hot); ff at 1.98 V, -40 C with them high (ff_cold) and at 85 C
with them low (ff_hot). Minimum and maximum are taken over these five.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - RFIN
     - input
     - VDDA
     - RF input, biased near 0.4 V inside; the board's DC block must be
       at most 100 pF
   * - OUTP, OUTN
     - output
     - VDDA
     - differential output to the mixer, both near VDDA - 0.56 V
   * - IREF
     - input
     - VDDA
     - 50 uA reference current into the pin; grounded inside in power-down
   * - PD
     - input
     - VDDD
     - power-down, active high, asynchronous to CLK
   * - CLK
     - input
     - VDDD
     - 50 MHz clock; it may keep running in power-down
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low. The sequencer has no power-on
       reset, so PD must be held high or RST_N low until VDDD has come up.
   * - READY
     - output
     - VDDD
     - raised 220 or 240 ns after PD falls (see PD, CLK and READY)
   * - VDDA, VDDD
     - supply
     -
     - 1.62 to 1.98 V, one rail brought in on two pins; VDDD feeds only
       the sequencer
   * - VSS
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply, VDDA and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - IREF
     -
     - 50
     -
     - uA
   * - CLK
     -
     - 50
     -
     - MHz
   * - Source resistance
     -
     - 50
     -
     - ohm
   * - DC block in front of RFIN
     -
     -
     - 100
     - pF

Every figure is taken with RFIN fed from 50 ohm through a 100 pF DC block,
a 1 nH bond wire with Q = 20 at 1 GHz and 100 fF of pad, and with each
output loaded by the mixer-input model (2 pF into 150 fF and 2 kohm).

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners, typical is tt. Mismatch
rows take 20 fixed-seed samples at each corner named. The last column gives
the specification's limit, a limit of the project's own (own) or none.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source, bench
   * - Gain, RFIN pin to differential output, lowest from 0.4 to 2.0 GHz
     - 14.54
     - 15.88
     - 17.27
     - dB
     - at least 12
     - extracted, ac
   * - Gain at 1 GHz
     - 16.44
     - 17.82
     - 19.12
     - dB
     -
     - extracted, ac
   * - Gain at 1 GHz, -30 dBm tone, after wake-up
     - 16.43
     - 17.81
     - 19.11
     - dB
     - at least 12
     - extracted, func (whole macro)
   * - Lowest gain from 0.4 to 2.0 GHz with mismatch
     - 14.34
     -
     - 17.43
     - dB
     - at least 12
     - extracted, ac, 100 samples
   * - S11 through the bond wire, highest from 0.4 to 2.0 GHz
     - -10.15
     - -9.71
     - -9.20
     - dB
     - at most -7
     - extracted, ac
   * - Noise figure at 1 GHz
     - 2.77
     - 3.68
     - 4.72
     - dB
     - at most 5 (3.5 at tt, stretch, missed)
     - extracted, noise (.noise)
   * - Noise figure added by the drawn gate resistance
     - 0.11
     - 0.13
     - 0.14
     - dB
     - at most 0.2 (own)
     - extracted, noise (with less without the gate feeds)
   * - Gate resistance of M_CSN, M_CSP and M_CG
     -
     - 3.96, 2.47, 14.95
     -
     - ohm
     - at most 5, 5, 20 (own)
     - drawn feeds, noise
   * - IIP3, tones at 1.0 and 1.1 GHz
     - +5.08
     - +6.28
     - +6.60
     - dBm
     - at least -12
     - extracted, iip3
   * - IIP3, lowest from 0.45 to 1.95 GHz
     - +3.49
     - +6.79
     - +6.79
     - dBm
     -
     - model, make sweeps of commit 43f6fcf (before this revision)
   * - Input 1 dB compression at 1 GHz
     - -9.40
     - -8.58
     - -8.44
     - dBm
     -
     - model, make sweeps of commit 43f6fcf (before this revision)
   * - Supply power, both pins, active, 1.8 V, 27 C
     -
     - 12.96
     -
     - mW
     - at most 18; at most 14 (own)
     - extracted, power (VDDA 7.20 mA, VDDD 0.72 uA)
   * - Supply power, as above
     -
     - 12.96
     -
     - mW
     - at most 18
     - schematic, ``signoff sim signoff/iris_lna.toml power --corner tt --schematic`` on commit 6fba125
   * - Supply current in power-down, both pins, 1.98 V, 85 C, CLK running
     - 0.42
     - 0.56
     - 1.53
     - uA
     - at most 5
     - extracted, pdown (routed sequencer as kit transistors)
   * - Edges of the gated clock in power-down, as above
     - 0
     - 0
     - 0
     -
     - at most 0 (own)
     - pdown
   * - Wake-up, PD release to CS current within 3% and output common mode within 20 mV, or READY if later
     - 220.6
     - 240.0
     - 240.2
     - ns
     - at most 300
     - extracted, wake (PD just after and just before a CLK edge)
   * - Settling ahead of READY
     - 11.6
     - 19.7
     - 33.3
     - ns
     - at least 0 (own)
     - extracted, wake
   * - CS current overshoot during wake-up
     - 2.17
     - 5.28
     - 8.85
     - %
     - at most 10
     - extracted, wake
   * - Output common-mode error after a supply ramp
     - 0.69
     - 0.82
     - 5.20
     - mV
     - at most 20
     - extracted, startup
   * - Largest offset of OUTP or OUTN from the common-mode target with mismatch
     - 0.56
     -
     - 13.68
     - mV
     - at most 20 (own)
     - extracted, op, 100 samples
   * - Active power, both pins, from the operating point
     - 10.82
     - 13.05
     - 15.44
     - mW
     -
     - extracted, op (VDDA with the IREF current); at most 13.99 in 20 samples at tt, against 14 (own)
   * - CS current I_CS
     - 4.32
     - 4.68
     - 5.03
     - mA
     - tt's within 15% (own)
     - extracted, op
   * - I_CS over the CG current I_CG
     - 3.88
     - 3.88
     - 3.90
     -
     - tt's within 10% (own)
     - extracted, op
   * - I_CS with mismatch
     - 3.95
     -
     - 5.48
     - mA
     - tt's within 15% (own, open)
     - extracted, op, 100 samples; 2 outside
   * - Spread of I_CS with mismatch, sigma over mean, tt
     -
     - 4.8
     -
     - %
     - at most 2.5 (own, open)
     - extracted, op, 20 samples (3.8 in 300 samples, signoff sim on commit 27bf73c)
   * - OTA tail \|VDS\| above VDSAT
     - 102
     - 225
     - 345
     - mV
     - at least 50 (own)
     - extracted, op; 92 mV with mismatch, 70 mV at ss, 1.62 V, -40 C, low passives
   * - Lowest overdrive of S_OUT, S_G, S_F and S_R, each at its working level
     - 0.380
     - 0.827
     - 1.273
     - V
     - at least 0.1 (own)
     - extracted, op; 0.270 V with mismatch
   * - S_G on-resistance
     - 390
     - 589
     - 996
     - ohm
     - at most 2078 (own)
     - extracted, op
   * - S_R on-resistance
     - 1014
     - 1545
     - 2634
     - ohm
     - at most 5488 (own)
     - extracted, op
   * - S_BN overdrive at the VBN level
     - 0.135
     - 0.356
     - 0.664
     - V
     - at least 0.1 (own)
     - extracted, op; 0.122 V with mismatch
   * - S_BN on-resistance
     - 271
     - 420
     - 916
     - ohm
     - at most 1258 (own)
     - extracted, op; 979 ohm at ss_cold with mismatch
   * - Output gain imbalance at 1 GHz, nominal, untrimmed, -40, 27 and 85 C
     - 0.08
     - 0.11
     - 0.93
     - dB
     - at most 1.0 (own); the plan's 0.5 (stretch, missed)
     - extracted, balance
   * - Output phase error at 1 GHz, nominal, untrimmed, -40, 27 and 85 C
     - 0.24
     - 0.34
     - 2.89
     - deg
     - at most 5 (own)
     - extracted, balance
   * - Replica-bias loop phase margin
     - 88.7
     - 93.7
     - 93.7
     - deg
     - at least 45
     - extracted, loop
   * - VBN servo phase margin, active state
     - 84.2
     - 86.8
     - 90.6
     - deg
     - at least 60 (own)
     - extracted, servo; 89.9 deg at ss_cold with mismatch
   * - VBN servo phase margin, charge state (S_BN closed)
     - 89.5
     - 93.1
     - 100.4
     - deg
     - at least 60 (own)
     - extracted, servo; 100.0 deg at ss_cold with mismatch
   * - Output gain imbalance at 1 GHz, mismatch, untrimmed, tt
     - 0.00
     -
     - 0.34
     - dB
     - at most 0.5 (stretch)
     - extracted, balance, 20 samples
   * - Output phase error at 1 GHz, mismatch, untrimmed, tt
     - 0.01
     -
     - 0.82
     - deg
     - at most 5 (stretch)
     - extracted, balance, 20 samples
   * - Model gain at 1 GHz against the transistors
     - 0.005
     - 0.005
     - 0.023
     - dB
     - at most 0.5
     - model and extracted, model
   * - Sequencer testbench failures, unknown outputs after reset
     -
     - 0, 0
     -
     -
     - 0, 0
     - RTL in Icarus, seq_tb
   * - Sequencer setup and hold slack, slow and fast Liberty, 5% derate
     -
     - 9.20, 0.17
     -
     - ns
     - at least 0
     - routed, seq_flow
   * - Sequencer detailed-route violations
     -
     - 0
     -
     -
     - 0
     - routed, seq_flow

The model's own figures at each corner agree with the block runs that gave
its parameters: its noise figure within 0.012 dB of .noise, its IIP3
within 0.03 dB of the two-tone run, and its settling within 0.25 ns, its
own time step, of the wake-up block run (model bench of the CI run).

Curves
------

Gain from the RFIN pin to the differential output, S11 through the bond
wire and the noise figure against a 290 K source, over the band at the five
corners (extracted; gain and S11 from the ac bench, noise figure from the
model bench's .noise points, both of the CI run of commit 6fba125):

.. image:: band.png

IIP3 over the band and gain against input power at 1 GHz, from the model
at the five corners, with the transistors at tt as dots (make sweeps, see
below):

.. image:: linearity.png

Wake-up at tt on the whole macro (extracted core, sequencer in d_cosim,
wake bench of the CI run of commit 6fba125). PD falls at 30.45 ns, just after a CLK edge. The
short step at 250 ns is S_BN's hand-over as the trim takes over:

.. image:: wake.png

The drawn core, 50,317 um2:

.. image:: lna_core.png

Linearity from the model
------------------------

``make sweeps`` runs the model bench at every corner and then sweeps the
model. IIP3 is taken with two -30 dBm tones 100 MHz apart, centred from
0.45 to 1.95 GHz in 0.1 GHz steps. Compression is the gain at 1 GHz from
-40 to +10 dBm of available power in 1 dB steps.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Lowest IIP3 over the band
     - Where
     - Input P1dB at 1 GHz
   * - tt
     - +6.79 dBm
     - 0.45 GHz
     - -8.58 dBm
   * - ss_cold
     - +6.05 dBm
     - 0.45 GHz
     - -9.17 dBm
   * - ss_hot
     - +6.52 dBm
     - 0.45 GHz
     - -8.89 dBm
   * - ff_cold
     - +3.49 dBm
     - 0.45 GHz
     - -9.40 dBm
   * - ff_hot
     - +5.90 dBm
     - 0.45 GHz
     - -8.44 dBm

Every point of the band meets the specification's -12 dBm at every corner.
The model's IIP3 rises with frequency because its third-order term sits at
the pin, where the match delivers less of the source's voltage at the top
of the band.

At tt the same target ran the transistors beside the model:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Transistors
     - Model
     - Difference
   * - IIP3, tones centred at 0.55 GHz
     - +6.69 dBm
     - +6.85 dBm
     - +0.16 dB
   * - IIP3, tones centred at 1.85 GHz
     - +8.22 dBm
     - +7.91 dBm
     - -0.31 dB
   * - Gain at -20 dBm
     - 18.42 dB
     - 18.45 dB
     - +0.03 dB
   * - Gain at -10 dBm
     - 17.88 dB
     - 17.96 dB
     - +0.08 dB
   * - Gain at -5 dBm
     - 16.22 dB
     - 15.00 dB
     - -1.22 dB
   * - Gain at 0 dBm
     - 12.48 dB
     - 10.19 dB
     - -2.29 dB

The model follows the transistors to -10 dBm, where its output limit is
fitted, and compresses faster beyond it: 1.2 dB more at -5 dBm and 2.3 dB
more at 0 dBm. Its P1dB lies between those points, so the P1dB figures
above are close, and the model's curve past -10 dBm is pessimistic.

Application notes
-----------------

DC block
   RFIN sits near 0.4 V inside, so the board must put a DC block between
   the antenna and the pin. Its value must be at most 100 pF. The
   sequencer holds the CS stage off for three clock cycles after the bias
   comes up while RFIN and the block charge to their level through the
   source and R_SRC. In one wake run at tt on an earlier revision, a 1 nF
   block was still charging when READY rose, and the outputs settled
   386 ns after release.

IREF
   IREF takes 50 uA into the pin, which sits at 0.78 V at ff_hot and
   0.85 V at ss_cold (the op decks of the CI run with the pin voltage
   printed), so the source must deliver its current into up to about
   0.86 V. The benches use an ideal source with 1 Mohm of output
   resistance. The macro grounds the pin in power-down, so the source
   should follow PD or tolerate a short to VSS.

PD, CLK and READY
   PD is asynchronous to CLK. While PD is high every flop of the sequencer
   is held in reset and a kit clock gate stops the internal clock, so CLK
   may keep running. READY falls as soon as PD rises. After PD falls, READY
   rises 220 ns later when PD fell just before a CLK edge and 240 ns later
   when it fell just after one. Without mismatch the bias current and the
   output common mode have settled before READY at every corner. With
   mismatch they can still be settling when READY rises, as seen failing
   at ss, 1.62 V, -40 C and at ff, 1.98 V, 85 C. RST_N low has the same
   effect as PD high on the sequencer, and it must be high for the macro
   to wake. The sequencer has no power-on reset, so PD must be held high
   or RST_N low until VDDD has come up. The outputs must not be used
   before READY.

Output common mode
   OUTP and OUTN sit at the same DC level, near VDDA - 0.56 V, and must be
   AC-coupled to the mixer (the benches use 2 pF).

Verification status
-------------------

- lna_core is drawn and extracted (capacitance only). The gate resistance
  of its RF devices is not extracted but computed from the drawn feeds
  and added to the netlist, with each bar's fingers simulated as one
  device behind the bar's first-order equivalent; the resistance of every
  other wire is sized small by construction and not simulated. lna_bias
  and lna_cmfb are schematics with estimated wire loads between the
  blocks, and the macro has no top-level layout yet.
- The sequencer is routed by the stock flow but not placed in a macro
  layout. Its LVS is not run, because the flow's LVS fails as installed
  and no row asks for it. PD and RST_N are bounded by a 10 ns maximum delay
  in place of recovery, removal and the clock gate's setup and hold,
  because neither has a phase relation to CLK.
- The power-down bench runs the routed sequencer as kit transistors. The
  wake, power and func benches run its flops in Icarus through d_cosim,
  which draws no supply current. Their VDDD figures cover the clock gate
  and the buffers only.
- Noise figures come from .noise. No transient noise was run.
- The runs at crossings of the supply, temperature and process ranges
  that the corners do not hold were made on an earlier revision of the
  circuits and were not repeated on this one. The design notes give their
  results; on this revision rows judge the tail margin, start-up, loop
  and step at ss, 1.62 V, -40 C with low passives, and nominal balance at
  -40, 27 and 85 C at every corner.
