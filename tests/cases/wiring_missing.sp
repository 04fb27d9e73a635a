* core without any definition of its wire loads
.include core_hierarchy.spice

xcore gate src pk rf_out iref vdd 0 lna_core
xwiring p1 p2 sec gate 0 lna_core_wiring

.control
op
.endc
.end
