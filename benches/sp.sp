cutlna S-parameters, 0.1 to 20 GHz
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/fixture.inc

Venable enable 0 {vdd}
Renable enable en 1k
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vdd 0 ibias en cutlna

.csparam Rbase=50
.control
sp lin 200 0.1g 20g
wrs2p cutlna.s2p

* Port 1 drives alone here, so the ac run gives the gate-to-D1 gain
ac lin 200 0.1g 20g
let gain = mag(v(xdut.d1) / v(xdut.g1))
wrdata gate_d1.dat gain
.endc
.end
