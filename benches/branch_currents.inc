* Branch currents of homing-band
* M1 and M2 come from the off-core coils and M3 from a copy of R_O held at R_O's drop.
* These nets and devices outlive extraction, so the figures hold on the extracted core.
* The copy's geometry must follow R_O in lna_buffer.
brep_top rep_top 0 v=v(vdd)
brep rep_bottom 0 v=v(xdut.xcore.out)
xrep rep_top rep_bottom 0 rppd w=10u l=3.58u b=0

.control
set num_threads=1
op
let m1_ids_ma = 1e3*i(l.xdut.xls.lcore)
let m2_ids_ma = 1e3*i(l.xdut.xlpk.lcore)
let m3_ids_ma = 1e3*i(brep)
let idd_total_ma = -1e3*i(vdd)
print m1_ids_ma m2_ids_ma m3_ids_ma idd_total_ma
.endc
