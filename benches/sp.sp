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
.param gain=1
Vgain gain_drive 0 {gain*vdd}
Rgain gain_drive gain 1k
.param pad=1
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50

* The core and its outside parts apart, so the window of added capacitance reaches the tap and TE
Xcore rfin rfout vdd 0 ibias en gain pad gl g1 s1 d1 s2 tap te cutlna_core
Xoutside rfin rfout vdd 0 gl g1 s1 d1 s2 tap te cutlna_outside
.param tap_added=0 far_added=0
Ctap_added tap 0 {tap_added}
Cfar_added te 0 {far_added}

.csparam Rbase=50
.control
sp lin 200 0.1g 20g
wrs2p cutlna.s2p

* Port 1 drives alone here, so the ac run gives the gate-to-D1 gain
ac lin 200 0.1g 20g
let d1_gain = mag(v(d1) / v(g1))
wrdata gate_d1.dat d1_gain
.endc
.end
