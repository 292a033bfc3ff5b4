cutlna noise contributions at 10.6 GHz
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
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Rload rfout 0 50 noisy=0
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

.control
noise v(rfout) Vsource lin 1 10.6g 10.6g 1
print all > terms.txt
.endc
.end
