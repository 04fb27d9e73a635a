RC stand-in for the first-band edges

* Pins stepped 2 us apart through the six transitions of the edge bench
vband band 0 pwl(0 0 2.5u 0 2.501u 1.2 4.5u 1.2 4.501u 0 6.5u 0 6.501u 1.2 8.5u 1.2 8.501u 0)
vband_first band_first 0 pwl(0 0 0.5u 0 0.501u 1.2 6.5u 1.2 6.501u 0 8.5u 0 8.501u 1.2
+ 10.5u 1.2 10.501u 0)

* Decode to vfirst through 100 ns and to vctl through 20 ns
bdrive drive 0 v = (v(band) < 0.6 && v(band_first) > 0.6) ? 1.2 : 0
rfirst drive vfirst 10k
cfirst vfirst 0 10p
btap tap 0 v = v(band) > 0.6 ? 0.12 : 1.08
rtap tap vctl 1k
cvctl vctl 0 20p

* Kick p1 by 60 mV with a 100 ns decay and g1 by a fifth of that
ekick kick 0 drive 0 0.05
ckick kick rf_in 10p
rreturn rf_in 0 10k
vbias bias 0 0.48
eg1 g1 bias rf_in 0 0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 12.5u 0 2n
wrdata edge.txt v(band) v(band_first) v(rf_in) v(g1) v(vfirst) v(vctl)
.endc
.end
