cutlna gain change: a 6 GHz tone through a GAIN edge each way
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/fixture.inc

Venable enable 0 {vdd}
Renable enable en 1k
Rout rfout 0 50
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

* GAIN EDGES
* 15 ns of settled tone, then 35 ns after each edge. The post script takes each new level from
* the 10 ns that end 0.5 ns before the next edge or before the end of the record
* The tone comes within 0.5 dB in about 5 ns, but a tail of about 7 ns (the tap's step through C_c
* and R_G3) still moves it by 0.02 dB 20 ns after the edge. Against 50 ns segments on the schematic
* at tt and ss_hot, the levels moved by up to 0.006 dB, the step by 0.012 dB, the settling times by
* up to 3 ps and the excursions by up to 0.3%
Vgain gain_drive 0 dc {vdd} pwl(0 {vdd} 15n {vdd} 15.1n 0 50n 0 50.1n {vdd})
Rgain gain_drive gain 1k
.param pad=1
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k

* TONE
* 6 GHz at -30 dBm available from 50 Ohm
Vtone emf 0 dc 0 sin(0 0.02 6g)
Rsource emf rfin 50

.options method=gear reltol=1e-4
.save v(gain) v(rfout) v(vsupply)
.control
* Rails held at their DC value, so the transient starts from the settled bias
op
let supply = v(vsupply)
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrail[pwl] = [ 0 $&supply 1 $&supply ]

* The step is held at 2 ps because gear damps the tone. Against a 1 ps run of the schematic at tt,
* the levels moved by 0.009 dB (high gain) and 0.014 dB (low gain) and the settling times by 3 ps.
* At 4 ps the levels moved by up to 0.07 dB.
tran 2p 85n 0 2p
set wr_singlescale
wrdata gain_change.dat v(gain) v(rfout)
.endc
.end
