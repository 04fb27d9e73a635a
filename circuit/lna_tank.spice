* Dual-band transformer tank

.subckt lna_tank p1 p2 sec vctl vss

* Trap the primary between the bands
XC1 p2 p1 cap_cmim w=34.5u l=34.5u        ; 1.79 pF, bottom plate on p1, where the 50 ohm port swamps it

* Tune the second band
* The varactor carries all of C2, so that the pin moves the second match by the
* whole 0.9 to 0.1 vdd swing. Each drawn finger is its own instance because the
* RF model adds its gate and well resistance once per instance. 18 fingers of
* 16 um give Q near 14 at the 0.9 vdd tap within the RF instance budget.
XVAR01 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1  ; 1.2 pF at 0.9 vdd, 0.52 pF at 0.1 vdd, L 0.28 um for Q
XVAR02 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR03 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR04 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR05 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR06 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR07 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR08 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR09 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR10 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR11 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR12 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR13 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR14 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR15 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR16 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR17 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1
XVAR18 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u ng=1 rfmode=1

* Hold vctl at AC ground
XCBYP vss vctl cap_cmim w=90u l=90u       ; 12.2 pF, 8.8 times the varactor's 1.24 pF (ff_cold) at cmim bcs, top plate on vss as the tank's ground return

.ends lna_tank
