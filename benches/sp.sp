* homing-band S-parameters
.include ../circuit/homing_band.spice

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* First-band pin held low, so that every locked row keeps its meaning
vband_first band_first 0 0

.include sp_analysis.inc
.end
