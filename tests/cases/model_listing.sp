model listing case: two MOS, a resistor, a cmim, coupled inductors and clashing long names
* Generator of model_listing.txt, model_resistor_models.txt and model_printed_values.txt. Run with
* ngspice -b in a run folder of the model bench at tt, whose header.spice holds the kit's tt models
.include header.spice
.subckt pair_of_capacitors a b
Cfirst_long_name a b 10f
Csecond_long_name a b 20f
.ends
Vdd vdd 0 1.2
Vg g 0 0.9
XM1 vdd g s 0 sg13_lv_nmos w=6.5u l=0.13u ng=1
XM2 s g vdd 0 sg13_lv_nmos w=6.5u l=0.13u ng=1
XR s 0 0 rsil w=1u l=10u
XC g 0 cap_cmim w=10u l=10u
Rx vdd x 1k
La x mid 1n
Lb mid 0 2n
K1 La Lb -0.5
Xpair s 0 pair_of_capacitors
.control
op
set width=1000
show all > model_listing.txt
showmod n.xr.nr1 : ca cp > model_resistor_models.txt
print @c.xpair.cfirst_long_name[capacitance] @c.xpair.csecond_long_name[capacitance] > model_printed_values.txt
print all
.endc
.end
