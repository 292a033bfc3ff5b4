Design review
=============

The plan was reviewed once before any design work, by reading and hand calculation (R1 to R10).
The first circuit as built was reviewed again with its signed-off Touchstone files and scratch
runs (R11 to R15), two scratch studies asked whether the amplifier could hold its rows once drawn
(R16), and the change of the load connection that followed was reviewed on its own (R17 to R21).
The plan of the two modes was reviewed with scratch runs and a read of the landed project
(R22 to R31), and the plan of the mixer drive again once the gain step had landed (R32 to R36).
Each finding shows a concrete failing case. No limit of the specification was eased. The last
column names the specification row, bench figure or run that now covers the finding. The figures
of the failing cases are the reviews' own, from hand calculation and scratch runs on the
schematic. The figures of the fixes come from the runs that the design notes name.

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
       gate-to-D1 gain is 2.5 to 3.5 in band, above the 1.5 aimed at (signoff run,
       extracted).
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
       10 mA, which cuts X at 10.6 GHz to about 27 Ohm (hand estimates of the review). NF is budgeted at ss_hot with every stage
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
       80% of typical at the slow corners. MB's source rppd copies the DC drop of Ls at 104 times
       the current, and M4's rsil copies MB's drop at 45 times the current (R28). M1 keeps 89% at
       ss_cold (8.75 of 9.88 mA, signoff run, extracted).
     - The op bench prints m1_ma and buffer_ma at every corner. s21_min at ss_cold.
   * - R9
     - A 5 mA buffer puts the largest of 20 mismatch samples at 17.2 to 20.3 mW, and the power
       sum in the plan was wrong.
     - medium
     - The total current is held near 13 to 14 mA. The first circuit moved current from M1 to
       the follower (9.3 mA and 4.8 mA) for gain at ss_hot, and the present one moved it back
       for noise (R20), to 11.26 mA and 3.09 mA (signoff run, extracted).
     - power and power_mismatch (op bench, 20 seeds), 17.34 mW at typical and 18.69 mW at the
       largest seed (signoff run, extracted)
   * - R10
     - The plan claimed M1's gm3 zero at its bias point. It lies near 0.69 V, about 42 uA/um.
     - low
     - The claim was dropped. The model carries the D1 swing, M2 and the follower. IIP3 is
       -10.36 dBm at worst (model, signoff run), limited by the follower and by M2's vds on the
       swing of TE, and the D1 swing hardly counts. The review's -4 dBm did not hold.
     - iip3 at every corner (model bench), and ``make two_tone`` at tt (-11.83 dBm on the
       schematic, 0.29 dB below the model there)
   * - R11
     - C_c's Metal5 bottom plate sits on the buffer's gate, which at RF is the tap. About 26 fF
       of it took least S21 at ss_hot from 7.09 to 5.46 dB and the ripple at typical from 2.68 to
       3.54 dB, because the old tap cost about 0.064 dB/fF at ss_hot.
     - high
     - Every capacitance on the tap is carried in the schematic's parasitic estimate until the core
       is extracted. C_c is 1.36 pF (a 30 um cmim, about 10 fF of plate), and M2's drain left the
       tap (R16).
     - s21_min and ripple on the extracted core at every corner (sp bench)
   * - R12
     - The kit's cap_cmim carries no bottom plate, so the two 70 um C_in and the C_out plates (about
       88 fF on GL and on RFOUT) were missing. With all three plates, S21 at ss_hot fell to
       5.21 dB and S11 at ff_hot to -5.75 dB.
     - high
     - The schematic carried each plate (7.1 aF/um2 plus 27.5 aF/um of edge) and the planned wiring
       in ``cutlna_core_wires`` until the core was drawn. C_out is 10 pF. C_in stays at 14.7 pF,
       because the match needs its low reactance at 3.1 GHz and its plate sits on the port side.
     - s11_max, s21_min, ripple and delta_max on the extracted core at every corner (sp bench)
   * - R13
     - The op bench probed @n.xdut.xcore.xm1 and the like. The extracted core is flat, renumbered
       and split finger by finger, so those vectors vanish and power, power_mismatch and saturation
       cannot be measured on it.
     - high
     - Branch currents come from the Ls and La inductors outside the core. Vds - Vdsat comes from
       ngspice's ``show`` listing of every PSP device, read with the netlist, which drops the
       enable switches by their terminals (gate on EN or on the EN inverter's output).
     - power, power_mismatch and saturation on the extracted core (op bench);
       ``tests/test_operating_point.py`` on schematic and extracted netlists
   * - R14
     - The two staggered resonances were not named. The low S21 bump was 2.96 dB at ff_cold and
       absent at ss_hot, so nothing taken from S21 peaks could follow it.
     - medium
     - The resonances are those of the driving-point impedance that M2's drain sees: La with the
       whole load (parallel) and Lb in series with the tap (series). The design bench ``load``
       prints the frequency and Q of each at every corner, and the model solves the same two.
     - the load bench at every corner (design notes); model_s21 at every corner (model bench)
   * - R15
     - The kit's RF MOS mode adds a fixed 40 Ohm of gate resistance per instance, while the
       schematic model gives M1 0.16 Ohm. Neither is the gate resistance of the drawn M1.
     - medium
     - M1 is drawn as plain fingers contacted at both ends. Its gate resistance, 0.5 Ohm from the
       drawn poly and contacts at their largest sheet and contact values, sits in series with Lg in
       ``cutlna_outside``, so every bench and the noise run carry it. The RF mode is not used.
     - nf_max at every corner on the extracted core (noise bench); the estimate in the design notes
   * - R16
     - With M2's drain and the buffer's input together on the tap, the layout parasitics took least
       S21 at ss_hot to 4.22 dB, and about 40 scratch retunes reached at best 6.28 dB there.
     - high
     - M2's drain and the R_T, C_T branch moved to the far end (TE) of Lb, and the buffer's input
       stayed on the tap, so Lb separates the two capacitances. The amplifier was retuned with the
       parasitic estimate in place.
     - s21_min, s21_mismatch and function_tt on the extracted core (sp bench)
   * - R17
     - The top of the band is the series resonance of Lb with the tap, and the follower's negative
       input resistance near 12 GHz keeps its Q high. TE nulls on that mode, so R_T cannot damp it,
       and K fell to 0.72 at typical with 20 fF more on TE.
     - high
     - A 14 Ohm rsil gate stopper between C_c and M3 and a tighter coupling (k = -0.55), with the
       band retuned around them (M3 narrowed to 11 fingers, M2 widened to 34). With the stopper at
       10 Ohm, K fell to 1.19 at ss_cold with 20 fF more on TE (schematic with the estimate).
     - k_window at every corner (sp bench with -10 and +20 fF on TE and on the tap); ripple and
       nf_max
   * - R18
     - K moved 0.03 to 0.04 per fF on TE, and the join of M2's drain and R_T, the wires to the coil
       and the coil's winding capacitance would have been in no netlist once the core was
       extracted.
     - high
     - M2's drain and R_T join inside the core. The estimate of the wires from the core's pins to
       the inductors stays in the top cell after extraction. K is held over a window of added
       capacitance. A kick into the tap, simulated with steps of at most 0.5 ps, must decay.
     - k_window on the extracted core at every corner; the kick bench at tt and ff_cold
       (design notes)
   * - R19
     - The candidate's upper S21 peak sat at 10.8 to 11.6 GHz, above the band, and S21 at 10.6 GHz
       moved 1.2 dB with a 20 Ohm stopper, close to the model row's 1.5 dB.
     - medium
     - The upper resonance is named where it lies, as Lb in series with the tap loaded by M3's input
       admittance. The load bench prints it at every corner.
     - the load bench at every corner; model_s21 at every corner (model bench, 0.005 dB at most in signoff run),
       whose resonances come from the model's own Z_e
   * - R20
     - The 0.35 dB of noise-figure margin at ss_hot would go before extraction: G1 and tap
       wiring, a stopper, and M1's gate and source routing resistance.
     - medium
     - Margin was recovered at the input stage with a wider M2 (34 fingers), a smaller Ls
       (0.5 nH) and a larger Lm (0.5 nH). The noise run carries the stopper, the wiring estimates or
       the extracted core, and the gate-resistance estimate.
     - nf_max at every corner on the extracted core (noise bench)
   * - R21
     - The plan's budgets no longer described the candidate (gate-to-D1 gain, abs(delta) at
       0.1 GHz, ripple margin, buffer current and power).
     - low
     - The budgets are re-derived from the retuned design in the design notes. The gate-to-D1 gain
       is a design figure, and S11 and K are the rows that it protects.
     - d1_gain_max and delta_max of the sp bench, power of the op bench
   * - R22
     - With PAD low the follower drives a capacitive load, which makes its input resistance more
       negative and weakens the damping of the Lb and tap mode near 11 GHz. RFIN cannot see that
       mode, because TE nulls on it, and the planned rows looked only at Re(Zin) and one kick.
     - high
     - The kick with the mixer load is a row at every corner over the window of -10 and +20 fF on
       TE and on the tap. The slowest decay is 0.277 ns at ff_cold with 20 fF more on TE and 10 fF
       less on the tap, and the late ratio is at most 9.2e-4 against 0.1 (signoff run,
       extracted). A larger gate stopper was tried and not kept (design
       notes, mixer drive).
     - mixer_kick_tap and mixer_kick_te at every corner over the window (kick bench, PAD low)
   * - R23
     - With a few sink fingers sharing a source resistor sized for all of them, the sink current
       moves far from its planned value, and a bench mixer on the LNA's supply adds 1 to 2 mA to
       the power and power-down readings.
     - medium
     - Each sink section has its own source rsil in ratio with MB's, and the switch's on-resistance
       counts in the second section's ratio. The bench mixer runs from its own DC source, and its
       bias comes from EN through an rppd, so the LNA's supply reads the LNA alone.
     - mixer_power at tt in both GAIN states, mixer_power_down and mixer_saturation in both GAIN
       states (op and off benches, PAD low); the fault ``pad_switch_sense``
   * - R24
     - The GAIN inverters' on devices sit at Vds near 0 and would fail the saturation row at every
       corner, while leaving out every device gated by an inverter would also leave out M2c and
       M2d. In low gain M2d's 7 mA bypasses La, so a buffer current read from La is wrong, and a
       model that fits M2 from Lm's current sums M2a and M2d.
     - medium
     - Logic nets are EN, GAIN and the outputs of the inverters behind them, and a device is left
       out only when its drain and source touch nothing else but supplies. The enable switches go
       by their gates and the damping switch by its rail and lone node. The op bench takes M1's
       current from Ls, the T-coil's from La, M2d's as the difference and the buffer's as the supply
       less M1's and the reference. The model fits M2a with M2c from the T-coil's current and M2d
       from Lm's less the T-coil's.
     - saturation_corners in both GAIN states at every corner (op bench, 216 devices kept,
       signoff run); tests of the op post script and of the model's fits in both states;
       low_gain_iip3 (model bench)
   * - R25
     - Into the mixer's capacitance the follower swings further than into the pad, and a model fit
       over the pad's span would read a cubic that the signal never sees. The mixer drive had no
       IIP3 row.
     - medium
     - The model bench with PAD low widens the follower's sweep to the peak swing of two -30 dBm
       tones at 6 GHz, found from the model's own network, and fits it at degree 8. IIP3 into the
       mixer is -6.01 to -7.77 dBm over the corners (signoff run, extracted, model).
     - mixer_iip3 at every corner (model bench, PAD low); tests of the widened sweep
   * - R26
     - The input match into the mixer at ff_cold was near -6 dB on the schematic with a smaller
       sink, and low gain alone had moved S11 to -5.7 dB at tt.
     - medium
     - Lg, Ls and C_d1 were searched over the four GAIN and PAD states on the extracted core. No
       point held S21 at tt and NF at ss_hot and gained margin (design notes, mixer drive), so the
       values stay. The least margin is 0.14 dB with PAD high and 0.16 dB with PAD low, both in low
       gain at ff_hot, and the high-gain S11 into the mixer is at most -6.74 dB (ff_cold) (signoff
       run, extracted).
     - mixer_s11 and mixer_s11_low_gain at every corner (mixer bench); low_gain_s11 and s11_max
   * - R27
     - A plain split at S2 (11, 23 and 23 fingers, ideal gate drives) gave a step of 7.8 to
       11.1 dB at tt and S11 of -5.7 dB at 3.1 GHz in low gain, because S2's impedance carries a
       share of the load through M2's low output resistance.
     - high
     - The match and the step were tuned over both modes together. The gate cmims of M2a and M2c
       are 0.5 pF and M2d's 0.25 pF, a series R-C at TE is switched in by g2d in low gain, M2a is
       9 fingers and Lg 0.95 nH. The step is 8.80 to 11.37 dB, the low-gain ripple 1.84 dB at tt
       and the low-gain S11 at most -6.14 dB (ff_hot) (signoff run, extracted).
     - step_min, step_max, low_gain_ripple, low_gain_s11, low_gain_k and low_gain_delta at every
       corner (step and sp benches)
   * - R28
     - At ff and 105 C M2 left saturation (-23 mV at ff_hot), because MB's 350 Ohm rsil dropped
       more than M1's source and let M1's current rise 17% above typical, and no row looked there.
     - medium
     - MB's source resistor is an rppd of 210 Ohm that copies the Ls drop at 104 times the
       current with a temperature coefficient near zero, and M4's copies MB's at 45 times. M1 now
       rises 14.5% at ff_hot (11.31 against 9.88 mA) and M2 keeps 29.9 mV there in high gain
       (signoff run, extracted). The rest of the rise follows M1's drain, which tracks VDD.
     - saturation_corners at every corner in both GAIN states (op bench); ``make crossings``
   * - R29
     - No planted fault moved a figure of the model in CI. The sink-resistor fault was judged on
       s21_min only.
     - medium
     - The steering fault, which swaps the inputs of the g2c and g2d drivers, runs a second time
       judged on the model's low-gain IIP3. It reads -5.26 to -6.68 dBm against -5 dBm at every
       corner (signoff run).
     - the fault ``gain_sense_inverted_linearity`` (spec:low_gain_iip3)
   * - R30
     - The table said that MB's and M4's source resistors copy the drop of Ls, which the schematic
       did not do, and the layout fault's patch claimed an LVS finding that its run never reaches,
       since it stops at DRC.
     - low
     - R8 now states the present mirror, and the patch's comment claims only the DRC finding.
     - reading; the fault ``substrate_tie_missing`` of ``signoff/cutlna_core.toml`` (caught by DRC)
   * - R31
     - ``make sim``, the README's first command, failed on a fresh clone, because every bench
       judges the extracted core and only ``make check`` drew it.
     - high
     - ``sim``, every bench and design-bench target and ``crossings`` depend on the layout, and
       ``.ci/run`` runs ``make sim`` before ``make check``.
     - ``.ci/run`` on a fresh clone
   * - R32
     - CI took 39.5 min on a fresh clone on 8 cores, two thirds of the sign-off CPU in the op
       bench's wake-up transients at a forced 50 ps step, and the mixer rows would add more.
     - high
     - The op and off transients take a 1 ns step, shown by a run at both steps at two corners,
       the gain-change record is shorter, and ``make sim`` runs its benches in one signoff sim
       call. The timed run is in the design notes (CI time).
     - ``.ci/run`` on a fresh clone, timed
   * - R33
     - The follower's load in mixer drive is about 0.45 pF, and switching sink sections off does
       not lower it, because M4's drain junction and overlap stay on buf. A third of the sink would
       slew below the signal.
     - high
     - The sink is drawn as 30 fingers always on and 15 more for the pad, so the follower keeps
       2.85 mA into the mixer (model listing, extracted, tt). IIP3 into the mixer holds with
       7.2 dB to spare and power with PAD low is under 16 mW in both GAIN states.
     - mixer_iip3 and mixer_power
   * - R34
     - Switching sections at their gates either leaves an off section's gate following buf or
       dumps a section's cmim onto nsink and stops the sink for about 0.3 us.
     - medium
     - Both sections keep their gates on the decoupled nsink, and XSWM4B opens the second
       section's rsil at VSS. A 10 kOhm bleed holds the open section in weak inversion, so M4B
       stays in saturation with PAD low. The switch is a rail switch that the saturation listing
       leaves out. PAD is a static setting, so no PAD edge is run.
     - mixer_saturation and saturation_corners in both PAD states (op bench); the fault
       ``pad_switch_sense``
   * - R35
     - The benches could not judge the mixer rows. The kick deck had no window parameters, the op
       script traced logic only from EN and GAIN, and the model had only a 50 Ohm port at RFOUT.
     - medium
     - ``kick.sp`` has ``tap_added`` and ``far_added``, PAD is one of the op script's control pins,
       and the model bench reads PAD and in mixer drive ends at the bench mixer's input.
     - mixer_kick_tap, mixer_kick_te and mixer_model_gain; tests of the op post script and of the
       model in mixer drive
   * - R36
     - The gain step spent margin that the mixer drive must not spend further: NF at ss_hot
       5.60 dB, least S21 at tt 10.35 dB and low-gain S11 -6.14 dB at ff_hot.
     - medium
     - The mixer drive leaves the pad's signal path as it was, except R_LG, which became an rppd
       after the crossings found the step under its row at ff_wcs_hot (design notes, crossings).
       With the sections drawn and the new R_LG, NF at ss_hot is 5.59 dB, least S21 at tt
       10.38 dB and low-gain S11 -6.145 dB at ff_hot (signoff run, extracted).
     - nf_max, s21_min, low_gain_s11 and every other row with PAD high
