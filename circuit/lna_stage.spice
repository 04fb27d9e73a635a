* LNA cascode input stage

.subckt lna_stage gate g1 src m1d drain vcas pk vss

* Input device
XCIN g1 gate cap_cmim w=81.4u l=81.4u                     ; 9.95 pF DC block, bottom plate on gate so that g1 carries only the top plate
* One instance for each drawn finger, so that the RF model's gate resistance offset
* is divided as in the extracted device. 28 fingers of 25 um keep Rg near 3 ohm.
XM1_01 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1   ; 700 um in all, 5.5 mA at 7.9 uA/um gives gm 78 mS
XM1_02 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_03 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_04 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_05 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_06 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_07 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_08 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_09 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_10 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_11 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_12 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_13 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_14 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_15 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_16 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_17 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_18 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_19 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_20 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_21 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_22 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_23 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_24 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_25 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_26 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_27 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XM1_28 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
XCEX g1 src cap_cmim w=10.3u l=10.3u                      ; 0.16 pF, trims the gate loop for the match, bottom plate on src

* Cascode
XM2_01 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1   ; half of M1, in M1's finger count so that a strip carries 0.4 mA
XM2_02 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_03 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_04 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_05 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_06 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_07 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_08 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_09 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_10 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_11 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_12 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_13 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_14 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_15 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_16 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_17 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_18 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_19 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_20 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_21 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_22 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_23 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_24 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_25 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_26 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_27 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1
XM2_28 drain vcas m1d vss sg13_lv_nmos w=12.5u l=0.13u ng=1 rfmode=1

* Cascode gate bypass
* It lies over M2 and is strapped to both ends of its gate rows, because through the bias
* block's wiring the gate was no AC ground. The bias reaches it only through its own high
* impedance, so no resistive path is left in parallel with the bypass.
XCCAS vss vcas cap_cmim w=47u l=59u                       ; 4.2 pF, 20 ohm at 1.88 GHz against M2's 240 ohm gate, bottom plate on vcas

* Load
XRL pk drain vss rppd w=10u l=1.71u b=0                   ; 51 ohm, leaves M2 0.15 V above Vdsat at ff_hot_low with M1 at 5.5 mA
.ends lna_stage
