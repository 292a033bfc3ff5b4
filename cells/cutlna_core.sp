* cutlna core: every transistor, resistor and capacitor, with the inductors left outside
.subckt cutlna_core RFIN RFOUT VDD VSS IBIAS EN GL G1 S1 D1 S2 D2 TE

* BIAS MIRROR
* MB is one M1 finger, and its source resistor copies the Ls drop at 1/100 of the current
XMB nbias nbias mb_source VSS sg13_lv_nmos w=6.5u l=0.13u ng=1     ; one 6.5 um finger, M1 is 100 of them
XRMB mb_source VSS VSS rsil w=1u l=23.2u                           ; 170 Ohm, 100 x the series R of Ls
XCBIAS nbias VSS cap_cmim w=36.5u l=36.5u                          ; 2 pF, AC ground behind R_B

* ENABLE
XINVN en_b EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1               ; drives gates only
XINVP en_b EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1               ; twice the NMOS for even edges
XTGN IBIAS EN nbias VSS sg13_lv_nmos w=4u l=0.13u ng=1             ; passes the low end of the IBIAS swing
XTGP IBIAS en_b nbias VDD sg13_lv_pmos w=16u l=0.13u ng=2          ; 860 Ohm at ss_cold, 180 mV left for the reference
XPDBIAS nbias en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; holds M1 and MB off
XPDSINK nsink en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; holds M4 off

* INPUT DEVICE
XCIN1 RFIN GL cap_cmim w=70u l=70u                                 ; 7.35 pF each, the cell stops near 8 pF
XCIN2 RFIN GL cap_cmim w=70u l=70u                                 ; 14.7 pF in all, 3.5 Ohm at 3.1 GHz
XRB nbias G1 VSS rppd w=1u l=40u                                   ; about 10 kOhm, 0.4% of the noise at 10.6 GHz
XM1 D1 G1 S1 VSS sg13_lv_nmos w=650u l=0.13u ng=100                ; 10 mA at 15 uA/um, 0.78 pF of gate

* CASCODE NODE PADDING
XCD1 D1 VSS cap_cmim w=15u l=15u                                   ; 0.34 pF, D1 near 0.73 pF, gate-to-D1 gain under 1.5

* COMMON-GATE DEVICE
XM2 D2 g2 S2 VSS sg13_lv_nmos w=260u l=0.13u ng=40                 ; narrow to keep the tap capacitance down
XRG2 VDD g2 VSS rppd w=1u l=19u                                    ; 5 kOhm, no DC flows
XCG2 g2 VSS cap_cmim w=36.5u l=36.5u                               ; 2 pF, 16 MHz corner keeps the bond wire off the gate

* T-COIL TERMINATION
XRT TE tcap VSS rsil w=4u l=23.5u                                  ; 43 Ohm, damps both peaks
XCT tcap VSS cap_cmim w=14.8u l=14.8u                              ; 0.33 pF, pulls the tap resonance down

* BUFFER
XCC D2 g3 cap_cmim w=36.5u l=36.5u                                 ; 2 pF, bottom plate on g3 to spare the tap
XRG3 VDD g3 VSS rppd w=1u l=19.1u                                  ; 5 kOhm, gate at VDD so La costs no headroom
XM3 VDD g3 buf VSS sg13_lv_nmos w=78u l=0.13u ng=12                ; 3 mA, wider adds tap capacitance faster than gain
XCOUT buf RFOUT cap_cmim w=75u l=75u                               ; 8 pF
XCOUT2 buf RFOUT cap_cmim w=75u l=75u                              ; 16 pF in all, keeps |delta| down at 0.1 GHz

* BUFFER SINK
XM4 buf nsink m4_source VSS sg13_lv_nmos w=195u l=0.13u ng=30      ; 30 MB fingers for 3 mA
XRM4 m4_source VSS VSS rsil w=10u l=6.85u                          ; 5.7 Ohm, the MB source drop at 30 x the current
XRSINK nbias nsink VSS rppd w=1u l=38.4u                           ; 10 kOhm, keeps the buffer signal off nbias
XCSINK1 nsink VSS cap_cmim w=36.5u l=36.5u                         ; 2 pF each, shorts the feedback through M4's Cgd
XCSINK2 nsink VSS cap_cmim w=36.5u l=36.5u

* SUPPLY DECOUPLING
XCVDD1 VDD VSS cap_cmim w=70u l=70u                                ; 7.35 pF each, 22 pF in all
XCVDD2 VDD VSS cap_cmim w=70u l=70u
XCVDD3 VDD VSS cap_cmim w=70u l=70u
XRDAMP VDD damping VSS rsil w=20u l=15u                            ; 5.6 Ohm, near sqrt(1 nH / 22 pF)
XCDAMP1 damping VSS cap_cmim w=70u l=70u                           ; 44 pF in all, twice the direct decoupling
XCDAMP2 damping VSS cap_cmim w=70u l=70u
XCDAMP3 damping VSS cap_cmim w=70u l=70u
XCDAMP4 damping VSS cap_cmim w=70u l=70u
XCDAMP5 damping VSS cap_cmim w=70u l=70u
XCDAMP6 damping VSS cap_cmim w=70u l=70u
.ends cutlna_core
