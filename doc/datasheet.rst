cutlna datasheet
================

cutlna is a low-noise amplifier for the 3.1 to 10.6 GHz receive band of an impulse-radar imaging
sensor, in IHP SG13G2 on one 1.2 V supply. An inductively degenerated cascode (M1, M2) with
stagger-tuned peaking drives a source follower (M3 with the sink M4) into 50 Ohm or into an
on-chip mixer's input. The peaking comes from the inter-stage inductor Lm and a T-coil load with two staggered resonances. Bias comes from an
NMOS mirror fed by a 100 uA reference, and the enable pin EN powers the amplifier down.

The GAIN pin switches a gain step of about 10 dB. The common-gate device M2 is split at S2 into
M2a (9 fingers, always on), M2c and M2d (23 fingers each). M2a and M2c drain into TE, and M2d
drains into VDD. With GAIN high M2c is on, and with GAIN low M2d takes its place and dumps its
share of M1's current into the supply, so S2 sees nearly the same width in both modes. In low gain
a switched R-C branch at TE damps the La resonance, which M2a alone would leave far less damped
than the full M2 does.

The IP is the drawn core ``cutlna_core``, which holds every transistor, resistor and capacitor, and
the top cell ``cutlna``, which joins the core to ``cutlna_outside``. The outside cell holds the five
inductors, an estimate of M1's gate resistance (0.5 Ohm in series with Lg) and an estimate of the
wires from the core's pins to the inductors. The inductors are not drawn. Every figure below holds
for lumped inductors of the values given under Integration, each with Q = 10 at 6 GHz.

Block diagram
-------------

Names in capitals are pins of the core, and the lower-case nets are inside it. Parts in square
brackets sit in ``cutlna_outside``. The gate capacitors of M2a, M2c and M2d, C_BIAS on nbias and
the 10 kOhm bleed resistor that holds the damping switch's node at VSS are left out of the drawing.

::

                                                  VDD                                VDD
                                                   |                                  |
                                                 [La]  T-coil,                        |
                                                   |   k = -0.55                      |
                                                  TAP -- C_c -- g3 -- R_stop -- g3s --| M3
                                                   |             |     14 Ohm         |
                                                 [Lb]           R_G3                 buf --- C_out --- RFOUT
                                                   |             |                    |
                        VSS --- C_T --- R_T ------ TE           VDD   nsink ---| M4A, M4B (30 + 15 fingers)
                                                   |                           |
           VSS -- switch -- C_LG -- R_LG ----------+                          R_M4A, R_M4B and the PAD switch
                  (gate g2d)                       |                           |
                                        +----------+                          VSS
                   VDD                  |          |
                    |                   |          |
              g2d --| M2d         g2c --| M2c g2 --| M2a, gate held at VDD by R_G2
                    |                   |          |
                    +-------------------+----------+
                                                   |
                                                  S2
                                                   |
                                                 [Lm]
                                                   |
                               VSS --- C_d1 ------ D1
                                                   |
   RFIN -- C_in -- GL -- [Lg] -- [0.5 Ohm] -- G1 --| M1
                                              |    |
                               nbias -- R_B --+   S1
                                                   |
                                                 [Ls]
                                                   |
                                                  VSS

   IBIAS -- transmission gate -- nbias --+-- MB, diode-connected, R_MB to VSS
                                         |
                                         +-- R_SINK -- nsink, 2 x 2 pF to VSS

   EN -- inverter -- transmission gate, pull-downs on nbias and nsink

   GAIN --+-- inverter -- inverter -- g2c, high in high gain
          |
          +-- inverter -------------- g2d, high in low gain

Ports
-----

.. list-table:: Ports of the top cell ``cutlna``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - RF input, 50 Ohm, DC blocked by C_in (14.7 pF) inside the core
   * - RFOUT
     - output
     - RF output from the follower, 50 Ohm, DC blocked by C_out (10 pF) inside the core
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - ground and substrate, and the return of RFIN and RFOUT, joined at the core
   * - IBIAS
     - input
     - 100 uA reference, sunk by the mirror from a current source on VDD. The pin is released when
       EN is low.
   * - EN
     - input
     - CMOS level. High enables the amplifier.
   * - GAIN
     - input
     - CMOS level. High selects full gain, low the step of about 10 dB less.
   * - PAD
     - input
     - CMOS level, static. High drives the 50 Ohm pad with the whole sink, low drives an on-chip
       mixer's input with 30 of its 45 fingers.

The core carries seven more pins, where the inductors of ``cutlna_outside`` attach.

.. list-table:: Inductor pins of the core ``cutlna_core``
   :header-rows: 1

   * - Pin
     - Node
     - Outside part
   * - GL
     - C_in's inner plate
     - Lg to G1
   * - G1
     - M1 gate, fed from nbias through R_B
     - Lg and the gate-resistance estimate from GL
   * - S1
     - M1 source
     - Ls to VSS
   * - D1
     - M1 drain, padded by C_d1
     - Lm to S2
   * - S2
     - sources of M2a, M2c and M2d
     - Lm from D1
   * - TAP
     - T-coil tap, the follower's input through C_c
     - La to VDD, Lb to TE
   * - TE
     - far end of the T-coil, drains of M2a and M2c, R_T and C_T termination, low-gain damping
       branch
     - Lb from TAP

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 105 C, 27 C typical
   * - Reference current into IBIAS
     - 100 uA from a current source on VDD
   * - EN and GAIN
     - CMOS level between VSS and VDD
   * - Source and load impedance
     - 50 Ohm
   * - Ground
     - the returns of RFIN and RFOUT (and of the mixer with PAD low) join VSS at the core, with no
       inductance shared between them

The amplifier is judged at five corners, and at tt with 20 mismatch seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors and HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs

Electrical characteristics
--------------------------

Every figure in this datasheet that names no other run comes from one run, ``signoff run
signoff/cutlna.toml`` (called signoff run below), over the five corners with 20 mismatch seeds at
tt. That run simulates the
extracted core (capacitance only) with ``cutlna_outside`` reattached. The IIP3 rows and the load
resonances are the model's, which the model bench builds from the same extracted core at each
corner.

The testbenches drive RFIN from 50 Ohm, load RFOUT with 50 Ohm and feed VDD through a 1 nH,
0.5 Ohm bond wire. Least and largest are taken over the five corners, with the corner in
parentheses. The limits are the specification's, except for the rows marked "own", which are the
project's.

.. list-table:: GAIN high, extracted core, signoff run
   :header-rows: 1
   :widths: 30 18 13 11 13 8

   * - Figure
     - Limit
     - Least
     - Typical (tt)
     - Largest
     - Bench
   * - Least S21, 3.1 to 10.6 GHz
     - at least 7 dB, and 11 dB at tt (stretch)
     - 8.84 dB (ss_hot)
     - 10.38 dB
     - 10.85 dB (ff_cold)
     - sp
   * - S21 ripple, peak to peak in band
     - at most 3 dB at tt
     - 1.12 dB (tt)
     - 1.12 dB
     - 1.93 dB (ff_cold)
     - sp
   * - Largest S11, 3.1 to 10.6 GHz
     - at most -6 dB
     - -9.71 dB (ff_hot)
     - -9.08 dB
     - -9.00 dB (ff_cold)
     - sp
   * - Largest noise figure, 3.1 to 10.6 GHz
     - at most 6 dB
     - 3.55 dB (ff_cold)
     - 4.36 dB
     - 5.59 dB (ss_hot)
     - noise
   * - Noise figure at 6 GHz
     - at most 3.5 dB at tt (stretch)
     - 2.32 dB (ff_cold)
     - 2.96 dB
     - 3.92 dB (ss_hot)
     - noise
   * - Least Rollett K, 0.1 to 20 GHz
     - at least 1
     - 2.46 (ff_cold)
     - 2.98
     - 3.70 (ss_hot)
     - sp
   * - Least K, 0.1 to 20 GHz, with -10 to +20 fF added on TE and on TAP
     - at least 1 (own)
     - 1.65 (ff_cold)
     - 2.07
     - 2.77 (ss_hot)
     - sp
   * - Largest abs(delta), 0.1 to 20 GHz
     - at most 1
     - 0.86 (ss_hot)
     - 0.90
     - 0.92 (ff_cold)
     - sp
   * - Supply power, EN high
     - at most 20 mW at tt
     - 13.58 mW (ss_cold)
     - 16.97 mW
     - 21.25 mW (ff_hot)
     - op
   * - Supply power, EN low
     - at most 20 uW
     - 0.16 uW (ss_cold)
     - 0.25 uW
     - 7.18 uW (ff_hot)
     - off
   * - Least Vds - Vdsat at 1.08 V and -40 C
     - at least 0 mV
     - 122.5 mV (ss)
     - 153.1 mV
     - 153.1 mV (tt)
     - op
   * - Least Vds - Vdsat at each corner's own supply and temperature
     - at least 0 mV (own)
     - 29.9 mV (ff_hot)
     - 157.6 mV
     - 157.6 mV (tt)
     - op
   * - Wake-up time after EN rises
     - no limit
     - 567 ns (ff_hot)
     - 702 ns
     - 841 ns (ss_cold)
     - op
   * - IIP3 at 6 GHz, per tone, from the model
     - at least -15 dBm
     - -6.71 dBm (ff_hot)
     - -5.69 dBm
     - -5.28 dBm (ff_cold)
     - model
   * - Largest abs(model S21 - transistor S21), 3.1 to 10.6 GHz
     - at most 1.5 dB
     - 0.0035 dB (ff_hot)
     - 0.0042 dB
     - 0.0046 dB (ss_cold)
     - model

Every row with a limit is met at every corner where it applies, in both GAIN states, and signoff
run ends in SIGNOFF PASS. The S21 stretch row (11 dB at tt) is missed, at 10.38 dB. The noise
stretch row (3.5 dB at 6 GHz and tt) is met, at 2.96 dB. Stretch rows gate nothing, so the miss is
printed as a note and does not fail the run. Ripple, supply power and the two stretch rows are held
at tt only, so their other corners are given for information. The mixer drive (PAD low) is
under Modes.

Notes on the figures:

- Least S21 falls in the dip between the two peaks, from 6.2 GHz (ff_hot) to 8.4 GHz (ss_hot).
  Largest S11 falls at 3.1 GHz, except at ff_cold (9.1 GHz), and largest NF at 10.6 GHz at every
  corner.
- Least K falls between 10.5 and 11.1 GHz, and largest abs(delta) at 0.1 GHz, where the two DC
  blocks set it.
- The K window adds -10 or +20 fF on TE and on TAP in all four combinations at every corner. The
  least, 1.65, is at ff_cold with 20 fF more on TE and 10 fF less on the tap.
- The noise figure is taken from ``.noise`` with a noiseless 50 Ohm source and referred to 290 K.
- Supply power is averaged from 1.0 to 1.2 us into the op bench's transient, which raises EN at
  100 ns. It includes the 100 uA reference, which the testbench's PMOS current source draws from
  the same supply. At tt, M1 carries 9.88 mA and the follower 4.17 mA. Supply power with EN low
  is averaged from 1.9 to 2.0 us after the supply ramps up with EN held low.
- For the second saturation row the op bench runs at each corner's own supply and temperature in
  both GAIN states. The power and wake-up figures of the corners other than tt come from those runs
  with GAIN high. The first saturation row runs at 1.08 V and -40 C with each corner's process and
  passives.
- The saturation rows read every amplifying and bias device of the extracted core (216 finger
  devices). They leave out the enable switches, the GAIN logic, the damping switch and the two
  dummies beside MB. At 1.08 V and -40 C, M1 sets the least margin at ss and tt, and M2a with M2c
  at ff (147.3 mV). At the corners' own conditions, M2a and M2c set the least margin at ff_hot,
  where the coil's drop grows with M1's current.
- Wake-up is the time from EN rising until M1's current first reaches 99% of its final value.

Low gain
--------

The step bench sweeps S21 in both GAIN states and takes their difference at each frequency. The
other rows come from the benches above, run with GAIN held low. The limits in this table are the
project's own, not the specification's.

.. list-table:: GAIN low, extracted core, signoff run
   :header-rows: 1
   :widths: 30 14 16 14 16 10

   * - Figure
     - Own limit
     - Least
     - Typical (tt)
     - Largest
     - Bench
   * - Least gain step (S21 high less S21 low), 3.1 to 10.6 GHz
     - at least 8 dB
     - 9.05 dB at 5.1 GHz (ff_hot)
     - 10.20 dB at 5.3 GHz
     - 10.24 dB at 10.3 GHz (ss_cold)
     - step
   * - Largest gain step, 3.1 to 10.6 GHz
     - at most 12 dB
     - 10.46 dB at 8.7 GHz (ff_hot)
     - 11.08 dB at 3.1 GHz
     - 11.25 dB at 3.1 GHz (ss_cold)
     - step
   * - Least S21, 3.1 to 10.6 GHz
     - no limit
     - -2.15 dB (ss_hot)
     - -0.60 dB
     - 0.19 dB (ff_cold)
     - sp
   * - S21 ripple, peak to peak in band
     - at most 3 dB at tt
     - 1.76 dB (ff_hot)
     - 1.84 dB
     - 2.49 dB (ss_hot)
     - sp
   * - Largest S11, 3.1 to 10.6 GHz
     - at most -6 dB
     - -6.65 dB (ss_cold)
     - -6.35 dB
     - -6.14 dB (ff_hot)
     - sp
   * - Least Rollett K, 0.1 to 20 GHz
     - at least 1
     - 9.48 (ff_cold)
     - 17.60
     - 33.24 (ss_hot)
     - sp
   * - Largest abs(delta), 0.1 to 20 GHz
     - at most 1
     - 0.86 (ss_hot)
     - 0.89
     - 0.92 (ff_cold)
     - sp
   * - Largest noise figure, 3.1 to 10.6 GHz
     - at most 16 dB
     - 12.04 dB (ff_cold)
     - 13.22 dB
     - 14.73 dB (ss_hot)
     - noise
   * - Noise figure at 6 GHz
     - no limit
     - 8.60 dB (ss_cold)
     - 9.71 dB
     - 11.05 dB (ss_hot)
     - noise
   * - IIP3 at 6 GHz, per tone, from the model
     - at least -5 dBm
     - 3.60 dBm (ss_cold)
     - 4.73 dBm
     - 5.70 dBm (ff_cold)
     - model
   * - Largest abs(model S21 - transistor S21), 3.1 to 10.6 GHz
     - at most 1.5 dB
     - 0.0041 dB (ff_cold)
     - 0.0042 dB
     - 0.0044 dB (ss_cold)
     - model
   * - Supply power, EN high
     - no limit
     - 13.65 mW (ss_cold)
     - 17.08 mW
     - 21.45 mW (ff_hot)
     - op
   * - Supply power, EN low
     - at most 20 uW
     - 0.16 uW (ss_cold)
     - 0.25 uW
     - 7.17 uW (ff_hot)
     - off
   * - Least Vds - Vdsat at each corner's own supply and temperature
     - at least 0 mV
     - 125.8 mV (ss_cold)
     - 267.1 mV
     - 373.0 mV (ff_cold)
     - op
   * - Settling time after a GAIN edge, the slower edge
     - at most 100 ns
     - 2.87 ns (ff_cold)
     - 3.87 ns
     - 5.21 ns (ss_hot)
     - gain_change
   * - Largest excursion at RFOUT after a GAIN edge
     - no limit
     - 39.0 mV (ss_hot)
     - 52.7 mV
     - 67.0 mV (ff_cold)
     - gain_change

Notes on the low-gain figures:

- The gain step is least in mid-band (5.1 to 5.5 GHz), except at ss_cold (10.3 GHz). Least S21
  in low gain falls at 3.1 GHz, except at ff_cold (7.5 GHz).
- Largest S11 falls at 3.1 GHz and largest NF at 10.6 GHz at every corner. Least K falls between
  0.5 and 0.7 GHz.
- At tt, M2d carries 7.24 mA of M1's 9.97 mA into VDD, and 2.73 mA flows through the T-coil.
- The gain_change bench applies a 6 GHz tone at -30 dBm available from 50 Ohm and drives GAIN
  through 1 kOhm with 0.1 ns edges, low at 15 ns and high again at 50 ns, in an 85 ns record.
  Settling is the time from the edge (the midpoint of GAIN's swing) until the tone's envelope stays
  within 0.5 dB of its new level, which is its mean over the 10 ns that end 0.5 ns before the next
  edge or the end of the record. The edge to low gain is the slower
  one at every corner.
- The excursion is the largest abs(v(RFOUT)) from an edge to the next edge or the end of the
  record. It is 1.2 to 1.9 times the steady tone at high gain (35.5 mV at tt), and the largest
  follows the edge to high gain at every corner except ss_hot.

Modes
-----

GAIN and PAD are static settings, so the amplifier has four modes. With PAD low RFOUT drives the
bench mixer's input (a 64 um transconductor with 20 fF of wire, on its own supply) in place of the
50 Ohm pad, and the gain is 2 V_mixer / V_source, the reference of S21. The figures are typical
(tt) with the worst corner in brackets, from the extracted core (signoff run). The mixer's rows
are our own, and the limits are in the design notes.

.. list-table:: The four modes, extracted core, signoff run
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Pad, high gain
     - Pad, low gain
     - Mixer, high gain
     - Mixer, low gain
   * - Least gain, 3.1 to 10.6 GHz (dB)
     - 10.38 (8.84 ss_hot)
     - -0.60 (-2.15 ss_hot)
     - 13.18 (11.60 ss_hot)
     - 2.42 (0.91 ss_hot)
   * - Gain step, high less low, 3.1 to 10.6 GHz (dB)
     - 10.20 to 11.08 (9.05 ff_hot, 11.25 ss_cold)
     -
     - 9.91 to 11.08 (9.02 ff_hot, 11.26 ss_cold)
     -
   * - Largest S11 (dB)
     - -9.08 (-9.00 ff_cold)
     - -6.35 (-6.14 ff_hot)
     - -9.01 (-6.74 ff_cold)
     - -6.36 (-6.16 ff_hot)
   * - Largest NF (dB)
     - 4.36 (5.59 ss_hot)
     - 13.22 (14.73 ss_hot)
     - 4.41 (5.64 ss_hot)
     - 13.29 (14.79 ss_hot)
   * - IIP3 at 6 GHz, model (dBm)
     - -5.69 (-6.71 ff_hot)
     - 4.73 (3.60 ss_cold)
     - -6.98 (-7.77 ss_hot)
     - 3.30 (1.92 ss_hot)
   * - Supply power, EN high (mW)
     - 16.97
     - 17.08
     - 15.41
     - 15.52
   * - Supply power, EN low (uW)
     - 0.25 (7.18 ff_hot)
     - 0.25 (7.17 ff_hot)
     - 0.35 (7.07 ff_hot)
     - 0.35 (7.06 ff_hot)
   * - Least Vds - Vdsat, own supply and temperature (mV)
     - 157.6 (29.9 ff_hot)
     - 267.1 (125.8 ss_cold)
     - 157.6 (29.9 ff_hot)
     - 168.6 (30.1 ss_hot)

No row reads the mixer's low-gain NF. With PAD low the sink's open section sets the least
saturation margin at ss_hot, held in weak inversion by its bleed resistor.

A running LO leaks back to RFIN through the follower and the cascode. With a 6 GHz LO of 0.5 V
differential from 50 Ohm and 20 ps edges, whose negative half lags by 2 ps, on the bench mixer's
switching pair (``make lo_leak``, extracted, tt), RFIN carries -98.0 dBm at 6 GHz, a line that the
LO's skew sets (a balanced LO cancels it), and -74.1 dBm at 12 GHz.

Curves
------

.. figure:: cutlna_s21.png

   S21 with GAIN high at the five corners and with GAIN low at tt, extracted core (signoff run).
   The shaded band is 3.1 to 10.6 GHz. The solid line is the 7 dB limit and the dashed line the
   11 dB stretch row at tt, both for high gain.

.. figure:: cutlna_s11.png

   S11 with GAIN high at the five corners, extracted core (signoff run), with the -6 dB limit over
   the band.

.. figure:: cutlna_nf.png

   Noise figure with GAIN high at the five corners, extracted core (signoff run), with the 6 dB
   limit and the 3.5 dB stretch row at 6 GHz.

.. figure:: cutlna_mixer_gain.png

   Gain into the mixer (2 V_mixer / V_source) with PAD low, GAIN high at the five corners and
   GAIN low at tt, extracted core (signoff run), with our 10 dB row over the band.

The curves are drawn by ``make plots`` from the Touchstone, noise and mixer files of the last
signoff run.

Mismatch
--------

The mismatch seeds are run with GAIN high.

.. list-table:: 20 mismatch seeds at tt, extracted core (signoff run)
   :header-rows: 1

   * - Figure
     - Specification
     - Least
     - Nominal
     - Largest
   * - Least S21, 3.1 to 10.6 GHz
     - at least 7 dB
     - 10.01 dB (seed 10)
     - 10.38 dB
     - 10.66 dB (seed 11)
   * - Supply power, EN high
     - at most 20 mW
     - 15.55 mW (seed 10)
     - 16.97 mW
     - 18.36 mW (seed 7)
   * - M1 current
     - no limit
     - 9.03 mA (seed 10)
     - 9.88 mA
     - 10.68 mA (seed 7)
   * - Follower current
     - no limit
     - 3.84 mA (seed 10)
     - 4.17 mA
     - 4.52 mA (seed 7)

Linearity
---------

IIP3 is the model's. The model bench sweeps M1, the cascode devices that feed TE (M2a with M2c in
high gain, M2a alone in low gain), M2d in low gain and the follower around their operating point on
the extracted core at each corner. It fits each sweep with a polynomial and carries the fits through
the small-signal network by the method of nonlinear currents (design notes, section "Linearity").
IIP3 is quoted per tone in available source power, for tones at 5.975 and 6.025 GHz.

The schematic two-tone bench at tt (``signoff sim signoff/cutlna.toml two_tone --corner tt
--schematic --samples 0 --at gain=0,1``, tones at -35 and -30 dBm) gives -7.18 dBm in high gain and
4.70 dBm in low gain. The model on the same schematic gives -6.78 and 4.42 dBm, within 0.4 dB of
the two-tone in both states.

Load resonances
---------------

M2's drain sees the driving-point impedance of the load at TE, which has two resonances. The low
one is La with the whole load, a parallel resonance that R_T and M2's output damp to a Q near 1.
The high one is Lb in series with the tap and the follower's input, the stagger that lifts the top
of the band. Signoff run has no load bench, so the figures below are the model bench's of that run
(``resonance_low_ghz``, ``_q``, ``resonance_high_ghz``, ``_q``). The model takes the impedance into
TE with the amplifier biased and both ports terminated, so M2's own output and, in low gain, the
damping branch are part of it.

.. list-table:: Model bench, extracted core (signoff run)
   :header-rows: 1

   * - Figure
     - GAIN
     - Least
     - Typical (tt)
     - Largest
   * - Low resonance
     - high
     - 4.04 GHz (ff_cold)
     - 4.22 GHz
     - 4.32 GHz (ss_hot)
   * - Low resonance Q
     - high
     - 0.56 (ff_hot)
     - 0.71
     - 0.80 (ss_hot)
   * - High resonance
     - high
     - 9.54 GHz (ss_hot)
     - 9.57 GHz
     - 9.58 GHz (ff_cold)
   * - High resonance Q
     - high
     - 12.9 (ss_hot)
     - 18.6
     - 24.8 (ff_cold)
   * - Low resonance
     - low
     - 4.15 GHz (ff_cold)
     - 4.36 GHz
     - 4.50 GHz (ss_hot)
   * - Low resonance Q
     - low
     - 0.73 (ff_cold)
     - 0.79
     - 0.93 (ss_hot)
   * - High resonance
     - low
     - 9.55 GHz (ss_hot)
     - 9.58 GHz
     - 9.58 GHz (ff_cold)
   * - High resonance Q
     - low
     - 12.8 (ss_hot)
     - 18.3
     - 24.5 (ff_cold)

In the Touchstone files of signoff run, the lower S21 peak sits between 4.0 and 4.6 GHz and the
upper one between 10.0 GHz (ff_hot) and 10.5 GHz (ss_cold) in high gain. In low gain they sit
between 4.4 and 5.0 GHz and between 10.2 and 10.4 GHz.

Layout
------

.. figure:: cutlna_core_layout.png
   :width: 100%

   The drawn core ``cutlna_core``, with the RF path from RFIN on the left to RFOUT on the right and
   the decoupling and bias capacitors in the row below.

The core measures 600.5 x 225.0 um (135,115 um2), the bounding box of its GDS as read with
KLayout's Python module. ``signoff run signoff/cutlna_core.toml`` records the same area
(1.3512e+05 um2), no DRC violation and an LVS match. That run does not apply the density rules to
this cell, and it does not run the antenna rules.

The pins are labels on the pin datatype of their metal, in the core's coordinates, which run from
x = 0 to 600.485 um and from y = -225.01 to 0 um.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x, um
     - y, um
   * - RFIN
     - TopMetal1
     - 1.95
     - -35.60
   * - GL
     - Metal5
     - 145.10
     - -35.60
   * - G1
     - Metal3
     - 151.00
     - -13.70
   * - S1
     - Metal3
     - 178.67
     - -17.90
   * - D1
     - Metal3
     - 178.67
     - -3.00
   * - S2
     - Metal3
     - 259.71
     - -4.00
   * - TE
     - Metal3
     - 259.71
     - -16.90
   * - TAP
     - TopMetal1
     - 291.815
     - -15.60
   * - RFOUT
     - Metal5
     - 600.185
     - -29.35
   * - VSS
     - Metal3
     - 148.90
     - -36.70
   * - VDD
     - Metal3
     - 148.90
     - -40.50
   * - IBIAS
     - Metal3
     - 148.90
     - -45.10
   * - EN
     - Metal3
     - 148.90
     - -46.90
   * - GAIN
     - Metal3
     - 148.90
     - -50.50
   * - PAD
     - Metal3
     - 148.90
     - -54.10

Integration
-----------

The figures above hold with these parts outside the core:

.. list-table::
   :header-rows: 1

   * - Part
     - Between
     - Value
   * - Lg
     - GL and G1
     - 0.95 nH, in series with 0.5 Ohm for M1's gate resistance
   * - Ls
     - S1 and VSS
     - 0.5 nH
   * - Lm
     - D1 and S2
     - 0.5 nH
   * - T-coil
     - VDD, TAP and TE
     - La 5.6 nH (VDD to TAP), Lb 3.2 nH (TAP to TE), k = -0.55, dots at VDD and at TAP
   * - Wires
     - each inductor pin, RFIN, RFOUT
     - 5 fF on each inductor pin, 10 fF on RFIN and on RFOUT

Each inductor carries a series resistance that gives Q = 10 at 6 GHz. We note six points for the
integration:

- Every figure holds with the grounds of RFIN and RFOUT joined to VSS at the core. An inductance
  that VSS shares with both returns, such as a package's ground bond wires, carries the output
  current into the input loop. It can take K below 1 and lift S11 above -6 dB, so it must be kept
  out of the shared path. No bench of the project includes such an inductance.
- The tap's capacitance costs gain. With 10 fF less on TE, each fF more on the tap takes 0.049 dB
  of least S21 at tt and 0.059 dB at ff_hot in high gain. Over the K window's four combinations
  least S21 falls to 7.14 dB, at ss_hot with 10 fF less on TE and 20 fF more on the tap (the
  ``k_window`` runs of signoff run, extracted). The T-coil's own winding capacitance is in no
  netlist, so it must be budgeted before the coil is laid out.
- M2a and M2c keep 29.9 mV of Vds - Vdsat at ff_hot in high gain, the least margin of any corner.
  The lumped coil's series resistance (33 Ohm from VDD to TE) also holds at DC, and 11.3 mA flows
  through it at ff_hot, so each added Ohm of DC resistance in the real coil takes about 11 mV of
  this margin (a hand estimate from the op bench's current).
- EN low opens the transmission gate between IBIAS and MB and pulls nbias and nsink to VSS. The
  power with EN low counts on a reference whose current stops when the pin is released, as that of
  a PMOS current source on VDD does. A reference that kept 100 uA flowing from VDD would add 108 to
  132 uW (100 uA times the supply range).
- GAIN drives only the gates of two inverters on VDD, so it draws gate leakage alone. It may
  change while the amplifier runs, and the tone at RFOUT settles within the time given under Low
  gain.
- PAD drives only the gate of one inverter on VDD. It is a static setting, tied with the chip:
  high where RFOUT meets a 50 Ohm pad and low where it meets the mixer. No bench changes it while
  the amplifier runs.
