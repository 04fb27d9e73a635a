* Small extracted core whose R_G3 is drawn from the replica drain, not the reference gate

.subckt lna_core gate src pk rf_out iref vdd vss
X0 gate g1 cap_cmim w=10u l=10u
X1 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1 pre_layout=0
X2 drain vcas m1d vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1 pre_layout=0
X3 src g1 m1d vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1 pre_layout=0
X4 pk drain vss rppd w=10u l=2u b=0
X5 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1 pre_layout=0
X6 vdd out vss rppd w=10u l=3.58u b=0
X7 out rf_out cap_cmim w=10u l=10u
X8 vss g3 out vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1 pre_layout=0
X9 iref iref vss vss sg13_lv_nmos w=40u l=8u ng=1
X10 vcas vcas vss vss sg13_lv_nmos w=3u l=0.13u ng=1
X11 iref g1 vss rppd w=1u l=10u b=0
X12 vdd xbias_wnode vss rppd w=1u l=13u b=0
X13 xbias_pcomp iref vss vss sg13_lv_nmos w=2u l=8u ng=1
X14 xbias_pcomp xbias_pcomp xbias_wnode xbias_wnode sg13_lv_pmos w=100u l=0.5u ng=10
X15 vdd xbias_zrep vss rppd w=1u l=2.6u b=0
X16 xbias_zrep xbias_pcomp xbias_mirror3 xbias_zrep sg13_lv_pmos w=100u l=0.5u ng=10
X17 xbias_zrep xbias_mirror3 vss vss sg13_lv_nmos w=15u l=0.13u ng=1
X18 vss xbias_mirror3 xbias_zrep vss sg13_lv_nmos w=15u l=0.13u ng=1
X19 xbias_mirror3 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
X20 xbias_zrep g3 vss rppd w=1u l=19u b=0
C0 xbias_mirror3 vss 2.1f
C1 g1 vss 9.5f
.ends lna_core
