# cutlna

cutlna is a 3.1 to 10.6 GHz low-noise amplifier IP for an impulse-radar imaging sensor in IHP
SG13G2, on one 1.2 V supply. An inductively degenerated cascode with stagger-tuned peaking (an
inter-stage inductor and a T-coil load) drives a source-follower buffer into 50 Ohm. Bias comes
from an NMOS mirror fed by a 100 uA reference, and an enable pin powers the amplifier down.

The T-coil runs from VDD through La to the tap, which feeds the buffer, and through Lb to the far
end (TE), where M2's drain and the R_T, C_T termination sit. Lb keeps M2's drain capacitance off
the buffer's input, and its series resonance with the tap lifts the top of the band.

```
                                                                         VDD
                                                                          |
                                                                          La
                                                                          |
  RFIN --C_in-- GL --Lg-- G1 -+-- M1 --- D1 --Lm-- S2 --- M2 --- TE --Lb-- TAP --C_c-- R_stop -- M3 gate
                              |   |      |                |      |
                nbias --R_B---+   Ls    C_d1             g2     R_T
                                  |      |                       |
                                 VSS    VSS                     C_T --- VSS

  M3 (follower, gate held at VDD by R_G3) --- buf --C_out-- RFOUT
                                               |
                                               M4 (sink) --- VSS

  IBIAS --transmission gate-- MB (diode) --- nbias --- M1 gate through R_B, M4 gate through a filter
  EN --- inverter --- transmission gate, pull-downs on the bias lines
```

The transistors, resistors and capacitors form the drawn core `cutlna_core`. The five inductors
are lumped models outside it, each with a series resistance that gives Q = 10 at 6 GHz. The top
cell `cutlna` joins the core and `cutlna_outside`, which holds Lg, Ls, Lm, the T-coil, M1's
gate-resistance estimate and the estimate of the wires from the core's pins to the inductors.

## Results at the typical corner

Every figure is from the schematic with estimated wire loads (`cells/cutlna_wires.sp`), made by
`signoff run signoff/cutlna.toml` at tt (1.2 V, 27 C). The other corners, the branch currents and
the noise contributions are in `doc/design_notes.rst`.

| Figure | Limit | Typical | Worst corner | Bench |
|---|---|---|---|---|
| least S21, 3.1 to 10.6 GHz | at least 7 dB | 8.78 dB | 7.09 dB (ss_hot) | sp |
| S21 ripple | at most 3 dB, typical | 2.68 dB | | sp |
| largest S11 | at most -6 dB | -6.59 dB | -6.27 dB (ff_hot) | sp |
| largest noise figure | at most 6 dB | 4.23 dB | 5.62 dB (ss_hot) | noise |
| noise figure at 6 GHz | stretch, under 3.5 dB | 2.92 dB | | noise |
| least Rollett K, 0.1 to 20 GHz | above 1 | 6.39 | 4.91 (ff_cold) | sp |
| largest abs(delta), 0.1 to 20 GHz | below 1 | 0.83 | 0.86 (ff_cold) | sp |
| supply power, enabled | at most 20 mW, typical | 16.96 mW | 18.98 mW (largest of 20 mismatch seeds) | op |
| least Vds - Vdsat at 1.08 V, -40 C | above 0 | | 118 mV (M4, ss) | op |
| supply power, EN low | at most 20 uW | 1.8 uW | 8.1 uW (ff_hot) | off |
| least S21 over 20 mismatch seeds | at least 7 dB | 8.54 dB | | sp |

The S21 stretch row (above 11 dB at typical) is missed at 8.78 dB. IIP3 and the model's agreement
with the transistors wait for the model. Everything not met or not built yet is listed in
`signoff/pending`, which the check prints.

## Ports

| Port | Direction | Conditions |
|---|---|---|
| RFIN | input | 50 Ohm, DC blocked inside the core |
| RFOUT | output | 50 Ohm, DC blocked inside the core |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate |
| IBIAS | input | 100 uA sunk by the mirror, from a PMOS current source on VDD, released when EN is low |
| EN | input | CMOS level, high enables |

## Use

Two commands do everything on a fresh machine:

```
make sim      # simulates the amplifier at typical and prints its figures
make check    # runs the tests, then signoff run on each configuration in signoff/, then prints signoff/pending
```

`make sim CORNER=ss_hot` takes another corner, and `make sp CORNER=ff_cold` runs one bench. Both
make a Python environment in `build/venv` from `requirements.txt` on first use. CI runs
`.ci/run`, which calls `make check`.

The project needs `signoff`, the sign-off command on this machine's PATH, besides ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` judges each row of the specification at every
corner and over mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Holds |
|---|---|
| cells/ | hand-written SPICE: the core, the top cell, the inductor and T-coil models, the wire estimate |
| benches/ | ngspice decks (sp, noise, noise_terms, op, off), their post scripts and the bench reference |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| tests/ | pytest for the measurement code, with its inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table and design notes |
