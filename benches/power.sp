* homing-band supply power
.include ../circuit/homing_band.spice

xdut rf_in rf_out band band_first iref vdd 0 homing_band

* Supply and reference ramp up together from zero
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
iref vdd iref dc 100u pwl(0 0 10n 100u)

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* First-band pin held low, so that every locked row keeps its meaning
vband_first band_first 0 0

* Quiet 50 ohm ports
rport1 rf_in 0 50
rport2 rf_out 0 50

* Branch currents
.include branch_currents.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point for the power script
op
wrdata power_op.txt v(vdd) i(vdd)

* Start-up from zero, averaged after the bias has settled
save v(vdd) i(vdd)
tran 1n 2u 0 2n
wrdata power_tran.txt v(vdd) i(vdd)
.endc
.end
