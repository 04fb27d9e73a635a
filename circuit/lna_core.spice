* homing-band core
.include lna_stage.spice
.include lna_tank.spice
.include lna_control.spice
.include lna_bias.spice
.include lna_buffer.spice

.subckt lna_core p1 p2 sec gate src pk rf_out band iref vdd vss

* Transformer tank and its tuning voltage
xtank p1 p2 sec vctl vss lna_tank
xcontrol band vctl vdd vss lna_control

* Amplifier path
xstage gate g1 src drain vcas pk vss lna_stage
xbuffer drain g3 rf_out vdd vss lna_buffer
xbias iref g1 vcas g3 vdd vss lna_bias

* Estimated wire loads on the main nets
* Each route is about 100 um of Metal3 to Metal5. A MIM's bottom plate (Metal5) adds
* 7.1 aF/um2 and 27.5 aF/um of edge to substrate, from the kit's Magic extraction rules.
xwire_p1 p1 vss cparasitic c=42f         ; 30 fF route, 12 fF of C1's plate (34.5 um square)
xwire_p2 p2 vss cparasitic c=30f
xwire_sec sec vss cparasitic c=40f       ; route along the row of 18 varactor gates
xwire_gate gate vss cparasitic c=81f     ; 25 fF route, 56 fF of C_in's plate (81.4 um square)
xwire_g1 g1 vss cparasitic c=20f
xwire_src src vss cparasitic c=22f       ; 20 fF route, 2 fF of C_ex's plate (10.3 um square)
xwire_drain drain vss cparasitic c=25f
xwire_g3 g3 vss cparasitic c=40f         ; 10 fF route, 30 fF of C_c's plate (58 um square)
xwire_out rf_out vss cparasitic c=107f   ; 25 fF route, 82 fF of C_out's plate (100 um square)
.ends lna_core
