Coil and transformer Q testbench

.include ../../circuit/coils.spice

* Lone coils
Icoil1 0 coil1 dc 0 ac 1
Xcoil1 coil1 0 coil l=0.7n
Icoil2 0 coil2 dc 0 ac 1
Xcoil2 coil2 0 coil l=2n
Icoil3 0 coil3 dc 0 ac 1
Xcoil3 coil3 0 coil l=9.2n

* Transformer windings, the other winding open
Iprimary 0 primary dc 0 ac 1
Xprimary primary 0 open_secondary 0 transformer
Isecondary 0 secondary dc 0 ac 1
Xsecondary open_primary 0 secondary 0 transformer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 197 0.9g 1.88g
wrdata coils_q.txt v(coil1) v(coil2) v(coil3) v(primary) v(secondary)
.endc
.end
