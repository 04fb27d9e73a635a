* Dual-band transformer tank

.subckt lna_tank p1 p2 sec vctl vfirst first_drive vss

* Trap the primary between the bands
* C1 is a fixed MIM beside a varactor array behind a block. The array sits at its floor
* unless the first band is moved to 0.8 GHz, so that the locked states keep the old trap.
XC1 p2 p1 cap_cmim w=26.2u l=26.2u        ; 0.99 pF, with the array at its floor gives the old 1.79 pF, bottom plate on p1
XCBLOCK vfirst p2 cap_cmim w=75u l=75u    ; 8.4 pF, about 3 times the array's top value so that the array keeps most of its swing
XFVAR01 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1  ; 24 of 16/0.5 um give 1.5 pF of swing at Q 15 or more, gate on p1 so that the well sits on the biased node
XFVAR02 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR03 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR04 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR05 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR06 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR07 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR08 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR09 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR10 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR11 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR12 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR13 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR14 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR15 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR16 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR17 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR18 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR19 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR20 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR21 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR22 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR23 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1
XFVAR24 vfirst p1 vfirst vfirst sg13_lv_pmos w=16u l=0.5u ng=1 rfmode=1

* Bias the array from the decode
* The node's own 13 kohm sets a time constant near 155 ns with the block, so that an edge
* reaches M1's gate only slowly through C_in, and the node still settles to 1% within 1 us
* at every corner behind an off-chip DC block, whose tail through the return drags it.
XRFIRST first_drive vfirst vss rppd w=1u l=50.33u b=0     ; 13 kohm

* Return the primary to DC ground
* One return at p1 only, because the 50 ohm port swamps it there, and L1 joins p2 to p1.
XRRETURN p1 vss vss rppd w=1u l=38.65u b=0     ; 10 kohm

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
