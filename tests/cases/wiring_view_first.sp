* view's empty wire loads ahead of the schematic's
.lib wiring.lib view
.include core_hierarchy.spice
.lib wiring.lib loads

xcore gate src pk rf_out iref vdd 0 lna_core
xwiring p1 p2 sec gate 0 lna_core_wiring

.control
op
.endc
.end
