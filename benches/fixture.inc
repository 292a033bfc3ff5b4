* BOND WIRE SUPPLY
* Operating point and ac runs take the dc value, a transient starts from zero and ramps in 20 ns
Vsupply vsupply 0 dc {vdd} pwl(0 0 20n {vdd})
Rbond vsupply vbond 0.5
Lbond vbond vdd 1n

* BIAS REFERENCE
Vrail vrail 0 dc {vdd} pwl(0 0 20n {vdd})
Xreference vdd vrail ibias bench_iref
