* Operating point of homing-band
* Prints branch currents, headroom (Vds minus Vdsat) and the varactor tap.

.control
op
let m1_ids_ma = 1e3*@n.xdut.xcore.xstage.xm1.nsg13_lv_nmos[ids]
let m2_ids_ma = 1e3*@n.xdut.xcore.xstage.xm2.nsg13_lv_nmos[ids]
let m3_ids_ma = 1e3*@n.xdut.xcore.xbuffer.xm3.nsg13_lv_nmos[ids]
let idd_total_ma = -1e3*i(vdd)
let m1_headroom_v = v(xdut.xcore.xstage.m1d) - v(xdut.src) - @n.xdut.xcore.xstage.xm1.nsg13_lv_nmos[vdss]
let m2_headroom_v = v(xdut.xcore.drain) - v(xdut.xcore.xstage.m1d) - @n.xdut.xcore.xstage.xm2.nsg13_lv_nmos[vdss]
let m3_headroom_v = v(xdut.xcore.xbuffer.out) - @n.xdut.xcore.xbuffer.xm3.nsg13_lv_nmos[vdss]
let vctl_v = v(xdut.xcore.vctl)
print m1_ids_ma m2_ids_ma m3_ids_ma idd_total_ma
print m1_headroom_v m2_headroom_v m3_headroom_v vctl_v
.endc
