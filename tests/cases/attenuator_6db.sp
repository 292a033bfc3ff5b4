matched 6.0 dB T attenuator through the noise bench's ports
.include benches/noise_chain.inc

* K = 10^(6/20): series arms 50 (K-1)/(K+1), shunt arm 100 K/(K^2-1)
R1 rfin middle 16.6139
R2 middle 0 66.9310
R3 middle rfout 16.6139

* 16.85 C is 290 K, so a matched attenuator's noise figure equals its loss
.temp 16.85
.end
