* homing-band with its coils
.include coils.spice
.include lna_core.spice

.subckt homing_band rf_in rf_out band iref vdd vss

* Double-tuned transformer, primary in series with the input
xtransformer rf_in p2 sec vss transformer l1=7.22n l2=14.2n k=0.555   ; L2 and k centre the second match at both pin settings on the extracted core

* Gate, degeneration and peaking coils
xlg p2 gate coil l=12.6n   ; tunes the gate loop of the extracted M1, whose gate capacitance is lower than the schematic's
xls src vss coil l=0.55n
xlpk vdd pk coil l=2n

xcore rf_in p2 sec gate src pk rf_out band iref vdd vss lna_core
.ends homing_band
