* Wiring pieces written the way the rc extraction writes them
* vcas and vcas2 share a prefix, R9 joins two different nets, R10 ties a loose piece to
* ground, and the subcircuit after lna_core has wiring of its own.

.subckt lna_core vcas vss
X1 drain vcas__a0t0 m1d vss__a1t0 sg13_lv_nmos w=12.5u l=0.13u ng=1
X2 vcas2__a2t0 vcas2__a2t1 vss__a1t1 vss sg13_lv_nmos w=3u l=0.13u ng=1
Rw0 vcas vcas__a0t0 2.5
Rw1 vcas__a0t0 vcas__a0t1 4.0
Rw2 vss vss__a1t0 0.3
Rw3 vss__a1t0 vss__a1t1 0.2
Rw4 VSS__a1t1 vss__a1t2 0.1
Rw5 vcas2__a2t0 vcas2__a2t1 7.0
Rw9 vcas__a0t1 vss__a1t2 100
Rw10 vss__a1t2 0 1e15
.ends lna_core

.subckt lna_core_wiring p1 vss
Rw0 vss vss__b0 3.0
.ends lna_core_wiring
