* homing-band noise figure with a movable first band
.include homing_first.spice

xdut rf_in rf_out band iref vdd 0 homing_first l1={coil_l1} l2={coil_l2} k={coil_k} lg={coil_lg}
vdd vdd 0 {vdd}
iref vdd iref 100u

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* Varactor taps
* lna_control does not drive these yet. Ideal bench sources take the place of the rppd
* string taps, and each reaches its varactor through the on-chip rppd of the view.
* The first band's tap is high only with band low and band_first high, as lna_control decodes it. C2's tap is one of four levels, a fraction of
* vdd for each setting of band and band_first (today's control is 0.9 and 0.1 for band).
vfirst_tap xdut.xcore.first_tap 0 {(first_low + (first_high - first_low)*(1 - band)*band_first)*vdd}
vsecond_tap xdut.xcore.second_tap 0 {((1 - band)*(1 - band_first)*tap_b0f0 + band*(1 - band_first)*tap_b1f0
+ + (1 - band)*band_first*tap_b0f1 + band*band_first*tap_b1f1)*vdd}
* The ideal tap sources make no noise, while each rppd behind them does.

* Noiseless terminations
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50 noisy=0
rport2 rf_out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep both bands on a 5 MHz grid
noise v(rf_out) vport1 lin 241 0.8e9 2.0e9
setplot noise1
wrdata nf_noise.txt onoise_spectrum
save v(rf_out)
ac lin 241 0.8e9 2.0e9
wrdata nf_gain.txt v(rf_out)
.endc
.end
