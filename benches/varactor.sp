* homing-band varactor cells

* Finger size in um, fingers per array, and the bias scheme in C1's place
* Scheme 1 puts one array behind a MIM block, scheme 2 an anti-series pair of arrays around ctl.
.param width=16 length=0.28 fingers=18 cell_fingers=6 scheme=1
.param block_w=75 block_l=75 blocks=1 beside_w=0 beside_l=0 bias_l=7.7 junction=1
.csparam vdd_control={vdd}

* One finger on the RF model
.subckt varactor_bank1 gate well width=16 length=0.28
XVAR well gate well well sg13_lv_pmos w={width*1u} l={length*1u} ng=1 rfmode=1
.ends varactor_bank1

* Binary banks, so that a finger count needs one instance a finger and no m=
.subckt varactor_bank2 gate well width=16 length=0.28
X1 gate well varactor_bank1 width={width} length={length}
X2 gate well varactor_bank1 width={width} length={length}
.ends varactor_bank2

.subckt varactor_bank4 gate well width=16 length=0.28
X1 gate well varactor_bank2 width={width} length={length}
X2 gate well varactor_bank2 width={width} length={length}
.ends varactor_bank4

.subckt varactor_bank8 gate well width=16 length=0.28
X1 gate well varactor_bank4 width={width} length={length}
X2 gate well varactor_bank4 width={width} length={length}
.ends varactor_bank8

.subckt varactor_bank16 gate well width=16 length=0.28
X1 gate well varactor_bank8 width={width} length={length}
X2 gate well varactor_bank8 width={width} length={length}
.ends varactor_bank16

.subckt varactor_bank32 gate well width=16 length=0.28
X1 gate well varactor_bank16 width={width} length={length}
X2 gate well varactor_bank16 width={width} length={length}
.ends varactor_bank32

.subckt varactor_bank64 gate well width=16 length=0.28
X1 gate well varactor_bank32 width={width} length={length}
X2 gate well varactor_bank32 width={width} length={length}
.ends varactor_bank64

* Array of up to 127 fingers, gates on one node and wells on the other
.subckt varactor_array gate well width=16 length=0.28 fingers=1
.if (fingers - 2*floor(fingers/2) > 0.5)
X1 gate well varactor_bank1 width={width} length={length}
.endif
.if (floor(fingers/2) - 2*floor(fingers/4) > 0.5)
X2 gate well varactor_bank2 width={width} length={length}
.endif
.if (floor(fingers/4) - 2*floor(fingers/8) > 0.5)
X4 gate well varactor_bank4 width={width} length={length}
.endif
.if (floor(fingers/8) - 2*floor(fingers/16) > 0.5)
X8 gate well varactor_bank8 width={width} length={length}
.endif
.if (floor(fingers/16) - 2*floor(fingers/32) > 0.5)
X16 gate well varactor_bank16 width={width} length={length}
.endif
.if (floor(fingers/32) - 2*floor(fingers/64) > 0.5)
X32 gate well varactor_bank32 width={width} length={length}
.endif
.if (floor(fingers/64) - 2*floor(fingers/128) > 0.5)
X64 gate well varactor_bank64 width={width} length={length}
.endif
.ends varactor_array

* Ports at 0 V DC, as the primary coil holds p1 and p2
vport1 port1 0 dc 0 ac 1
rport1 port1 p1 50
vport2 port2 0 dc 0 ac 0
rport2 port2 p2 50

* Place of C1
* The array's current is read through vsense, because the fixed MIM shares p1.
vsense p1 gate dc 0
.param block_count={blocks}
.if (scheme == 1)
xarray gate ctl varactor_array width={width} length={length} fingers={fingers}
XCBLOCK1 ctl p2 cap_cmim w={block_w*1u} l={block_l*1u}    ; block up to 75 um square, the MIM.g limit of one device
.if (block_count == 2)
XCBLOCK2 ctl p2 cap_cmim w={block_w*1u} l={block_l*1u}
.endif
.else
xarray gate ctl varactor_array width={width} length={length} fingers={fingers}
xpair p2 ctl varactor_array width={width} length={length} fingers={fingers}
.endif

* Fixed MIM beside the varactor, where the range needs one
.if (beside_w*beside_l > 0)
XCBESIDE p2 p1 cap_cmim w={beside_w*1u} l={beside_l*1u}    ; bottom plate on p1, as C1's
.endif

* String tap behind its bias resistor
* About 2 kohm settles 16 pF on ctl to 1% in 150 ns.
vtap tap 0 dc 0
XRBIAS tap ctl 0 rppd w=1u l={bias_l*1u} b=0    ; 7.7 squares, about 2 kohm at 260 ohm/sq

* Well junction to the substrate
* The kit's isolation-box junction (ddnwpsub) stands in for each drawn cell's n-well, whose
* outline from the generator with its guard ring is (1.94 + nf (L + 0.38)) by (W + 2.1) um.
* A diode of zero area divides its series resistance by zero, so an empty part is left out.
.param well_x={1.94 + cell_fingers*(length + 0.38)} well_y={width + 2.1}
.param wells={scheme*floor(fingers/cell_fingers)}
.param rest={fingers - cell_fingers*floor(fingers/cell_fingers)}
.param rest_x={1.94 + rest*(length + 0.38)}
.csparam full_control={junction*(wells > 0.5)} rest_control={junction*(rest > 0.5)}
.if (junction*wells > 0.5)
XWELL ctl 0 ddnwpsub w={well_y*1u} l={well_x*1u} mf={wells}
.endif
.if (junction*rest > 0.5)
XWELLREST ctl 0 ddnwpsub w={well_y*1u} l={rest_x*1u} mf={scheme}
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) v(ctl) i(vsense)

* Step the tap from 0 to vdd, in percent
foreach level 0 10 30 50 70 90 100
  let volts = $level / 100 * vdd_control
  alter vtap dc = $&volts

  * Record the well junction at this bias
  op
  let well_f = 0
  if full_control > 0.5
    let well_f = well_f + @d.xwell.doutcaparea[cd] + @d.xwell.doutcapcorner[cd]
  end
  if rest_control > 0.5
    let well_f = well_f + @d.xwellrest.doutcaparea[cd] + @d.xwellrest.doutcapcorner[cd]
  end
  let ctl_v = v(ctl)
  wrdata varactor_well_{$level}.txt well_f ctl_v

  * Drive port 1, then port 2, on a 5 MHz grid through both bands
  ac lin 217 0.8e9 1.88e9
  wrdata varactor_fwd_{$level}.txt v(p1) v(p2) v(ctl) i(vsense)
  alter vport1 acmag=0
  alter vport2 acmag=1
  ac lin 217 0.8e9 1.88e9
  wrdata varactor_rev_{$level}.txt v(p1) v(p2) v(ctl)
  alter vport1 acmag=1
  alter vport2 acmag=0
end
.endc
.end
