* Dual-band transformer tank

.subckt lna_tank p1 p2 sec vctl vss

* Tune the fixed band
XC1 p1 p2 cap_cmim w=41.5u l=41.5u        ; 2.59 pF, centres the fixed-band match between the cmim extremes

* Tune the second band
* The varactor is split into 16 identical cells rather than one wide device or m=16.
* The kit's RF model adds its well and bulk resistance once per instance, so Q falls
* roughly as 1/ng, and ngspice can drop m on a subcircuit.
XVAR01 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1  ; 0.28 um gives Cmin/Cmax of 0.41, four 4 um fingers keep Q near 35
XVAR02 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR03 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR04 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR05 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR06 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR07 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR08 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR09 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR10 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR11 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR12 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR13 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR14 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR15 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1
XVAR16 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=4 rfmode=1

* Set the fixed part of C2
XCPAD sec vss cap_cmim w=21u l=21u        ; 0.66 pF brings C2 to about 1.52 pF low and 1.03 pF high

* Hold vctl at AC ground
XCBYP vctl vss cap_cmim w=77u l=77u       ; 8.9 pF, at least 8.1 times the varactor Cmax at every corner

.ends lna_tank
