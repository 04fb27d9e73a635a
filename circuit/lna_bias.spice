* LNA bias generator

.subckt lna_bias iref g1 vcas g3 vdd vss
* Change rb_ohms alone to trade start-up time (7 R_b C at g1) against R_b noise.
.param rb_ohms = 5k
.param rb_length = {(rb_ohms - 70) / 256.9 * 1u}

* M1 reference, low-voltage cascode
XMB1 x1 iref vss vss sg13_lv_nmos w=12u l=0.13u ng=2     ; 1:55 of M1 at M1's length, width fitted for the wider fingers
XMB2 iref vcas x1 vss sg13_lv_nmos w=6.04u l=0.13u ng=1   ; 1:55 of M2, width fitted so its Vgs equals M2's
XCREF iref vss cap_cmim w=36u l=36u                       ; 2 pF, holds the mirror node quiet
XRB iref g1 vss rppd w=1u l={rb_length} b=0               ; R_b

* Copy the reference into the PMOS mirror
XMCOPY pgate iref vss vss sg13_lv_nmos w=6u l=0.13u ng=1     ; one finger of XMB1 so it tracks over corners, about 73 uA
XMPD pgate pgate vdd vdd sg13_lv_pmos w=400u l=1u ng=40     ; low density, so XMPV still sources with 0.1 V across it
XMPV vcas pgate vdd vdd sg13_lv_pmos w=400u l=1u ng=40      ; feeds the cascode replica

* Cascode gate replica
XMC2 vcas vcas ycas vss sg13_lv_nmos w=4.2u l=0.13u ng=1    ; near M2's current density, width fitted so its Vgs tracks M2's
XRC ycas vss vss rppd w=1u l=17.47u b=0                     ; 4.56 kohm, its drop sets M1's Vds
XCCAS vcas vss cap_cmim w=80u l=80u                         ; 9.6 pF, RF ground for M2's gate

* Reference for the M3 replica loop
XMW1 xw iref vss vss sg13_lv_nmos w=12u l=0.13u ng=2        ; copy of the M1 reference branch, 100 uA
XMW2 wnode vcas xw vss sg13_lv_nmos w=6.04u l=0.13u ng=1
XRW vdd wnode vss rppd w=1u l=12.7u b=0                     ; 3.33 kohm, drop equals R_O x 3.5 mA
XMT1 pcomp iref vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; 1:20 of XMB1, sensing pair current
XMPB pcomp pcomp wnode wnode sg13_lv_pmos w=100u l=0.5u ng=10 ; weak inversion in its own well, XMPA works with 0.08 V

* M3 reference, drain held at M3's Vds
XRREP vdd zrep vss rppd w=1u l=12.7u b=0                    ; matches XRW
XMR3 zrep mirror3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1    ; one finger of M3, 1:35
XMPA mirror3 pcomp zrep zrep sg13_lv_pmos w=100u l=0.5u ng=10 ; matches XMPB
XMT2 mirror3 iref vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; equal to XMT1 so the loop settles with zrep at wnode
XCM3 mirror3 vss cap_cmim w=58u l=58u                       ; 5 pF, bypass and loop compensation
XRG3 mirror3 g3 vss rppd w=1u l=19.19u b=0                  ; 5 kohm feed, light load on the stage output
.ends lna_bias
