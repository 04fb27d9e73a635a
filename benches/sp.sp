* homing-band S-parameters
.include ../circuit/homing_band.spice

xdut rf_in rf_out band band_first iref vdd 0 homing_band
vdd vdd 0 {vdd}
iref vdd iref 100u

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* First-band pin held low, so that every locked row keeps its meaning
vband_first band_first 0 0

* Ports
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50
vport2 port2 0 dc 0 ac 0
rport2 port2 rf_out 50

* Branch currents
.include branch_currents.inc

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
