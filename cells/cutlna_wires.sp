* Estimated wire capacitance on the core's pins, until the core is drawn and extracted
.subckt cutlna_wires RFIN RFOUT VDD VSS IBIAS EN GL G1 S1 D1 S2 D2 TE

* RF PINS
* Wide signal wires of 50 to 100 um on Metal3 to Metal5, about 0.2 fF/um to substrate
Crfin RFIN VSS 20f
Cgl GL VSS 15f
Cg1 G1 VSS 15f
Cs1 S1 VSS 10f
Cd1 D1 VSS 15f
Cs2 S2 VSS 15f
Cd2 D2 VSS 20f
Cte TE VSS 10f
Crfout RFOUT VSS 20f

* CONTROL PINS
Cibias IBIAS VSS 5f
Cen EN VSS 5f
.ends cutlna_wires
