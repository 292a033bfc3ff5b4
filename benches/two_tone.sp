cutlna two-tone intermodulation near 6 GHz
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
Rout rfout 0 50
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

* TWO TONES
* 5.975 and 6.025 GHz and both products (5.925 and 6.075 GHz) sit on a 25 MHz grid, so each 40 ns
* half of the 80 ns record holds whole periods of all four. The amplitudes are EMFs, -35 dBm
* available per tone here and -30 dBm in the second run, where IM3 still rises 3 dB per dB.
Vtone1 emf tone_mid dc 0 sin(0 0.011246827 5.975g)
Vtone2 tone_mid 0 dc 0 sin(0 0.011246827 6.025g)
Rsource emf rfin 50

.options method=gear reltol=1e-4
.save v(emf) v(rfout) v(vsupply)
.control
* LOW POWER
* Rails held at their DC value, so the bias starts settled and only the tones' onset disturbs it.
* 20 ns for the coupling capacitors to settle, then 80 ns at steps of at most 1 ps. Saving starts
* a little early, so the post script finds the whole 80 ns.
op
let supply = v(vsupply)
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrail[pwl] = [ 0 $&supply 1 $&supply ]
tran 1p 100n 19.9n 1p
set wr_singlescale
wrdata two_tone_low.dat v(emf) v(rfout)

* HIGH POWER
* A second tran in the same circuit starts from the inductor states that the first one left
* (D1 near 0 V), so the circuit is reset and the rails held again
reset
alter @vtone1[sin] = [ 0 0.02 5.975e9 ]
alter @vtone2[sin] = [ 0 0.02 6.025e9 ]
op
let supply = v(vsupply)
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrail[pwl] = [ 0 $&supply 1 $&supply ]
tran 1p 100n 19.9n 1p
wrdata two_tone_high.dat v(emf) v(rfout)
.endc
.end
