Design notes
============

cutlna is an inductively degenerated cascode (M1, M2) with a T-coil load and a source follower
(M3 with the sink M4) into 50 Ohm. The T-coil runs from VDD through La to the tap, which feeds the
follower through C_c, and on through Lb to the far end (TE), where M2's drain and the R_T, C_T
termination sit. The inter-stage inductor Lm lifts the top of the band.

Every figure below names the run that made it and says whether it comes from the schematic or
from the extracted core. Figures of the model say so, and the model is built from the same run's
listing. The extracted core is ``cutlna_core`` drawn by ``layout/cutlna_core.py``
and extracted with capacitance only, with the inductors, M1's gate-resistance estimate and the
outside-wire estimate reattached in ``cutlna_outside``. The runs are named as follows:

- ``signoff run`` is ``signoff run signoff/cutlna.toml`` (extracted core, five corners, 20
  mismatch seeds at tt).
- ``make BENCH CORNER=c`` is ``signoff sim signoff/cutlna.toml BENCH --corner c`` (extracted core).
- ``--schematic`` added to the same command simulates the schematic in place of the extraction.
- A tuning run is ``signoff sim`` in a scratch copy of the project with the sizes changed there.
  Such copies are not kept, and their figures are labelled so.

The gain step (GAIN pin) changed the cascode, the mirror and the sink. Signoff run and the other
named runs are of the present design. The sections Parasitic estimate and floorplan, Retune and
the schematic-against-extracted table record how the high-gain amplifier was reached before the
gain step, and their figures are of that earlier design (M2 as one 34-finger device, MB's 350 Ohm
rsil, a 34-finger sink), as each of them says.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - M1
     - 676 um, L 0.13 um, 104 fingers of 6.5 um
     - 11.3 mA at typical (``make op``), and near 0.85 pF of gate by hand from the kit's
       1.26 fF/um, for a low-Q match
   * - Lg, Ls
     - 0.95 nH, 0.5 nH
     - sized on the whole cascode with Cgd1 and Lm in place, and retuned on the extracted core in
       both GAIN states
   * - C_d1, Lm
     - 0.53 pF, 0.5 nH
     - D1 padded so that the Lm section stays low-Q
   * - M2a, M2c, M2d
     - 9, 23 and 23 fingers of 6.5 um
     - M2a and M2c feed TE in high gain, and M2a with M2d carries the current in low gain (below)
   * - Gate cmims of M2a, M2c, M2d
     - 0.5, 0.5 and 0.25 pF
     - part of the tuning of both GAIN states (below)
   * - Low-gain damping
     - R_LG 225 Ohm rppd (1 x 0.6 um), C_LG 0.2 pF, a 10 um switch and a 10 kOhm bleed
     - switched onto TE in low gain (below)
   * - T-coil
     - La 5.6 nH, Lb 3.2 nH, k = -0.55
     - counter-wound halves with the dots at VDD and at the tap
   * - R_T, C_T
     - about 630 Ohm rsil (1 x 90 um), 0.1 pF
     - damps the La resonance, and is narrow to keep its own capacitance off TE
   * - C_c, R_G3, stopper
     - 1.36 pF, 5 kOhm rppd, 14 Ohm rsil (4 x 6.7 um) at typical
     - buffer gate held at VDD, and the stopper damps the Lb and tap mode near 11 GHz
   * - M3, M4
     - 71.5 um (11 fingers), 292.5 um (45 fingers)
     - 4.2 mA in the follower at typical (signoff run), with M3 narrow because the tap costs gain
       per fF
   * - C_in, C_out
     - 14.7 pF, 10 pF
     - C_in keeps 3.1 GHz matched, and C_out holds abs(delta) at 0.1 GHz
   * - MB
     - one 6.5 um finger, rppd of 4 x 3 um (210 Ohm at typical) in its source
     - copies the drop of Ls at 104 times the current (9.88 mA at typical, signoff run), and sits
       in the M1 row between dummy fingers
   * - R_M4A, R_M4B
     - rsil of 6.7 x 6 um (7.6 Ohm) and 5 x 6 um (10.2 Ohm) with the 12-finger PAD switch (about
       5 Ohm at typical)
     - copy MB's drop at 30 and 15 times the current
   * - M1 gate resistance
     - 0.5 Ohm, in series with Lg
     - estimate of the drawn poly and contacts (below)

The new load
------------

The first circuit put M2's drain and the follower's input together on the tap. Once the cmim bottom
plates and the wiring of a drawn core were counted, that node cost about 0.064 dB of least S21 per
fF at ss_hot, and no retune held 7 dB there (scratch schematic runs of the review). We moved M2's
drain and the R_T, C_T branch to the far end of Lb and kept the follower on the tap, so Lb separates
the two capacitances.

Seen from M2's drain, the load is the driving-point impedance Z_e at TE. It has two resonances,
and the ``load`` design bench prints the frequency and Q of each from the phase of Z_e:

- The low one is La with the whole load, a parallel resonance (the phase of Z_e falls through
  zero). R_T damps it to a Q near 1.
- The high one is Lb in series with the tap and the follower's input admittance, a series
  resonance (the phase rises through zero). It is the stagger that lifts the top of the band, and
  the voltage at the tap peaks a little above it, between 10.3 and 10.9 GHz.

.. list-table:: Resonances of the load, extracted core, GAIN high (``signoff sim signoff/cutlna.toml load --corner c --samples 0``)
   :header-rows: 1

   * - Corner
     - Low, GHz
     - Low Q
     - High, GHz
     - High Q
     - Tap peak, GHz
     - Tap peak, Ohm
   * - tt
     - 4.21
     - 0.71
     - 9.58
     - 18.3
     - 10.65
     - 242
   * - ss_hot
     - 4.31
     - 0.80
     - 9.55
     - 12.8
     - 10.73
     - 233
   * - ss_cold
     - 4.24
     - 0.79
     - 9.56
     - 24.2
     - 10.81
     - 265
   * - ff_cold
     - 4.03
     - 0.66
     - 9.58
     - 24.4
     - 10.56
     - 250
   * - ff_hot
     - 4.06
     - 0.56
     - 9.57
     - 14.3
     - 10.34
     - 216

So the resonances sit near 4.0 to 4.3 GHz and 9.6 GHz, as the specification asks. The S21 peak
of the upper one falls between 10.0 and 10.5 GHz (read from the Touchstone files of signoff run,
GAIN high), because the gain follows the tap voltage.

Parasitic estimate and floorplan
--------------------------------

The floorplan puts the RF path in one row: RFIN and C_in on the left, M1 with MB between dummy
fingers, D1 with C_d1, M2 (now M2d, M2c and M2a side by side), TE with R_T and C_T,
then C_c, the stopper and M3 on the tap, M4 and C_out to RFOUT. The decoupling and bias cmim sit
in a row below. Before the core was drawn, the schematic carried an estimate of the drawn core in
two parts.

- Inside the core: every cmim's Metal5 bottom plate on its node (7.1 aF/um2 plus 27.5 aF/um of
  edge, which the kit's cap_cmim leaves out) and the planned wiring. The subcircuit
  ``cutlna_core_wires`` held 100 fF on GL (85 fF of C_in plates), 15 fF on G1, 10 fF on D1,
  24.7 fF on the tap (10 fF of C_c plate), 10 fF on TE and 75 fF on RFOUT (60 fF of C_out
  plates). It left the top cell when the extraction took its place.
- Outside the core: the wires from the core's pins to the inductors, which are never drawn.
  ``cutlna_wires`` holds 5 fF on each inductor pin and 10 fF on RFIN and RFOUT, and stays in the
  top cell.

Retune
------

Each attempt below is a set of changes judged at every corner, before the gain step. Attempts 1 to
3 are tuning runs on the schematic with the in-core estimate. Attempt 4 is a tuning run on the
extracted first layout, and attempt 5, on the redrawn buffer gate, was the design as extracted in
the signoff run of that time. The K window
is the least Rollett K with -10 and +20 fF added on TE and on the tap.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - S21 tt, dB
     - S21 ss_hot, dB
     - Ripple tt, dB
     - K window
     - NF ss_hot, dB
   * - 1
     - the scratch candidate of the load review, M3's bulk on VSS
     - 10.11
     - 8.49
     - 4.03
     - 2.83 (tt and ff_cold only)
     - 5.72
   * - 2
     - M3 14 to 11 fingers, M2 26 to 34, Lb 3.4 nH, R_T 1 x 90 um
     - 11.42
     - 10.19
     - 1.68
     - 1.19 (ss_cold)
     - 5.26
   * - 3
     - Ls 0.55 nH, Lm 0.5 nH, M4 34 fingers, C_c 1.36 pF, stopper 14 Ohm, gate resistance
     - 12.00
     - 10.42
     - 1.66
     - 1.48
     - 5.19
   * - 4
     - drawn core; Lg 0.9 nH, Ls 0.5 nH, Lb 3.2 nH, k = -0.47
     - 10.78
     - 9.51
     - 2.42
     - 2.10
     - 5.10
   * - 5
     - buffer gate redrawn; k = -0.55
     - 11.05
     - 9.69
     - 1.92
     - 1.59
     - 5.00

Attempt 3 met every budget of the plan on the schematic (S11 -8.19 dB, power 17.07 mW), so the
core was drawn with its sizes. The first extraction of that core, with no change, gave 10.08 dB
at tt and 8.50 dB at ss_hot (tuning run). Attempt 5 became the high-gain design that the gain step
started from.

Budgets, re-derived
-------------------

The plan's budgets were set for the schematic before drawing. With the core drawn and the gain
step in place, they read as follows in high gain, from ``signoff run`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
     - Where
   * - least S21
     - 10.38 dB at tt, 8.84 dB worst
     - 7 dB
     - worst at ss_hot, 8.4 GHz
   * - least S21 over 20 seeds
     - 10.01 dB
     - 7 dB
     - tt, seed 10
   * - ripple
     - 1.12 dB
     - 3 dB
     - tt
   * - largest S11
     - -9.00 dB
     - -6 dB
     - ff_cold, 9.1 GHz
   * - largest NF
     - 5.59 dB
     - 6 dB
     - ss_hot, 10.6 GHz
   * - least K, and in the window
     - 2.46, 1.65
     - 1
     - ff_cold; ff_cold with +20 fF on TE and -10 fF on the tap
   * - largest abs(delta)
     - 0.919
     - 1
     - ff_cold, 0.1 GHz
   * - supply power
     - 16.97 mW, 18.36 mW over 20 seeds
     - 20 mW
     - tt
   * - Vds - Vdsat at 1.08 V and -40 C
     - 122.5 mV
     - 0 mV
     - ss_hot process
   * - power with EN low
     - 7.2 uW
     - 20 uW
     - ff_hot
   * - IIP3 at 6 GHz, model
     - -5.69 dBm at tt, -6.71 dBm worst
     - -15 dBm
     - ff_hot
   * - model S21 against transistors
     - 0.0046 dB
     - 1.5 dB
     - ss_cold

The gate-to-D1 gain is 2.6 to 3.4 in band (``d1_gain_max``, signoff run, GAIN high), well above
the 1.5 of the first plan. S11 and K are the rows that it threatens, and both hold with margin, so
we keep it as a design figure only. The least Re(Zin) is 17.7 to 20.1 Ohm between 0.5 and 1.6 GHz
(signoff run).

Stability
---------

K at the ports is at least 2.46 in high gain and 9.48 in low gain (signoff run, extracted), and
the ``k_window`` row holds it above 1 with -10 and +20 fF added on TE and on the tap at every
corner. The least K there is 1.65, at ff_cold with 20 fF more on TE and 10 fF less on the tap. The mode that sets it is the Lb and tap
resonance near 11 GHz, where the follower's input resistance is negative. TE nulls on that mode,
so R_T cannot damp it. The 14 Ohm stopper and the tighter coupling (k = -0.55) do.

The ports cannot see a mode that does not reach them, so the ``kick`` bench puts 2 fC into the tap
as a Gaussian current 5 ps wide and follows the tap and TE with steps of at most 0.5 ps, where gear
integration cannot damp an 11 GHz ring. With PAD low it is a row over the K window (mixer drive,
below), and with PAD high it is run by hand.

.. list-table:: Kick into the tap, extracted core, PAD high (``signoff sim signoff/cutlna.toml kick --corner tt,ff_cold --samples 0 --at gain=0,1 --at pad=1 --at tap_added=0 --at far_added=0``)
   :header-rows: 1

   * - Corner, GAIN
     - Ring, GHz
     - Decay time, ns
     - Last quarter over first peak
   * - tt, high
     - 11.00
     - 0.109
     - 4.9e-5
   * - tt, low
     - 10.90
     - 0.122
     - 5.1e-5
   * - ff_cold, high
     - 10.87
     - 0.122
     - 1.1e-4
   * - ff_cold, low
     - 10.74
     - 0.128
     - 1.2e-4

The ring decays with a Q near 3.8 to 4.3 at both corners in both states (pi times frequency times
decay time). Low gain rings a little longer, because M2c's output resistance no longer loads TE.

Noise and gate resistance
-------------------------

M1 is drawn as plain fingers with the gate contacted at both ends. A 6.5 um finger of silicided
poly at up to 7.8 Ohm/sq is 390 Ohm end to end, which contacted at both ends gives 390/12 =
33 Ohm, and two 20 Ohm contacts in parallel add 10 Ohm. The 104 fingers in parallel give
0.41 Ohm, and the gate strap brings the estimate to 0.5 Ohm. It sits in series with Lg in
``cutlna_outside``, so every bench carries it. The kit's RF MOS mode is not used, because its
fixed 40 Ohm per instance belongs to the kit's RF test cell.

With the estimate, NF at ss_hot is 5.59 dB at 10.6 GHz (signoff run, extracted), up from 5.00 dB
before the gain step, mostly because M1 runs 9.1 mA there in place of 11.3 mA. Before the gain step,
tuning runs of the noise bench on the extracted core with the resistor at 1 mOhm and at 2 Ohm
moved NF by -0.07 and +0.18 dB, which was not run again.

The shares of the output noise at 10.6 GHz at ss_hot in high gain (``make noise_terms
CORNER=ss_hot``, extracted, fingers summed by the nets that they join, 95% of the total shown) are:

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - M2c
     - 21.3%
   * - M1
     - 15.4%
   * - M2a
     - 8.5%
   * - Lm series loss
     - 8.2%
   * - T-coil series loss
     - 7.4%
   * - M3
     - 6.4%
   * - gate stopper
     - 6.2%
   * - M4
     - 5.9%
   * - R_T
     - 4.3%
   * - Lg series loss
     - 4.1%
   * - M4 source rsil
     - 2.8%
   * - R_G3
     - 2.3%
   * - Ls series loss
     - 2.1%

M2 (M2a with M2c, 29.8%) still dominates at the top of the band. Widening it from 26 to 34
fingers took 0.3 dB off the largest NF in attempt 2, before the gain step.

The gain step
-------------

GAIN (high for full gain) switches about 10 dB of gain at the cascode, for strong echoes from near
targets. M2 is split at S2 into M2a (9 fingers, always on), M2c (23 fingers, on in high gain) and
M2d (23 fingers, on in low gain). M2a and M2c drain into TE, and M2d dumps its share of M1's
signal current into VDD. The width at S2 is 32 fingers in high gain and 32 in low gain, so M1's
drain and the input match move little between the modes. CMOS inverters on VDD drive g2c and g2d
from GAIN, so an on gate sits at VDD like M2a's own gate, and each switched gate has its own cmim.
EN low leaves M1 off, so no branch draws current at either GAIN level (7.2 uW at ff_hot in both
states, signoff run).

A plain split did not hold the step or the low-gain match. With M2 split 11, 23 and 23 fingers
and 2 pF on every gate, the step ran from 6.6 dB at 5.8 GHz to 10.3 dB at 3.1 GHz, the low-gain
ripple was 5.6 dB and the low-gain S11 -5.85 dB at 3.1 GHz (tuning run, schematic, tt). The cause is
M2's low output resistance at its small Vds (gm/gds near 11 at 0.36 V, tt). In high gain the
cascode's output resistance damps the La resonance and raises the impedance at S2 with the load,
while in low gain M2a alone barely damps TE and M2d holds S2 low. Low gain then peaked at mid-band,
where the step dipped, and D1's gain and the Miller part of the match changed with the mode. Three
changes fixed it, found together over both modes on the schematic and then kept on the extracted
core:

- The gate cmims of M2a and M2c went from 2 pF to 0.5 pF. A gate held less hard at RF takes the
  mid-band peak off the high-gain response (ripple 3.07 to 0.84 dB at tt in a tuning run on the
  schematic). The bond-wire corner of the gate network rises from 16 to 64 MHz, still far below the
  supply tank near 1.1 GHz. M2d's cmim is 0.25 pF, which sets the low-gain level and S11.
- A series R-C at TE (R_LG of 225 Ohm, C_LG 0.2 pF) is switched to VSS by a 10 um NMOS on g2d
  in low gain, in place of the damping that M2c's output resistance gives in high gain. The switch
  sits behind the cmim, and a 10 kOhm bleed holds its node at VSS while it is off, so in high gain
  TE sees only the branch's small capacitance through R_LG (about 0.1 dB of S21 in a tuning run).
- M2a went to 9 fingers to centre the step, and Lg to 0.95 nH to balance S11 over both modes.

.. list-table:: Gain step and low gain, extracted core, signoff run
   :header-rows: 1

   * - Corner
     - Step, dB (least at GHz, largest at GHz)
     - Low-gain S21, least, dB
     - Low-gain S11, dB
     - Low-gain NF, dB
     - Low-gain IIP3, model, dBm
     - Settling, ns (to low, to high)
   * - tt
     - 10.20 at 5.3, 11.08 at 3.1
     - -0.60
     - -6.35
     - 13.22
     - 4.73
     - 3.87, 1.87
   * - ss_hot
     - 9.92 at 5.5, 11.21 at 3.1
     - -2.15
     - -6.61
     - 14.73
     - 3.96
     - 5.21, 3.54
   * - ss_cold
     - 10.24 at 10.3, 11.25 at 3.1
     - -0.33
     - -6.65
     - 12.25
     - 3.60
     - 5.05, 3.54
   * - ff_cold
     - 10.22 at 5.1, 10.83 at 3.1
     - 0.19
     - -6.22
     - 12.04
     - 5.70
     - 2.87, 1.06
   * - ff_hot
     - 9.05 at 5.1, 10.46 at 8.7
     - -1.00
     - -6.14
     - 14.25
     - 5.60
     - 3.03, 2.27

The step stays within 9.0 to 11.3 dB across the band at every corner. The low-gain ripple is
1.84 dB at tt, and K in low gain is at least 9.4 (ff_cold). The low-gain NF rises about as fast as
the gain falls, which the 16 dB row allows. The low-gain S11 at ff_hot, -6.14 dB at 3.1 GHz, has the
least margin of any row, because M2d's low S2 impedance takes Miller capacitance off the input at
the bottom of the band.

The ``gain_change`` bench runs a -30 dBm tone at 6 GHz from 50 Ohm and toggles GAIN through 1 kOhm
with 100 ps edges, from the settled operating point, with a 2 ps step. The tone settles within
0.5 dB of its new level in at most 5.2 ns (ss_hot, going to low gain). The slower edge is the one
into low gain, where TE rises about 0.25 V and the tap's step decays through C_c and R_G3. The
largest excursion at RFOUT is 67.0 mV (ff_cold, going to high gain), against a steady tone of
36.3 mV there. The GAIN edge reaches RFOUT through the drivers and M2's overlaps some tens of ps
before the midpoint of the pin's swing, so the post script takes each level 0.5 ns clear of the
next edge.

The mirror now copies the drop of M1's source. MB's source resistor is an rppd of 4 x 3 um (210
Ohm at tt, from the model's listing of signoff run), which drops about what Ls's 1.9 Ohm drops at
104 times the current. rppd has a temperature
coefficient near zero like Ls's loss model, where rsil's is 3100 ppm/K. M4's rsil copies MB's drop
at 45 times the current. M1 runs 9.88 mA at tt and 11.31 mA at ff_hot (14.5% above typical, from
16.6% with the old 350 Ohm rsil), and M2 keeps 29.9 mV at ff_hot in high gain (from -23 mV). The
rest of the rise at ff_hot comes from M1's drain, which follows VDD through M2's gate while MB's
drain sits at its own Vgs. The lower M1 current cost about 0.45 dB of S21 in high gain (tuning
run, schematic, tt), and the sink went from 34 to 45 fingers (4.16 mA at tt) to win back 0.44 dB
on the extracted core (tuning run).

Mixer drive
-----------

On the sensor chip RFOUT drives the RF input of a mixer, not a 50 Ohm pad. PAD (high for the pad)
is a static setting. The follower's sink is drawn as two sections with their gates on the decoupled
nsink. M4A (30 fingers) always conducts through its own rsil of 7.6 Ohm, and M4B (15 fingers)
conducts only with PAD high, through 10.2 Ohm and the 12-finger switch XSWM4B (5.0 Ohm at tt and
1.4 mA, a scratch operating point of the switch alone on the schematic), so that each source drop
copies MB's at its own finger count. With PAD low the switch opens M4B's source at VSS, and a
10 kOhm bleed holds that source low enough to keep M4B in weak inversion and in saturation. No charge
moves on nsink when PAD changes, and the gates never follow buf. PAD drives the switch through two
inverters on VDD, like GAIN. With EN low the sink has no gate drive, so no section draws current at
either PAD level.

The sink keeps 30 of its 45 fingers in mixer drive. The follower still drives about 0.45 pF
(M4's drain junction and overlap stay on buf whichever sections conduct), and its slew limit at
6 GHz is about 58 mV per mA (estimates of the review of the mixer-drive plan, R33), so a smaller
sink would clip below the signal.

The next stage in the testbenches is the input of a single-balanced active mixer (``bench_mixer``):
a 64 um transconductor biased at 1.61 mA (mixer bench, extracted, tt) from an rppd mirror that EN
releases, a switching pair with its LO gates held at the mixer's supply, 230 Ohm loads and 20 fF of
wire from RFOUT. It runs from its own DC source, so the LNA's power and power-down read the LNA
alone. The gain into the mixer is 2 V_mixer / V_source, the reference that S21 uses.

Figures with PAD low (signoff run, extracted, mixer, model and kick benches), against our own
rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Least gain into the mixer, high gain (dB)
     - at least 10
     - 13.18
     - 11.60
     - 13.27
     - 13.49
     - 12.18
   * - Ripple into the mixer, high gain (dB)
     - at most 3, tt
     - 1.60
     - 2.24
     - 1.89
     - 3.37
     - 2.08
   * - Step into the mixer (dB)
     - 8 to 12
     - 9.91 to 11.08
     - 9.86 to 11.21
     - 9.83 to 11.26
     - 9.85 to 10.84
     - 9.02 to 10.65
   * - Largest S11, high gain (dB)
     - at most -6
     - -9.01
     - -9.12
     - -9.07
     - -6.74
     - -7.85
   * - Largest S11, low gain (dB)
     - at most -6
     - -6.36
     - -6.61
     - -6.66
     - -6.24
     - -6.16
   * - Least Re(Zin), 0.1 to 20 GHz (Ohm)
     - above 0
     - 19.3
     - 20.3
     - 20.3
     - 16.0
     - 16.5
   * - Largest NF at the mixer's input, high gain (dB)
     - at most 6
     - 4.41
     - 5.64
     - 3.80
     - 3.59
     - 5.29
   * - IIP3 at 6 GHz, model, high gain (dBm)
     - at least -15
     - -6.98
     - -7.77
     - -7.58
     - -6.01
     - -7.54
   * - Slowest kick decay over the window (ns)
     - late ratio at most 0.1
     - 0.207
     - 0.163
     - 0.236
     - 0.277
     - 0.186

The ripple is held at tt only, as with the pad. The model's gain into the mixer is within
0.007 dB of the transistors' in both GAIN states. Supply power with PAD low is 15.41 mW in high
gain and 15.52 mW in low gain at tt (row: at most 16 mW at tt), and 0.35 uW with EN low (row: at
most 20 uW at every corner, 7.07 uW at ff_hot), from the op and off benches of signoff run. With
PAD low the open section M4B sets the least Vds - Vdsat, 30.1 mV at ss_hot (row: above 0 mV in
both GAIN states).

With EN low, RFOUT takes about 1 us to settle after the supply ramp with PAD low. The ramp lifts
buf, C_out carries RFOUT up with it to about 0.4 V, and with PAD low RFOUT drains only through
the bench mixer's gate resistor and its released reference, about 15 kOhm against the pad's
50 Ohm. As RFOUT falls, M3 recharges buf's side of the 10 pF from VDD. On the schematic at tt (a
tracing copy of the off deck with node and power prints) RFOUT fell from 0.41 V at 100 ns to
0.067 V at 400 ns and the power from 36.5 to 6.0 uW, and an operating point with EN low gave
0.054 uW with PAD low and 0.060 uW with PAD high. The off bench therefore takes its power from
1.9 to 2.0 us (see Design failures).

The model bench with PAD low ends at the bench mixer's input. Into the mixer's capacitance the
follower swings several times further than into the pad, so its DC sweep is widened to the peak
swing of two -30 dBm tones at 6 GHz, read from the model's own network (about 100 mV at buf and
70 to 90 mV across M3 at the five corners). A fit of degree 6 over that span moved its third-order
part by 7.2% against the inner span at tt and degree 8 by 3.0% (schematic), so the widened sweep is
fitted at degree 8. The load's two resonances are not printed in mixer drive, because the
follower's input no longer brings the phase of Z_e back through zero above the low one.

Retunes with the mixer load
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two retunes were tried on the extracted core (tuning runs of the sp and mixer decks with Lg, Ls,
C_d1 and the gate stopper changed in the netlist, made while R_LG was still an rsil) and neither
was kept.

- The match over the four states. The least S11 margin is in low gain at 3.1 GHz, where D1 swings
  less and the input is more capacitive (23 - 26j Ohm at tt). We aimed at 0.5 dB of margin
  and made three recorded attempts:

  1. Lg from 0.9 to 1.05 nH with Ls from 0.45 to 0.6 nH. Ls of 0.55 nH and more reached -6.48 to
     -6.78 dB over the four states at tt, ff_cold and ff_hot, but took least S21 at tt to 10.15 dB
     or less.
  2. C_d1 from 0.39 to 0.84 pF with Lg of 0.93 to 1.0 nH. 0.73 pF reached -6.53 dB, with least
     S21 at tt of 10.09 dB.
  3. The points that keep least S21 at tt at 10.35 dB. The best was Lg 0.94 nH with C_d1 0.60 pF,
     -6.25 dB over the four states (S21 10.354 dB at tt), but NF at ss_hot rose from 5.60 to
     5.84 dB.

  Every point that gained margin spent S21 at tt or NF at ss_hot, which must not move, so Lg stays
  0.95 nH, Ls 0.5 nH and C_d1 0.53 pF. After the damping resistor's change below, the least S11
  margin is 0.14 dB with PAD high and 0.16 dB with PAD low, both in low gain at ff_hot (signoff
  run).
- The damping. With PAD low the Lb and tap mode decays more slowly, 0.289 ns against 0.161 ns with
  PAD high at ff_cold with 20 fF more on TE and 10 fF less on the tap (tuning runs, before the
  damping resistor's change below, which leaves 0.277 ns with PAD low in signoff run). A gate stopper of 21 or
  28 Ohm in place of 14 Ohm took that decay to 0.247 or 0.215 ns, but least S21 at tt fell to
  10.26 or 10.14 dB and the gain into the mixer at ss_hot to 10.61 or 9.66 dB. The late ratio at
  14 Ohm is at most 9.2e-4 against our row's 0.1 (signoff run), so the stopper stays.

LO leakage
~~~~~~~~~~

A design bench (``make lo_leak``) runs the bench mixer with a 6 GHz LO of 0.5 V differential from
50 Ohm with 20 ps edges, and reads the LO that leaks back to RFIN through the follower and the
cascode, a self-interference at the radar's antenna. With the two LO phases exactly opposite the
6 GHz line cancels at the pair's tail, so the second phase lags by 2 ps. On the extracted core at
tt (signoff sim) the 6 GHz line at RFIN is -98.0 dBm and the 12 GHz line -74.1 dBm, with 1.9 mV of
12 GHz at RFOUT. The schematic gave -97.6 and -64.5 dBm. No row reads it.

Branch currents and saturation
------------------------------

The op bench takes each branch current where it flows, outside the core: M1's from Ls, the T-coil's
(M2a and M2c) from La, M2d's as M1's less the T-coil's, and the buffer's as the supply less M1's and
the reference. It reads Vds - Vdsat from ngspice's ``show`` listing of every PSP device, so the same
deck reads the schematic and the extracted core. The post script leaves out the shorted dummy
fingers, the enable switches by their gates, the low-gain damping switch (gated by logic, on its own
rail, alone on its node), and every device whose drain and source touch only logic nets and supplies
(the GAIN inverters). Logic nets are EN, GAIN and the outputs of the CMOS inverters behind them. On
the extracted core it keeps 216 finger devices, M2a, M2c and M2d among them in both GAIN states.

.. list-table:: Extracted core, signoff run (op bench at each corner's own supply and temperature, PAD high)
   :header-rows: 1

   * - Corner
     - M1, mA
     - Buffer, mA
     - Power, mW, GAIN high
     - Wake-up, ns
     - Vds - Vdsat, mV, GAIN high
     - Vds - Vdsat, mV, GAIN low
   * - tt
     - 9.88
     - 4.17
     - 16.97
     - 702
     - 157.6
     - 267.1
   * - ss_hot
     - 9.08
     - 3.58
     - 13.76
     - 828
     - 123.3
     - 135.5
   * - ss_cold
     - 8.75
     - 3.75
     - 13.58
     - 841
     - 122.5
     - 125.8
   * - ff_cold
     - 10.58
     - 4.77
     - 20.40
     - 579
     - 130.0
     - 373.0
   * - ff_hot
     - 11.31
     - 4.69
     - 21.25
     - 567
     - 29.9
     - 259.6

In low gain the T-coil carries 2.73 mA at tt and M2d 7.24 mA, and M1 runs 0.9% higher (9.97 mA),
because TE rises and M2a's drain pulls less on S2. The least margin is M2a's and M2c's at ff_hot in
high gain, 29.9 mV. At 1.08 V and -40 C, where the specification holds it, the least margin is
122.5 mV (ss_hot process, signoff run). The specification holds supply power at typical only, so
the 21.25 mW at ff_hot stands against no row. With PAD low the buffer runs 2.87 mA at tt and
the open section M4B sets the least margin at the slow corners (30.1 mV at ss_hot, 61.7 mV at
ss_cold).

The drawn core
--------------

.. image:: cutlna_core_layout.png

The core measures 600.5 x 225.0 um (135,115 um2, signoff run of ``signoff/cutlna_core.toml``),
with zero DRC errors and an LVS match. Our own rule script (``make rules``) finds no substrate-tie
reach, wide-metal spacing or finger-count violation. The extracted netlist holds 249 MOS, one per
finger, with the two dummies beside MB. The sink's two sections sit side by side under buf, each
over its own source rsil. R_M4B hangs from m4b_source with XSWM4B under it and the bleed resistor
beside them, and the PAD inverters join the enable switches' row. M2d, M2c and M2a sit side by side in that order on one S2
bus, with M2c and M2a sharing the TE bus and M2d's drain taken to VDD on its own 6 um drop. The GAIN
inverters join the enable switches' row, and the damping branch has its own column beside R_T, with
the switch and the bleed resistor under C_LG's plate, so TE sees the switch only through R_LG and
C_LG.

.. list-table:: Extracted capacitance of each RF net (the extracted netlist of signoff run of ``signoff/cutlna_core.toml``, all capacitors on the net)
   :header-rows: 1

   * - Net
     - Total, fF
     - To VSS, fF
     - Notes
   * - TAP, g3, g3s
     - 5.9, 14.5, 5.0
     - 3.9, 11.7, 2.7
     - g3 is mostly C_c's Metal5 plate
   * - TE
     - 36.4
     - 6.7
     - 25 fF to S2 from the drain and source strips of M2a and M2c
   * - S2
     - 55.4
     - 7.9
     - 18 fF to VDD from M2d's drain strips
   * - lgd, lgc
     - 8.5, 8.4
     - 6.3, 6.2
     - the damping branch, behind R_LG, with lgd's 0.2 um run across the bias channel
   * - D1
     - 111.7
     - 16.8
     - 80 fF to S1 from M1's strips
   * - G1
     - 57.4
     - 28.4
     - 14 fF each to S1 and to D1 where the gate bars cross the straps
   * - GL
     - 100.0
     - 85.2
     - the C_in plates
   * - RFIN
     - 30.4
     - 11.7
     -
   * - RFOUT
     - 72.0
     - 59.9
     - the C_out plates
   * - buf
     - 93.2
     - 27.4
     - 23 fF to m4a_source and 14 fF to VDD from the follower's and the sink's strips

Schematic against extracted before the gain step (M2 as one 34-finger device, MB's 350 Ohm
rsil, a 34-finger sink), with the values outside the core at that time:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, schematic and estimate
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, schematic and estimate
     - ss_hot, extracted
   * - least S21, dB
     - 11.26
     - 11.58
     - 11.05
     - 9.94
     - 9.92
     - 9.69
   * - ripple, dB
     - 2.21
     - 2.57
     - 1.92
     - 2.63
     - 3.32
     - 2.40
   * - largest S11, dB
     - -7.74
     - -7.37
     - -7.57
     - -7.76
     - -7.33
     - -7.61
   * - least K
     - 1.58
     - 3.26
     - 2.86
     - 1.85
     - 3.64
     - 3.30
   * - largest NF, dB
     - 3.90
     - 3.86
     - 3.86
     - 5.01
     - 4.97
     - 5.00

The schematic columns are ``make sp`` and ``make noise`` with ``--schematic``. The estimate columns
are tuning runs with ``cutlna_core_wires`` put back into the top cell. The extracted columns are
from signoff run. The estimate put its capacitance where it costs the most (the tap and TE), while
the drawn core spreads it over D1, S1 and G1. The extraction gives a least S21 at both corners and a
ripple at tt below both schematic columns, and a K between the two.

Crossings
---------

``make crossings`` runs the sp, step, noise, mixer, op and off benches once, with no mismatch
samples, in all four GAIN and PAD states, at the crossings of the specification's ranges that the
five corners leave out (``signoff/crossings/cutlna_crossings.toml``, extracted core, 66 s on 8
cores). Slow and cold (ss_cold) is run again. The ff_low_hot corner has bcs passives like the
other fast corners. The saturation, power and EN-low columns are at each crossing's own supply and
temperature.

.. list-table:: PAD high
   :header-rows: 1

   * - Crossing
     - S21 min, dB
     - S11 max, dB, high / low gain
     - K min
     - NF max, dB
     - Step, dB
     - Sat., mV, high / low gain
     - Power, mW
     - EN low, uW
   * - ss_cold (ss, 1.08 V, -40 C, wcs)
     - 10.47
     - -9.12 / -6.65
     - 3.14
     - 3.77
     - 10.24 to 11.25
     - 122.5 / 125.8
     - 13.58
     - 0.16
   * - ff_low_hot (ff, 1.08 V, 105 C, bcs)
     - 8.72
     - -9.27 / -6.18
     - 3.03
     - 5.34
     - 9.30 to 10.48
     - 47.1 / 205.7
     - 15.33
     - 5.01
   * - ss_bcs_cold (ss, 1.08 V, -40 C, bcs)
     - 9.76
     - -8.87 / -6.52
     - 2.90
     - 3.75
     - 10.26 to 10.90
     - 129.8 / 129.7
     - 13.23
     - 0.13
   * - ss_bcs_hot (ss, 1.08 V, 105 C, bcs)
     - 8.40
     - -8.84 / -6.45
     - 3.39
     - 5.50
     - 10.16 to 10.89
     - 130.7 / 137.9
     - 13.50
     - 0.29
   * - ff_wcs_cold (ff, 1.32 V, -40 C, wcs)
     - 11.63
     - -9.50 / -6.35
     - 2.70
     - 3.54
     - 9.95 to 11.15
     - 118.4 / 373.4
     - 20.88
     - 0.25
   * - ff_wcs_hot (ff, 1.32 V, 105 C, wcs)
     - 9.72
     - -10.45 / -6.29
     - 2.97
     - 5.31
     - 8.55 to 10.59
     - 20.1 / 260.1
     - 21.59
     - 7.18

.. list-table:: PAD low, into the bench mixer
   :header-rows: 1

   * - Crossing
     - Gain min, dB
     - S11 max, dB, high / low gain
     - NF max, dB
     - Step, dB
     - Sat., mV, high / low gain
     - Power, mW, high / low gain
     - EN low, uW
   * - ss_cold
     - 13.27
     - -9.07 / -6.66
     - 3.80
     - 9.83 to 11.26
     - 61.7 / 61.7
     - 12.34 / 12.41
     - 0.26
   * - ff_low_hot
     - 11.76
     - -8.40 / -6.19
     - 5.40
     - 9.28 to 10.62
     - 47.1 / 88.4
     - 13.98 / 14.13
     - 4.98
   * - ss_bcs_cold
     - 12.45
     - -8.68 / -6.53
     - 3.79
     - 9.84 to 10.89
     - 68.7 / 68.7
     - 12.01 / 12.07
     - 0.18
   * - ss_bcs_hot
     - 11.14
     - -8.79 / -6.46
     - 5.54
     - 9.97 to 10.89
     - 37.0 / 36.9
     - 12.33 / 12.43
     - 0.37
   * - ff_wcs_cold
     - 14.42
     - -8.13 / -6.36
     - 3.58
     - 9.80 to 11.16
     - 118.3 / 308.0
     - 18.89 / 19.00
     - 0.38
   * - ff_wcs_hot
     - 12.25
     - -9.19 / -6.30
     - 5.37
     - 8.47 to 10.76
     - 20.1 / 260.1
     - 19.66 / 19.87
     - 7.13

Every row that the specification and our own rows apply at every corner holds at every crossing,
in all four states. The K window holds too, at least 1.79 (ff_wcs_cold), and the low-gain NF is
at most 14.6 dB (ss_bcs_hot). At 1.08 V and -40 C the least margin is 122.5 mV (ss_cold). The
run's own table marks supply power, both ripple rows and the two stretch rows missed at some
crossings, because it judges them there too, while they are held at typical only. The ripple into
the mixer reaches 3.01 dB at ss_bcs_cold.

- The first run of this table, before the change of R_LG, found the step at ff_wcs_hot under our
  8 dB row: 7.97 dB with PAD high and 7.85 dB into the mixer, at 5.3 GHz. The five corners had
  held it. The low-gain damping resistor was an rsil, whose 3100 ppm/K takes it from about 160 Ohm
  at -40 C to 250 Ohm at 105 C (a hand estimate from the nominal value), so the La peak in low gain rose at the hot corners and the step
  fell there. R_LG is now an rppd of 225 Ohm, which barely moves with temperature, and the step
  reads 8.55 and 8.47 dB there. The step bench was added to the crossings so that the case stays
  in the table. It is no CI row, because a sixth corner would run every row again.
- M2 keeps 20.1 mV at ff_wcs_hot and 47.1 mV at ff_low_hot in high gain, and M1 runs 11.67 mA at
  ff_wcs_hot. The margin is thin, so it stands under open risks. With PAD low the least margin is
  36.9 mV (ss_bcs_hot).
- Power reaches 21.59 mW at ff_wcs_hot with PAD high and 19.67 mW with PAD low. The specification
  limits power at typical only.
- The low-gain S11 is -6.18 dB at ff_low_hot with PAD high and -6.19 dB with PAD low, at 3.1 GHz.

The model
---------

``model/cutlna_model.py`` is a nodal solution of the small-signal network of the whole amplifier
between 50 Ohm ports. The ``model`` bench (``model/run_model.py``, a command bench on
``cutlna_core``) runs one deck at the corner on the core that signoff hands it, which is the
extracted core in signoff run. The deck takes the .op, ngspice's listing of every device, and a
transistor .sp of the whole amplifier. The model is then built from the listing alone:

- every MOS finger's gm, gmb, gds, its charge derivatives and its noise (``sid``, ``sig``), summed
  per device by the nets of its terminals, so the schematic and the extracted core read alike
- the cmim values, the rsil and rppd values with their body capacitance, and every extracted
  coupling capacitor between its own nets
- the inductors, their series losses and the T-coil's mutual inductance from the top cell, and the
  bench supply with its bond wire

It is stamped stage by stage with the names used above: the input series network (C_in, Lg with
its loss, the 0.5 Ohm gate estimate, Ls, M1), the cascode node (C_d1, Lm, M2a, M2c and M2d with their gate
cmims), the T-coil (La, Lb, M, R_T, C_T), the tap (C_c, R_G3, the stopper), the follower (M3, M4A,
M4B, R_M4A, R_M4B, C_out), the bias and the supply. The GAIN and PAD states come from the bench's parameters, and the
model checks it at the pin's operating point. At tt the network held these values (the tt runs of
signoff run, extracted):

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - GAIN high: mA, gm mS, gds mS
     - GAIN low: mA, gm mS, gds mS
   * - M1
     - 104
     - 9.88, 116.1, 7.60
     - 9.97, 116.7, 7.52
   * - M2a
     - 9
     - 2.78, 20.9, 1.64
     - 2.73, 20.8, 1.19
   * - M2c
     - 23
     - 7.10, 53.4, 4.20
     - off
   * - M2d
     - 23
     - off
     - 7.24, 54.5, 2.85
   * - M3
     - 11
     - 4.16, 29.1, 1.49
     - 4.16, 29.1, 1.49
   * - M4
     - 45
     - 4.16, 49.3, 3.20
     - 4.16, 49.3, 3.20

The two resonances are those of the load bench, found in the model's own Z_e at TE with the same
phase crossings, never from the S21 peaks. The noise figure adds the drain and induced gate noise
of every device and 4kTR of every resistor and inductor loss at the corner temperature, with the
source at 290 K.

.. list-table:: Model against transistors, extracted core (signoff run)
   :header-rows: 1

   * - Corner
     - Largest S21 error, dB, GAIN high
     - Largest S21 error, dB, GAIN low
     - NF max, model, GAIN high
     - Low, GHz (Q)
     - High, GHz (Q)
   * - tt
     - 0.0042
     - 0.0042
     - 4.37
     - 4.22 (0.71)
     - 9.57 (18.6)
   * - ss_hot
     - 0.0040
     - 0.0041
     - 5.59
     - 4.32 (0.80)
     - 9.54 (12.9)
   * - ss_cold
     - 0.0046
     - 0.0044
     - 3.77
     - 4.25 (0.79)
     - 9.56 (24.6)
   * - ff_cold
     - 0.0043
     - 0.0041
     - 3.55
     - 4.04 (0.66)
     - 9.58 (24.8)
   * - ff_hot
     - 0.0035
     - 0.0042
     - 5.23
     - 4.07 (0.56)
     - 9.57 (14.5)

The resonances are the model's, of the high-gain network. The model's NF agrees with the noise
bench of the same run within 0.001 dB (4.365 dB at tt, and 5.594 against 5.593 dB at ss_hot).
The model is exact only as far as the listing goes, and these are the points where it
is not:

- The rsil and rppd take their DC resistance. The listed AC value leaves out the contact ends and
  put 0.15 dB of error at 10.6 GHz into the first cut (below).
- The induced gate noise is listed at 1 kHz and taken to rise as the square of frequency, with no
  roll-off. Leaving it out lowers the model's NF by 0.05 dB (scratch model run, tt, extracted).
- Gate and junction shot noise, impact ionisation and gate leakage are left out.

On the schematic at tt (``signoff sim signoff/cutlna.toml model --corner tt --schematic
--samples 0 --at gain=0,1``) the error is 0.0028 dB in high gain and 0.0039 dB in low gain.

Linearity
---------

The model bench then forces GL, D1, TE and g3 in a deck of its own and sweeps each around its
operating point, on the same core at the same corner:

- M1's current (from Ls) against vgs and vds, with D1 held, over about +-48 mV of vgs and +-59 mV
  of vds at tt (the sweep files of signoff run, extracted)
- M2a's and M2c's current together (from the T-coil and the TE forcing source) against vgs and vds,
  with TE forced from D1 so that the two move apart. They share drain, source and gate level, and
  the fit is shared between them by their listed currents. In low gain the same sweep gives M2a.
- in low gain, M2d's current (Lm's less the T-coil's) against vgs and vds, with g2d forced, because
  its drain sits on VDD. A device whose current moves less than 1 uA over its sweep is off and
  gets no nonlinear current, so a steering slip shows in the figures instead of stopping the run
- the follower's current into a 50 Ohm DC load returned to buf's operating point, the load that
  the port gives through C_out, against vgs3 and v(buf)

Each is fitted with a polynomial of total degree 6 in its two controls. A cubic over the same spans
put up to 21% (M1 at ss_cold) and 33% (the follower) of error into the third-order term (scratch
fits of extracted sweeps at the five corners), because the higher orders leak into it. The bench
fails if a control covers too little span, if the residual exceeds 1% of the third-order part, or if
the second- or third-order part moves more than 5% against a degree-7 fit or a fit over the inner
60% of the span. D1 moves only 50 mV because M1's drain sits 0.27 V above its source at ss_cold
(model bench, extracted), and a wider sweep reaches the triode edge.

IIP3 follows by the method of nonlinear currents. Each fit is driven by the network's own
first-order voltages at the two tones (5.975 and 6.025 GHz). Its second-order currents are solved
through the network at the difference and sum frequencies and mixed again, and its third-order
currents are injected at 2 f1 - f2 and 2 f2 - f1. The output products add as phasors. The lower
of the two intercepts is printed.

.. list-table:: IIP3 at 6 GHz, model, extracted core (signoff run)
   :header-rows: 1

   * - Corner
     - GAIN high, dBm
     - GAIN low, dBm
     - Into the mixer, GAIN high, dBm
     - Into the mixer, GAIN low, dBm
   * - tt
     - -5.69
     - 4.73
     - -6.98
     - 3.30
   * - ss_hot
     - -5.80
     - 3.96
     - -7.77
     - 1.92
   * - ss_cold
     - -5.56
     - 3.60
     - -7.58
     - 2.01
   * - ff_cold
     - -5.28
     - 5.70
     - -6.01
     - 4.88
   * - ff_hot
     - -6.71
     - 5.60
     - -7.54
     - 4.50

The specification's -15 dBm holds with 8.3 dB to spare, and the low-gain row's -5 dBm with 8.6 dB.
Into the mixer our -15 dBm row holds with 7.2 dB to spare.
Before the gain step IIP3 was -9.6 to -10.4 dBm. The larger sink (4.2 against 3.1 mA) and the
smaller M2 gate cmims account for the gain. At tt in high gain the output products split as
follows (each fit's share of the lower product, V of IM3 at RFOUT per V^3 of EMF, from the model on
the tt run folder of the signoff run before R_LG became an rppd): the follower 10.5, M2c 3.7, M2a 1.9 and M1 0.2. In low gain the
TE swing falls by the step, and the products are 0.30 (M2a), 0.26 (the follower), 0.14 (M2d) and
0.01 (M1).

Two-tone record
~~~~~~~~~~~~~~~

``make two_tone`` runs ``signoff sim signoff/cutlna.toml two_tone --corner tt --schematic
--samples 0``. Two tones at 5.975 and 6.025 GHz drive RFIN from 50 Ohm at -35 and then -30 dBm
per tone. Each run settles for 20 ns and records 80 ns at steps of at most 1 ps, and the post
script takes a Hann-windowed FFT of the 80 ns and of each 40 ns half. It fails when the halves
disagree by more than 0.02 dB on a tone or 0.2 dB on a product, or when IM3 does not rise near
3 dB per dB.

.. list-table:: IIP3 at 6 GHz and typical, schematic
   :header-rows: 1

   * - Source
     - GAIN high, dBm
     - GAIN low, dBm
     - Run
   * - two-tone
     - -7.18 (slope 3.05)
     - 4.70 (slope 3.01)
     - ``signoff sim signoff/cutlna.toml two_tone --corner tt --schematic --samples 0 --at gain=0,1``
   * - model
     - -6.78
     - 4.42
     - ``signoff sim signoff/cutlna.toml model --corner tt --schematic --samples 0 --at gain=0,1``

``make two_tone`` runs the high-gain row. The model lies 0.40 dB above the two-tone in high gain
and 0.28 dB below it in low gain. At -30 dBm per tone in high gain the schematic two-tone gives
-18.49 dBm out per tone and -63.96 dBm of IM3. Before the gain step the model lay 0.29 dB above the
two-tone on the schematic and 0.26 dB above it on the extracted core (-10.52 dBm by an extracted
two-tone, 7 min), which was not run again. The model misses the nonlinear capacitances and
junctions, which the DC sweeps cannot see, and treats M3 and M4 as one current.

Planted circuit faults
----------------------

Four circuit slips run in signoff run, each on a copy of the project, and one of them is judged
on two rows:

- ``tcoil_reversed`` types the T-coil's coupling with the wrong sign. The function row at tt
  catches it at 0.01 dB (its fault run of signoff run, extracted).
- ``sink_resistor_narrow`` types both sink sections' source resistors about ten times too
  narrow (R_M4A 0.67 um in place of 6.7 um, R_M4B 0.5 um in place of 5 um), in the schematic and in
  the layout's size table alike, so LVS still matches. The follower's sink falls from 4.17 to
  1.82 mA with PAD high (op bench, schematic, tt, on a scratch copy with the patch), and s21_min
  catches it at 6.13 dB (ss_hot, its fault run of signoff run, extracted). R_M4A alone at 0.67 um left 7.57 dB at ss_hot, which
  the 7 dB row passes, so the slip narrows both.
- ``pad_switch_sense`` takes XSWM4B's gate from pad_b in place of pad_on, in the schematic and in
  the layout alike. The second section then conducts with PAD low, and mixer_power catches it at
  tt with 16.97 mW in high gain and 17.08 mW in low gain (its fault run of signoff run, extracted).
- ``gain_sense_inverted`` swaps the inputs of the g2c and g2d drivers, in the schematic and in the
  layout's switch table alike. GAIN's sense is then inverted, and step_min catches it at every
  corner (-10.46 to -11.26 dB, its fault run of signoff run, the step read the wrong way round). The same patch runs again as
  ``gain_sense_inverted_linearity``, judged on the model's low-gain IIP3. With GAIN low the
  amplifier now runs at full gain, and the model reads -5.28 to -6.71 dBm against the row's -5 dBm
  at all five corners (the ``low_gain_iip3`` fault run of signoff run, extracted). This is the fault
  that moves a figure of the model.

No realistic single slip that we tried took the high-gain IIP3 below -15 dBm while the model could
still fit its sweeps. A narrower sink, a longer La, a larger R_T or a narrower M3 moved it by at most
about 6 dB, because each slip that makes a stage less linear also cuts the gain before it (model
runs on scratch copies, schematic). Slips that cut the sink below about 1 mA leave the follower's
sweep outside the range that degree 6 fits, and the bench stops, which is no catch.

CI time
-------

A fresh clone's ``.ci/run`` took 39.5 minutes on 8 cores with the gain step, two thirds of the
sign-off CPU in the op bench's 36 wake-up transients at a forced 50 ps step over 1.2 us. Four
changes brought it down before the mixer rows were added:

- The op and off transients take a 1 ns step. The table compares both steps on the extracted
  core (signoff sim of the op and off decks and of scratch copies at 50 ps). An op run takes about
  6 s in place of about 80 s, and an off run about 8 s in place of about 2 minutes.
- The gain-change record is 85 ns in place of 115 ns, 35 ns after each edge. Against 50 ns
  segments on the schematic at tt and ss_hot, the levels moved by up to 0.006 dB, the step by
  0.012 dB, the settling times by up to 3 ps and the excursions by up to 0.3%. Settling is at most
  5.21 ns against the 100 ns row.
- ``make sim`` runs its benches in one signoff sim call over 8 cores, so the core is extracted once.
- The op runs no longer dominate, so every mode keeps the full 1.2 us wake-up, and no short deck
  from a held operating point was needed.

.. list-table:: 1 ns against 50 ps, extracted core
   :header-rows: 1

   * - Corner, PAD
     - Power at 1 ns, mW
     - Saturation margin at 1 ns, mV
     - Change at 50 ps, at most (power, margin, wake-up)
     - EN low at 1 ns and 50 ps, uW
   * - tt, high
     - 16.965
     - 157.60
     - 0.001 mW, 0.01 mV, 0.03 ns
     - 0.24656, 0.24658
   * - tt, low
     - 15.413
     - 157.56
     - 0.001 mW, 0.01 mV, 0.03 ns
     - 0.35292, 0.35298
   * - ff_hot, high
     - 21.255
     - 29.95
     - 0.001 mW, 0.01 mV, 0.03 ns
     - 7.1795, 7.1795
   * - ff_hot, low
     - 19.330
     - 29.91
     - 0.001 mW, 0.01 mV, 0.03 ns
     - 7.0675, 7.0675

The op comparison was made with the sink already split and the off comparison with the 2 us
power-down record. ``.ci/run`` was timed on a fresh clone of the final design (commit 3c61b7c,
whose circuit, benches and rows are those of the mixer drive), cloned into an empty temporary
folder and run with another empty folder as HOME, on 8 cores. It ran in 936 s (15.6 minutes) and
ended SIGNOFF PASS for both configurations. The parts come from a time stamp on each line of its
output. An earlier fresh clone of the same circuit, timed only as a whole, took 626 s. The two
runs differ by about a third with nothing changed that CI runs, and the cause was not looked
into. Nothing stood beside either clone, so the
lock check had no ``../shared/lock`` to compare and was not applicable there.

.. list-table:: ``.ci/run`` on a fresh clone
   :header-rows: 1

   * - Part
     - Time, s
   * - Python environment and the core's drawing
     - 36
   * - ``make sim`` (every bench at tt, with the 20 mismatch seeds)
     - 207
   * - ``make test`` and the rule script
     - 121
   * - ``signoff run signoff/cutlna.toml`` (spec 396 s, faults 150 s)
     - 547
   * - ``signoff run signoff/cutlna_core.toml``
     - 25
   * - Total
     - 936

Design failures
---------------

The mixer drive's failures come first.

- **The open section fell out of saturation.** With PAD low and M4B's source left floating behind
  the open switch, M4B's source rose with buf and its Vds - Vdsat read -65 mV (op bench, schematic,
  tt). A 10 kOhm rppd from M4B's source to VSS holds the open section in weak inversion at about
  21 uA, and its margin is 82.7 mV at 1.08 V and -40 C (signoff sim, extracted).
- **The model's follower fit failed over the mixer's swing.** Widened by one factor on both forced
  sources, the sweep drove M3 far past its real vgs swing, and the third-order part moved 13% at
  ss_hot against degree 9. Each forced source is now widened by its own control's swing, and the
  fit is of degree 8.
- **The model found no high resonance in mixer drive.** The phase of Z_e no longer crosses zero
  above the low resonance with the mixer's capacitance on buf, and the bench stopped. The
  resonances are printed with PAD high only.
- **The bench mixer's names collided in the op listing.** ngspice cuts names to 21 characters,
  and two nested mixer devices read alike, so the op script refused the listing. A short inner
  instance name fixed it.
- **The kick ran into an unphysical mode on the schematic.** With 10 fF taken off the tap, whose
  schematic net has only 5 fF, a sub-picosecond mode grew and the pulse kick stopped on a time step.
  A Gaussian kick of the same 2 fC runs at every point of the window and gives the pulse's figures
  within 0.1% where both ran.
- **The step fell under its row at a crossing.** With an rsil for R_LG the step read 7.97 dB
  with PAD high and 7.85 dB into the mixer at ff_wcs_hot (``make crossings``, extracted), because
  the damping resistor rose with temperature. R_LG is now an rppd of 225 Ohm (crossings, above).
  The rppd is so short that lgd first crossed the bias channel on a Metal1 run as wide as the
  resistor, which put 6.6 fF more on lgd and took least S21 at tt to 10.27 dB (tuning run,
  extracted). The run is now 0.2 um wide and the resistor 1 um wide, and least S21 at tt is
  10.38 dB.
- **The power-down bench read the tail of its supply ramp.** With PAD low the off bench read
  7.93 uW at tt and 20.47 uW at ff_wcs_hot (``make crossings``), over our 20 uW row, while an
  operating point with EN low gives well under 1 uW at tt. C_out drains through the bench mixer's
  gate bias for about 1 us after the ramp (mixer drive, above). The record is now 2 us, and the
  power is taken from 1.9 to 2.0 us, where PAD low and PAD high read within 0.1 uW at the hot
  corners (tracing runs, schematic).
- **A planted fault stopped applying.** The PAD inverters entered the layout's table of switch
  nets, and the GAIN-sense fault's layout hunk no longer found its context, so signoff run ended
  with an error on that fault (``.ci/run`` on a fresh clone). The patch was made again against the
  new files, with the same change and the same header.


The first circuit's failures are kept below its new ones. A block testbench was a scratch deck
around one block of the schematic with stand-ins for the rest, and it is not kept. The first
circuit's figures are from the schematic.

The gain step's failures come first.

- **A plain split missed the step and the low-gain match.** M2 split 11, 23 and 23 fingers with
  2 pF on every gate gave a step of 6.6 to 10.3 dB, a low-gain ripple of 5.6 dB and a low-gain S11
  of -5.85 dB at tt (tuning run, schematic). The high-gain cascode's low output resistance damps
  TE, and M2a alone does not. Smaller gate cmims, the switched damping branch at TE, 9 fingers for
  M2a and Lg of 0.95 nH fixed it (the gain step above).
- **The split alone raised the high-gain ripple from 2.21 to 3.07 dB** (tuning runs, schematic,
  tt). With M2c on a gate of its own the common-gate devices were held harder at RF, and the
  mid-band peak grew. The 0.5 pF gate cmims took it to 0.84 dB in the same tuning runs.
- **The damping switch would have failed the saturation row in low gain.** On at Vds near 0, it
  touches lgc, which is no logic net, so the logic rule kept it. The op post script now leaves out
  a device gated by logic that switches a node with no other MOS on it to its own rail.
- **The copied mirror lowered the gain.** With MB's source resistor copying the Ls drop, M1 fell
  from 11.3 to 9.9 mA at tt and S21 at tt by about 0.45 dB (tuning runs, schematic). The sink went
  to 45 fingers, which won back 0.44 dB on the extracted core (tuning run). A wider follower
  (M3 of 14 fingers) read 11.54 dB at tt on the schematic but 10.05 dB extracted, limited at
  10.6 GHz by the drawn device's capacitance on the tap, so M3 stays at 11 fingers.
- **The gain-change bench judged a settled tone unsettled.** The level window ran up to the
  midpoint of the next GAIN edge, and the edge reaches RFOUT before that, which moved the last
  10 ns by 0.072 dB against 0.05 dB allowed (schematic, tt). The window now stops 0.5 ns short of the
  edge.
- **The model stopped on a steering fault.** Its first check compared M2c's and M2d's currents with
  the GAIN state, and an off device's sweep failed its fit, so a wrong steering stopped the bench
  and could not be caught. The model now checks the GAIN pin's own level and gives an off device no
  nonlinear current.
- **An op run under the steering fault reported a singular matrix at lgd.** With the switch off,
  lgc had no DC path. A 10 kOhm bleed to VSS now holds it.
- **A steering fault on g2d alone was not caught by the model row** once the sink was widened
  (-3.8 to -4.8 dBm against -5 dBm, model, extracted, scratch copy). The fault now swaps the inputs of
  both drivers, which inverts GAIN's sense whole.

- **Model S21 off by 0.15 dB at 10.6 GHz.** The first cut took each rsil and rppd at the AC
  resistance of the listing, which leaves out the two contact ends, and the upper resonance read a
  Q of 16.6 against 14.7 (scratch model run, tt, extracted). The model takes the DC resistance.
- **Second two-tone run started from the first one's end.** A second ``tran`` in the same deck
  began from the inductor states that the first left (D1 near 0 V), which put about 0.3 dB into
  the -30 dBm record while its slope still looked like 3 (scratch runs, schematic). The deck now
  resets the circuit and takes the operating point before the second run, and the post script
  compares the two halves of each record.
- **Top of the band lost to the follower's input.** The scratch candidate of the load review,
  typed in with the floorplan's estimate, gave 10.11 dB at tt and 8.49 dB at ss_hot with a 4.0 dB
  ripple (attempt 1), all at 10.6 GHz. The tap still carried M3's gate and the C_c plate. M3 went
  from 14 to 11 fingers, and M2 widened to 34 fingers now that its drain loads TE.
- **K window missed at ss_cold.** With a 10 Ohm stopper, K fell to 1.19 at ss_cold with 20 fF
  more on TE and 10 fF less on the tap (attempt 2, and 1.02 in an earlier cut, tuning runs on
  the schematic). The stopper is now 14 Ohm (4 x 6.7 um of rsil).
- **The first drawn core lost 2 dB.** Extracted with the schematic's sizes, the core gave 10.08 dB
  at tt and 8.50 dB at ss_hot (tuning runs, extracted). The buffer's gate wiring carried 39 fF (g3
  and g3s) against about 10 fF in the estimate, and TE 40 fF against 10 fF (``signoff extract`` of
  the first layout). The buffer's gate was redrawn with C_c, the stopper and M3 side by side (g3 and
  g3s from 39 to 19.5 fF), the TE and G1 drops were shortened, and the outside inductors were
  retuned on the extracted core (attempts 4 and 5).
- **Less tap capacitance lowered K.** The redrawn gate left K in the window at 1.09 (ss_cold, tuning
  run, extracted), as the tap mode lost damping. A tighter coupling (k from -0.47 to -0.55) restored
  1.59.
- **Saturation read -125 mV on the extracted core** (``make op`` in a tuning copy). The two dummy
  fingers beside MB sit at Vds = 0 with every terminal on VSS. The op post script now leaves out
  devices whose drain and source share a net.
- **Noise terms split by finger.** On the extracted core the noise-term bench listed each finger
  apart, so no device reached the 2% shown. It now groups devices by the nets that they join.
- **Input match on the gate capacitance alone.** With the planned Lg 0.45 nH, Ls 0.3 nH, a 0.6 pF
  D1 pad and Lm 0.45 nH, S11 was near -4.7 dB with Re(Zin) about 15 Ohm (block testbench). Cgd1
  is 0.36 pF of the 0.78 pF of gate capacitance of a 650 um M1 (the same testbench's operating
  point), and its Miller current cuts
  Re(Zin). The fix was a larger Ls, a padded D1 and Lg and Ls sized on the whole cascode.
- **The load reached back to the input.** The first integration gave S21 of 7.1 dB, ripple 4.3 dB
  and S11 of -4.35 dB at typical (``make sp`` of the first circuit). A high tap impedance returns
  through M2 and Cgd1. The whole amplifier was retuned at all five corners at once.
- **Mirror current lost to Ls.** With a plain MB diode, M1 ran at 8.3 mA at typical (block
  testbench), because the DC drop in the series resistance of Ls takes about 16% of the current
  (the same testbench).
  MB and M4 carry rsil source resistors.
- **Bench reference 7% low.** With its output device behind the bond wire, the 7 mV drop cut the
  reference to 93 uA (``make op`` of the first circuit). The output device sits on the bench supply
  ahead of the bond wire.
- **Buffer sink fed back through its Cgd.** With nsink undecoupled, M4's Cgd cost 1.5 dB of
  follower gain (block testbench). Two 2 pF cmim on nsink fix it.
- **abs(delta) near 1 at 0.1 GHz.** Both ports are DC-blocked, so abs(delta) approaches
  abs(S11 S22) at low frequency. With an 8 pF C_out it reached 0.93 (block testbench).
- **Slow wake-up.** With a 10 kOhm R_B the M1 current was still moving when the op bench took the
  supply current. R_B is 5.7 kOhm.

Open risks
----------

- M2 keeps only 29.9 mV of Vds - Vdsat at ff_hot in high gain (signoff run) and 20.1 mV at
  ff_wcs_hot (``make crossings``), both extracted. The margin is set by M1's current through the
  coil's 33 Ohm of DC resistance, and M1 still rises 14.5% above typical at ff_hot, mostly because
  its drain follows VDD while MB's does not. A mirror whose reference device sees M1's drain
  voltage would take most of the rest out.
- The least S21 at typical is 10.38 dB (signoff run, extracted), 0.62 dB under the stretch row,
  which gates nothing. Three recorded attempts did not reach 11 dB without spending a row's
  margin:

  1. Retuning the outside inductors one at a time on the extracted core (Lg 0.85 to 0.9 nH, Ls
     0.45 nH, Lm 0.4 and 0.6 nH, Lb 3.5 nH, La 6.0 nH, k -0.5 and -0.6) moved least S21 at tt by at
     most +0.17 dB (tuning runs, extracted, tt).
  2. A wider follower (M3 of 14 fingers) with the 45-finger sink read 11.54 dB at tt on the
     schematic but 10.05 dB extracted, limited at 10.6 GHz by the drawn device's capacitance on the
     tap (tuning runs).
  3. A narrower MB finger (6.0 um, about 8% more current in M1), M2 at 7, 17 and 17 fingers to keep
     M2's headroom, and the 45-finger sink reached 10.63 dB at tt, with M2 at 29.9 mV at ff_hot,
     low-gain S11 of -6.39 dB at ff_hot and power of 17.95 mW at tt (tuning runs, extracted). The
     mirror then no longer copies the Ls drop, so it was not kept.

  More gain at tt needs more current in M1, and the coil's drop at ff_hot takes it from M2's
  headroom, so the next step is the mirror above.
- The low-gain S11 is -6.14 dB at ff_hot (signoff run) and -6.18 dB at ff_low_hot
  (``make crossings``), both extracted, at 3.1 GHz, with PAD high, and -6.16 and -6.19 dB with PAD
  low. In low gain M2d holds S2 low, so D1 swings less
  and the Miller part of the input match at the bottom of the band shrinks.
- With 10 fF less on TE and 20 fF more on the tap, least S21 falls to 6.89 dB at ff_low_hot and
  7.10 dB at ss_bcs_hot (``make crossings``, extracted), while the K window's row looks only at K.
  The T-coil's own winding capacitance is in no netlist, because the inductor model has none, so
  the coil's drawn capacitance must be budgeted before it is laid out.
- The M2 buses carry 11.3 mA at ff_hot on 4 um of Metal2 and Metal3 together, and in low gain
  M2d's 7 to 8.6 mA also flows on the 3 um VDD track of Metal3. The kit's electromigration figure
  (2 mA/um each) allows that only with the current shared between layers, and neither signoff nor
  our rule script checks current density.
- The op bench averages power from 1.0 us, and the bias settles 841 ns after EN rises at ss_cold
  (signoff run, extracted).
- The least S11 margin over the four modes is 0.14 dB, in low gain at 3.1 GHz and ff_hot, and the
  retune under Mixer drive found no point that gains margin without spending S21 at tt or NF at
  ss_hot.
- PAD is not benched while the amplifier runs. A change moves the follower's current by a third,
  and no settling time is given for it.
- The damping branch's lgd crosses the bias channel on a 0.2 um Metal1 run. Each fF on lgd
  loads TE in high gain through R_LG, and a run of 2 um cost 0.06 dB of least S21 at tt against
  one of 0.4 um (tuning runs, extracted).
- abs(delta) is 0.92 at 0.1 GHz (ff_cold, signoff run, extracted), set by the two DC blocks.
