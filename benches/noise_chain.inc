* NOISELESS PORTS
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Rload rfout 0 50 noisy=0

* The source resistor is noiseless, so the input-referred density is the two-port's own and
* the post script adds 4kT0R with T0 = 290 K whatever the corner temperature
.control
noise v(rfout) Vsource lin 76 3.1g 10.6g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
