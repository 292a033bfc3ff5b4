cutlna gain step: S-parameters in high gain, then in low gain
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/fixture.inc

Venable enable 0 {vdd}
Renable enable en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k
.param pad=1
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

.csparam Rbase=50
.control
sp lin 76 3.1g 10.6g
wrs2p high.s2p

* Each sp run solves its own operating point, so the second one sees GAIN low
alter vgain dc=0
sp lin 76 3.1g 10.6g
wrs2p low.s2p
.endc
.end
