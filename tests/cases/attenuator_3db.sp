matched 3.0 dB T attenuator through the noise bench's ports
.include benches/noise_chain.inc

* K = 10^(3/20)
R1 rfin middle 8.5499
R2 middle 0 141.9262
R3 middle rfout 8.5499

.temp 16.85
.end
