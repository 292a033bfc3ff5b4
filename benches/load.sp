cutlna T-coil load: driving-point impedance at M2's drain, 0.5 to 20 GHz
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/fixture.inc

Venable enable 0 {vdd}
Renable enable en 1k
.param gain=1
Vgain gain_drive 0 {gain*vdd}
Rgain gain_drive gain 1k
.param pad=1
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k
Rin rfin 0 50
Rout rfout 0 50
Xcore rfin rfout vdd 0 ibias en gain pad gl g1 s1 d1 s2 tap te cutlna_core
Xoutside rfin rfout vdd 0 gl g1 s1 d1 s2 tap te cutlna_outside

* One ampere into TE, so V(TE) reads as Z_e and V(TAP) as the transimpedance to the tap
Itest 0 te dc 0 ac 1

.control
ac lin 3901 0.5g 20g
set wr_singlescale
wrdata load.dat v(te) v(tap)
.endc
.end
