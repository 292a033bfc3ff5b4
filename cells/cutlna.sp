* cutlna top cell: the drawn core with its outside inductors
.subckt cutlna RFIN RFOUT VDD VSS IBIAS EN
Xcore RFIN RFOUT VDD VSS IBIAS EN gl g1 s1 d1 s2 d2 te cutlna_core

* INPUT MATCH
* Sized on the whole cascode, because Cgd1 is nearly half of the gate capacitance
Xlg gl g1 cutlna_ind l=1.03n
Xls s1 VSS cutlna_ind l=0.6n

* CASCODE NODE
Xlm d1 s2 cutlna_ind l=0.51n

* T-COIL LOAD
* Counter-wound halves, so the tap sees +|M| in series ahead of the split
Xtcoil VDD d2 te cutlna_tcoil la=2.5n lb=2.3n k=-0.42

* WIRE ESTIMATE
Xwires RFIN RFOUT VDD VSS IBIAS EN gl g1 s1 d1 s2 d2 te cutlna_wires
.ends cutlna
