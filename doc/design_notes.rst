Design notes
============

cutlna is an inductively degenerated cascode (M1, M2) whose gain is flattened by two staggered
peaks, near 4 GHz and near 9 GHz. The T-coil load and the inter-stage inductor Lm together lift the
top of the band, and the La load sets the low peak. A source follower (M3 with the sink
M4) drives the 50 Ohm output. Every figure below is from the schematic, with the estimated wire
loads of ``cells/cutlna_wires.sp``, and names the run that made it. ``signoff run`` means
``signoff run signoff/cutlna.toml``, and ``make BENCH CORNER=c`` means
``signoff sim signoff/cutlna.toml BENCH --corner c``.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - M1
     - 637 um, L 0.13 um, 98 fingers of 6.5 um
     - about 9.3 mA at typical from the 100 uA reference, near 0.77 pF of gate for a low-Q match
   * - Lg, Ls
     - 1.03 nH, 0.60 nH
     - sized on the whole cascode, with Cgd1 and Lm in place
   * - C_d1, Lm
     - 0.53 pF, 0.51 nH
     - D1 padded so that the Lm section stays low-Q
   * - M2
     - 227.5 um, 35 fingers
     - narrow, because its drain is most of the tap capacitance
   * - T-coil
     - La 2.5 nH, Lb 2.3 nH, k = -0.42
     - counter-wound halves (next section)
   * - R_T, C_T
     - 51 Ohm rsil, 0.48 pF
     - damp both peaks, and resonate with Lb near the top of the band
   * - C_c, R_G3
     - 4 pF, 5 kOhm rppd
     - buffer gate at VDD, so the La drop costs no headroom
   * - M3, M4
     - 71.5 um, 331.5 um (51 fingers)
     - about 4.8 mA in the follower at typical
   * - C_out
     - 14.7 pF
     - keeps |delta| under 0.87 at 0.1 GHz
   * - MB
     - one 6.5 um finger, 222 Ohm rsil in its source
     - the source resistor is 98 times the series R of Ls, so MB sees the M1 source drop

Resonance assignment and T-coil connection
------------------------------------------

The degenerated stage delivers a current into the cascode that falls roughly as 1/(2 w Ls)
across the band. The load must therefore rise with frequency, and La is the main load at the low
end. We wind the two halves of the T-coil against each other (k = -0.42 with the dots at the
supply end and at the tap). In the T equivalent the tap then sees +|M| (1.0 nH) in series, with
La - |M| to VDD and Lb - |M| into the R_T, C_T branch behind it.

The built amplifier assigns its resonances differently from the plan, which gave the low one to
the T-coil and the high one to Lm. We measured the tap impedance with an AC current injected at D2
and the input port terminated (scratch run at typical, not kept):

- With the R_T, C_T branch in place, the tap impedance rises from 61 Ohm at 3.1 GHz to one damped
  resonance of 182 Ohm at 9.3 GHz. So the T-coil carries the high resonance.
- With TE shorted to VSS, the tap shows La resonating with the tap capacitance at 4.7 GHz (52 Ohm)
  and a second peak at 13.4 GHz. The branch therefore damps the low tap resonance flat through R_T
  and pulls the high one down into the band.
- The low gain peak (3.9 GHz) is where the rising La load still outruns the falling
  transconductance of the input stage. Between 5 and 7 GHz the tap impedance flattens, which gives
  the dip.
- Lm lifts the same upper region. With Lm cut to 0.05 nH, S21 falls by 2.1 dB at 9 GHz and
  4.1 dB at 10.6 GHz (scratch sp run at typical). The padded cascode node keeps this section
  low-Q, so it has no peak of its own.

The sp bench finds the gain peaks at 3.9 GHz and 8.9 GHz at typical (``s21_peak1_ghz`` and
``s21_peak2_ghz``, signoff run). At ss_hot only the upper peak remains, at 8.3 GHz.

A positive k was tried first during sizing, in a block testbench. Its best solution was 0.5 to
1 dB lower and drifted toward k = 0, where a wrongly typed sign would change nothing, so a negative k was kept. With the
sign reversed, the least in-band S21 at typical falls to -2.0 dB (the ``tcoil_reversed`` fault of
signoff run), so the coupling sign is caught by function_tt.

Results at each corner
----------------------

From signoff run, schematic. Power and branch currents come from ``make op CORNER=c``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - least S21, dB
     - 8.78
     - 7.09
     - 8.37
     - 7.93
     - 8.60
   * - ripple, dB
     - 2.68
     - 2.94
     - 3.87
     - 4.69
     - 1.83
   * - largest S11, dB
     - -6.59
     - -6.72
     - -7.07
     - -6.60
     - -6.27
   * - largest NF, dB
     - 4.23
     - 5.62
     - 3.79
     - 3.26
     - 4.79
   * - least K
     - 6.39
     - 8.66
     - 6.61
     - 4.91
     - 6.24
   * - largest abs(delta)
     - 0.83
     - 0.78
     - 0.80
     - 0.86
     - 0.85
   * - supply power, mW
     - 16.96
     - 14.59
     - 13.06
     - 19.44
     - 21.86
   * - power with EN low, uW
     - 1.8
     - 2.1
     - 1.4
     - 1.5
     - 8.1

The ripple and power rows of the specification apply at typical only. Over the 20 mismatch seeds
at typical the least S21 is 8.54 dB and the largest supply power 18.98 mW (signoff run).

Branch currents
---------------

The plain mirror loses current where M1's Vds is below MB's. We measured the delivered currents at
every corner (``m1_ma`` and ``buffer_ma`` of ``make op CORNER=c``), against a target of at least
80% of typical at the slow corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1, mA
     - M1 / tt
     - Buffer, mA
     - Buffer / tt
     - Least Vds - Vdsat, mV
   * - tt
     - 9.31
     - 1.00
     - 4.73
     - 1.00
     - 251 (M4)
   * - ss_hot
     - 9.13
     - 0.98
     - 4.30
     - 0.91
     - 106 (M4)
   * - ss_cold
     - 7.90
     - 0.85
     - 4.12
     - 0.87
     - 118 (M4)
   * - ff_cold
     - 9.45
     - 1.02
     - 5.18
     - 1.09
     - 373 (MB)
   * - ff_hot
     - 10.99
     - 1.18
     - 5.47
     - 1.16
     - 260 (MB)

The saturation row holds at 1.08 V and -40 C at every process corner, with 118 mV at the least
(M4, ss process, signoff run). The bias settles to 1% of its final current 557 to 825 ns after EN
rises (``wake_ns``), set by R_B charging C_in and the M1 gate.

Noise at ss_hot
---------------

The largest noise figure is at 10.6 GHz at every corner, and ss_hot is the worst at 5.62 dB.
The shares of the output noise at 10.6 GHz (``make noise_terms CORNER=ss_hot``) are:

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - M2
     - 38.1%
   * - M1
     - 16.7%
   * - Lm series loss
     - 9.7%
   * - M4
     - 7.8%
   * - M3
     - 7.8%
   * - R_T
     - 6.1%
   * - Lg series loss
     - 3.9%
   * - M4 source rsil
     - 3.7%
   * - Ls series loss
     - 2.2%

M2 dominates, because near the top of the band the padded cascode node is a low impedance and
M2's channel noise reaches the tap with little degeneration. The noise source resistor is
noiseless and 4kT0R with T0 = 290 K is added in the post script, whatever the corner temperature.
The poly and silicided resistors make noise in ``.noise``, as R_T (an rsil) shows above.

Design failures
---------------

Each failure below was met during sizing and is fixed in the netlist. A block testbench was a
scratch deck around one block with stand-ins for the rest, and it is not kept.

- **Input match on the gate capacitance alone.** With the planned Lg 0.45 nH, Ls 0.3 nH, a 0.6 pF
  D1 pad and Lm 0.45 nH, S11 was near -4.7 dB with Re(Zin) about 15 Ohm (block testbench). The
  cause is Cgd1, which is 0.36 pF of the 0.78 pF of gate capacitance of a 650 um M1, by AC. That current bypasses Ls,
  and the Miller current through it cuts Re(Zin). The fix was a larger Ls, a padded D1 and Lg and
  Ls sized on the whole cascode.
- **The load reached back to the input.** The three block cuts put together gave S21 of 7.1 dB,
  ripple 4.3 dB and S11 of -4.35 dB at typical (sp bench, first integration). A high tap
  impedance returns through M2 and Cgd1 and lowers Re(Zin) at 3.1 GHz. The fix was a retune of the
  whole amplifier at all five corners at once, which raised Lg and Ls and narrowed M2.
- **Mirror current lost to Ls.** With a plain MB diode, M1 ran at 8.3 mA at typical (block
  testbench), because the DC drop across the series resistance of Ls takes about 16% of the
  current. The fix is an rsil in MB's source at 98 times that resistance, and one in M4's source
  for the same drop.
- **Bench reference 7% low.** With the output device of the bench reference on the VDD pin and
  its diode on an ideal rail, the 7 mV drop in the bond wire cut the reference to 93 uA at
  typical (a scratch operating point of the op bench's circuit). The output device now sits on the bench
  supply ahead of the bond wire, and M1 and M4 lost 7 fingers and 4 fingers to keep the currents.
- **Buffer sink fed back through its Cgd.** With nsink undecoupled, the M4 Cgd fed the output
  back into its own gate and cost 1.5 dB of follower gain (block testbench). Two 2 pF cmim on nsink fix it.
- **|delta| near 1 at 0.1 GHz.** Both ports are DC-blocked, so abs(delta) approaches
  abs(S11 S22) at low frequency. With an 8 pF C_out it reached 0.93 at ff_cold (block testbench). C_out is 14.7 pF.
- **Gain short with a wide M2.** With M2 at 403 um the least S21 was 7.9 dB at typical and
  6.1 dB at ss_hot (block testbench with the planned front end). The M2 drain capacitance caps
  the tap impedance. M2 is now 227.5 um and the
  follower runs at about 4.8 mA instead of 3 mA.
- **Slow wake-up.** With a 10 kOhm R_B the M1 current was still moving when the op bench took the
  supply current. R_B is now 5.7 kOhm, which stays above the plan's 5 kOhm at the bcs resistor
  corner, and the bench averages from 900 to 1100 ns after EN rises.

A replica of M2 stacked in MB's diode was also tried, to hold MB at M1's Vds. It kept 94% of the
M1 current at ss_cold in a block testbench, but it sits in triode at the other corners and the specification asks for
a plain mirror, so it was left out. The plain mirror keeps 85%.

Open risks
----------

- The least S21 at ss_hot is 7.09 dB against 7 dB. Five whole-circuit retunes on the sp bench
  were needed to reach it (6.04, 6.92, 7.01, 7.03 and 7.08 dB at ss_hot, each with S11, ripple,
  NF and power held, in scratch tuning runs of the same decks). The power budget is spent, since
  the largest mismatch seed reaches 18.98 mW. Tying M3's bulk to its own source in an isolated
  p-well gave 0.6 dB more at typical and 0.7 dB at ss_hot in a scratch run on an earlier cut, but the isolated well
  has not been drawn or checked in LVS here, so it is not used. The extracted core will lose some
  of the 0.09 dB margin.
- The spread of supply power over mismatch (16.1 to 19.0 mW for 16.96 mW nominal) comes mostly
  from the single MB finger, whose offset moves M1 and M4 together.
- The gate-to-D1 gain is 1.69 to 1.97 in band (``d1_gain_max``, signoff run), above the 1.5 of
  the plan. S11 and Rollett K still hold at every corner, and the retune traded this gain for S21.
- Re(Zin) falls to 11 to 14 Ohm near 17 GHz (``zin_real_min_ohm``), and stays positive.
