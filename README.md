# cutlna

cutlna is a 3.1 to 10.6 GHz low-noise amplifier IP for an impulse-radar imaging sensor in IHP
SG13G2, on one 1.2 V supply. An inductively degenerated cascode with stagger-tuned peaking (an
inter-stage inductor and a T-coil load) drives a source-follower buffer into a 50 Ohm pad or into
an on-chip mixer's input. Bias comes
from an NMOS mirror fed by a 100 uA reference, and an enable pin powers the amplifier down.

The T-coil runs from VDD through La to the tap, which feeds the buffer, and through Lb to the far
end (TE), where M2's drain and the R_T, C_T termination sit. Lb keeps M2's drain capacitance off
the buffer's input, and its series resonance with the tap lifts the top of the band.

The GAIN pin switches a gain step of about 10 dB. M2 is split at S2 into M2a (9 fingers, always
on, gate at VDD), M2c and M2d (23 fingers each). In high gain M2c joins M2a at TE. In low gain M2d
takes its place and dumps its share of M1's current into VDD, so S2 sees nearly the same width in
both modes. A switched R-C branch at TE damps the La resonance in low gain, which M2a alone leaves
far less damped.

The PAD pin chooses the load. With PAD high the follower's sink runs all 45 fingers into the
50 Ohm pad. With PAD low a switch opens the source of a 15-finger section, so the follower drives
the mixer's gate with 30 fingers and the amplifier saves 1.56 mW at tt (signoff run, extracted).

```
                                                                                 VDD
                                                                                  |
                                                                                  La
                                                                                  |
  RFIN --C_in-- GL --Lg-- G1 -+-- M1 --- D1 --Lm-- S2 -+-- M2a --+---- TE --Lb-- TAP --C_c-- R_stop -- M3 gate
                              |   |      |             |         |      |
                nbias --R_B---+   Ls    C_d1           +-- M2c --+      +-- R_T -- C_T -- VSS
                                  |      |             |                |
                                 VSS    VSS            +-- M2d -- VDD   +-- R_LG -- C_LG -- switch -- VSS

  M3 (follower, gate held at VDD by R_G3) --- buf --C_out-- RFOUT (50 Ohm pad, or the mixer's input)
                                               |
                                               +-- M4A (30 fingers) --- R_M4A --- VSS
                                               +-- M4B (15 fingers) --- R_M4B --- XSWM4B --- VSS

  IBIAS --transmission gate-- MB (diode, R_MB) --- nbias --- M1 gate through R_B, M4 gate through a filter
  EN --- inverter --- transmission gate, pull-downs on the bias lines
  GAIN --- two inverters --- M2c gate (on in high gain)
  GAIN --- one inverter ---- M2d gate and the damping switch (on in low gain)
  PAD ---- two inverters --- XSWM4B gate (on with PAD high)
```

The transistors, resistors and capacitors form the drawn core `cutlna_core`. The five inductors
are lumped models outside it, each with a series resistance that gives Q = 10 at 6 GHz. The top
cell `cutlna` joins the core and `cutlna_outside`, which holds Lg, Ls, Lm, the T-coil, M1's
gate-resistance estimate and the estimate of the wires from the core's pins to the inductors.

## Results

Every figure below that names no other run is from the extracted core with the inductors
reattached, made by `signoff run signoff/cutlna.toml` over the five corners (tt is 1.2 V and
27 C) and 20 mismatch seeds at tt. That run ends in SIGNOFF PASS. The datasheet
`doc/datasheet.rst` gives every figure at least, typical and largest, with the S21, S11, noise and
mixer-gain curves, and the design notes are in `doc/design_notes.rst`.

With GAIN high the limits are the specification's, except for the rows marked "own".

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| least S21, 3.1 to 10.6 GHz | at least 7 dB | 10.38 dB | 8.84 dB (ss_hot) | sp |
| least S21 over 20 mismatch seeds | at least 7 dB | 10.38 dB | 10.01 dB (seed 10) | sp |
| S21 ripple | at most 3 dB, typical | 1.12 dB | | sp |
| largest S11 | at most -6 dB | -9.08 dB | -9.00 dB (ff_cold) | sp |
| largest noise figure | at most 6 dB | 4.36 dB | 5.59 dB (ss_hot) | noise |
| least Rollett K, 0.1 to 20 GHz | at least 1 | 2.98 | 2.46 (ff_cold) | sp |
| least K with -10 to +20 fF on TE and the tap | at least 1 (own) | 2.07 | 1.65 (ff_cold) | sp |
| largest abs(delta), 0.1 to 20 GHz | at most 1 | 0.90 | 0.92 (ff_cold) | sp |
| supply power, enabled | at most 20 mW, typical | 16.97 mW | 18.36 mW (largest of 20 seeds) | op |
| least Vds - Vdsat at 1.08 V, -40 C | at least 0 | 153 mV | 122 mV (M1, ss) | op |
| least Vds - Vdsat at each corner's own supply and temperature | at least 0 (own) | 158 mV | 30 mV (M2a and M2c, ff_hot) | op |
| supply power, EN low | at most 20 uW | 0.25 uW | 7.2 uW (ff_hot) | off |
| IIP3 at 6 GHz, model | at least -15 dBm | -5.69 dBm | -6.71 dBm (ff_hot) | model |
| model S21 against transistors | at most 1.5 dB | 0.004 dB | 0.005 dB (ss_cold) | model |
| noise figure at 6 GHz | stretch, at most 3.5 dB at typical | 2.96 dB | | noise |
| least S21 | stretch, at least 11 dB at typical | 10.38 dB, missed | | sp |

With GAIN low every limit is the project's own.

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| least gain step (S21 high less S21 low) | at least 8 dB | 10.20 dB | 9.05 dB (ff_hot) | step |
| largest gain step | at most 12 dB | 11.08 dB | 11.25 dB (ss_cold) | step |
| least S21, 3.1 to 10.6 GHz | none | -0.60 dB | -2.15 dB (ss_hot) | sp |
| S21 ripple | at most 3 dB, typical | 1.84 dB | | sp |
| largest S11 | at most -6 dB | -6.35 dB | -6.14 dB (ff_hot) | sp |
| least Rollett K, 0.1 to 20 GHz | at least 1 | 17.6 | 9.48 (ff_cold) | sp |
| largest abs(delta), 0.1 to 20 GHz | at most 1 | 0.89 | 0.92 (ff_cold) | sp |
| largest noise figure | at most 16 dB | 13.22 dB | 14.73 dB (ss_hot) | noise |
| IIP3 at 6 GHz, model | at least -5 dBm | 4.73 dBm | 3.60 dBm (ss_cold) | model |
| model S21 against transistors | at most 1.5 dB | 0.004 dB | 0.004 dB (ss_cold) | model |
| supply power, EN low | at most 20 uW | 0.25 uW | 7.2 uW (ff_hot) | off |
| least Vds - Vdsat at each corner's own supply and temperature | at least 0 | 267 mV | 126 mV (ss_cold) | op |
| settling of a 6 GHz tone after a GAIN edge, the slower edge | at most 100 ns | 3.87 ns | 5.21 ns (ss_hot) | gain_change |

With PAD low RFOUT drives the bench mixer's input, and every limit is the project's own. The gain
into the mixer is 2 V_mixer / V_source, the reference of S21.

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| least gain into the mixer, high gain | at least 10 dB | 13.18 dB | 11.60 dB (ss_hot) | mixer |
| ripple into the mixer, high gain | at most 3 dB, typical | 1.60 dB | | mixer |
| gain step into the mixer | 8 to 12 dB | 9.91 to 11.08 dB | 9.02 dB (ff_hot), 11.26 dB (ss_cold) | mixer |
| largest S11, high gain | at most -6 dB | -9.01 dB | -6.74 dB (ff_cold) | mixer |
| largest S11, low gain | at most -6 dB | -6.36 dB | -6.16 dB (ff_hot) | mixer |
| largest noise figure at the mixer's input | at most 6 dB | 4.41 dB | 5.64 dB (ss_hot) | mixer |
| least Re(Zin), 0.1 to 20 GHz | above 0 | 19.3 Ohm | 16.0 Ohm (ff_cold) | mixer |
| IIP3 at 6 GHz, model | at least -15 dBm | -6.98 dBm | -7.77 dBm (ss_hot) | model |
| model gain into the mixer against transistors | at most 1.5 dB | 0.006 dB | 0.006 dB (ss_cold) | model |
| kick late ratio with -10 to +20 fF on TE and the tap | at most 0.1 | 2.3e-4 | 9.2e-4 (ff_cold) | kick |
| supply power, high and low gain | at most 16 mW, typical | 15.41 and 15.52 mW | | op |
| supply power, EN low | at most 20 uW | 0.35 uW | 7.1 uW (ff_hot) | off |

The noise stretch row is met. The S21 stretch row is missed, at 10.38 dB against 11 dB, and
stretch rows gate nothing. The IIP3 rows are the model's, built at each corner from the operating
point and DC sweeps of the extracted core. A schematic two-tone at tt (`make two_tone`, and
`--at gain=0` for low gain) gives -7.18 dBm in high gain and 4.70 dBm in low gain, against
-6.78 and 4.42 dBm from the model on the same schematic. What is not built yet is listed in
`signoff/pending`, which the check prints.

![cutlna_core layout](doc/cutlna_core_layout.png)

The core measures 600.5 x 225.0 um, clean in DRC and matched in LVS
(`signoff run signoff/cutlna_core.toml`).

## Ports

| Port | Direction | Conditions |
|---|---|---|
| RFIN | input | 50 Ohm, DC blocked inside the core |
| RFOUT | output | 50 Ohm pad or a mixer's gate, DC blocked inside the core |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate, and the return of RFIN and RFOUT, joined at the core |
| IBIAS | input | 100 uA sunk by the mirror, from a PMOS current source on VDD, released when EN is low |
| EN | input | CMOS level, high enables |
| GAIN | input | CMOS level, high for full gain, low for the step of about 10 dB less |
| PAD | input | CMOS level and static, high for the 50 Ohm pad, low for an on-chip mixer's input |

## Use

Two commands do everything on a fresh machine:

```
make sim      # draws the core, simulates the amplifier at typical and prints its figures
make check    # tests, layout, rule script, signoff run on each configuration in signoff/, pending list
```

`make sim CORNER=ss_hot` takes another corner, and `make sp CORNER=ff_cold` runs one bench. Every
bench judges the extracted core, so both draw the core first, and a bench runs in both GAIN states
wherever a row asks for GAIN low. Both make a Python environment in `build/venv` from
`requirements.txt` on first use. CI runs `.ci/run`, which calls `make sim` and then `make check`.
Other targets:

| Target | Does |
|---|---|
| `make layout` | draws the core into build/gds/cutlna_core.gds with the kit's PCells |
| `make rules` | our own check of the substrate-tie reach (LU.b), wide-metal spacing and finger counts |
| `make plots-layout` | redraws doc/cutlna_core_layout.png |
| `make plots` | redraws the datasheet's S21 (both GAIN states), S11, NF and gain-into-the-mixer curves from the last signoff run, and the layout plot |
| `make model CORNER=c` | the Python model at one corner in both GAIN and PAD states: IIP3, its S21 or gain into the mixer against the transistors, NF and resonances |
| `make two_tone` | schematic two-tone IIP3 at 6 GHz and typical |
| `make load CORNER=c` | frequency and Q of the two load resonances (design bench) |
| `make kick CORNER=c` | decay of a current kick into the tap, also a row with PAD low |
| `make lo_leak CORNER=c` | LO power leaking back to RFIN from a running bench mixer (design bench) |
| `make noise_terms CORNER=c` | shares of the output noise at 10.6 GHz (design bench) |
| `make crossings` | each bench once at the crossings of the ranges, outside CI, on the extracted core |

The project needs `signoff`, the sign-off command on this machine's PATH, besides ngspice 45,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` judges each row of the specification
at every corner and over mismatch, on the extracted core. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Holds |
|---|---|
| cells/ | hand-written SPICE: the core, the top cell with its outside parts, the inductor and T-coil models, the outside-wire estimate |
| benches/ | ngspice decks (sp, step, noise, noise_terms, op, off, gain_change, mixer, load, kick, lo_leak, two_tone), their post scripts, the bench reference and the bench mixer |
| layout/ | the core's klayout.db script, its plot script and our rule script |
| signoff/ | the configurations, the locked limits and corners, the pending list, and the crossings configuration |
| model/ | the Python model (small-signal network, noise, resonances) and its nonlinearity from DC sweeps, with the model bench's command |
| tools/ | the crossings run and the datasheet plots |
| tests/ | pytest for the measurement, model, plot and rule code, with its inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet with its curves, design review table, design notes and the layout plot |
