* homing-band with its coils
.include coils.spice
.include lna_core.spice

.subckt homing_band rf_in rf_out band iref vdd vss

* Double-tuned transformer, primary in series with the input
xtransformer rf_in p2 sec vss transformer l1=6n l2=11.1n k=0.57   ; L2 and k centre the second match at both pin settings, L1 holds S11 at 0.9 GHz with the pin low

* Gate, degeneration and peaking coils
xlg p2 gate coil l=10n   ; tunes the gate loop of the extracted M1 with pre_layout=1 gate capacitance
xls src vss coil l=0.5n
xlpk vdd pk coil l=2.4n

xcore rf_in p2 sec gate src pk rf_out band iref vdd vss lna_core
xwiring rf_in p2 sec gate vss lna_core_wiring
.ends homing_band
