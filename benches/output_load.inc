* OUTPUT LOAD
* PAD high drives the 50 Ohm pad, PAD low the bench mixer, each cut off by 1 TOhm in the other mode
Rpad_load rfout 0 {pad > 0.5 ? 50 : 1e12}
Rmixer_join rfout mixer_in {pad > 0.5 ? 1e12 : 1e-3}
* A plain DC source, so a transient that holds the rails from the operating point leaves it alone
Vmixer mixer_supply 0 dc {vdd}
Xmixer mixer_in mixer_supply enable 0 bench_mixer
