Design review
=============

The plan was reviewed twice by reading it against the specification. The
first review (R1 to R8) was worked by hand before any circuit existed, and
the plan was changed for every finding. The second (C1 to C3) came after
the first circuit, and each case was then run on it where a bench could
show it. The table gives the case as found, what was done and which bench
or row now covers it. The findings on the drawn core and on the revised
plan that the robust-core revision answered (D1 to D5, G4), the
findings on its gate resistance (E1, P1) and those on its bias (E2 to
E6, P2, P3) have their own tables below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold the CG gate stack (RFIN level, cold threshold with body
       effect, overdrive) left about 80 mV for the PMOS mirror feeding the
       VBCG diode, which then went into triode.
     - blocks the bias point
     - I_CG near 1.5 mA and R_SRC cut to 270 ohm, so RFIN sits near 0.4 V.
       The op bench reads 0.34 V of headroom at ss_cold.
     - op bench, row vbcg_headroom (at least 0.25 V, every corner)
   * - R2
     - M_CSP's \|VDS\| equals I_CG R_CG and is smallest at low resistance
       and 85 C, where the two-tone swing pushes it into triode.
     - margin on gain and IIP3
     - R_CG of 450 ohm (0.6 V drop) and a 450 um M_CSP. The smallest
       margin is 0.19 V at ss_hot, and 0.16 V with mismatch.
     - op bench, row csp_vds_margin at every corner; iip3 at every corner
   * - R3
     - The noise budget used 20 mS where R_SRC leaves gm' of 17 mS, and
       took output balance for noise cancelling.
     - margin on NF
     - The stage is sized for balance. The CS pair, the largest
       contributor after the source, now takes 4.6 mA at tt (250 and
       450 um). The extracted core reads 4.25 dB at ss_hot.
     - noise bench at every corner
   * - R4
     - Balance caps the gain near 15.6 dB at tt, and the coupling loss and
       output poles left 12.7 to 13.2 dB at ss_hot and 2 GHz.
     - margin on gain
     - The larger R_CG of R2 and coupling capacitors of about ten times
       each CS gate raise it. The ac bench reads 15.8 dB at ss_hot on the
       extracted core.
     - ac bench at every corner, printing gain at 2 GHz
   * - R5
     - The power-down current was taken on VDDA alone, while a running
       clock into the sequencer's flops costs 8 to 17 uA on VDDD.
     - blocks pd_current
     - A kit clock gate stops the internal clock in power-down, every flop
       is held in reset, and both supply pins are summed.
     - pdown bench at every corner with CLK running, both pins, and the
       routed sequencer as kit transistors; row pd_gated_clock (no edge of
       the gated clock); seq_tb checks that the internal clock is still
       while PD is high
   * - R6
     - Fast charge from VCMT pulled the replica node down, the OTA left its
       input range and OUTN was 135 mV low when READY was due.
     - blocks wake_time
     - S_OUT joins OUTN to OUTP, and VCMT only feeds an OTA gate. S_OUT is
       a transmission gate, because a PMOS alone is off at ss, -40 C once
       OUTN falls. The wake bench prints VCMT through the charge step.
     - wake bench, from C_CS at 0 V and from C_CS charged
   * - R7
     - RFIN's step at wake-up reached both CS gates through the coupling
       capacitors, and the 40 uA OTA slewed for at least 88 ns.
     - blocks wake_overshoot
     - S_BN and S_BP short the gate resistors while charging and the OTA
       output is preset to VBP0. The switches cannot hold a gate that RFIN
       pushes past its line, so the sequencer also holds the CS lines down
       for three cycles while RFIN settles (see the design notes). The
       worst overshoot is about 3% (wake bench, ff_hot).
     - wake bench, NMOS and PMOS overshoot printed apart
   * - R8
     - READY could rise 40 ns before the output settled while the wake row
       still passed, because no row read READY.
     - READY early and unseen
     - wake_ns is the later of READY and settling, and ready_margin_ns is
       a row of its own. READY rises 220 to 240 ns after release, after
       settling at every corner.
     - wake bench with PD just after and just before a CLK edge, row
       ready_margin (at least 0 ns, every corner); seq_tb checks each
       step and READY against the internal clock edge that the sequence
       defines, at ten phases of PD against CLK
   * - C1
     - With no largest DC-block value, a 1 nF block still charges through
       100 ohm when READY rises, and OUTP sits well below its final level.
     - blocks wake_time for some boards
     - The pin table gives 100 pF as the largest DC block, and every bench
       uses 100 pF. A wake run at tt with 1 nF settled 386 ns after
       release, as the case said it would.
     - every bench's fixture; one wake run with 1 nF outside CI
   * - C2
     - The loop senses only the replica, so replica mismatch moves OUTN
       through the core's output resistance, and no binding row applied
       mismatch.
     - margin on M_CSP headroom and common mode
     - Rows with 20 mismatch samples at every corner were added, and the
       replicas went from 1/10 to 1/5. The common-mode row was missed
       (85 mV) until the core trim path below, and it now reads 13.6 mV.
     - op and ac benches with mismatch, rows csp_vds_margin_mismatch,
       cm_error_mismatch and gain_mismatch
   * - C3
     - A pdown bench with the sequencer in d_cosim counts no flop or
       clock-buffer current on VDDD.
     - hides pd_current
     - Not built yet. The pdown bench counts the kit clock gate, inverter
       and buffers on VDDD, and the routed netlist comes with the flow.
     - open list (pdown_routed_sequencer)

The core trim path
------------------

The trim path that took the loop's DC level from the core (R_F from OUTN
to the OTA's sensing node S, C_F from S to the CS replica's drain) was
reviewed by hand on the revised plan, before it was built, and the first
circuit was reviewed from one whole run and copies of its decks (W1, W2).
The rows below give what was then built and run. Two changes to the
reviewed form came from the wake bench and have had no review of their
own: S_F holds S on OUTN while the loop senses the replica alone, and a
switch hands the OTA input from the replica to S one cycle before READY
(the design notes give the failing runs).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A weighted sum of the replica's drain and filtered OUTN divides the
       fast replica path by the weight, 36 degrees at ss_cold.
     - blocks loop_pm
     - Complementary RC, so the replica path keeps its full weight. The
       loop reads 74 degrees at ss_cold on the extracted core.
     - loop bench at every corner
   * - T2
     - R_F in a DC divider leaves a residual weight of 0.18, not the
       intended 0.1.
     - eats the 20 mV row
     - No DC path joins OUTN to VCSR. The row reads 13.6 mV at worst.
     - op bench, row cm_error_mismatch (20 samples, every corner)
   * - T3
     - A held sensing node multiplies a start error by (1 - a)/a and
       settles after READY.
     - blocks wake_time
     - The complementary RC passes a start error one to one, and C_F
       takes up the replica's offset before the trim is handed over.
     - wake bench, row ready_margin
   * - T4
     - With fc low from a cold start, the loop stays pinned until C_F
       charges.
     - blocks startup_ss_cold_res_low
     - S follows VCSR through C_F at once. The start-up bench reads
       2.0 mV at that crossing and 6.2 mV at worst.
     - startup bench, rows startup and startup_ss_cold_res_low
   * - T5
     - A break at S with the follower gate on the driven side hides its
       pole.
     - false pass near 45 degrees
     - The loop bench opens the loop between S and the follower gate and
       puts a copy of the follower on the returned side.
     - loop bench
   * - T6
     - At 25 ns the trim loop rings with a damping of 0.35 to 0.5.
     - eats wake and READY margins
     - 100 kohm and 1 pF, so the trim crosses near 1.6 MHz.
     - step and wake benches
   * - T7
     - The phase margin cannot see a ringing trim.
     - a row passes a ringing loop
     - A 50 uA step into OUTN, with VBP's overshoot held under 10%. It
       reads 0.41% at worst.
     - step bench, row step_overshoot at every corner
   * - T8
     - With S_OUT closed when S_F opens, C_F stores 10 to 20 mV of preset
       error.
     - eats the 20 mV and 3% windows
     - The plan's order was built first and stored 0.46 V at ss_cold,
       because VBP's open-loop preset is far from its level there. C_F
       now takes up the offset while the loop runs on the replica, and
       the trim takes over one cycle before READY, after S_OUT has opened.
     - wake bench at every corner and at the crossings
   * - T9
     - With fc low and 25 ns, start-up captures on OUTN and overshoots.
     - eats startup margin
     - 100 ns, as T6.
     - startup bench at every corner and at the slow and cold crossing
   * - T10
     - The loop margin depends on the replica's output resistance, which
       mismatch moves.
     - 30 degrees at 0.6 of the replica's gain
     - 100 ns, as T6. With 20 samples at the slow and cold crossing with
       low passives the margin reads 98 degrees and the step 1.3%.
     - rows loop_pm_mismatch_ss_cold_res_low and
       step_overshoot_mismatch_ss_cold_res_low
   * - W1
     - The charge step pulled both outputs 0.85 V below their level, and
       settling took 100 ns more.
     - eats the wake-up margin
     - The PMOS line comes up a cycle before the NMOS line, S_BP is a
       transmission gate and VBN has 4 pF, so the outputs stay near or
       above their level. The lowest output level at tt is now 0.95 V
       against 1.21 V, and READY is 240 ns after release at every corner.
     - wake bench, out_low_v at every corner
   * - W2
     - The IIP3 figure moved with tone level, so the deck read a floor.
     - figure of unknown error
     - The bias and trim drift a few mV under the tones for some 200 ns,
       which leaked into the IM3 bins. The record now starts at 360 ns,
       after settling, with a Hann window. On the extracted core it moves
       0.10 dB at tt and 0.11 dB at ss_cold between -35 and -25 dBm
       tones.
     - iip3 bench, and the pair of runs in the design notes; the model
       bench takes its third-order term from -30 dBm tones on the same
       record

The drawn core and the revised plan
-----------------------------------

The review of the drawn core found mechanisms that held only by the margin
of the day at the slow corner (D1 to D5), and the review of the revised
plan found that nominal balance at every corner could not be reached with
resistor units and C_TRIM alone (G4). The figures below are from single
bench runs on the extracted core with lna_bias and lna_cmfb as schematics
(``signoff sim signoff/iris_lna.toml BENCH``, op and balance at the five
corners, wake at ss_cold and ff_hot); the whole CI run that judges every
row at every corner is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The OTA tail was in triode at the slow corners (\|VDS\| - VDSAT of
       -42 mV at ss_cold, -26 mV at ss_hot).
     - loop gain and slew depend on VDDA
     - A standard-Vt input pair behind a deeper level shift and a wider
       tail of lower VDSAT (a low-Vt pair put the pair in triode at
       ff_hot). The op bench reads 0.134 V at ss_cold, 0.118 V with
       mismatch there, and 0.095 V at ss, 1.62 V, -40 C with low
       passives.
     - op bench, rows tail_margin (every corner), tail_margin_mismatch
       (20 samples, every corner) and tail_margin_ss_cold_res_low
       (at least 50 mV each)
   * - D2
     - The mid-rail transmission gates S_OUT, S_G, S_F and S_R were off at
       ss_cold (S_G 3.6 kohm against 0.21 kohm at tt).
     - S_G in the loop path, S_OUT does not tie
     - All four are low-Vt transmission gates. The op bench prints each
       switch's better overdrive and its on-resistance in its conducting
       state: at ss_cold the overdrives read 0.29 to 0.31 V and the
       on-resistances 1.9 to 2.0 times tt's. S_BN, which the finding did
       not name, became a low-Vt transmission gate too (see the design
       notes): its PMOS carries it at ss_cold with 0.13 V of overdrive,
       and its on-resistance there is 12 times tt's, which its row does
       not bound.
     - op bench, rows s_g_overdrive, s_out_overdrive, s_f_overdrive,
       s_r_overdrive and s_bn_overdrive (at least 0.1 V, every corner and
       with 20 mismatch samples), s_g_ron, s_out_ron, s_f_ron and s_r_ron
       (three times tt's figure, every corner); wake bench, row
       ready_margin
   * - D3
     - The CS current came from a mirror at unequal VDS: 3.6 mA at ss_cold
       to 6.2 mA at ff_hot against 4.6 mA at tt.
     - 21 mW at ff, 1.98 V, -40 C
     - lna_bias servoes VBN so that a 1/20 copy of M_CSN, its drain held
       at the OUTP level, carries a current set in R_CG units from a
       CG-stage copy, so I_CS = 3.18 I_CG from unit ratios. I_CS reads
       4.03 to 5.27 mA against 4.63 mA at tt, and I_CS/I_CG 3.14 to 3.25
       against 3.19. Active power is printed at every corner (12.95 to
       20.14 mW); the power row stays at tt, as the specification states
       it.
     - op bench, rows ics (tt figure within 15%) and cs_cg_ratio (within
       10%), every corner
   * - D4
     - R_CG, R_CS and R_SRC were single segments, so contact resistance
       set the balance ratio.
     - balance ratio set by contact resistance
     - R_CG, R_CS, R_SRC, the replicas' resistors, the VBCG string and the
       CS reference are all one unit, res_high_po_5p73 at l = 0.9 um, in
       series and parallel, drawn as one interleaved array between
       dummies in the core. The balance bench prints nominal balance with
       each path's gain and phase.
     - balance bench, rows balance_gain_nominal and balance_phase_nominal
       (below, G4)
   * - D5
     - Source taps and tracks were three to five times over the kit's DC
       current rules, RFIN, OUTP and OUTN ran side by side 0.6 um apart,
       and OUTN ran 250 um to C_TRIM.
     - electromigration, coupling
     - Via arrays and widths sized from the kit's rules with each path's
       current beside it in the layout script; a VSS line between every
       pair of RF nets; C_TRIM beside the OUTN devices, resized to 470 fF
       on the extracted balance; room for the gain-step network. The
       design notes give each DC path's series resistance and the
       coupling before and after.
     - lna_core configuration (DRC, LVS, the planted layout fault); the
       design notes' path table; balance bench on the extracted core
   * - G4
     - Nominal balance at every corner failed (0.69 dB and 7.0 degrees at
       ff_cold), and units and C_TRIM could not reach it.
     - a planned row could not be met
     - The CS pair's output resistance is 1.1 times R_CS at tt (139 ohm
       from its gds in a schematic op run), not four times: a longer CS
       pair lowered its gm at ff more than it raised its output
       resistance. OUTN's pole is instead a scaled copy of OUTP's through
       C_TRIM, I_CS/I_CG holds within 10%, and M_CG went from 75 to 60 um
       so that its gm follows temperature as the CS pair's does. Nominal
       balance reads at most 0.95 dB and 2.95 degrees at -40, 27 and 85 C
       at every corner, and at most 0.35 dB at the five corners
       themselves. The plan's 0.5 dB is missed at ff, 1.98 V with low
       passives at -40 C (0.95 dB) and 27 C (0.61 dB), and stays open
       with four recorded attempts.
     - balance bench, rows balance_gain_nominal (at most 1.0 dB),
       balance_phase_nominal (at most 5 degrees) and
       balance_gain_nominal_goal (0.5 dB, open list)

Gate resistance of the drawn core
---------------------------------

The review of the robust core found that no bench saw the RF devices'
gate resistance (E1), and the review of the plan that followed found
that short fingers in one long row still leave 4 to 5 ohm in the gate
bar (P1). The figures below are from single bench runs on the extracted
core with its drawn gate feeds (``signoff sim signoff/iris_lna.toml
BENCH``, noise, ac, op and balance at the five corners, on commit
e2acbe3); the whole CI run that judges every row at every corner is
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The kit's models carry no gate resistance and the extraction is
       capacitance only. The fingers then drawn (74, 58 and 79 ohm on
       M_CSN, M_CSP and M_CG) read 5.95 dB of noise figure at ss_hot
       when added by hand, and moved the outputs' phase by 9 degrees.
     - a locked row fails on the drawn core
     - The RF devices are redrawn in 2 um fingers and the layout script
       describes each device's feed (fingers, necks, contacts, bars,
       vias and straps) through layout/gate.tcl, which adds it to
       Magic's netlist; that netlist is the core's extracted netlist in
       every bench. The noise figure reads 3.62 dB at tt and 4.63 dB at
       ss_hot with it, 0.11 to 0.14 dB above the same netlist without
       the feeds. The balance moved with the redraw and was re-centred
       (18 CS reference units, I_CG 1.29 mA): 0.92 dB and 2.96 degrees
       at worst, nominal.
     - noise bench, rows nf, nf_gate_cost (at most 0.2 dB, every
       corner), rg_m_csn, rg_m_csp and rg_m_cg; the locked gain, S11,
       NF and IIP3 rows and every row of the project's own on the same
       netlist; tests/gate.test
   * - P1
     - 100 or 120 short fingers in a single row, fed at one end through
       a 0.23 um metal1 bar, add 4 to 5 ohm in the bar alone.
     - the 5 ohm budget missed by the bar alone
     - Five rows per CS device, bars of 1.0 to 1.28 um fed at the centre
       of their taps by via stacks of 16 to 56 cuts from a 4 um metal4
       strap; M_CG in one row of 30 with a bar on each side. Bars,
       stacks, straps and drops add 0.44, 0.48 and 0.86 ohm, for 3.96,
       2.47 and 14.95 ohm in all.
     - noise bench, rows rg_m_csn and rg_m_csp (at most 5 ohm) and
       rg_m_cg (at most 20 ohm); the figures beside each device in
       layout/lna_core.tcl

Bias of the robust core
-----------------------

The same review read the robust core's CI samples and its bias branch by
branch (E2 to E6), and the review of the plan that followed costed the
copy and its place (P2, P3). The figures below are from single bench
runs with ``signoff sim signoff/iris_lna.toml BENCH`` on the extracted
core with its gate feeds, at the corners named, on commit 27bf73c
(S_BN figures on the commit that redrew it); the whole CI run that
judges every row at every corner is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E2
     - The op bench's 20 samples read I_CS from 4.15 to 4.94 mA at tt
       and outside the ics row at ss_cold and ff_hot, because the rows
       held only without mismatch.
     - rows fail in CI's own samples
     - A DC-match run of our own (each gate offset in turn, weighted by
       the kit's sigma) named the contributors. The reference mirrors
       went to L = 2 and 1 um (3.2 to 1.1 percent), the servo lost its
       source degeneration (3.9 to 1.5 percent) and the copy went to
       1/10 (3.8 to 2.7 percent). I_CS now spreads 3.8 percent in 300
       samples at tt and 4.8 percent in the row's 20 in CI, against 2.5.
     - op bench, rows ics_mismatch and cs_cg_ratio_mismatch (20 samples,
       every corner) and ics_spread (sigma over mean, tt); ics_spread and
       ics_mismatch stand in signoff/pending with three attempt records
       in doc/attempts
   * - E3
     - A third of the active power was bias, and VBP0's sink and the
       slew helper ran after READY though they serve only the wake-up.
     - no room for the gain step
     - Both sit on VWAKE, a diode that runs only while FC is high, so
       they stop once the loop takes over and come back with PD like
       the sequencer's other outputs. The LEVEL copy went (the servo
       reads the CG replica's VCMT), the CS replica is 1/20 and the
       core runs 7 percent lower. Power reads 13.2 mW at tt and at most
       13.9 mW in 20 samples.
     - power bench, row power_active (at most 14 mW, tt) and the power
       row at every corner; op bench, row power_active_mismatch; wake
       bench (both PD phases) and pdown bench
   * - E4
     - The VBN servo is a feedback amplifier that no bench showed.
     - a loop unshown
     - A loop bench opened at the copy's gate (VBNC, its own port of
       lna_bias) in the active and the charge state. With the new servo
       a unit in series with C_VBN keeps the margin at 84 degrees or
       more at every corner.
     - servo bench, rows servo_pm and servo_pm_charge (at least 60
       degrees, every corner) and both with 20 samples at ss_cold
   * - E5
     - S_BN read 0.41 kohm at tt and 4.9 kohm at ss_cold, about R_BN
       itself, so it did not short R_BN while the CS lines charged.
     - the charge-state short is not one
     - S_BN's PMOS carries it at ss_cold, where the low-Vt NMOS sits at
       threshold: a low-Vt PMOS of 30 um at L = 0.35 um in six fingers,
       with a 5 um NMOS at L = 0.5 um whose channel charge cancels the
       PMOS's at tt. It reads 420 ohm at tt and 916 ohm at ss_cold (979
       ohm at worst in 20 samples), so it shorts R_BN. Its larger gate
       load moved the nominal balance by 0.02 dB and the hand-over
       step raised the wake overshoot to 8.8 percent at ff_hot (row 10).
     - op bench, rows s_bn_ron and s_bn_ron_mismatch (at most three times
       the tt figure), s_bn_overdrive and s_bn_overdrive_mismatch
   * - E6
     - The plan's 0.5 dB balance goal stood in signoff/pending with prose
       where signoff reads the paths of attempt records.
     - the run ended OPEN with an error item
     - The goal is a stretch row, printed and gating nothing, and has
       left the pending list.
     - balance bench, row balance_gain_nominal_goal (stretch)
   * - P2
     - A copy inside the array changes no simulated sample, and a copy
       large enough alone for 1.5 percent breaks 14 mW.
     - a budget not reachable as written
     - Budgeted by contributor as above. With the copy at 1/10 the
       budget is out of reach within 14 mW, since the copy alone gives
       2.7 percent. A 1/5 copy read 3.1 percent in 300 samples and broke
       the power row.
     - rows ics_spread and power_active_mismatch; doc/attempts
   * - P3
     - A copy inside the core shares the ammeters' source strap and
       leaves no gate at which to open the servo.
     - I_CS rows read high, servo bench impossible
     - The copy stays in lna_bias, with its gate on its own port.
     - servo bench; the ics rows read the core's own CS pins

