cutlna operating point: supply ramp, enable, settle
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/fixture.inc

Venable enable 0 pwl(0 0 100n 0 100.1n {vdd})
Renable enable en 1k
Rin rfin 0 50
Rout rfout 0 50
Xdut rfin rfout vdd 0 ibias en cutlna

.options method=gear reltol=1e-4
.save i(Vsupply) v(vsupply)
.save @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xm4.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xm2.nsg13_lv_nmos[vsat]
.save @n.xdut.xcore.xm3.nsg13_lv_nmos[vsat] @n.xdut.xcore.xm4.nsg13_lv_nmos[vsat]
.save @n.xdut.xcore.xmb.nsg13_lv_nmos[vsat]
.control
tran 50p 1.2u

* POWER
let supply_power = -v(vsupply) * i(Vsupply)
meas tran power_avg avg supply_power from=1u to=1.2u
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"

* BRANCH CURRENTS
let last = length(time) - 1
let m1_ma = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids][last] * 1e3
let buffer_ma = @n.xdut.xcore.xm4.nsg13_lv_nmos[ids][last] * 1e3
echo "m1_ma = $&m1_ma"
echo "buffer_ma = $&buffer_ma"

* WAKE-UP
let m1_current = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let wake_level = 0.99 * m1_current[last]
meas tran wake_at when m1_current=$&wake_level rise=1 from=100n
let wake_ns = (wake_at - 100n) * 1e9
echo "wake_ns = $&wake_ns"

* SATURATION MARGINS
* vsat is the model's Vds - Vdsat
let sat_m1_mv = @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat][last] * 1e3
let sat_m2_mv = @n.xdut.xcore.xm2.nsg13_lv_nmos[vsat][last] * 1e3
let sat_m3_mv = @n.xdut.xcore.xm3.nsg13_lv_nmos[vsat][last] * 1e3
let sat_m4_mv = @n.xdut.xcore.xm4.nsg13_lv_nmos[vsat][last] * 1e3
let sat_mb_mv = @n.xdut.xcore.xmb.nsg13_lv_nmos[vsat][last] * 1e3
echo "sat_m1_mv = $&sat_m1_mv"
echo "sat_m2_mv = $&sat_m2_mv"
echo "sat_m3_mv = $&sat_m3_mv"
echo "sat_m4_mv = $&sat_m4_mv"
echo "sat_mb_mv = $&sat_mb_mv"
let sat_margin_mv = min(min(min(sat_m1_mv, sat_m2_mv), min(sat_m3_mv, sat_m4_mv)), sat_mb_mv)
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
