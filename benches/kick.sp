cutlna kick: a small charge into the tap and the ring that follows
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/bench_mixer.sp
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
.include benches/output_load.inc
Xcore rfin rfout vdd 0 ibias en gain pad gl g1 s1 d1 s2 tap te cutlna_core
Xoutside rfin rfout vdd 0 gl g1 s1 d1 s2 tap te cutlna_outside

* 2 fC into the tap at 0.2 ns, about 15 mV there
Ikick 0 tap dc 0 pulse(0 100u 0.2n 1p 1p 20p 10)

.options method=gear reltol=1e-4
.save v(tap) v(te) v(vsupply)
.control
* The fixture's rails ramp from zero in a transient. Holding them at their DC value makes the
* transient start from the operating point, so the bias has settled before the kick.
op
let supply = v(vsupply)
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrail[pwl] = [ 0 $&supply 1 $&supply ]

* The post script checks the 0.5 ps step in the time column
tran 0.5p 3n 0 0.5p
set wr_singlescale
wrdata kick.dat v(tap) v(te)
.endc
.end
