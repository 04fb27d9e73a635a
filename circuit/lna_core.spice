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
xstage gate g1 src m1d drain vcas pk vss lna_stage
xbuffer drain g3 out rf_out vdd vss lna_buffer
xbias iref g1 vcas g3 src vdd vss lna_bias

.ends lna_core
