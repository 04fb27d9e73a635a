* LNA bias generator

.subckt lna_bias iref g1 vcas g3 src vdd vss
* Change rb_ohms alone to trade start-up time (7 R_b C at g1) against R_b noise.
.param rb_ohms = 3.3k
.param rb_length = {(rb_ohms - 70) / 256.9 * 1u}

* Reference input and its long-channel copies
* Long and wide, so that the copies match to about 0.5% and their Vgs stays below XMS's drain.
XMI iref iref vss vss sg13_lv_nmos w=40u l=8u ng=1
XMS pgate iref vss vss sg13_lv_nmos w=40u l=8u ng=1          ; 100 uA into the PMOS mirror
XMW wnode iref vss vss sg13_lv_nmos w=35.2u l=8u ng=1        ; XRW's current less XMPB's, width fitted for M3 at 3.5 mA at tt
XMT1 pcomp iref vss vss sg13_lv_nmos w=8u l=8u ng=1          ; 20 uA for each device of the sensing pair, so mirror3 slews out of its start-up overshoot in 0.4 us
XMT2 mirror3 iref vss vss sg13_lv_nmos w=8u l=8u ng=1

* PMOS mirror, weak inversion so that XMPV still sources with 0.12 V across it
XMPD pgate pgate vdd vdd sg13_lv_pmos w=100u l=1u ng=10
XMPR ref1 pgate vdd vdd sg13_lv_pmos w=766u l=1u ng=77       ; 786 uA into the M1 reference, count fitted at tt
XMPV vcas pgate vdd vdd sg13_lv_pmos w=196u l=1u ng=20       ; 196 uA into the cascode replica

* M1 reference, low-voltage cascode
* Its source is tied to M1's source strap, so that the ratio holds whatever the drop to vss.
* Fingers of M1's own width, because a narrower finger carries a density that drifts by
* 10% against M1's over the corners. Four of them average the length mismatch, which
* dominates at 0.13 um, enough for 2.3% one sigma in M1.
XMB1_1 x1 ref1 src vss sg13_lv_nmos w=25u l=0.13u ng=1        ; 1:7 of M1
XMB1_2 x1 ref1 src vss sg13_lv_nmos w=25u l=0.13u ng=1
XMB1_3 x1 ref1 src vss sg13_lv_nmos w=25u l=0.13u ng=1
XMB1_4 x1 ref1 src vss sg13_lv_nmos w=25u l=0.13u ng=1
XMB2_1 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1       ; M2's finger at two thirds of its density, so x1 sits at m1d with only 0.17 V across it
XMB2_2 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMB2_3 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMB2_4 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMB2_5 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMB2_6 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XMB2_7 ref1 vcas x1 vss sg13_lv_nmos w=12.5u l=0.13u ng=1
XCREF ref1 vss cap_cmim w=36u l=36u                          ; 2 pF, holds the mirror node quiet
XRB ref1 g1 vss rppd w=1u l={rb_length} b=0                  ; R_b

* Cascode gate replica
* M1's Vds is XRC's drop plus the Vgs that XMC2 has over M2 at four times M2's density.
* The transistor part tracks the corners, so rppd moves only half of the window.
XMC2 vcas vcas ycas vss sg13_lv_nmos w=3u l=0.13u ng=1
XRC ycas vss vss rppd w=1u l=2.95u b=0                       ; 0.83 kohm

* Reference drop for the M3 replica loop
XRW vdd wnode vss rppd w=1u l=12.82u b=0                     ; 3.36 kohm, drop equals R_O x 3.5 mA
XMPB pcomp pcomp wnode wnode sg13_lv_pmos w=100u l=0.5u ng=10 ; weak inversion in its own well, XMPA works with 0.08 V

* M3 reference, drain held at M3's Vds
* Five copies of XRW in parallel carry five times its current at the same drop.
XRREP1 vdd zrep vss rppd w=1u l=12.82u b=0
XRREP2 vdd zrep vss rppd w=1u l=12.82u b=0
XRREP3 vdd zrep vss rppd w=1u l=12.82u b=0
XRREP4 vdd zrep vss rppd w=1u l=12.82u b=0
XRREP5 vdd zrep vss rppd w=1u l=12.82u b=0
XMPA mirror3 pcomp zrep zrep sg13_lv_pmos w=100u l=0.5u ng=10 ; matches XMPB
XMR3_1 zrep mirror3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1  ; three fingers of M3, 1:7, 500 uA
XMR3_2 zrep mirror3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1
XMR3_3 zrep mirror3 vss vss sg13_lv_nmos w=10u l=0.13u ng=1
XCM3 mirror3 vss cap_cmim w=58u l=58u                        ; 5 pF, bypass and loop compensation
XRG3 mirror3 g3 vss rppd w=1u l=19.19u b=0                   ; 5 kohm feed, light load on the stage output
.ends lna_bias
