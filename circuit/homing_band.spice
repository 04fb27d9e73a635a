* homing-band with its coils
.include coils.spice
.include lna_core.spice

.subckt homing_band rf_in rf_out band iref vdd vss

* Double-tuned transformer, primary in series with the input
xtransformer rf_in p2 sec vss transformer l1=5.83n l2=11.3n k=0.618

* Gate, degeneration and peaking coils
xlg p2 gate coil l=10.4n
xls src vss coil l=0.57n
xlpk vdd pk coil l=2n

xcore rf_in p2 sec gate src pk rf_out band iref vdd vss lna_core
.ends homing_band
