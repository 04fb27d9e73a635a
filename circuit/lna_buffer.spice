* LNA output buffer

.subckt lna_buffer drain g3 out rf_out vdd vss
XCC drain g3 cap_cmim w=58u l=58u                         ; 5 pF, about 15 times the gate capacitance, bottom plate on g3
XM3_01 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1   ; 210 um in all, 3.5 mA, gm near 40 mS; 10 um fingers keep a strip at 0.33 mA
XM3_02 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_03 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_04 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_05 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_06 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_07 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_08 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_09 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_10 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_11 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_12 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_13 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_14 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_15 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_16 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_17 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_18 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_19 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_20 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XM3_21 out g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XRO vdd out vss rppd w=10u l=3.58u b=0                    ; 100 ohm, sets S22 with M3's output resistance
XCOUT out rf_out cap_cmim w=100u l=100u                   ; 15 pF, 12 ohm at 0.9 GHz, bottom plate on rf_out
.ends lna_buffer
