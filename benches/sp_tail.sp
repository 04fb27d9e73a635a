* homing-band input match on the DC return's tail
.include ../circuit/homing_band.spice

xdut rf_in rf_out band band_first iref vdd 0 homing_band
vdd vdd 0 {vdd}
iref vdd iref 100u

* Pins through their 1 kohm sources, switched between the supply and ground below
eband band_drive 0 vdd 0 0
rband band_drive band 1k
eband_first first_drive 0 vdd 0 0
rband_first first_drive band_first 1k

* Ports
* Port 1's DC level holds rf_in where the DC return's tail leaves it after an edge behind
* an off-chip block. The 10 kohm return takes 0.5% of it across the port's 50 ohm.
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50
rport2 rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in)

* Sweep each decoded state settled and on either sign of the tail, over a 2 MHz grid
* Files are named by state (band, band_first) and rf_in's level in volts.
foreach tail 0 -0.13 0.13
  alter vport1 dc = $tail
  ac lin 901 0.6e9 2.4e9
  wrdata sp_tail_00_{$tail}.txt v(rf_in)
end
alter eband gain = 1
foreach tail 0 -0.13 0.13
  alter vport1 dc = $tail
  ac lin 901 0.6e9 2.4e9
  wrdata sp_tail_10_{$tail}.txt v(rf_in)
end
alter eband gain = 0
alter eband_first gain = 1
foreach tail 0 -0.13 0.13
  alter vport1 dc = $tail
  ac lin 901 0.6e9 2.4e9
  wrdata sp_tail_01_{$tail}.txt v(rf_in)
end
.endc
.end
