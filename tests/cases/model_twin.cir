* homing-band model written with ideal elements
* The test supplies every value as a .param line and the band setting as c2 and r2.
.include ../../circuit/coils.spice

vdd vdd 0 1.2
vport port 0 dc 0 ac 1
rport port rf_in 50
rload rf_out 0 50

* Coils
xtransformer rf_in p2 sec 0 transformer l1={l1} l2={l2} k={k}
xlg p2 gate coil l={lg}
xls src 0 coil l={ls}
xlpk vdd pk coil l={lpk}

* Tank
c1 rf_in p2 {c1}
cp1 rf_in 0 {cp1}
cp2 p2 0 {cp2}
r2 sec varactor {r2}
c2 varactor 0 {c2}

* Input stage
cbp gate 0 {cbp}
cin gate g1 {cin}
rgb g1 ref {1/gb}
cref ref 0 {cref}
rref ref src {1/gref}
cgx g1 0 {cgx}
rg g1 gi {rg}
cg gi src {cg}
csrc src 0 {csrc}
elag lag_drive 0 gi src 1
rlag lag_drive lag 1
clag lag 0 {tau}
gm m1d src lag 0 {gm}
gbody src m1d src 0 {gmbs}

* Cascode and load
cm m1d 0 {cm}
gmc drain m1d 0 m1d {gmc}
rl pk drain {rl}
cpk pk 0 {cpk}
rd drain vdd {1/gd}
cd drain vdd {cd}

* Buffer
cc drain g3 {cc}
rb3 g3 0 {rb3}
gmb out 0 g3 0 {gmb}
rout out vdd {1/gout}
co out 0 {co}
cf drain out {cf}
cout out rf_out {cout}
crf rf_out 0 {crf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 41 0.5e9 2.5e9
wrdata twin.txt v(rf_in) v(rf_out)
.endc
.end
