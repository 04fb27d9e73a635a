* homing-band concurrent tones
.include ../circuit/homing_band.spice

xdut rf_in rf_out band band_first iref vdd 0 homing_band

* Supply and reference at their final values
* The run starts from the operating point, so the bias is settled at 0 s. The power bench
* still ramps the supply from zero, which shows start-up at every corner.
vdd vdd 0 dc {vdd}
iref vdd iref dc 100u

* Band pin low, then high from 0.22 us, through 1 kohm
* The pin rises as the first window ends, and nothing moves ahead of the edge.
vband band_drive 0 pwl(0 0 0.22u 0 0.2201u {vdd})
rband band_drive band 1k

* First-band pin held low, so that every locked row keeps its meaning
vband_first band_first 0 0

* Three -40 dBm tones into 50 ohm
* Each EMF is 6.325 mV peak, so that each tone's available power is 0.1 uW.
vfixed source mid1 dc 0 sin(0 6.325m 0.9e9)
vlow mid1 mid2 dc 0 sin(0 6.325m 1.575e9)
vhigh mid2 0 dc 0 sin(0 6.325m 1.88e9)
rport1 source rf_in 50
rport2 rf_out 0 50

* Gate bias probe
egate gate 0 xdut.xcore.g1 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(rf_in) v(rf_out) v(band) v(gate)

* Run through one 200 ns window in each pin setting
* The windows hold a whole number of cycles of every tone (5 MHz apart). The first starts at
* 20 ns, after the tones have rung up in the coils (5 ns) and M3's gate has recovered from
* their start (1 mV for 10 ns). The second starts 150 ns after the pin edge, when vctl is
* within 0.6% of its step (0.53% at ss_cold, 0.14% at tt).
* The step is capped at 15 ps, 35 points a cycle at 1.88 GHz. Against 10 ps the
* tone gains moved by under 0.1 dB, and the run took a quarter less time.
tran 15p 0.57u 0 15p
wrdata tones.txt v(source) v(rf_in) v(rf_out) v(band) v(gate)
.endc
.end
