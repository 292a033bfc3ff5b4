cutlna mixer drive: gain into the bench mixer, S11 and noise, GAIN high then low
.include cells/cutlna_core.sp
.include cells/cutlna.sp
.include cells/cutlna_ind.sp
.include cells/cutlna_tcoil.sp
.include cells/cutlna_wires.sp
.include benches/bench_iref.sp
.include benches/bench_mixer.sp
.include benches/fixture.inc

Venable enable 0 {vdd}
Renable enable en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k
.param pad=0
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k
.include benches/output_load.inc
Xdut rfin rfout vdd 0 ibias en gain pad cutlna

* SOURCE
* Noiseless, so the post script adds 4kT0R with T0 = 290 K whatever the corner temperature
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0

.control
op
let mixer_ma = -i(vmixer) * 1e3
echo "mixer_current_ma = $&mixer_ma"

* GAIN HIGH
* The voltages are written as ratios to the source's EMF, so a matched input reads 0.5 at RFIN
set wr_singlescale
ac lin 200 0.1g 20g
let input_ratio = v(rfin) / v(source)
let output_ratio = v(mixer_in) / v(source)
wrdata mixer_high.dat input_ratio output_ratio
noise v(mixer_in) Vsource lin 76 3.1g 10.6g
setplot noise1
wrdata noise_high.dat inoise_spectrum

* GAIN LOW
* Each analysis solves its own operating point, so the second pair sees GAIN low
alter vgain dc=0
ac lin 200 0.1g 20g
let input_ratio = v(rfin) / v(source)
let output_ratio = v(mixer_in) / v(source)
wrdata mixer_low.dat input_ratio output_ratio
noise v(mixer_in) Vsource lin 76 3.1g 10.6g
setplot noise3
wrdata noise_low.dat inoise_spectrum
.endc
.end
