Design review
=============

The plan was reviewed twice by reading it against the specification. The
first review (R1 to R8) was worked by hand before any circuit existed, and
the plan was changed for every finding. The second (C1 to C3) came after
the first circuit, and each case was then run on it where a bench could
show it. The table gives the case as found, what was done and which bench
or row now covers it.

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
     - M_CSP's |VDS| equals I_CG R_CG and is smallest at low resistance
       and 85 C, where the two-tone swing pushes it into triode.
     - margin on gain and IIP3
     - R_CG of 330 ohm (0.5 V drop) and a 300 um M_CSP with VSG near
       0.95 V. The smallest margin is 0.07 V at ss_hot.
     - op bench, row csp_vds_margin at every corner; iip3 at every corner
   * - R3
     - The noise budget used 20 mS where R_SRC leaves gm' of 17 mS, and
       took output balance for noise cancelling.
     - margin on NF
     - The stage is sized for balance and the residual CG noise is
       printed. M_CSN was widened to 200 um because it is the largest
       contributor after the source.
     - noise bench at every corner, printing each contributor's share
   * - R4
     - Balance caps the gain near 15.6 dB at tt, and the coupling loss and
       output poles left 12.7 to 13.2 dB at ss_hot and 2 GHz.
     - margin on gain
     - The larger R_CG of R2 and coupling capacitors of about ten times
       each CS gate raise it. The ac bench reads 15.5 dB at ss_hot.
     - ac bench at every corner, printing gain at 2 GHz
   * - R5
     - The power-down current was taken on VDDA alone, while a running
       clock into the sequencer's flops costs 8 to 17 uA on VDDD.
     - blocks pd_current
     - A kit clock gate stops the internal clock in power-down, every flop
       is held in reset, and both supply pins are summed.
     - pdown bench at every corner with CLK running, both pins; GCLK is
       printed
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
       output is preset to VBP0. At ss, -40 C an NMOS switch at 0.84 V is
       off, so the sequencer also holds the CS lines down for three cycles
       while RFIN settles (see the design notes). The worst overshoot is
       about 1%.
     - wake bench, NMOS and PMOS overshoot printed apart
   * - R8
     - READY could rise 40 ns before the output settled while the wake row
       still passed, because no row read READY.
     - READY early and unseen
     - wake_ns is the later of READY and settling, and ready_margin_ns is
       a row of its own. READY rises 240 to 260 ns after release, more
       than 40 ns after settling at every corner.
     - wake bench with PD just after and just before a CLK edge, row
       ready_margin (at least 0 ns, every corner)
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
     - Rows with 20 mismatch samples at every corner were added. The
       replicas went from 1/10 to 1/5. The M_CSP margin and gain rows are
       met, and the common-mode row is missed (about 25 mV for one sigma)
       and stands in the open list.
     - op and ac benches with mismatch, rows csp_vds_margin_mismatch,
       cm_error_mismatch and gain_mismatch
   * - C3
     - A pdown bench with the sequencer in d_cosim counts no flop or
       clock-buffer current on VDDD.
     - hides pd_current
     - Not built yet. The pdown bench counts the kit clock gate, inverter
       and buffers on VDDD, and the routed netlist comes with the flow.
     - open list (pdown_routed_sequencer)
