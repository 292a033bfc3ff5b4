cutlna LO leakage: the bench mixer's LO running with PAD low, read back at RFIN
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
Vpad pad_drive 0 0
Rpad pad_drive pad 1k
Rin rfin 0 50
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

* MIXER
Vmixer mixer_supply 0 dc {vdd}
Xmixer rfout mixer_supply enable 0 lop lon bench_mixer_lo

* LO
* 6 GHz square waves with 20 ps edges, 0.25 V each side of the mixer's supply and so 0.5 V
* differential, each from 50 Ohm. The negative phase lags by lo_skew: a pair driven exactly in
* antiphase cancels the fundamental at its tail and leaves only the even harmonics
.param lo_skew=2p
Vlop lop_emf mixer_supply dc 0 pulse(-0.25 0.25 0 20p 20p {0.5 / 6g - 20p} {1 / 6g})
Rlop lop_emf lop 50
Vlon lon_emf mixer_supply dc 0 pulse(0.25 -0.25 {lo_skew} 20p 20p {0.5 / 6g - 20p} {1 / 6g})
Rlon lon_emf lon 50

.options method=gear reltol=1e-4
.save v(rfin) v(rfout) v(lop) v(lon) v(vsupply)
.control
* Rails held at their DC value, so the transient starts from the settled bias
op
let supply = v(vsupply)
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrail[pwl] = [ 0 $&supply 1 $&supply ]

* The leak settles within 1 ns, and the post script reads the last 3 ns. Against 0.5 ps on the
* schematic at tt, the 1 ps step moved both leak lines at RFIN by at most 0.05 dB
tran 1p 4n 0 1p
let lo_drive = v(lop) - v(lon)
set wr_singlescale
wrdata lo_leak.dat v(rfin) v(rfout) lo_drive
.endc
.end
