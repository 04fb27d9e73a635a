* homing-band noise figure in every pin state
.include ../circuit/homing_band.spice

* Both pins through their 1 kohm sources
vband band_drive 0 {band*vdd}
rband band_drive band 1k
vband_first band_first_drive 0 {band_first*vdd}
rband_first band_first_drive band_first 1k

.include nf_analysis.inc
.end
