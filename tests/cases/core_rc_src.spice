* Small core written the way the rc extraction writes it
* Every net is split into pieces named NET__something, joined by resistors to its port point
* NET. The M1 reference has its source on src (a Kelvin connection to M1's source strap), and
* the M3 reference has two fingers whose gates sit on different pieces.

.subckt lna_core p1 p2 sec gate src pk rf_out band band_first iref vdd vss
X1 m1d__a0t0 g1__a1t0 src__a2t0 vss__a3t0 sg13_lv_nmos w=35u l=0.13u ng=1 rfmode=1 pre_layout=1
X2 src__a2t1 g1__a1t1 m1d__a0t1 vss__a3t1 sg13_lv_nmos w=35u l=0.13u ng=1 rfmode=1 pre_layout=1
X3 drain__a4t0 vcas__a5t0 m1d__a0t2 vss__a3t1 sg13_lv_nmos w=35u l=0.13u ng=1 rfmode=1 pre_layout=1
X4 pk drain__a4t1 vss rppd l=1.71u w=10u postsim=1
X5 g1__a1t2 gate cap_cmim l=40u w=80u
X6 out__a6t0 g3__a7t0 vss__a3t2 vss__a3t2 sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1 pre_layout=1
X7 vss__a3t3 g3__a7t1 out__a6t1 vss__a3t3 sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1 pre_layout=1
X8 out__a6t2 vdd__a8t0 vss rppd l=3.58u w=10u postsim=1
X9 out__a6t3 rf_out cap_cmim l=50u w=100u
X10 xbias_x1 xbias_ref1__a9t0 src__a2t2 vss__a3t4 sg13_lv_nmos w=10u l=0.13u pre_layout=1
X11 xbias_ref1__a9t1 vcas__a5t1 xbias_x1 vss sg13_lv_nmos w=10u l=0.13u pre_layout=1
X12 g1__a1t3 xbias_ref1__a9t2 vss rppd l=12.58u w=1u postsim=1
X13 xbias_pgate__a10t0 xbias_pgate__a10t1 vdd__a8t1 vdd__a8t1 sg13_lv_pmos w=20u l=1u pre_layout=1
X14 vdd__a8t2 xbias_pgate__a10t2 xbias_ref1 vdd__a8t2 sg13_lv_pmos w=40u l=1u pre_layout=1
X15 vcas xbias_pgate__a10t3 vdd__a8t3 vdd__a8t3 sg13_lv_pmos w=20u l=1u pre_layout=1
X16 vdd vdd vdd vdd sg13_lv_pmos w=10u l=1u pre_layout=1
X17 xbias_pgate iref__a11t0 vss__a3t5 vss sg13_lv_nmos w=40u l=8u pre_layout=1
X18 iref iref__a11t1 vss vss sg13_lv_nmos w=40u l=8u pre_layout=1
X19 xbias_pcomp iref__a11t2 vss vss sg13_lv_nmos w=8u l=8u pre_layout=1
X20 xbias_mirror3 iref__a11t3 vss vss sg13_lv_nmos w=8u l=8u pre_layout=1
X21 vdd__a8t4 xbias_wnode vss rppd l=12.82u w=1u postsim=1
X22 xbias_pcomp xbias_pcomp__a12t0 xbias_wnode xbias_wnode sg13_lv_pmos w=10u l=0.5u pre_layout=1
X23 vdd__a8t5 xbias_zrep__a13t0 vss rppd l=12.82u w=1u postsim=1
X24 xbias_mirror3__a14t0 xbias_pcomp__a12t1 xbias_zrep__a13t1 xbias_zrep sg13_lv_pmos w=10u l=0.5u pre_layout=1
X25 xbias_zrep__a13t2 xbias_mirror3__a14t1 vss__a3t6 vss sg13_lv_nmos w=15u l=0.13u pre_layout=1
X26 vss__a3t7 xbias_mirror3__a14t2 xbias_zrep__a13t3 vss sg13_lv_nmos w=15u l=0.13u pre_layout=1
X27 xbias_mirror3 g3__a7t2 vss rppd l=19.19u w=1u postsim=1
X28 vcas vcas vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=1
Rw0 src src__a2t0 0.5
Rw1 src__a2t0 src__a2t1 0.4
Rw54 src__a2t1 src__a2t2 0.3
Rw2 g1 g1__a1t0 1.2
Rw3 g1__a1t0 g1__a1t1 0.8
Rw4 g1 g1__a1t2 0.3
Rw5 g1 g1__a1t3 2.1
Rw6 m1d m1d__a0t0 0.2
Rw7 m1d__a0t0 m1d__a0t1 0.2
Rw8 m1d m1d__a0t2 0.3
Rw9 drain drain__a4t0 0.4
Rw10 drain drain__a4t1 0.6
Rw11 vcas vcas__a5t0 1.5
Rw12 vcas vcas__a5t1 2.5
Rw13 out out__a6t0 0.3
Rw14 out__a6t0 out__a6t1 0.3
Rw15 out out__a6t2 0.4
Rw16 out out__a6t3 0.2
Rw17 g3 g3__a7t0 1.1
Rw18 g3__a7t0 g3__a7t1 0.9
Rw19 g3 g3__a7t2 0.7
Rw20 vdd vdd__a8t0 0.9
Rw21 vdd vdd__a8t1 1.3
Rw22 vdd__a8t1 vdd__a8t2 0.6
Rw23 vdd__a8t2 vdd__a8t3 0.6
Rw24 vdd vdd__a8t4 1.8
Rw25 vdd vdd__a8t5 1.9
Rw26 vss vss__a3t0 0.7
Rw27 vss__a3t0 vss__a3t1 0.5
Rw28 vss vss__a3t2 0.6
Rw29 vss__a3t2 vss__a3t3 0.4
Rw30 vss vss__a3t4 1.6
Rw31 vss vss__a3t5 2.2
Rw32 vss vss__a3t6 1.4
Rw33 vss__a3t6 vss__a3t7 0.5
Rw34 xbias_ref1 xbias_ref1__a9t0 1.1
Rw35 xbias_ref1 xbias_ref1__a9t1 0.9
Rw36 xbias_ref1 xbias_ref1__a9t2 0.4
Rw37 xbias_pgate xbias_pgate__a10t0 0.8
Rw38 xbias_pgate__a10t0 xbias_pgate__a10t1 0.3
Rw39 xbias_pgate xbias_pgate__a10t2 1.0
Rw40 xbias_pgate xbias_pgate__a10t3 1.2
Rw41 iref iref__a11t0 0.6
Rw42 iref iref__a11t1 0.6
Rw43 iref__a11t1 iref__a11t2 0.4
Rw44 iref__a11t2 iref__a11t3 0.4
Rw45 xbias_pcomp xbias_pcomp__a12t0 0.5
Rw46 xbias_pcomp xbias_pcomp__a12t1 0.5
Rw47 xbias_zrep xbias_zrep__a13t0 0.7
Rw48 xbias_zrep xbias_zrep__a13t1 0.3
Rw49 xbias_zrep xbias_zrep__a13t2 0.4
Rw50 xbias_zrep__a13t2 xbias_zrep__a13t3 0.4
Rw51 xbias_mirror3 xbias_mirror3__a14t0 0.6
Rw52 xbias_mirror3 xbias_mirror3__a14t1 0.8
Rw53 xbias_mirror3__a14t1 xbias_mirror3__a14t2 0.5
Cw0 g1__a1t0 vss__a3t0 1.2e-15
Cw1 xbias_mirror3__a14t1 vss__a3t6 2.1e-15
.ends lna_core
