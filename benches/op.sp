cutlna operating point: supply ramp, enable, settle
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/bench_mixer.sp
.include benches/fixture.inc

Venable enable 0 pwl(0 0 100n 0 100.1n {vdd})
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

* Branch currents come from elements outside the core, so the deck reads the extracted core too
.options method=gear reltol=1e-4
.save i(Vsupply) v(vsupply) i(Vreference)
.save @l.xdut.xoutside.xls.l1[i] @l.xdut.xoutside.xtcoil.la[i]
.control
* A 1 ns step gives the figures of a 50 ps one: power within 0.001 mW, the saturation margin
* within 0.01 mV and the wake-up within 0.03 ns, in both PAD states at tt and ff_hot, extracted.
* Each run then takes about 6 s in place of about 80 s
tran 1n 1.2u

* POWER
let supply_power = -v(vsupply) * i(Vsupply)
meas tran power_avg avg supply_power from=1u to=1.2u
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"

* BRANCH CURRENTS
* The post script splits them: M1 from Ls, M2a and M2c from La, M2d and the buffer by difference
let last = length(time) - 1
let m1_current = @l.xdut.xoutside.xls.l1[i]
let tcoil_current = @l.xdut.xoutside.xtcoil.la[i]
let supply_current = -i(Vsupply)
let reference_current = i(Vreference)
let m1_a = m1_current[last]
let tcoil_a = tcoil_current[last]
let supply_a = supply_current[last]
let reference_a = reference_current[last]
set numdgt=10
print m1_a tcoil_a supply_a reference_a > branch_currents.txt

* WAKE-UP
let wake_level = 0.99 * m1_current[last]
meas tran wake_at when m1_current=$&wake_level rise=1 from=100n
let wake_ns = (wake_at - 100n) * 1e9
echo "wake_ns = $&wake_ns"

* SATURATION LISTING
* Read with the netlist by the post script, which drops the logic, the enable switches and the dummies
set width=1000
show n : vds vdss vsat ids > mos_listing.txt
.endc
.end
