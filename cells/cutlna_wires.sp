* Wires from the core's pins to the inductors, which are never drawn
* About 25 um of top metal to each coil at 0.2 fF/um, and 50 um to each pad
.subckt cutlna_wires RFIN RFOUT VSS GL G1 S1 D1 S2 TAP TE
Crfin RFIN VSS 10f
Cgl GL VSS 5f
Cg1 G1 VSS 5f
Cs1 S1 VSS 5f
Cd1 D1 VSS 5f
Cs2 S2 VSS 5f
Ctap TAP VSS 5f
Cte TE VSS 5f
Crfout RFOUT VSS 10f
.ends cutlna_wires
