* LNA cascode input stage

.subckt lna_stage gate g1 src drain vcas pk vss

* Input device
XCIN gate g1 cap_cmim w=115u l=115u                       ; 20 pF DC block, 9 ohm at 0.9 GHz, small beside the 50 ohm match
XM1 m1d g1 src vss sg13_lv_nmos w=700u l=0.13u ng=140     ; 5.5 mA at 7.9 uA/um gives gm 78 mS, 5 um fingers keep Rg near 20 ohm
XCEX g1 src cap_cmim w=24u l=24u                          ; 0.87 pF, brings Cgs plus C_ex to about 1.4 pF for the match

* Cascode
XM2 drain vcas m1d vss sg13_lv_nmos w=350u l=0.13u ng=70  ; half of M1, less capacitance on m1d at 1.88 GHz for 60 mV more Vgs

* Load
XRL pk drain vss rppd w=10u l=2.0u b=0                    ; 59 ohm, its 0.32 V drop leaves M2 0.15 V above Vdsat at ff_hot_low
.ends lna_stage
