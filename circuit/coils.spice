* Coil and transformer models

* Lossy coil
* Rs and Rp are set so that Q is 10 at both 0.9 GHz and 1.88 GHz to first order.
.subckt coil a b l=1n
.param w_fixed = '2*3.14159265358979*0.9e9'
.param w_second = '2*3.14159265358979*1.88e9'
.param q = 10
Lcore a mid {l}
Rseries mid b {l*w_fixed*w_second/(q*(w_fixed+w_second))}
Rshunt a b {l*(w_fixed+w_second)*q}
.ends coil

* Coupled windings
* A shunt resistor straight across a coupled winding would close a loop through it,
* so an open winding would still load the other one. Each winding is therefore a
* coupled part, an uncoupled fifth that carries the shunt loss, and a series loss.
* The constants make each winding alone show Q 10 at 0.9 and 1.88 GHz and its
* nominal inductance at 0.9 GHz, and the coupled parts keep the mutual inductance
* at k sqrt(l1 l2).
.subckt transformer p1 p2 s1 s2 l1=5.2n l2=6.6n k=0.5
.param coupled = 0.80664309
.param leakage = 0.2
.param shunt_per_henry = 6.10164656e9
.param series_per_henry = 0.36281765e9
Lprimary p1 pa {coupled*l1}
Lprimary_leak pa pb {leakage*l1}
Rprimary_shunt pa pb {shunt_per_henry*l1}
Rprimary_series pb p2 {series_per_henry*l1}
Lsecondary s1 sa {coupled*l2}
Lsecondary_leak sa sb {leakage*l2}
Rsecondary_shunt sa sb {shunt_per_henry*l2}
Rsecondary_series sb s2 {series_per_henry*l2}
Kcouple Lprimary Lsecondary {k/coupled}
.ends transformer
