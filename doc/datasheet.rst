cutlna datasheet
================

cutlna is a low-noise amplifier for the 3.1 to 10.6 GHz receive band of an impulse-radar imaging
sensor, in IHP SG13G2 on one 1.2 V supply. An inductively degenerated cascode (M1, M2) with
stagger-tuned peaking drives a source follower (M3 with the sink M4) into 50 Ohm. The peaking comes
from the inter-stage inductor Lm and a T-coil load with two staggered resonances. Bias comes from an
NMOS mirror fed by a 100 uA reference, and the enable pin EN powers the amplifier down.

The IP is the drawn core ``cutlna_core``, which holds every transistor, resistor and capacitor, and
the top cell ``cutlna``, which joins the core to ``cutlna_outside``. The outside cell holds the five
inductors, an estimate of M1's gate resistance (0.5 Ohm in series with Lg) and an estimate of the
wires from the core's pins to the inductors. The inductors are not drawn. Every figure below holds
for lumped inductors of the values given under Integration, each with Q = 10 at 6 GHz.

Block diagram
-------------

Names in capitals are pins of the core, and the lower-case nets are inside it. Parts in square
brackets sit in ``cutlna_outside``. C_G2 on g2, C_BIAS on nbias and the source resistor of M4 are
left out of the drawing.

::

                                                  VDD                                VDD
                                                   |                                  |
                                                 [La]  T-coil,                        |
                                                   |   k = -0.55                      |
                                                  TAP -- C_c -- g3 -- R_stop -- g3s --| M3
                                                   |             |     14 Ohm         |
                                                 [Lb]           R_G3                 buf --- C_out --- RFOUT
                                                   |             |                    |
                        VSS --- C_T --- R_T ------ TE           VDD          nsink ---| M4
                                                   |                                  |
                               VDD -- R_G2 -- g2 --| M2                              VSS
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
     - ground and substrate
   * - IBIAS
     - input
     - 100 uA reference, sunk by the mirror from a current source on VDD. The pin is released when
       EN is low.
   * - EN
     - input
     - CMOS level. High enables the amplifier.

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
     - M2 source
     - Lm from D1
   * - TAP
     - T-coil tap, the follower's input through C_c
     - La to VDD, Lb to TE
   * - TE
     - far end of the T-coil, M2 drain, R_T and C_T termination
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
   * - EN
     - CMOS level between VSS and VDD
   * - Source and load impedance
     - 50 Ohm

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

Every figure in this section is of the extracted core (capacitance only) with ``cutlna_outside``
reattached. The runs are named as in the design notes:

- signoff run is ``signoff run signoff/cutlna.toml`` (five corners, 20 mismatch seeds at tt).
- ``make BENCH CORNER=c`` is ``signoff sim signoff/cutlna.toml BENCH --corner c``.

The testbenches drive RFIN from 50 Ohm, load RFOUT with 50 Ohm and feed VDD through a 1 nH,
0.5 Ohm bond wire. Least and largest are taken over the five corners, with the corner in
parentheses. The limits are the specification's.

.. list-table:: Extracted core, signoff run unless marked
   :header-rows: 1
   :widths: 30 18 13 11 13 8

   * - Figure
     - Specification
     - Least
     - Typical (tt)
     - Largest
     - Bench
   * - Least S21, 3.1 to 10.6 GHz
     - at least 7 dB, and 11 dB at tt (stretch)
     - 9.61 dB (ff_hot)
     - 11.05 dB
     - 11.54 dB (ff_cold)
     - sp
   * - S21 ripple, peak to peak in band
     - at most 3 dB at tt
     - 1.23 dB (ff_hot)
     - 1.92 dB
     - 2.95 dB (ss_cold)
     - sp
   * - Largest S11, 3.1 to 10.6 GHz
     - at most -6 dB
     - -8.84 dB (ff_hot)
     - -7.57 dB
     - -7.40 dB (ss_cold)
     - sp
   * - Largest noise figure, 3.1 to 10.6 GHz
     - at most 6 dB
     - 3.12 dB (ff_cold)
     - 3.86 dB
     - 5.00 dB (ss_hot)
     - noise
   * - Noise figure at 6 GHz
     - at most 3.5 dB at tt (stretch)
     - 1.98 dB (ff_cold)
     - 2.51 dB
     - 3.30 dB (ss_hot)
     - noise
   * - Least Rollett K, 0.1 to 20 GHz
     - at least 1
     - 2.43 (ff_hot)
     - 2.86
     - 3.30 (ss_hot)
     - sp
   * - Least K, 0.1 to 20 GHz, with -10 to +20 fF added on TE and on TAP
     - at least 1
     - 1.59 (ff_cold)
     - 1.90
     - 2.41 (ss_hot)
     - sp
   * - Largest abs(delta), 0.1 to 20 GHz
     - at most 1
     - 0.84 (ss_hot)
     - 0.87
     - 0.90 (ff_cold)
     - sp
   * - Supply power, EN high
     - at most 20 mW at tt
     - 13.39 mW (ss_cold)
     - 17.34 mW
     - 22.12 mW (ff_hot, ``make op``)
     - op
   * - Supply power, EN low
     - at most 20 uW
     - 0.95 uW (ss_cold)
     - 1.29 uW
     - 7.31 uW (ff_hot)
     - off
   * - Least Vds - Vdsat at 1.08 V and -40 C
     - at least 0 mV
     - 110.6 mV (ss)
     - 145.1 mV
     - 145.1 mV (tt)
     - op
   * - Wake-up time after EN rises
     - no limit
     - 582 ns (ff_cold, ``make op``)
     - 715 ns
     - 848 ns (ss_hot, ``make op``)
     - op
   * - IIP3 at 6 GHz, per tone, from the model
     - at least -15 dBm
     - -10.36 dBm (ss_hot)
     - -10.26 dBm
     - -9.56 dBm (ff_cold)
     - model
   * - Largest abs(model S21 - transistor S21), 3.1 to 10.6 GHz
     - at most 1.5 dB
     - 0.0030 dB (ff_hot)
     - 0.0043 dB
     - 0.0048 dB (ff_cold)
     - model

Every row of the table with a limit is met at every corner where the specification applies it, and
both stretch rows are met. No row of the specification is unmet. The switched-gain step and the
on-chip mixer load, which the specification adds later, are not built. Ripple, supply power and the
two stretch rows are held at tt only, so their other corners are given for information.

Signoff run takes the op bench at tt and at 1.08 V and -40 C with each corner's process and
passives, which for ss_cold is the corner itself. The figures marked ``make op`` come from
``make op CORNER=c`` on the extracted core, as recorded in the design notes (section "Branch
currents and saturation"). These runs give 15.36 mW at ss_hot and 19.31 mW at ff_cold.

Notes on the figures, from the same signoff run (extracted):

- Least S21 falls at 3.1 GHz at ff_hot and between 8.3 and 9.0 GHz at the other corners. Largest
  S11 falls at 3.1 GHz and largest NF at 10.6 GHz at every corner.
- Least K falls between 10.5 and 11.4 GHz, and largest abs(delta) at 0.1 GHz, where the two DC
  blocks set it.
- The K window adds -10 or +20 fF on TE and on TAP in all four combinations at every corner. The
  least, 1.59, is at ff_cold with 20 fF more on TE and 10 fF less on the tap.
- The noise figure is taken from ``.noise`` with a noiseless 50 Ohm source and referred to 290 K
  at every corner.
- Supply power is averaged from 1.0 to 1.2 us into the op bench's transient, which raises EN at
  100 ns. It includes the 100 uA reference, which the testbench's PMOS current source draws from
  the same supply. At tt, M1 carries 11.26 mA and the follower 3.09 mA.
- The saturation row is taken at 1.08 V and -40 C with each corner's process and passives. M1
  sets the least margin at ss and tt, and M2 at ff (130.4 mV).
- Wake-up is the time from EN rising until M1's current is within 1% of its final value.

Curves
------

.. figure:: cutlna_s21.png

   S21 at the five corners, extracted core (signoff run). The shaded band is 3.1 to 10.6 GHz. The
   solid line is the 7 dB limit and the dashed line the 11 dB stretch row at tt.

.. figure:: cutlna_s11.png

   S11 at the five corners, extracted core (signoff run), with the -6 dB limit over the band.

.. figure:: cutlna_nf.png

   Noise figure at the five corners, extracted core (signoff run), with the 6 dB limit and the
   3.5 dB stretch row at 6 GHz.

The curves are drawn by ``make plots`` from the Touchstone and noise files of the last signoff run.

Mismatch
--------

.. list-table:: 20 mismatch seeds at tt, extracted core (signoff run)
   :header-rows: 1

   * - Figure
     - Specification
     - Least
     - Nominal
     - Largest
   * - Least S21, 3.1 to 10.6 GHz
     - at least 7 dB
     - 10.80 dB (seed 20)
     - 11.05 dB
     - 11.33 dB (seed 6)
   * - Supply power, EN high
     - at most 20 mW
     - 16.51 mW (seed 14)
     - 17.34 mW
     - 18.69 mW (seed 6)
   * - M1 current
     - no limit
     - 10.72 mA (seed 14)
     - 11.26 mA
     - 12.19 mA (seed 6)

Linearity
---------

IIP3 is the model's, built by the model bench from the operating point and DC sweeps of M1, M2
and the follower on the extracted core at each corner, and carried through the small-signal
network by the method of nonlinear currents (design notes, section "Linearity"). It is quoted per
tone in available source power. A schematic two-tone at tt checks it once.

.. list-table:: IIP3 at 6 GHz and typical, tones at 5.975 and 6.025 GHz
   :header-rows: 1

   * - Source
     - Core
     - IIP3
     - Run
   * - model
     - extracted
     - -10.26 dBm
     - signoff run
   * - two-tone, -35 and -30 dBm per tone
     - schematic
     - -11.83 dBm, IM3 slope 3.005
     - ``make two_tone``
   * - model
     - schematic
     - -11.55 dBm
     - ``signoff sim signoff/cutlna.toml model --corner tt --schematic --samples 0``

The model reads 0.29 dB above the two-tone on the same schematic. The follower and M2, through
the swing on TE, set IIP3, and M1 adds little.

Load resonances
---------------

M2's drain sees the driving-point impedance of the load at TE, which has two resonances. The low
one is La with the whole load, a parallel resonance that R_T damps to a Q near 1. The high one is
Lb in series with the tap and the follower's input, the stagger that lifts the top of the band.

.. list-table:: Extracted core (``make load CORNER=c``, from the design notes, section "The new load")
   :header-rows: 1

   * - Figure
     - Least
     - Typical (tt)
     - Largest
   * - Low resonance
     - 4.23 GHz (ff_hot)
     - 4.45 GHz
     - 4.51 GHz (ss_hot)
   * - Low resonance Q
     - 0.59 (ff_hot)
     - 0.87
     - 1.01 (ss_cold)
   * - High resonance
     - 9.56 GHz (ss_cold, ff_cold)
     - 9.58 GHz
     - 9.58 GHz (ss_hot, ff_hot)
   * - High resonance Q
     - 11.0 (ss_hot)
     - 14.7
     - 18.4 (ff_cold)
   * - Tap impedance peak
     - 10.30 GHz, 207 Ohm (ff_hot)
     - 10.93 GHz, 249 Ohm
     - 11.10 GHz, 281 Ohm (ss_cold)

In the Touchstone files of signoff run, the lower S21 peak sits between 4.4 and 4.9 GHz and the
upper one between 9.8 GHz (ff_hot) and 10.8 GHz (ss_cold).

Layout
------

.. figure:: cutlna_core_layout.png
   :width: 100%

   The drawn core ``cutlna_core``, with the RF path from RFIN on the left to RFOUT on the right and
   the decoupling and bias capacitors in the row below.

The core measures 524.8 x 225.0 um (118,075 um2), the bounding box of its GDS as read with
KLayout's Python module. The same area is recorded by ``signoff run signoff/cutlna_core.toml``.
That run reports no DRC violation and an LVS match of 40 devices and 13 ports. It does not run the
density rules on this cell or the antenna rules.

The pins are labels in the core's coordinates, which run from x = 0 to 524.755 um and from
y = -225.01 to 0 um.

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
     - 268.125
     - -4.00
   * - TE
     - Metal3
     - 268.125
     - -16.90
   * - TAP
     - TopMetal1
     - 295.045
     - -15.60
   * - RFOUT
     - Metal5
     - 524.455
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
     - -46.90
   * - EN
     - Metal3
     - 148.90
     - -48.70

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
     - 0.9 nH, in series with 0.5 Ohm for M1's gate resistance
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

Each inductor carries a series resistance that gives Q = 10 at 6 GHz. We note three points for the
integration:

- With 10 fF less on TE, the tap costs about 0.04 dB of least S21 per fF at tt and 0.09 dB per fF at
  the fast, hot crossing with wcs passives (the ``k_window`` runs of signoff run and of
  ``make crossings``, extracted, as given in the design notes, section "Open risks"). The T-coil's own
  winding capacitance is in no netlist, so it must be budgeted before the coil is laid out.
- At ff and 105 C, M2 leaves saturation at 1.32 V (Vds - Vdsat of -23 mV at ff_hot,
  ``make op CORNER=ff_hot``, design notes). The gain rows still hold there, and the specification's
  saturation row applies at 1.08 V and -40 C.
- EN low opens the transmission gate between IBIAS and MB and pulls nbias and nsink to VSS. The
  power with EN low counts on a reference whose current stops when the pin is released, as that of
  a PMOS current source on VDD does. A reference that kept 100 uA flowing from VDD would add 108 to
  132 uW (100 uA times the supply range).
