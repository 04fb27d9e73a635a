* homing-band two tones at 0.9 GHz
.include ../circuit/homing_band.spice

vdd vdd 0 {vdd}

* Band pin low through 1 kohm, first-band pin tied low
vband band_drive 0 0
rband band_drive band 1k

* Two LNAs, each fed two tones 10 MHz apart through 50 ohm
* The EMFs are 6.325 mV and 20 mV peak a tone, -40 and -30 dBm available.
x0 tone0_in tone0_out band 0 iref0 vdd 0 homing_band
iref0 vdd iref0 100u
va0 tone0_a 0 dc 0 sin(0 6.325m 0.895e9)
vb0 tone0_source tone0_a dc 0 sin(0 6.325m 0.905e9)
rs0 tone0_source tone0_in 50
rl0 tone0_out 0 50

x1 tone1_in tone1_out band 0 iref1 vdd 0 homing_band
iref1 vdd iref1 100u
va1 tone1_a 0 dc 0 sin(0 20m 0.895e9)
vb1 tone1_source tone1_a dc 0 sin(0 20m 0.905e9)
rs1 tone1_source tone1_in 50
rl1 tone1_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tone0_source) v(tone0_out) v(tone1_source) v(tone1_out)

* Start from the operating point and keep a 200 ns window after 200 ns
* The window holds whole cycles of both tones and both third-order products (5 MHz bins).
tran 10p 400n 200n 10p
linearize v(tone0_source) v(tone0_out) v(tone1_source) v(tone1_out)
wrdata tones.txt v(tone0_source) v(tone0_out) v(tone1_source) v(tone1_out)
.endc
.end
