* cutlna top cell: the drawn core with everything that stays outside it
.subckt cutlna RFIN RFOUT VDD VSS IBIAS EN GAIN PAD
Xcore RFIN RFOUT VDD VSS IBIAS EN GAIN PAD gl g1 s1 d1 s2 tap te cutlna_core
Xoutside RFIN RFOUT VDD VSS gl g1 s1 d1 s2 tap te cutlna_outside
.ends cutlna

* Inductors and the estimated wires on the core's pins
.subckt cutlna_outside RFIN RFOUT VDD VSS GL G1 S1 D1 S2 TAP TE

* INPUT MATCH
* Sized on the whole cascode, because Cgd1 is nearly half of the gate capacitance
Xlg GL lg_end cutlna_ind l=0.95n

* M1's gate resistance, which neither the device model nor a capacitance-only extraction carries.
* 104 fingers of 6.5 um at up to 7.8 Ohm/sq, contacted at both ends with 20 Ohm contacts
Rgate_m1 lg_end G1 0.5

Xls S1 VSS cutlna_ind l=0.5n

* CASCODE NODE
Xlm D1 S2 cutlna_ind l=0.5n

* T-COIL LOAD
* Counter-wound halves: VDD, La, the tap with the buffer's input, Lb, then M2's drain at the far end
Xtcoil VDD TAP TE cutlna_tcoil la=5.6n lb=3.2n k=-0.55

* WIRES TO THE INDUCTORS
Xwires RFIN RFOUT VSS GL G1 S1 D1 S2 TAP TE cutlna_wires
.ends cutlna_outside
