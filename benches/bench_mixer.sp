* The mixer's RF input, the next stage in mixer drive. Never drawn, and on its own supply
.subckt bench_mixer_lo in supply en vss lop lon
Cwire in vss 20f

* BIAS
* Released by EN, so the LNA's power-down reads no mixer current
XRREF en reference vss rppd w=1u l=14u
XMREF reference reference vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1
XRGATE reference in vss rppd w=1u l=38.4u

* TRANSCONDUCTOR AND SWITCHING PAIR
XMRF tail in vss vss sg13_lv_nmos w=64u l=0.13u ng=10
XMLOP outp lop tail vss sg13_lv_nmos w=32u l=0.13u ng=4
XMLON outn lon tail vss sg13_lv_nmos w=32u l=0.13u ng=4
XRLOADP supply outp vss rppd w=2u l=1.5u
XRLOADN supply outn vss rppd w=2u l=1.5u
.ends bench_mixer_lo

* STATIC LO
* Both LO gates at the supply, so each switch carries half the current. The instance name is kept
* short because the op bench's MOS listing cuts device paths to 21 characters
.subckt bench_mixer in supply en vss
Xlo in supply en vss supply supply bench_mixer_lo
.ends bench_mixer
