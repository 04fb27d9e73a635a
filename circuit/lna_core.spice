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
* Each is a route of about 100 um of Metal3 to Metal5 between the devices and their pads or plates.
xwire_p1 p1 vss cparasitic c=30f
xwire_p2 p2 vss cparasitic c=30f
xwire_sec sec vss cparasitic c=25f
xwire_gate gate vss cparasitic c=25f
xwire_g1 g1 vss cparasitic c=20f
xwire_src src vss cparasitic c=20f
xwire_drain drain vss cparasitic c=25f
xwire_g3 g3 vss cparasitic c=10f
xwire_out rf_out vss cparasitic c=25f
.ends lna_core
