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

* Wire loads of the drawn core's input nets
* The values come from the capacitance extraction of the drawn core, so that the schematic
* predicts it. The sign-off views carry Magic's own wiring and define this subcircuit empty.
.subckt lna_core_wiring p1 p2 sec gate vss
xwire_p1 p1 vss cparasitic c=47f
xwire_p2 p2 vss cparasitic c=37f
xwire_primary p1 p2 cparasitic c=21f
xwire_sec sec vss cparasitic c=93f
xwire_gate gate vss cparasitic c=68f
.ends lna_core_wiring
