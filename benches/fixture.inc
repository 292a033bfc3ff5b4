* BOND WIRE SUPPLY
* Operating point and ac runs take the dc value, a transient starts from zero and ramps in 20 ns
Vsupply vsupply 0 dc {vdd} pwl(0 0 20n {vdd})
Rbond vsupply vbond 0.5
Lbond vbond vdd 1n

* BIAS REFERENCE
* The output device sits on the bench supply ahead of the bond wire, as its diode does on its own
* rail, so the 7 mV bond-wire drop does not cut the reference by 7%
Vrail vrail 0 dc {vdd} pwl(0 0 20n {vdd})
Xreference vsupply vrail reference bench_iref
Vreference reference ibias dc 0
