* homing-band S-parameters with a movable first band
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

* Ports
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50
vport2 port2 0 dc 0 ac 0
rport2 port2 rf_out 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out)

* Drive port 1, then port 2, over a 5 MHz grid
ac lin 1981 0.1e9 10e9
wrdata sp_fwd.txt v(rf_in) v(rf_out)
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 1981 0.1e9 10e9
wrdata sp_rev.txt v(rf_in) v(rf_out)
.endc
.end
