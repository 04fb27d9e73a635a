* homing-band S-parameters
.include ../circuit/homing_band.spice

xdut rf_in rf_out band iref vdd 0 homing_band
vdd vdd 0 {vdd}
iref vdd iref 100u

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* Ports
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50
vport2 port2 0 dc 0 ac 0
rport2 port2 rf_out 50

* Copy of R_O held at its drop, for M3's current
* Its geometry must follow R_O in lna_buffer.
brep_top rep_top 0 v=v(vdd)
brep rep_bottom 0 v=v(xdut.xcore.out)
xrep rep_top rep_bottom 0 rppd w=10u l=3.58u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Print the branch currents from the off-core coils and the R_O copy
* These nets and devices outlive extraction, so the figures hold on the extracted core.
op
let m1_ids_ma = 1e3*i(l.xdut.xls.lcore)
let m2_ids_ma = 1e3*i(l.xdut.xlpk.lcore)
let m3_ids_ma = 1e3*i(brep)
let idd_total_ma = -1e3*i(vdd)
print m1_ids_ma m2_ids_ma m3_ids_ma idd_total_ma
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
