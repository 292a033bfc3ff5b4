* T-coil load: La from the supply end to the tap, Lb from the tap to the far end
.subckt cutlna_tcoil top tap end la=2n lb=1n k=-0.4
La top mida {la}
Ra mida tap {2*3.141592653589793*6e9*la/10}
Lb tap midb {lb}
Rb midb end {2*3.141592653589793*6e9*lb/10}

* Dots at top and tap. A negative k winds the halves against each other, which puts +|M| in
* series with the tap in the T equivalent
K1 La Lb {k}
.ends cutlna_tcoil
