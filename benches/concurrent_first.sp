* homing-band concurrent tones with the first band moved
.include ../circuit/homing_band.spice

xdut rf_in rf_out band band_first iref vdd 0 homing_band

* Supply and reference at their final values
vdd vdd 0 dc {vdd}
iref vdd iref dc 100u

* Band pin low throughout, through 1 kohm
vband band_drive 0 dc 0
rband band_drive band 1k

* First-band pin low, then high from 0.1 us with a 1 ns edge
* The pin rises as the first window ends. vfirst settles to 1% about 0.87 us later at tt.
vband_first first_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
rband_first first_drive band_first 1k

* Two -40 dBm tones into 50 ohm
* Each EMF is 6.325 mV peak, so that each tone's available power is 0.1 uW.
* The tones stop at 0.12 us and start again at 1.16 us, so that the integrator can take long
* steps while vfirst settles. Both times are whole cycles of both tones, so each stop source
* cancels its tone exactly and each restart keeps the tone's phase.
vfirst_tone source mid1 dc 0 sin(0 6.325m 0.8e9)
vfirst_stop mid1 mid2 dc 0 sin(0 -6.325m 0.8e9 0.12u)
vfirst_restart mid2 mid3 dc 0 sin(0 6.325m 0.8e9 1.16u)
vsecond_tone mid3 mid4 dc 0 sin(0 6.325m 1.575e9)
vsecond_stop mid4 mid5 dc 0 sin(0 -6.325m 1.575e9 0.12u)
vsecond_restart mid5 0 dc 0 sin(0 6.325m 1.575e9 1.16u)
rport1 source rf_in 50
rport2 rf_out 0 50

* First-band node probe
evfirst vfirst 0 xdut.xcore.vfirst 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(rf_in) v(rf_out) v(band) v(band_first) v(vfirst)

* Run through one 80 ns window in each first-band setting
* The windows hold a whole number of cycles of both tones (25 MHz apart). Each starts 20 ns
* after its tones, as in the three-tone run, the second 1.08 us after the pin edge.
* The step is left to the truncation error, because a cap would hold it short while the
* tones are off. In the windows it stays near 18 ps, 35 points a cycle at 1.575 GHz, and
* against a 15 ps cap the first window's gains and S11 moved by 0.1 dB or less.
tran 10p 1.26u 0 1n
wrdata tones_first.txt v(source) v(rf_in) v(rf_out) v(band) v(band_first) v(vfirst)
.endc
.end
