* cutlna core: every transistor, resistor and capacitor, with the inductors left outside
.subckt cutlna_core RFIN RFOUT VDD VSS IBIAS EN GAIN PAD GL G1 S1 D1 S2 TAP TE

* BIAS MIRROR
* MB is one M1 finger. Its source resistor copies the drop of Ls at 104 times the current, and is
* rppd because Ls's loss has no temperature coefficient while rsil's is 3100 ppm/K
XMB nbias nbias mb_source VSS sg13_lv_nmos w=6.5u l=0.13u ng=1     ; one 6.5 um finger of M1
XRMB mb_source VSS VSS rppd w=4u l=3u                              ; 210 Ohm, near 104 x the 1.9 Ohm of Ls
XCBIAS nbias VSS cap_cmim w=36.5u l=36.5u                          ; 2 pF, AC ground behind R_B

* ENABLE
XINVN en_b EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1               ; drives gates only
XINVP en_b EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1               ; twice the NMOS for even edges
XTGN IBIAS EN nbias VSS sg13_lv_nmos w=4u l=0.13u ng=1             ; passes the low end of the IBIAS swing
XTGP IBIAS en_b nbias VDD sg13_lv_pmos w=16u l=0.13u ng=2          ; carries IBIAS where the pin sits highest, at ss_cold
XPDBIAS nbias en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; holds M1 and MB off
XPDSINK nsink en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; holds M4 off

* INPUT DEVICE
XCIN1 RFIN GL cap_cmim w=70u l=70u                                 ; 7.4 pF each, near the largest single cmim
XCIN2 RFIN GL cap_cmim w=70u l=70u                                 ; 14.7 pF in all, 3.5 Ohm at 3.1 GHz
XRB nbias G1 VSS rppd w=1u l=22u                                   ; 5.7 kOhm, above 5 kOhm at bcs, for a short wake-up
XM1 D1 G1 S1 VSS sg13_lv_nmos w=676u l=0.13u ng=104                ; 104 MB fingers, about 9.9 mA

* CASCODE NODE PADDING
XCD1 D1 VSS cap_cmim w=18.72u l=18.72u                             ; 0.53 pF, holds the Lm peak low-Q

* COMMON-GATE DEVICE
* Split at S2 for the gain step. M2a and M2c feed TE in high gain. In low gain M2d, as wide as
* M2c, dumps its share into VDD, so S2 and the input match see nearly the same width in both modes
XM2A TE g2 S2 VSS sg13_lv_nmos w=58.5u l=0.13u ng=9                ; always on, 10.3 to 11.1 dB of step at typical
XM2C TE g2c S2 VSS sg13_lv_nmos w=149.5u l=0.13u ng=23             ; on in high gain
XM2D VDD g2d S2 VSS sg13_lv_nmos w=149.5u l=0.13u ng=23            ; on in low gain
XRG2 VDD g2 VSS rppd w=1u l=19u                                    ; 5 kOhm, no DC flows

* The gate cmims are part of the tuning. A gate held less hard at RF takes the mid-band peak off the
* high-gain response, so they are far smaller than a plain AC ground would need
XCG2 g2 VSS cap_cmim w=18.2u l=18.2u                               ; 0.5 pF, 64 MHz corner keeps the bond wire off the gate
XCG2C g2c VSS cap_cmim w=18.2u l=18.2u                             ; 0.5 pF
XCG2D g2d VSS cap_cmim w=12.8u l=12.8u                             ; 0.25 pF, sets the low-gain level and S11

* GAIN STEERING
* The drivers sit on VDD, so an on gate sits at M2a's own gate level
XGAINN gain_b GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGAINP gain_b GAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDRVCN g2c gain_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDRVCP g2c gain_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDRVDN g2d GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDRVDP g2d GAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* PAD SETTING
* Two inverters on VDD, so the sink switch's gate sits at VDD like the analog gates
XPADN pad_b PAD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPADP pad_b PAD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDRVSN pad_on pad_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDRVSP pad_on pad_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* LOW-GAIN DAMPING
* In high gain the low output resistance of M2 at its small Vds damps the La resonance. M2a alone
* damps it far less, so low gain switches in this R-C at TE. The switch sits behind the cmim, so in
* high gain TE sees only its drain junction through R_LG
XRLG TE lgd VSS rppd w=1u l=0.6u                                   ; 225 Ohm, rppd so the damping holds from -40 to 105 C
XCLG lgd lgc cap_cmim w=14u l=14u                                  ; 0.2 pF
XSWLG lgc g2d VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2              ; on in low gain, a few tens of Ohm
XRBLEED lgc VSS VSS rppd w=1u l=38.4u                             ; 10 kOhm, holds lgc at VSS while the switch is off

* T-COIL TERMINATION
XRT TE tcap VSS rsil w=1u l=90u                                    ; 630 Ohm, narrow to keep its capacitance off the far end
XCT tcap VSS cap_cmim w=8.1u l=8.1u                                ; 0.1 pF

* BUFFER
XCC TAP g3 cap_cmim w=30u l=30u                                    ; 1.36 pF, its Metal5 plate on g3 is tap capacitance at RF
XRG3 VDD g3 VSS rppd w=1u l=19.1u                                  ; 5 kOhm, gate at VDD so the La drop costs no headroom
XRSTOP g3 g3s VSS rsil w=4u l=6.7u                                 ; 14 Ohm gate stopper, damps the Lb and tap mode
XM3 VDD g3s buf VSS sg13_lv_nmos w=71.5u l=0.13u ng=11             ; wider adds tap capacitance faster than gain
XCOUT1 buf RFOUT cap_cmim w=57.5u l=57.5u                          ; 10 pF in all, holds |delta| down at 0.1 GHz
XCOUT2 buf RFOUT cap_cmim w=57.5u l=57.5u

* BUFFER SINK
* Two sections with their own source resistors, 225 Ohm times fingers each. PAD low opens the
* second section at its source, so every gate stays on the decoupled nsink and no charge moves
* there at a PAD change
XM4A buf nsink m4a_source VSS sg13_lv_nmos w=195u l=0.13u ng=30    ; 30 MB fingers, about 2.8 mA, the mixer drive
XRM4A m4a_source VSS VSS rsil w=6.7u l=6u                          ; 7.6 Ohm, copies the MB source drop at 30 x the current
XM4B buf nsink m4b_source VSS sg13_lv_nmos w=97.5u l=0.13u ng=15   ; 15 fingers more for the 50 Ohm pad
XRM4B m4b_source m4b_switch VSS rsil w=5u l=6u                     ; 10.2 Ohm, with the switch 15.2 Ohm
XSWM4B m4b_switch pad_on VSS VSS sg13_lv_nmos w=120u l=0.13u ng=12 ; 5 Ohm on at tt, counted in the ratio
XRM4BLEED m4b_source VSS VSS rppd w=1u l=38.4u                    ; 10 kOhm, holds the open section in weak inversion and in saturation
XRSINK nbias nsink VSS rppd w=1u l=38.4u                           ; 10 kOhm, keeps the buffer signal off nbias
XCSINK1 nsink VSS cap_cmim w=36.5u l=36.5u                         ; 2 pF each, shorts the feedback through the M4 Cgd
XCSINK2 nsink VSS cap_cmim w=36.5u l=36.5u

* SUPPLY DECOUPLING
XCVDD1 VDD VSS cap_cmim w=70u l=70u                                ; 7.4 pF each, 22 pF in all
XCVDD2 VDD VSS cap_cmim w=70u l=70u
XCVDD3 VDD VSS cap_cmim w=70u l=70u
XRDAMP VDD damping VSS rsil w=20u l=15u                            ; 5.7 Ohm, near sqrt(1 nH / 22 pF)
XCDAMP1 damping VSS cap_cmim w=70u l=70u                           ; 44 pF in all, twice the direct decoupling
XCDAMP2 damping VSS cap_cmim w=70u l=70u
XCDAMP3 damping VSS cap_cmim w=70u l=70u
XCDAMP4 damping VSS cap_cmim w=70u l=70u
XCDAMP5 damping VSS cap_cmim w=70u l=70u
XCDAMP6 damping VSS cap_cmim w=70u l=70u
.ends cutlna_core
