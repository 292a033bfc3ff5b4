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
.param tap_added=0 far_added=0
Ctap_added tap 0 {tap_added}
Cfar_added te 0 {far_added}

* KICK
* 2 fC into the tap at 0.2 ns, about 15 mV there, as a Gaussian 5 ps wide. A pulse's corners cut
* the step, and on the schematic -10 fF leaves the tap's 5 fF of wire negative, so a cut step lets
* a sub-picosecond mode grow until the step is too small (tt, PAD low). The Gaussian has no corner
Bkick 0 tap i = {2f / (sqrt(2 * pi) * 5p)} * exp(-0.5 * ((time - 0.2n) / 5p) ** 2)

.options method=gear reltol=1e-4
.save v(tap) v(te) v(vsupply)
.control
* The fixture's rails ramp from zero in a transient. Holding them at their DC value makes the
* transient start from the operating point, so the bias has settled before the kick.
op
let supply = v(vsupply)
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrail[pwl] = [ 0 $&supply 1 $&supply ]

* The post script checks the 0.5 ps step in the time column. Against 0.25 ps on the schematic with
* PAD low, at tt and ff_cold over the window, 0.5 ps moved the ring by at most 0.05% and the decay
* by 0.13%, and 1 ps by 0.48% and 1.44%. A record ending at 2.5 ns left both unchanged, but the
* late ratio is taken over the last quarter of the record and rose about threefold, so the record
* stays at 3 ns
tran 0.5p 3n 0 0.5p
set wr_singlescale
wrdata kick.dat v(tap) v(te)
.endc
.end
