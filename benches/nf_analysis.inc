* homing-band noise analysis
xdut rf_in rf_out band band_first iref vdd 0 homing_band
vdd vdd 0 {vdd}
iref vdd iref 100u

* Noiseless terminations
* Only the amplifier's added noise reaches onoise, which is then referred to a 290 K source.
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
