Design review
=============

The plan was reviewed once before any design work, by reading and hand calculation. Each finding
below shows a concrete failing case in the plan as first written. The fix went into the plan before
the first cut was sized, and no limit of the specification was eased. The last column names the
specification row, bench figure or run that now covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gate capacitance of 0.5 to 0.6 pF resonated at 5.7 GHz gives a match Q near 1, so S11 is
       only -4.6 to -5.7 dB at the band edges at typical. C_in in series and the lower wT Ls at
       ss_hot make it worse. S11 of -6 dB at 50 Ohm needs at least 0.63 pF of effective series
       capacitance.
     - high
     - At least 0.75 pF of effective series capacitance (gate total with C_in in series),
       Lg + Ls of 0.7 to 1.0 nH, C_in of at least 8 pF, and a 20% spread of wT Ls budgeted.
     - s11_max at every corner (sp bench)
   * - R2
     - With Lm tuned to 9 GHz against 0.2 pF, D1 is a high-impedance node and the gate-to-D1 gain
       reaches 2 to 25. The Miller current through Cgd1 then cancels Re(Zin), giving S11 of -1 to
       -4 dB, and with a 2 nH Lm Re(Zin) turns negative below 3 GHz, which fails K.
     - high
     - D1 is padded with cmim to 0.5 to 1 pF, so Lm is 0.3 to 0.7 nH and its peak is low-Q. The
       gate-to-D1 gain stays at most 1.5 in band. Lg and Ls are sized on the whole cascode.
     - s11_max and k_min at every corner. The sp bench prints d1_gain_max and
       zin_real_min_ohm as design figures. The built cascode holds S11 and K, but its
       gate-to-D1 gain is 1.69 to 1.97, above the 1.5 aimed at (design notes).
   * - R3
     - With EN low the 100 uA reference still flows from VDD into MB or the pull-down, which is
       108 to 132 uW against a 20 uW limit.
     - high
     - EN low opens a transmission gate between IBIAS and MB and pulls the bias lines to VSS.
       The bench reference is a PMOS current source on VDD with real compliance, so its current
       stops when the pin is released.
     - power_down at every corner (off bench). The op bench wakes the amplifier with EN and
       prints wake_ns.
   * - R4
     - The La drop was charged to the buffer's headroom, which capped La near 1.5 nH and put the
       tap resonance at 5.8 to 6.5 GHz instead of 4 GHz.
     - high
     - The buffer gate is coupled to the tap through C_c and biased at VDD through an rppd. La
       may then drop up to 130 mV, limited by M2's Vds. Nothing but C_c and the R_T, C_T branch
       is added at the tap.
     - function_tt, s21_min and ripple (sp bench), saturation (op bench at 1.08 V and -40 C)
   * - R5
     - The 1 nH bond wire and about 20 pF on chip resonate near 1.1 GHz at up to 100 Ohm. The
       cascode load and M2's gate return through it, so S12 rises and K falls to about 0.93.
     - medium
     - M2's gate is fed from VDD through an rppd with its own cmim. The on-chip decoupling has a
       series-RC damping section with R near sqrt(1 nH / C). Every bench keeps the bond wire.
     - k_min and delta_max at every corner, worst at ff_cold (sp bench)
   * - R6
     - With the match first planned, X at 10.6 GHz is 60 to 73 Ohm and M1 alone gives 4.9 to
       5.7 dB at typical, and 6.0 to 7.1 dB at ss_hot once the later stages and temperature are
       counted.
     - high
     - The input resonance moves up to 6.5 to 7 GHz with about 0.8 pF, M1 near 650 um at about
       10 mA, which cuts X at 10.6 GHz to about 27 Ohm. NF is budgeted at ss_hot with every stage
       counted. Margin stays under 0.5 dB, so nf_max at ss_hot is the main risk.
     - nf_max at every corner (noise bench). The contributions at ss_hot and 10.6 GHz are in
       the design notes.
   * - R7
     - gm/Id falls 17 to 20% at 105 C and the follower loses 0.5 dB, so 10 dB at typical leaves
       7.3 to 7.7 dB at ss_hot.
     - medium
     - At least 10.5 dB of least in-band S21 at typical. The hot corners are run on the first
       schematic.
     - s21_min at every corner (sp bench)
   * - R8
     - MB sits at Vds = Vgs, about 0.72 V at ss_cold, while M1 sits near 0.34 V. At gm/gds of 10
       to 20 the M1 and M4 currents fall 20 to 40% there.
     - medium
     - Branch currents are budgeted from simulation at every corner with a target of at least
       80% of typical at the slow corners. MB and M4 carry rsil source resistors that copy the
       DC drop of Ls, and M1 keeps 85% at ss_cold.
     - The op bench prints m1_ma and buffer_ma at every corner. s21_min at ss_cold.
   * - R9
     - A 5 mA buffer puts the largest of 20 mismatch samples at 17.2 to 20.3 mW, and the power
       sum in the plan was wrong.
     - medium
     - The total current is held near 13 to 14 mA. The built amplifier moved current from M1
       to the follower (9.3 mA and 4.8 mA) for gain at ss_hot.
     - power and power_mismatch (op bench, 20 seeds), 17.0 mW at typical and 19.0 mW at the
       largest seed
   * - R10
     - The plan claimed M1's gm3 zero at its bias point. It lies near 0.69 V, about 42 uA/um.
     - low
     - The claim was dropped. The model carries the D1 swing and the buffer nonlinearity.
     - iip3 (model bench, not built yet) and the two-tone target
