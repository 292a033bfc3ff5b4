cutlna power-down: supply ramp with the enable pin held low
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/bench_mixer.sp
.include benches/fixture.inc

Venable enable 0 0
Renable enable en 1k
.param gain=1
Vgain gain_drive 0 {gain*vdd}
Rgain gain_drive gain 1k
.param pad=1
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k
Rin rfin 0 50
.include benches/output_load.inc
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

.options method=gear reltol=1e-4
.save i(Vsupply) v(vsupply)
.control
* At 1 ns the power moved by at most 0.001 uW against 50 ps, at tt and ff_hot in both PAD states,
* and each run takes about 8 s in place of about 2 minutes.
* With PAD low, RFOUT drains the ramp's charge on C_out through the bench mixer's 15 kOhm gate
* bias, and M3 recharges buf for about 1 us, so the power is taken after 1.9 us
tran 1n 2u
let supply_power = -v(vsupply) * i(Vsupply)
meas tran power_avg avg supply_power from=1.9u to=2u
let power_uw = power_avg * 1e6
echo "power_uw = $&power_uw"
.endc
.end
