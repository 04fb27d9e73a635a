3 dB pi pad S-parameter testbench

* Ports
Vport1 drive1 0 dc 0 ac 1
Rport1 drive1 rf_in 50
Vport2 drive2 0 dc 0 ac 0
Rport2 drive2 rf_out 50

* Pad matched to 50 ohm
Rshunt1 rf_in 0 292.40217964
Rseries rf_in rf_out 17.614794006
Rshunt2 rf_out 0 292.40217964

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1981 0.1g 10g
wrdata sp_fwd.txt v(rf_in) v(rf_out)

* Move the drive to port 2
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 1981 0.1g 10g
wrdata sp_rev.txt v(rf_in) v(rf_out)
.endc
.end
