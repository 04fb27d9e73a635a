* homing-band with its coils
.include coils.spice
.include lna_core.spice

.subckt homing_band rf_in rf_out band band_first iref vdd vss

* Double-tuned transformer, primary in series with the input
xtransformer rf_in p2 sec vss transformer l1=6.04n l2=10.18n k=0.537   ; fitted for the three states with Lg held, keeping the L1-C1 trap below 1.575 GHz

* Gate, degeneration and peaking coils
xlg p2 gate coil l=10n   ; tunes the gate loop of the extracted M1 with pre_layout=1 gate capacitance
xls src vss coil l=0.5n
xlpk vdd pk coil l=2.4n

xcore rf_in p2 sec gate src pk rf_out band band_first iref vdd vss lna_core
xwiring rf_in p2 sec gate xcore.vfirst vss lna_core_wiring

* Hang the array's well junction on the core's inner node by its flattened name
xwell xcore.vfirst vss lna_core_well
.ends homing_band
