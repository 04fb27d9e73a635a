3 dB pi pad noise testbench

* Noiseless source and load
Vsource drive 0 dc 0 ac 1
Rsource drive rf_in 50 noisy=0
Rload rf_out 0 50 noisy=0

* Pad matched to 50 ohm
Rshunt1 rf_in 0 292.40217964
Rseries rf_in rf_out 17.614794006
Rshunt2 rf_out 0 292.40217964

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_out) vsource lin 241 0.8g 2g
setplot noise1
wrdata nf_noise.txt onoise_spectrum
ac lin 241 0.8g 2g
wrdata nf_gain.txt v(rf_out)
.endc
.end
