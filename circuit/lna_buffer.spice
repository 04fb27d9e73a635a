* LNA output buffer

.subckt lna_buffer drain g3 out rf_out vdd vss
XCC drain g3 cap_cmim w=58u l=58u                         ; 5 pF, about 15 times the gate capacitance, bottom plate on g3
XM3_1 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1   ; 210 um in all, 3.5 mA, gm near 40 mS for a gain of 1.2
XM3_2 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
XM3_3 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
XM3_4 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
XM3_5 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
XM3_6 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
XM3_7 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
XRO vdd out vss rppd w=10u l=3.58u b=0                    ; 100 ohm, sets S22 with M3's output resistance
XCOUT out rf_out cap_cmim w=100u l=100u                   ; 15 pF, 12 ohm at 0.9 GHz, bottom plate on rf_out
.ends lna_buffer
