* homing-band with a movable first band, scratch copy
.include ../circuit/coils.spice
.include ../circuit/lna_core.spice

* Coils of homing_band as parameters, so that a deck can refit them
.subckt homing_first rf_in rf_out band iref vdd vss l1=6n l2=11.1n k=0.57 lg=10n
xtransformer rf_in p2 sec vss transformer l1={l1} l2={l2} k={k}
xlg p2 gate coil l={lg}
xls src vss coil l=0.5n
xlpk vdd pk coil l=2.4n
xcore rf_in p2 sec gate src pk rf_out band iref vdd vss lna_core
xwiring rf_in p2 sec gate vss lna_core_wiring
xwell xcore.first_ctl rf_in vss first_band_well
.ends homing_first
