* homing-band concurrent tones
.include ../circuit/homing_band.spice

xdut rf_in rf_out band iref vdd 0 homing_band

* Supply and reference ramp up together from zero
vdd vdd 0 dc 0 pwl(0 0 10n {vdd})
iref vdd iref dc 0 pwl(0 0 10n 100u)

* Band pin low, then high from 0.64 us, through 1 kohm
vband band_drive 0 pwl(0 0 0.64u 0 0.6401u {vdd})
rband band_drive band 1k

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
* The windows hold a whole number of cycles of every tone (5 MHz apart). The first starts
* once the M3 replica loop has slewed out of its start-up overshoot (0.4 us at tt), the second
* 200 ns after the pin edge, which is longer than vctl's 1% settling.
* The step is capped at 15 ps, 35 points a cycle at 1.88 GHz. Against 10 ps the
* tone gains moved by under 0.1 dB, and the run took a quarter less time.
tran 15p 1.04u 0 15p
wrdata tones.txt v(source) v(rf_in) v(rf_out) v(band) v(gate)
.endc
.end
