* Small core written as blocks

.subckt stage gate g1 src m1d drain vcas pk vss
xcin gate g1 cap_cmim w=10u l=10u
xm1_1 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
xm1_2 m1d g1 src vss sg13_lv_nmos
+ w=25u l=0.13u ng=1 rfmode=1
xm2_1 drain vcas m1d vss sg13_lv_nmos w=25u l=0.13u ng=1 rfmode=1
xrl pk drain vss rppd w=10u l=2u b=0
.ends stage

.subckt buffer drain g3 out rf_out vdd vss
xm3_1 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
xm3_2 out g3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1 rfmode=1
xro vdd out vss rppd w=10u l=3.58u b=0
xcout out rf_out cap_cmim w=10u l=10u
.ends buffer

.subckt bias iref g1 vcas g3 vdd vss
xmi iref iref vss vss sg13_lv_nmos w=40u l=8u ng=1
xmc2 vcas vcas vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xrb iref g1 vss rppd w=1u l=10u b=0
xrw vdd wnode vss rppd w=1u l=13u b=0
xmt1 pcomp iref vss vss sg13_lv_nmos w=2u l=8u ng=1
xmpb pcomp pcomp wnode wnode sg13_lv_pmos w=100u l=0.5u ng=10
xrrep vdd zrep vss rppd w=1u l=2.6u b=0
xmpa mirror3 pcomp zrep zrep sg13_lv_pmos w=100u l=0.5u ng=10
xmr3_1 zrep mirror3 vss vss sg13_lv_nmos w=30u l=0.13u ng=1
xmt2 mirror3 iref vss vss sg13_lv_nmos w=2u l=8u ng=1
xrg3 mirror3 g3 vss rppd w=1u l=19u b=0
.ends bias

.subckt lna_core gate src pk rf_out iref vdd vss
xstage gate g1 src m1d drain vcas pk vss stage
xbuffer drain g3 out rf_out vdd vss buffer
xbias iref g1 vcas g3 vdd vss bias
.ends lna_core
