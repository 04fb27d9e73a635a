* homing-band core
.include lna_stage.spice
.include lna_tank.spice
.include lna_control.spice
.include lna_bias.spice
.include lna_buffer.spice

.subckt lna_core p1 p2 sec gate src pk rf_out band band_first iref vdd vss

* Transformer tank and its tuning voltage
xtank p1 p2 sec vctl vfirst first_drive vss lna_tank
xcontrol band band_first vctl first_drive vdd vss lna_control

* Amplifier path
xstage gate g1 src m1d drain vcas pk vss lna_stage
xbuffer drain g3 out rf_out vdd vss lna_buffer
xbias iref g1 vcas g3 src vdd vss lna_bias

.ends lna_core

* Wire loads of the drawn core's input nets
* The values come from the capacitance extraction of the drawn core, so that the schematic
* predicts it. The sign-off views carry Magic's own wiring and define this subcircuit empty.
* vfirst is an inner net of the core, so homing_band reaches it by its flattened name.
.subckt lna_core_wiring p1 p2 sec gate vfirst vss
xwire_p1 p1 vss cparasitic c=59f
xwire_p2 p2 vss cparasitic c=102f
xwire_primary p1 p2 cparasitic c=29f
xwire_array p1 vfirst cparasitic c=88f
xwire_block p2 vfirst cparasitic c=23f
xwire_sec sec vss cparasitic c=95f
xwire_gate gate vss cparasitic c=67f
.ends lna_core_wiring

* Well junction of the first band's varactor array
* Neither the PSP model nor Magic's extraction holds the n-well's junction to the substrate, and
* LVS would refuse a diode that the layout does not draw, so it sits beside lna_core and every
* view keeps it. Each is one drawn cell's n-well, 18.1 by 7.22 um for six fingers of 16/0.5 um, as
* measured on the NWell layer of the drawn core, which holds four such wells.
.subckt lna_core_well vfirst vss
XWELL1 vfirst vss ddnwpsub w=18.1u l=7.22u
XWELL2 vfirst vss ddnwpsub w=18.1u l=7.22u
XWELL3 vfirst vss ddnwpsub w=18.1u l=7.22u
XWELL4 vfirst vss ddnwpsub w=18.1u l=7.22u
.ends lna_core_well
