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

## Results

Every figure below is from the extracted core with the inductors reattached, made by
`signoff run signoff/cutlna.toml` over the five corners (tt is 1.2 V and 27 C) and 20 mismatch
seeds at tt. The branch currents, resonances, crossings, noise contributions and the schematic
against the extracted core are in `doc/design_notes.rst`.
The datasheet, with the S21, S11 and noise curves at every corner, is `doc/datasheet.rst`.

| Figure | Limit | Typical | Worst corner | Bench |
|---|---|---|---|---|
| least S21, 3.1 to 10.6 GHz | at least 7 dB | 11.05 dB | 9.61 dB (ff_hot) | sp |
| least S21 over 20 mismatch seeds | at least 7 dB | 10.80 dB | | sp |
| S21 ripple | at most 3 dB, typical | 1.92 dB | | sp |
| largest S11 | at most -6 dB | -7.57 dB | -7.40 dB (ss_cold) | sp |
| largest noise figure | at most 6 dB | 3.86 dB | 5.00 dB (ss_hot) | noise |
| least Rollett K, 0.1 to 20 GHz | above 1 | 2.86 | 2.43 (ff_hot) | sp |
| least K with -10 to +20 fF on TE and the tap | above 1 | 1.90 | 1.59 (ff_cold) | sp |
| largest abs(delta), 0.1 to 20 GHz | below 1 | 0.87 | 0.90 (ff_cold) | sp |
| supply power, enabled | at most 20 mW, typical | 17.34 mW | 18.69 mW (largest of 20 seeds) | op |
| least Vds - Vdsat at 1.08 V, -40 C | above 0 | 145 mV | 111 mV (M1, ss) | op |
| supply power, EN low | at most 20 uW | 1.3 uW | 7.3 uW (ff_hot) | off |
| IIP3 at 6 GHz, model | at least -15 dBm | -10.26 dBm | -10.36 dBm (ss_hot) | model |
| model S21 against transistors | at most 1.5 dB | 0.004 dB | 0.005 dB (ff_cold) | model |
| noise figure at 6 GHz | stretch, under 3.5 dB | 2.51 dB | | noise |
| least S21 | stretch, above 11 dB at typical | 11.05 dB | | sp |

Both stretch rows are met. The IIP3 row is the model's, built at each corner from the operating
point and DC sweeps of the extracted core. A schematic two-tone at tt (`make two_tone`) gives
-11.83 dBm, 0.29 dB below the model on the same schematic. What is not built yet is listed in
`signoff/pending`, which the check prints.

![cutlna_core layout](doc/cutlna_core_layout.png)

The core measures 524.8 x 225.0 um, clean in DRC and matched in LVS
(`signoff run signoff/cutlna_core.toml`).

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
make check    # tests, layout, rule script, signoff run on each configuration in signoff/, pending list
```

`make sim CORNER=ss_hot` takes another corner, and `make sp CORNER=ff_cold` runs one bench. Both
make a Python environment in `build/venv` from `requirements.txt` on first use. CI runs
`.ci/run`, which calls `make check`. Other targets:

| Target | Does |
|---|---|
| `make layout` | draws the core into build/gds/cutlna_core.gds with the kit's PCells |
| `make rules` | our own check of the substrate-tie reach (LU.b), wide-metal spacing and finger counts |
| `make plots-layout` | redraws doc/cutlna_core_layout.png |
| `make plots` | redraws the datasheet's S21, S11 and NF curves from the last signoff run, and the layout plot |
| `make model CORNER=c` | the Python model at one corner: IIP3, its S21 against the transistors, NF and resonances |
| `make two_tone` | schematic two-tone IIP3 at 6 GHz and typical (about 40 s) |
| `make load CORNER=c` | frequency and Q of the two load resonances (design bench) |
| `make kick CORNER=c` | decay of a current kick into the tap (design bench) |
| `make noise_terms CORNER=c` | shares of the output noise at 10.6 GHz (design bench) |
| `make crossings` | each bench once at the crossings of the ranges, outside CI, on the extracted core (about 6 minutes) |

The project needs `signoff`, the sign-off command on this machine's PATH, besides ngspice 45,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` judges each row of the specification
at every corner and over mismatch, on the extracted core. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Holds |
|---|---|
| cells/ | hand-written SPICE: the core, the top cell with its outside parts, the inductor and T-coil models, the outside-wire estimate |
| benches/ | ngspice decks (sp, noise, noise_terms, op, off, load, kick, two_tone), their post scripts and the bench reference |
| layout/ | the core's klayout.db script, its plot script and our rule script |
| signoff/ | the configurations, the locked limits and corners, the pending list, and the crossings configuration |
| model/ | the Python model (small-signal network, noise, resonances) and its nonlinearity from DC sweeps, with the model bench's command |
| tools/ | the crossings run and the datasheet plots |
| tests/ | pytest for the measurement, model, plot and rule code, with its inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet with its curves, design review table, design notes and the layout plot |
