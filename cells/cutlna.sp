* cutlna top cell: the drawn core with its outside inductors
.subckt cutlna RFIN RFOUT VDD VSS IBIAS EN
Xcore RFIN RFOUT VDD VSS IBIAS EN gl g1 s1 d1 s2 d2 te cutlna_core

* INPUT MATCH
Xlg gl g1 cutlna_ind l=0.6n
Xls s1 VSS cutlna_ind l=0.45n

* CASCODE NODE
Xlm d1 s2 cutlna_ind l=0.3n

* T-COIL LOAD
Xtcoil VDD d2 te cutlna_tcoil la=2.5n lb=2.7n k=-0.43

* WIRE ESTIMATE
Xwires RFIN RFOUT VDD VSS IBIAS EN gl g1 s1 d1 s2 d2 te cutlna_wires
.ends cutlna
