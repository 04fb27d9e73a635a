* homing-band S-parameter analysis
xdut rf_in rf_out band band_first iref vdd 0 homing_band
vdd vdd 0 {vdd}
iref vdd iref 100u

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

* Keep the control nodes' operating point
op
wrdata control_op.txt v(vdd) v(xdut.xcore.vctl) v(xdut.xcore.vfirst)
save v(rf_in) v(rf_out)

* Drive port 1, then port 2, over a 5 MHz grid
ac lin 1981 0.1e9 10e9
wrdata sp_fwd.txt v(rf_in) v(rf_out)
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 1981 0.1e9 10e9
wrdata sp_rev.txt v(rf_in) v(rf_out)
.endc
