* homing-band first-band edges
.include ../circuit/homing_band.spice

xdut rf_in rf_out band band_first iref vdd 0 homing_band
vdd vdd 0 dc {vdd}
iref vdd iref dc 100u

* Step every transition that moves vfirst, 5 us apart
* States (band, band_first): 00, then 01, 11, 01, 10, 01 and 00 again. The fourth and fifth
* edges move both pins at once. Each window is more than four times the DC return's time
* constant behind the block (about 1.2 us), so that every node has settled before the next edge.
vband band_drive 0 pwl(0 0 5.5u 0 5.501u {vdd} 10.5u {vdd} 10.501u 0 15.5u 0 15.501u {vdd}
+ 20.5u {vdd} 20.501u 0)
rband band_drive band 1k
vband_first first_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 15.5u {vdd} 15.501u 0 20.5u 0
+ 20.501u {vdd} 25.5u {vdd} 25.501u 0)
rband_first first_drive band_first 1k

* AC-coupled source without tones
* The 100 pF block leaves p1 held only by the core's DC return, as an off-chip block would.
vsource source 0 dc 0
rport1 source block 50
cblock block rf_in 100p
rport2 rf_out 0 50

* Inner node probes
eg1 g1 0 xdut.xcore.g1 0 1
evfirst vfirst 0 xdut.xcore.vfirst 0 1
evctl vctl 0 xdut.xcore.vctl 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(band) v(band_first) v(rf_in) v(g1) v(vfirst) v(vctl)

* Cap the step at 5 ns, well inside g1's 38 ns time constant
tran 1n 30.5u 0 5n
wrdata edge.txt v(band) v(band_first) v(rf_in) v(g1) v(vfirst) v(vctl)
.endc
.end
