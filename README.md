# iris_lna

iris_lna is an inductorless wideband LNA hard macro for SKY130, for a multi-standard receiver from
0.4 to 2.0 GHz. It takes a single-ended 50 ohm antenna signal through a bond wire and gives the mixer
a differential output. A common-gate stage makes the input match and one output phase, and a
complementary current-reuse common-source stage, driven from the same input node, makes the other
phase and cancels the common-gate device's channel noise. A replica-bias loop with a five-transistor
OTA holds the output common mode. The replicas set its speed, and a slow trim path from OUTN sets its
level, so replica mismatch does not reach the outputs. A SystemVerilog sequencer brings the bias up
from power-down and raises READY.

```
          VDDA                           VDDA
           |                              |
          R_CG                +--C_CP--[M_CSP]   gate biased from VBP through R_BP
           |                  |           |
  OUTP <---+----[S_OUT]-------|-----------+----> OUTN
           |                  |           |
        [M_CG]  gate VBCG     |           +--R_CS--C_CS--VSS
           |                  |           |
  RFIN ----+------------------+--C_CN--[M_CSN]   gate biased from VBN through R_BN
           |                              |
         R_SRC                           VSS
           |
          VSS

  lna_cmfb: CG replica (VCMT), CS replica (VCSR) and OUTN through R_F, C_F -> OTA -> VBP
  lna_bias: IREF, VBCG from a CG copy, VBN servoed on a 1/10 M_CSN copy, VBP0 and VWAKE while FC, OTA tail, clamps
  lna_seq:  PD, CLK, RST_N -> kit clock gate -> synchroniser and step counter
            -> bias_pd, csp_pd, csn_pd, fc, tie, trim_hold, READY
```

## Results

lna_core is drawn in Magic and every bench simulates its extracted netlist (capacitance only) with
the drawn gate resistance of its RF devices added by `layout/gate.tcl` from the feeds that the layout
script describes. lna_bias and lna_cmfb are still schematics with estimated wire loads between the
blocks, which is why signoff's table says "met on the schematic" for every row. The figures below
come from one `bash .ci/run` on a clean clone of commit 6fba125, read from its
build/signoff/iris_lna/spec/values.csv and run folders, at the five corners of the specification
(tt; ss at 1.62 V with -40 C and 85 C; ff at 1.98 V with -40 C and 85 C, with resistors and capacitors
high when cold and low when hot). Later commits changed documents, one comment and the open list only. Worst is the worst corner's
value, and mismatch rows take 20 fixed-seed samples at each corner. `make check` writes the run's
report to build/signoff/iris_lna/report.json and its table to build/signoff/iris_lna/spec/table.md.
`doc/datasheet.rst` gives minimum, typical and maximum for each figure, the model's sweeps and the
curves.

| Figure | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| Gain, RFIN to differential output, 0.4 to 2.0 GHz | at least 12 dB | 14.54 dB | ss_hot | ac | extracted core, gate feeds |
| S11 through the bond wire, 0.4 to 2.0 GHz | at most -7 dB | -9.20 dB | ff_cold | ac | extracted core, gate feeds |
| Noise figure at 1 GHz | at most 5 dB | 4.72 dB | ss_hot | noise | extracted core, gate feeds |
| Noise figure at 1 GHz, typical (stretch, missed) | at most 3.5 dB | 3.68 dB | tt | noise | extracted core, gate feeds |
| Noise figure cost of the drawn gate resistance (project row) | at most 0.2 dB | 0.14 dB | ff_hot | noise | extracted core, with and without gate feeds |
| Gate resistance of M_CSN, M_CSP, M_CG (project rows) | at most 5, 5, 20 ohm | 3.96, 2.47, 14.95 ohm | drawn | noise | layout's feed description |
| IIP3, 1.0 and 1.1 GHz tones, 40 ns record after settling | at least -12 dBm | +5.1 dBm | ss_hot | iip3 | extracted core, gate feeds |
| Supply power, both pins, active | at most 18 mW | 12.96 mW | tt | power | extracted core, gate feeds |
| Supply power, active, budget of this revision (project row) | at most 14 mW | 12.96 mW; 13.99 mW with mismatch (VDDA and IREF, op) | tt | power, op | extracted core, gate feeds |
| Power-down current, both pins, 1.98 V, 85 C, CLK running | at most 5 uA | 1.53 uA | ff process | pdown | extracted core, routed sequencer as kit transistors |
| Edges of the gated clock in power-down (project row) | at most 0 | 0 | every corner | pdown | routed sequencer as kit transistors |
| Wake-up to CS current within 3% and common mode within 20 mV | at most 300 ns | 240 ns | ss_cold | wake | extracted core, gate feeds |
| CS current overshoot during wake-up | at most 10% | 8.8% | ff_hot | wake | extracted core, gate feeds |
| READY after settling (project row) | at least 0 ns | 11.6 ns | ss_cold | wake | extracted core, gate feeds |
| Whole-macro gain at 1 GHz after wake-up | at least 12 dB | 16.4 dB | ss_hot | func | extracted core, gate feeds |
| Replica-bias loop phase margin | at least 45 deg | 88.7 deg | ss_hot | loop |
| VBN servo phase margin, active and charge state (project rows) | at least 60 deg | 84.2 and 89.5 deg; 89.9 and 100.0 deg with mismatch at ss_cold | ff_hot | servo | extracted core, gate feeds | extracted core, gate feeds |
| VBP overshoot after a 50 uA step into OUTN (project row) | at most 10% | 1.3% | ss_hot, -40 C | step | extracted core, gate feeds |
| Common-mode error after a supply ramp, fast charge off | at most 20 mV | 5.2 mV | ff_hot | startup | extracted core, gate feeds |
| Gain imbalance at 1 GHz, mismatch (stretch) | at most 0.5 dB | 0.34 dB | tt | balance | extracted core, gate feeds |
| Phase error at 1 GHz, mismatch (stretch) | at most 5 deg | 0.82 deg | tt | balance | extracted core, gate feeds |
| Gain imbalance at 1 GHz, nominal, -40, 27 and 85 C (project row) | at most 1.0 dB | 0.93 dB | ff_hot, -40 C | balance | extracted core, gate feeds |
| Phase error at 1 GHz, nominal, -40, 27 and 85 C (project row) | at most 5 deg | 2.89 deg | ff_hot, -40 C | balance | extracted core, gate feeds |
| The plan's 0.5 dB goal for the nominal gain imbalance (stretch, missed) | at most 0.5 dB | 0.93 dB | ff_hot, -40 C | balance | extracted core, gate feeds |
| OTA tail \|VDS\| above VDSAT (project row) | at least 50 mV | 102 mV; 92 mV with mismatch; 70 mV at ss, -40 C, low passives | ss_cold | op | extracted core, gate feeds |
| Mid-rail switch overdrive, S_OUT, S_G, S_F, S_R (project rows) | at least 0.1 V | 0.380 V; 0.270 V with mismatch | ss_cold | op | extracted core, gate feeds |
| Mid-rail switch on-resistance against tt (project rows) | at most 3 times tt | 1.7 times (S_G 996 ohm, S_R 2634 ohm) | ss_cold | op | extracted core, gate feeds |
| S_BN overdrive at VBN (project row) | at least 0.1 V | 0.135 V; 0.122 V with mismatch | ss_cold | op |
| S_BN on-resistance against tt, 420 ohm (project rows) | at most 3 times tt | 916 ohm; 979 ohm with mismatch | ss_cold | op | extracted core, gate feeds | extracted core, gate feeds |
| CS current, tt 4.68 mA (project row) | within 15% | 4.32 to 5.03 mA | ss_cold, ff_hot | op |
| CS current with mismatch (project row, open) | within 15% of tt | 3.95 to 5.48 mA, 2 of 100 outside | ss_cold, ff_hot | op |
| CS current spread, sigma over mean at tt (project row, open) | at most 2.5% | 4.8% (20 samples) | tt | op | extracted core, gate feeds |
| CS over CG current, tt 3.885 (project row) | within 10% | 3.88 to 3.90; 3.59 to 4.19 with mismatch | ss_cold, ff_hot | op | extracted core, gate feeds |
| M_CSP headroom with mismatch (project row) | at least 0 V | 0.10 V | ss_hot | op | extracted core, gate feeds |
| OUTP or OUTN offset from VCMT, mismatch (project row) | at most 20 mV | 13.7 mV | ff_hot | op | extracted core, gate feeds |
| Model gain against the transistors at 1 GHz | at most 0.5 dB | 0.023 dB | ss_cold | model | model, and extracted core with gate feeds |
| Sequencer testbench failures | 0 | 0 | | seq_tb | RTL in Icarus |
| Unknown sequencer outputs after reset | 0 | 0 | | seq_tb | RTL in Icarus |
| Sequencer setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 9.20 ns | slow | seq_flow | routed |
| Sequencer hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.17 ns | fast | seq_flow | routed |
| Sequencer detailed-route violations | 0 | 0 | | seq_flow | routed |

Active power at the five corners, from the same run's op bench (VDDA with the IREF current), is
13.05 mW at tt, 10.82 at ss_cold, 11.45 at ss_hot, 14.65 at ff_cold and 15.44 at ff_hot; the
power bench, both pins and the sequencer running, reads 12.96 mW at tt, where the specification
states its power limit. On the schematic (`signoff sim signoff/iris_lna.toml power --corner tt
--schematic` on commit 6fba125) it reads 12.96 mW as well; CI judges it on the extracted core only.
VBP0's preset sink and the servo's slew helper run only while FC is high,
so none of that is in these figures. In power-down at ff and 85 C, 1.09 uA of the 1.53 uA flows on
VDDA and 0.45 uA on VDDD through the routed sequencer, its clock gate and buffers. The run ends
SIGNOFF OPEN, 64 of 66 rows met. The two open rows are the CS current's spread with mismatch
(sigma over mean 4.8 % at tt against 2.5 %) and the CS current with mismatch, 2 of 100 samples
outside 15 % of the tt figure (3.95 mA at ss_cold, 5.48 mA at ff_hot). Both stand in
`signoff/pending`, with three recorded attempts in `doc/attempts/`: the servo's copy of M_CSN must
run at M_CSN's length and current density, so its spread falls only with its current, and a copy
that meets 2.5 % breaks the 14 mW budget. All three planted faults are caught: the swapped OTA
inputs (start-up row), a copy of M_CSN drawn as one finger in place of twelve under the VBN servo
(ics row) and swapped CS line steps in the sequencer (its testbench); in the core's own
configuration a missing via on M_CG's drain is caught by LVS. CI prints the open list.

This revision cut the bias to what the running macro needs and moved the CS current's contributors
(long reference mirrors, a servo without source degeneration, a 1/10 copy, a 1/20 CS replica, and
the core 7 % lower to pay for the copy). S_BN is now a wide low-Vt PMOS with a long NMOS, 916 ohm at
ss_cold against 420 ohm at tt, so it shorts R_BN while the CS lines charge; its hand-over step is
the 8.8 % wake overshoot at ff_hot. The design notes give the budget and what each change cost.
The model bench's own wake-up block run, which starts IREF with the release, settles at 320 ns at
ss_cold; it has no row, and the macro's wake bench, with IREF on, settles 11.6 ns before READY
there.

`make sweeps` was not run on this revision; the model's sweeps in the datasheet are of commit
43f6fcf.

The drawn core has its own configuration, `signoff/lna_core.toml`, of kind analog, which also
simulates the netlist with the gate feeds. Its run on this revision ends SIGNOFF PASS: zero errors in
the kit's KLayout deck and in Magic's full rules, an LVS match with netgen, the core's gain row at
tt, ss_cold and ff_hot, and its planted layout fault caught. The core is 50,317 um2.

![lna_core layout](doc/lna_core.png)

The design, its benches and the failures met on the way are described in `doc/design_notes.rst`,
and the design review in `doc/design_review.rst`.

## Getting started

The project needs the `signoff` command, ngspice 45 with XSPICE and Icarus's `ivlng` interface,
Icarus Verilog, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`), Magic, netgen, KLayout (its Python module under `$PYTHON_EXE`, for the
layout picture), Tcl 8.6 and GNU make, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).
`signoff` is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the open list.

On a fresh machine two commands do all the set-up and the work. The first runs the whole macro
waking up from power-down and amplifying a -30 dBm 1 GHz tone at the typical corner, and prints
READY's time and the gain:

    bash .ci/run tone

The second runs the tests, which is what CI runs. It builds everything, the drawn core included, runs
`signoff run` whole on both configurations, prints the open list, and ends with the project's own
tests (measurement scripts, the model bench's procedures and the model, the sequencer's runner and
the flow's scripts) and their count:

    bash .ci/run

Both install make and Tcl where they are missing, then call `make tone` and `make check`.

While designing, one bench at one corner is `make sim BENCH=noise CORNER=ss_hot`, the layout is
`make layout` (into build/layout), the core's netlist with its gate feeds is `make gates` (into
build/gate), and the layout's picture is `make doc/lna_core.png`. The sequencer's flow
is `make flow` (into build/flow, also part of `make build`).

Two longer runs stay outside CI. `make sweeps` runs the model bench at every corner and sweeps the
model's IIP3 over the band and its compression at 1 GHz, with a few transistor runs beside them at tt
(about 7 minutes on 5 cores, results in build/sweeps). `make plots` draws the datasheet's curves from
the last `make check` and `make sweeps`, and needs matplotlib for Python 3
(`python3 -m pip install matplotlib`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, biased near 0.4 V inside; the board's DC block must be at most 100 pF |
| OUTP, OUTN | output | differential output to the mixer, both near VDDA - 0.56 V |
| IREF | input | 50 uA into the pin; grounded inside in power-down |
| PD | input | power-down, active high, asynchronous to CLK |
| CLK | input | 50 MHz clock; it may keep running in power-down |
| RST_N | input | asynchronous reset, active low. The sequencer has no power-on reset, so PD must be held high or RST_N low until VDDD has come up. |
| READY | output | raised 220 or 240 ns after PD falls (see PD, CLK and READY in the datasheet) |
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V; VDDA and VDDD are one rail on separate pins |

## Files

| Path | Contents |
|---|---|
| circuits/ | lna_core, lna_cmfb, lna_bias (the leaf blocks), lna_analog and iris_lna (the levels above) |
| rtl/ | lna_seq (kit clock gate and sequencer core) in SystemVerilog |
| model/ | the real-number complex-envelope model of the macro, with the sequencer RTL inside |
| flow/ | the stock OpenROAD flow on sky130hd for the sequencer, its timing read, and the routed netlist's SPICE writer |
| layout/ | the Magic script that draws lna_core, the RF devices' gate feeds and the netlist writer that adds them to Magic's netlist (gate.tcl), and the picture script |
| benches/ | one ngspice deck a bench, the shared fixtures in env/, the d_cosim wrapper in cosim/, the Tcl measurement scripts in post/, the model bench and sweeps in model/, and the sequencer's testbench in seq/ |
| signoff/ | the macro's configuration, the drawn core's configuration, the copy of the locked limits, and the open list |
| tests/ | the tests of the measurement scripts, the model bench's procedures, the model, the sequencer's runner and the flow's scripts; inputs in cases/ and planted faults in faults/ |
| doc/ | datasheet, design notes, design review, the curves (made by `make plots`) and the layout picture (made by `make doc/lna_core.png`) |
