Series R-C varactor testbench

* Ports
Vport1 port1 0 dc 0 ac 1
Rport1 port1 p1 50
Vport2 port2 0 dc 0 ac 0
Rport2 port2 p2 50

* Series R-C from p1 to ctl, stepped per level, with a fixed C beside it
Vsense p1 gate dc 0
Cbeside p1 p2 1p
Rseries gate mid 6
Cseries mid ctl 0.5p

* Block to p2 and a lossy shunt on ctl
Cblock ctl p2 8p
Rshunt ctl 0 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let well_f = 0.25e-12
let ctl_v = 0.12
wrdata varactor_well_10.txt well_f ctl_v
ac lin 217 0.8g 1.88g
wrdata varactor_fwd_10.txt v(p1) v(p2) v(ctl) i(vsense)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 217 0.8g 1.88g
wrdata varactor_rev_10.txt v(p1) v(p2) v(ctl)

* Second level, with a larger C and a smaller R
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
alter rseries 4
alter cseries 1.2p
op
let well_f = 0.2e-12
let ctl_v = 1.08
wrdata varactor_well_90.txt well_f ctl_v
ac lin 217 0.8g 1.88g
wrdata varactor_fwd_90.txt v(p1) v(p2) v(ctl) i(vsense)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 217 0.8g 1.88g
wrdata varactor_rev_90.txt v(p1) v(p2) v(ctl)
.endc
.end
