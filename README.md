# iris_lna

iris_lna is an inductorless wideband LNA hard macro for SKY130, for a multi-standard receiver from
0.4 to 2.0 GHz. It takes a single-ended 50 ohm antenna signal through a bond wire and gives the mixer
a differential output. A common-gate stage makes the input match and one output phase, and a
complementary current-reuse common-source stage, driven from the same input node, makes the other
phase and cancels the common-gate device's channel noise. A replica-bias loop with a five-transistor
OTA holds the output common mode, and a SystemVerilog sequencer brings the bias up from power-down
and raises READY.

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

  lna_cmfb: CG replica (VCMT) and CS replica -> five-transistor OTA -> VBP
  lna_bias: IREF mirrors for VBCG, VBN, VBP0 and the OTA tail, power-down clamps
  lna_seq:  PD, CLK, RST_N -> kit clock gate -> synchroniser and step counter -> bias_pd, fc, READY
```

## Results

All figures are from the schematic (no block is drawn yet), from one `signoff run` of
`signoff/iris_lna.toml` at the five corners of the specification (tt; ss at 1.62 V with -40 C and
85 C; ff at 1.98 V with -40 C and 85 C, with resistors and capacitors high when cold and low when
hot). Worst is the worst corner's value; mismatch rows take 20 fixed-seed samples at each corner.

| Figure | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Gain, RFIN to differential output, 0.4 to 2.0 GHz | at least 12 dB | 15.5 dB | ss_hot | ac |
| S11 through the bond wire, 0.4 to 2.0 GHz | at most -7 dB | -11.7 dB | ff_cold | ac |
| Noise figure at 1 GHz | at most 5 dB | 4.54 dB | ss_hot | noise |
| Noise figure at 1 GHz, typical (stretch) | at most 3.5 dB | 3.47 dB | tt | noise |
| IIP3, 1.0 and 1.1 GHz tones, 40 ns record | at least -12 dBm | +2.0 dBm | ff_hot | iip3 |
| Supply power, both pins, active | at most 18 mW | 13.7 mW | tt | power |
| Power-down current, both pins, 1.98 V, 85 C, CLK running | at most 5 uA | 0.76 uA | ff process | pdown |
| Wake-up to CS current within 3% and common mode within 20 mV | at most 300 ns | 260 ns | ss_cold | wake |
| CS current overshoot during wake-up | at most 10% | 2.7% | ss_hot | wake |
| READY after settling (project row) | at least 0 ns | 33.9 ns | ff_cold | wake |
| Whole-macro gain at 1 GHz after wake-up | at least 12 dB | 16.4 dB | ss_hot | func |
| Replica-bias loop phase margin | at least 45 deg | 91.2 deg | ss_cold | loop |
| Common-mode error after a supply ramp, fast charge off | at most 20 mV | 6.4 mV | ff_hot | startup |
| Gain imbalance at 1 GHz, mismatch (stretch) | at most 0.5 dB | 0.31 dB | tt | balance |
| Phase error at 1 GHz, mismatch (stretch) | at most 5 deg | 1.4 deg | tt | balance |
| M_CSP headroom with mismatch (project row) | at least 0 V | 0.029 V | ss_hot | op |
| OUTP or OUTN offset from VCMT, mismatch (project row) | at most 20 mV | 85 mV, missed | ss_cold | op |
| Model gain against the transistors at 1 GHz | at most 0.5 dB | not built | | model |

The verdict of that run is SIGNOFF OPEN. Every item that is not met or not built yet stands in
`signoff/pending` with its reason, and CI prints that list. The design, its benches and the failures
met on the way are described in `doc/design_notes.rst`, and the design review in
`doc/design_review.rst`.

## Getting started

The project needs the `signoff` command, ngspice 45 with XSPICE and Icarus's `ivlng` interface,
Icarus Verilog, Yosys with `read_slang`, Tcl 8.6 and GNU make, and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`). `signoff` is the project's sign-off, and only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is on the open list.

On a fresh machine two commands do all the set-up and the work. The first runs the whole macro
waking up from power-down and amplifying a -30 dBm 1 GHz tone at the typical corner, and prints
READY's time and the gain:

    bash .ci/run demo

The second runs the tests, which is what CI runs. It builds everything, runs `signoff run` whole,
prints the open list, and ends with the measurement scripts' own tests and their count:

    bash .ci/run

Both install make and Tcl where they are missing, then call `make demo` and `make check`.

While designing, one bench at one corner is `make sim BENCH=noise CORNER=ss_hot`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, biased near 0.4 V inside; the board's DC block must be at most 100 pF |
| OUTP, OUTN | output | differential output to the mixer, both near VDDA - 0.5 V |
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
| benches/ | one ngspice deck a bench, the shared fixtures in env/, the d_cosim wrapper in cosim/, and the Tcl measurement scripts in post/ |
| signoff/ | the configuration, the copy of the locked limits, and the open list |
| tests/ | the measurement scripts' tests, and planted faults in faults/ |
| doc/ | design notes and design review |
