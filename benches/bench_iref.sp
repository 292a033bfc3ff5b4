* The diode runs from its own rail source, so the supply carries only the
* output current and nothing once the IBIAS pin is released.
.subckt bench_iref supply rail out
IREF gate 0 100u
XDIODE gate gate rail rail sg13_lv_pmos w=160u l=2u ng=8

* Long L keeps the copy within 2% with the pin 0.35 V below the supply
XOUT out gate supply supply sg13_lv_pmos w=160u l=2u ng=8
.ends bench_iref
