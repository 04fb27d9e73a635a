* Wire loads of lna_core, as a view and as the schematic give them

.lib view
.subckt lna_core_wiring p1 p2 sec gate vss
.ends lna_core_wiring
.endl view

.lib loads
.subckt lna_core_wiring p1 p2 sec gate vss
xwire_p1 p1 vss cparasitic c=40f
xwire_p2 p2 vss cparasitic c=25f
xwire_primary p1 p2 cparasitic c=11f
xwire_sec sec vss cparasitic c=90f
xwire_gate gate vss cparasitic c=64f
.ends lna_core_wiring
.endl loads
