* schematic's wire loads ahead of the view's empty ones
.lib wiring.lib loads
.include core_hierarchy.spice
.lib wiring.lib view

xcore gate src pk rf_out iref vdd 0 lna_core
xwiring p1 p2 sec gate 0 lna_core_wiring

.control
op
.endc
.end
