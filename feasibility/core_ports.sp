* homing-band core admittance for the coil fit

* Core with the fixed coils, the refitted ones left out
.include homing_first.spice
.subckt core_ports p1 p2 sec gate rf_out band iref vdd vss
xls src vss coil l=0.5n
xlpk vdd pk coil l=2.4n
xcore p1 p2 sec gate src pk rf_out band iref vdd vss lna_core
xwiring p1 p2 sec gate vss lna_core_wiring
xwell xcore.first_ctl vss first_band_well
.ends core_ports

xdut p1 p2 sec gate rf_out band iref vdd 0 core_ports
vdd vdd 0 {vdd}
iref vdd iref 100u

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* Varactor taps
* lna_control does not drive these yet. Ideal bench sources take the place of the rppd
* string taps, and each reaches its varactor through the on-chip rppd of the view.
* The first band's tap follows band_first. C2's tap is one of four levels, a fraction of
* vdd for each setting of band and band_first (today's control is 0.9 and 0.1 for band).
vfirst_tap xdut.xcore.first_tap 0 {(0.1 + 0.8*band_first)*vdd}
vsecond_tap xdut.xcore.second_tap 0 {((1 - band)*(1 - band_first)*tap_b0f0 + band*(1 - band_first)*tap_b1f0
+ + (1 - band)*band_first*tap_b0f1 + band*band_first*tap_b1f1)*vdd}

* Ports held at their 0 V operating point, as the coils and the 50 ohm ports hold them
vp1 p1 0 dc 0 ac 0
vp2 p2 0 dc 0 ac 0
vp3 sec 0 dc 0 ac 0
vp4 gate 0 dc 0 ac 0
vp5 rf_out 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)

* Drive each port in turn on a 5 MHz grid
foreach port vp1 vp2 vp3 vp4 vp5
  alter $port acmag=1
  ac lin 381 0.5e9 2.4e9
  wrdata ports_{$port}.txt i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)
  alter $port acmag=0
end
.endc
.end
