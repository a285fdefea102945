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
  lna_bias: IREF mirrors for VBCG, VBN, VBP0 and the OTA tail, power-down clamps
  lna_seq:  PD, CLK, RST_N -> kit clock gate -> synchroniser and step counter
            -> bias_pd, csp_pd, csn_pd, fc, tie, trim_hold, READY
```

## Results

lna_core is drawn in Magic and every bench simulates its extracted netlist (capacitance only).
lna_bias and lna_cmfb are still schematics with estimated wire loads between the blocks. The
figures below come from one whole CI run of commit 43f6fcf (`bash .ci/run` on a clean clone, 12 min
34 s), at the five corners of the specification (tt; ss at 1.62 V with -40 C and 85 C; ff at 1.98 V
with -40 C and 85 C, with resistors and capacitors high when cold and low when hot). Worst is the
worst corner's value, and mismatch rows take 20 fixed-seed samples at each corner. `make check`
writes that run's report to build/signoff/iris_lna/report.json and its table to
build/signoff/iris_lna/spec/table.md. `doc/datasheet.rst` gives minimum, typical and maximum for
each figure, the model's sweeps and the curves.

| Figure | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| Gain, RFIN to differential output, 0.4 to 2.0 GHz | at least 12 dB | 15.8 dB | ss_hot | ac | extracted core |
| S11 through the bond wire, 0.4 to 2.0 GHz | at most -7 dB | -8.6 dB | ff_cold | ac | extracted core |
| Noise figure at 1 GHz | at most 5 dB | 4.25 dB | ss_hot | noise | extracted core |
| Noise figure at 1 GHz, typical (stretch) | at most 3.5 dB | 3.22 dB | tt | noise | extracted core |
| IIP3, 1.0 and 1.1 GHz tones, 40 ns record after settling | at least -12 dBm | +4.0 dBm | ff_cold | iip3 | extracted core |
| Supply power, both pins, active | at most 18 mW | 15.47 mW | tt | power | extracted core |
| Supply power, both pins, active | at most 18 mW | 15.47 mW | tt | power | schematic, `signoff sim ... power --corner tt --schematic` |
| Power-down current, both pins, 1.98 V, 85 C, CLK running | at most 5 uA | 1.17 uA | ff process | pdown | extracted core, routed sequencer as kit transistors |
| Edges of the gated clock in power-down (project row) | at most 0 | 0 | every corner | pdown | routed sequencer as kit transistors |
| Wake-up to CS current within 3% and common mode within 20 mV | at most 300 ns | 240 ns | ss_cold | wake | extracted core |
| CS current overshoot during wake-up | at most 10% | 1.1% | ss_hot | wake | extracted core |
| READY after settling (project row) | at least 0 ns | 14.7 ns | ss_cold | wake | extracted core |
| Whole-macro gain at 1 GHz after wake-up | at least 12 dB | 17.5 dB | ss_hot | func | extracted core |
| Replica-bias loop phase margin | at least 45 deg | 74 deg | ss_cold | loop | extracted core |
| VBP overshoot after a 50 uA step into OUTN (project row) | at most 10% | 0.41% | ss_hot | step | extracted core |
| Common-mode error after a supply ramp, fast charge off | at most 20 mV | 6.2 mV | ff_hot | startup | extracted core |
| Gain imbalance at 1 GHz, mismatch (stretch) | at most 0.5 dB | 0.23 dB | tt | balance | extracted core |
| Phase error at 1 GHz, mismatch (stretch) | at most 5 deg | 4.3 deg | tt | balance | extracted core |
| M_CSP headroom with mismatch (project row) | at least 0 V | 0.16 V | ss_hot | op | extracted core |
| OUTP or OUTN offset from VCMT, mismatch (project row) | at most 20 mV | 13.6 mV | ff_cold | op | extracted core |
| Model gain against the transistors at 1 GHz | at most 0.5 dB | 0.007 dB | ff_cold | model | model, and extracted core |
| Sequencer testbench failures | 0 | 0 | | seq_tb | RTL in Icarus |
| Unknown sequencer outputs after reset | 0 | 0 | | seq_tb | RTL in Icarus |
| Sequencer setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 9.20 ns | slow | seq_flow | routed |
| Sequencer hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.17 ns | fast | seq_flow | routed |
| Sequencer detailed-route violations | 0 | 0 | | seq_flow | routed |

In power-down at ff and 85 C, 0.73 uA of the 1.17 uA is off-state leakage of the analog devices
on VDDA, and 0.45 uA flows on VDDD through the routed sequencer, its clock gate and buffers. The
verdict of that run is SIGNOFF PASS, with all four planted faults caught: the swapped OTA inputs
(start-up row), a narrow VBN mirror (gain row), swapped CS line steps in the sequencer (its
testbench) and, in the core's own configuration, a missing via on M_CG's drain (LVS). The open list,
`signoff/pending`, is empty, and CI prints it.

Outside CI, `make sweeps` (same commit) gives the model's lowest IIP3 over the band as +3.5 dBm at
ff_cold and 0.45 GHz, and its input P1dB at 1 GHz as -9.4 to -8.4 dBm over the corners.

The drawn core has its own configuration, `signoff/lna_core.toml`, of kind analog. Its run ends
SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match with
netgen, the core's gain row at tt, ss_cold and ff_hot, and its planted layout fault caught. The core
is 290 by 179 um (51,910 um2).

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
`make layout` (into build/layout), and its picture is `make doc/lna_core.png`. The sequencer's flow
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
| OUTP, OUTN | output | differential output to the mixer, both near VDDA - 0.6 V |
| IREF | input | 50 uA into the pin; grounded inside in power-down |
| PD | input | power-down, active high, asynchronous to CLK |
| CLK | input | 50 MHz clock; it may keep running in power-down |
| RST_N | input | asynchronous reset, active low |
| READY | output | high once the bias and output common mode have settled |
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V; VDDA and VDDD are one rail on separate pins |

## Files

| Path | Contents |
|---|---|
| circuits/ | lna_core, lna_cmfb, lna_bias (the leaf blocks), lna_analog and iris_lna (the levels above) |
| rtl/ | lna_seq (kit clock gate and sequencer core) in SystemVerilog |
| model/ | the real-number complex-envelope model of the macro, with the sequencer RTL inside |
| flow/ | the stock OpenROAD flow on sky130hd for the sequencer, its timing read, and the routed netlist's SPICE writer |
| layout/ | the Magic script that draws lna_core, and the picture script |
| benches/ | one ngspice deck a bench, the shared fixtures in env/, the d_cosim wrapper in cosim/, the Tcl measurement scripts in post/, the model bench and sweeps in model/, and the sequencer's testbench in seq/ |
| signoff/ | the macro's configuration, the drawn core's configuration, the copy of the locked limits, and the open list |
| tests/ | the tests of the measurement scripts, the model bench's procedures, the model, the sequencer's runner and the flow's scripts; inputs in cases/ and planted faults in faults/ |
| doc/ | datasheet, design notes, design review, the curves (made by `make plots`) and the layout picture (made by `make doc/lna_core.png`) |
