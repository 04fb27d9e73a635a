# Design notes

Each entry is a failure met while designing homing-band, with its cause and its fix, in the order they were met, so a later entry can replace an earlier fix. Figures name the run that made them. "Own sweep" means a hand-run ngspice deck outside CI at the corners of the locked configuration, with the same kit sections and options as `signoff run`.

## Input network and match

**S11 at 1.575 GHz read 12 dB too high in an early sweep.** A `meas ... at=1.575e9` on a three-point AC sweep interpolated between 0.9 and 1.39 GHz. Every AC sweep in the benches now runs on a 5 MHz grid that holds 0.9, 1.575 and 1.88 GHz exactly, and the scripts fail when a band centre is off the grid.

**The fixed-band match fell to -8.5 dB at ss_hot and -8.1 dB at ss_cold.** With C1 at 3.24 pF and Lg at 9.2 nH the match was centred at tt, but cmim wcs raises C1, C2, C_in and C_ex together by 10% and pulls the fixed band down. C1 was reduced to 2.59 pF, Lg set to 8.3 nH, Ls to 0.9 nH and C_pad to 0.66 pF, which centres the match between the cmim extremes. The worst S11 at a band centre then became -11.4 dB, at ss_cold with the pin low (own sweep of the transistor LNA, five corners, both pin settings).

**A transformer winding showed Q of 9.24 at 0.9 GHz and 8.55 at 1.88 GHz.** The first model put the shunt loss straight across each coupled winding, so an open winding still carried an induced current through its own shunt resistor and loaded the other winding. Each winding is now a coupled part, an uncoupled fifth that carries the shunt loss, and a series loss, with constants solved so that each winding alone shows Q 10 at both frequencies and its nominal inductance at 0.9 GHz (`tests/test_coils.py`).

## Bias

**The gate bias was 19% low 200 ns after the supply ramp.** C_in's far side reaches ground at DC through Lg, the primary and the source, so R_b charges about 21.4 pF, not 1.4 pF, and the time constant is about 107 ns. The first tone window was moved to 0.9 us and the power average to 1.5 us, and the power script fails unless the averaged current agrees with the operating point within 1%. The gate was within 0.3% of its final value from 750 ns on (hand run of the concurrent deck at tt).

**M1's mirror gave 5.11 mA, 7% low.** The reference device at 1:55 by width had 6.4 um fingers, which do not behave like M1's 5 um ones. The widths of XMB1, XMB2 and XMC2 were fitted in simulation.

**The PMOS that feeds the cascode replica lost 20% of its current at ss_cold.** vcas reaches 0.97 V on a 1.08 V supply, leaving 0.11 V across it. It was made wide and long (400/1 um) so it stays in saturation there.

**Cascoding the replica's copy device allowed a zero-current state.** A start-up circuit would then be needed, so the copy device is left uncascoded. Cascoding it from the M3 replica node instead put it in triode at ss_cold, and that was dropped too.

**A narrow copy device moved M1's Vds out of its window.** A single 2.3 um finger varied 22% over corners. One 6 um finger of XMB1 is used instead, with XMC2 and XRC resized.

**The M3 replica loop left M3 8% low at ss_cold.** The loop's PMOS pair was in moderate inversion, with 0.086 V across XMPA. Wider, longer PMOS devices (100/0.5 um) in their own wells cut the error to under 11 mV, and M3 to 3.3% low.

**The Vds window of M1 is narrow.** M1 needs at least 0.283 V at ss_cold and M2 allows at most 0.355 V at ff_hot_low, while the replica current spreads about 25% between those corners. XRC was trimmed to 4.56 kohm, which leaves M1 0.153 V and M2 0.150 V above Vdsat against the 0.15 V budget (bias test deck with a stage copy, five corners). A wider margin needs a vcas source with more headroom, which is left for the corner closure.

**M2 had only 0.128 V above Vdsat at ff_hot_low in the whole LNA.** R_L at 2.2 um (64 ohm) dropped more than the stage copy of the bias deck had assumed. R_L is now 2.0 um (59 ohm), which gives M2 0.158 V there and M1 0.152 V at ss_cold (sp bench, `signoff sim` at those corners), for about 0.4 dB less S21 in the second band. M1 has only 0.12 V at ss_hot, a corner that has no headroom budget.

**The M3 bias loop needs a stability run.** The loop was broken at XMR3's gate with a 1 kH feed and a 1 F injection, and its gain was run at the five corners (own sweep): about 31 dB at DC, unity between 2.8 and 8 MHz, and 101 to 107 degrees of phase margin.

## Buffer

**Buffer gain was 1.15 with M3 at 175 um.** M3 was widened to 210 um (XMR3 to 6 um), for a gain of 1.22 from g3 into 50 ohm and S22 near -11 dB at tt.

## Varactor and control

**The varactor's Q read about 10^4.** With `rfmode=0` the kit's model has no gate or well resistance. The tank uses `rfmode=1`, which also puts the varactor on the NQS model.

**One wide varactor had Q of 24.** The RF model adds its well and bulk resistance once per instance, so Q falls roughly as 1/ng. The varactor became 16 repeated cells of four 4 um fingers, with Q near 33 at 1.88 GHz.

**At L 0.13 um the varactor could not reach 0.98 pF.** Its Cmin/Cmax ratio there is 0.70. At 0.28 um it is 0.41.

**The in-circuit swing was only 0.43 pF.** It had been sized with vctl on an ideal source, which shorted C_byp. The cell count went from 14 to 16 and C_byp was resized for the 8 times rule.

**Taps at 0.15 and 0.85 vdd were off the flat ends.** At ff, 85 C the varactor leaves its depletion floor near 0.09 V, and the 0.1275 R tap resistance also made 1% settling too slow. The taps moved to 0.1 and 0.9 vdd.

**vctl settled in 146.7 ns at ss_cold against 150 ns.** Doubling the switch widths brought it to 139.3 ns (control and tank test deck, five corners).

## Refit on the RF device model

M1, M2 and M3 had been simulated on `rfmode=0`, which has no gate resistance, substrate network or NQS. They now use `rfmode=1`, written as one ng=1 instance for each drawn finger (M1 28 fingers of 25 um, M2 14 of 25 um, M3 7 of 30 um), so that the model's 40 ohm gate resistance offset is divided by the finger count as in the extracted device. The varactor is 18 ng=1 fingers of 16 um, so the circuit has 67 RF instances.

| Figure at tt, pin low | Landed (`rfmode=0`) | RF model, before the refit | RF model, refitted |
|---|---|---|---|
| S21 at 0.9 GHz | 18.5 dB | 18.17 dB | 20.14 dB |
| S21 at 1.575 GHz | 14.3 dB | 13.88 dB | 15.14 dB |
| NF at 0.9 GHz | 2.15 dB | 2.37 dB | 2.32 dB |
| NF at 1.575 GHz | 3.29 dB | 3.66 dB | 3.72 dB |

The landed column is the README's earlier `signoff run`. The middle column is a hand run of the sp and nf decks with the mirrors corrected for the new fingers. The last column is `signoff sim` of sp at tt for S21 and a hand run of the nf deck for NF. The refit moved L1, L2 and k from 5.2 nH, 6.6 nH and 0.5 to 5.83 nH, 11.3 nH and 0.618, Lg from 8.3 to 10.4 nH, Ls from 0.9 to 0.57 nH, C1 from 2.59 to 1.79 pF, C_ex from 0.87 to 0.16 pF and C_in from 20 to 9.95 pF, and removed C_pad.

**The mirrors gave M1 8.9 mA and M3 5.0 mA on the wide fingers.** At L 0.13 um a 25 um finger carries about 1.6 times the current density of a 6 um finger at the same bias, so the old 6 um reference fingers set a ratio near 1:93. Every reference now uses its own device's finger width (25 um for M1 and M2, 30 um for M3).

**M2 had only 0.107 V above Vdsat at ff_hot_low.** M2's margin is vdd less the R_L drop less vcas, almost independent of M2's size, and M1 had no headroom to spare at ss_cold. R_L went from 59 to 51 ohm.

**The second match moved only half as far as the band spacing.** C_pad was 43% of C2's largest value and k was 0.5. The varactor now carries all of C2 (1.2 pF at the 0.9 vdd tap, 0.52 pF at the 0.1 vdd tap), and L2 and k were refitted. The S11 minimum now sits at 1.585 GHz (pin low) and 1.885 GHz (pin high) at tt, `signoff sim` of sp.

**The pin-high minimum had no room for extraction.** With 100 fF more on sec, p1 and p2 it fell 5.3% low at ss_cold, because the pin-high setting uses the varactor's small capacitance. The fit aims 0.5% high at tt, which leaves -4.8% at ss_cold with the extra 100 fF (hand runs of the sp deck).

**The varactor's Q falls with fewer, wider fingers.** Each instance carries about 85 ohm of gate, well and bulk resistance in the RF model, so Q at the high-capacitance setting is roughly the finger count. 18 fingers of 16 um give Q near 14 at the 0.9 vdd tap and 30 at the 0.1 vdd tap. 24 fingers would have improved NF at ss_hot by only about 0.1 dB for six more RF instances.

**C_in's bottom plate loaded g1.** C_in is now 9.95 pF with its bottom plate on gate, ahead of the gate coil's end, so g1 carries only the top plate. C1's bottom plate is on p1, where the 50 ohm port swamps it.

## Bias refit and matching

**M3's current spread 8.9% over mismatch.** The loop's sensing pair was 0.6 by 0.13 um and M3's reference one 6 um finger. At L 0.13 um the kit's length mismatch, drawn once per instance, moves a 25 um finger's current by about 3.8%, so only repeated fingers average it out. The reference input and its copies are now long-channel devices (40 by 8 um), the M1 reference is four 25 um fingers at 1:7 fed 786 uA by a wide PMOS mirror, and M3's reference is one 30 um finger at 1:7 with five parallel copies of XRW as its load. Over 30 fixed-seed samples at tt the one-sigma spread was 2.25% for M1 and 2.80% for M3 on the schematic, and 2.16% and 2.64% at ss_hot. With the faster sensing pair below, on the extracted core, it is 2.17% for M1 and 2.87% for M3 at tt (`signoff sim sp --corner tt --samples 30`).

**A 5 by 5 um reference diode pushed its copy into triode at ss_hot.** Its Vgs of 0.96 V left M1 10% low. It is now 40 by 8 um, with Vgs between 0.45 and 0.57 V.

**A vcas shift from rppd alone moved against the corner pairing.** An NMOS in triode as the shift grew too much at the hot corners and left M2 0.02 V above Vdsat at ff_hot_low. M1's Vds is now half transistor (XMC2's Vgs over M2's) and half rppd (XRC, 0.83 kohm).

**XMB2 enters triode at ff_hot_low.** The reference gate is only 0.39 V there, which costs about 2.8% of M1's ratio. That is inside the corner spread of M1's current (-4.8% to +5.4% of 5.5 mA) and was accepted.

**Supply power rose to 13.2 mW at tt.** The matched references draw about 1 mA more than before. That meets the specification's 14 mW but not the 12.5 mW budget of the plan.

**R_b trades start-up against NF.** C_in of 9.95 pF leaves about 11.5 pF on the gate node. R_b of 3.3 kohm gives 7 R_b C of 266 ns and raises NF at 0.9 GHz by 0.11 dB at ss_hot against 5 kohm (3.0 kohm would cost 0.15 dB).

**The replica loop is stable with wide margins.** The loop bench gives 102.5 to 105.2 degrees of phase margin at the five corners, with unity gain between 3.5 and 10.5 MHz. The phase never reaches -180 degrees below 100 GHz, so the printed gain margin is the margin at the top of the sweep, a lower bound.

**The fixed-band gain fell 3 dB between the two tone windows.** In a run with the band input tied off, so that nothing switched, the gain at 0.9 GHz read 23.6 dB at 0.3 us and 20.6 dB at 0.72 us. The M3 replica loop overshoots at start-up (mirror3 reaches 0.60 V) and only the 5 uA of XMT2 pulled it back through about 10 pF at mirror3 and g3, so M3's gate settled near 0.8 us. The 0.9 us window start of the earlier run had hidden it. The sensing pair now runs at 20 uA (XMT1 and XMT2 8 by 8 um), with XMW and XRW resized so that M3 stays at 3.55 mA, and g3 is within 1.2 mV of its final value at 0.4 us (hand transient of the concurrent deck with the tones off, tt). The phase margin fell from 105 to 88.7 degrees at tt, with unity gain at 28 MHz (`signoff sim loop`).

## Layout

These traps were met while drawing lna_core in Magic from the kit's generators.

**gencell failed with "Box tool must be present" under -dnull.** `box position` does not make a box there. The script sets `box values` before each gencell.

**findlabel never fails on a missing label.** The script sets a sentinel box first and compares.

**Via1 on the guard ring broke V1.c.** The ring's Metal1 is only 0.16 um wide. The whole side that takes vias is widened to 0.3 um, because a short widened piece left M1.b notches at its corners.

**Long devices broke M2.b, and 0.6 um devices M2.d.** At L 0.5 and 1 um the full-length drain and source Metal2 reaches the gate pads, so those vias are shortened. On 0.6 um fingers the drain and source Metal2 is under 0.144 um2, so the outer strips are widened.

**A Metal3 riser beside the ring tie broke M3.e, and a wide Via4 broke M4.b.** The riser is offset 0.1 um outward, and each Via4 stays inside its track's width.

**A split MIM came out 1% small in LVS.** Tcl's integer division gave 38 um in place of 38.5 um. The split divides as a double.

**The control block was placed under C_c, and DRC and LVS still passed.** The layers did not interact, so no check caught it. The control now sits above the buffer.

**A reversed vertical wire left vctl open.** When the ends came in the other order the Metal5 wire fell short at both. Every wire now orders its ends.

**Full-length source and drain combs coupled 305 fF from src to m1d.** The drain vias now sit at one end of each finger and the source vias at the other, which gave 111 fF.

The drawn core is 105,551 um2 and lna_core.wiring_fF is 2310 fF (`signoff run signoff/lna_core.toml`). The extracted netlist that signoff writes carries `rfmode=1` on 70 fingers: M1's 28, M2's 14, M3's 7, the varactor's 18, and three bias fingers on vcas (below). The MIMs keep their drawn values, with the larger ones split into parts under the deck's 5625 um2. The nets with the most capacitance are below, each the sum of its couplings to every other net and to the substrate.

| Net | fF | Net | fF |
|---|---|---|---|
| vss | 1185 | vctl | 146 |
| vdd | 543 | drain | 138 |
| xbias_pgate | 335 | src | 138 (111 of it to m1d) |
| xbias_ref1 | 261 | rf_out | 99 |
| iref | 203 | out | 79 |
| m1d | 198 | g1 | 76 |
| vcas | 191 | gate | 74 (C_in's bottom plate) |
| xbias_mirror3 | 156 | sec | 41 (33 of it to vctl) |

p1 carries 20 fF and p2 13 fF. The RF nets stayed within the room that the match was fitted with, so the coil refit below was needed only for the transistors' gate capacitance.

## Extracted core

**On the extracted core the match moved 11 to 13% up.** At tt the second-band S11 minima read 1.785 and 2.08 GHz, and S11 at 0.9 GHz -8.65 dB (pin low) and -6.84 dB (pin high), -5.89 dB at ff_hot_low (`signoff sim sp` on the extracted core). signoff writes `pre_layout=0` on every extracted MOS, and in the kit's parameter file that lowers dlq, lov and cfrw, so the varactor and M1 lose gate capacitance that the schematic's `pre_layout=1` estimate had carried. The drawn wiring is not the cause, because the same netlist with `pre_layout=1` put the minima on 1.580 and 1.880 GHz. The off-core coils were refitted on the extracted core, with no change to the core: L1 from 5.83 to 7.22 nH, L2 from 11.3 to 14.2 nH, k from 0.618 to 0.555, Lg from 10.4 to 12.6 nH and Ls from 0.57 to 0.55 nH. The fit used the extracted core's Y matrix at each corner and pin setting with the coil models added in numpy, and every figure was then taken from `signoff sim`.

**The refit cost up to 1 dB of NF at 0.9 GHz.** With the pin low, NF at 0.9 GHz rose from 2.17 to 2.89 dB at tt and from 2.69 to 3.65 dB at ss_hot, most likely through the larger Lg. Fits that held Lg at 10.4 nH could not centre the pin-high match (3.5% high at tt). A larger C_ex would restore the gate capacitance and let Lg come down, but that was not tried. The schematic now sits below the bands (minima at 1.425 and 1.745 GHz, S11 at 0.9 GHz -7.87 dB with the pin low, at tt), which is expected, because the rows hold on the extracted core.

**The sp run failed at its operating point on the extracted core.** The bench held its copy of R_O at `xdut.xcore.xbuffer.out`, which extraction names `xbuffer_out`, so ngspice made a floating node. m1d and out are now nets of lna_core itself (ports of lna_stage and lna_buffer), labelled in the layout under those names, so every probe reads the same on both netlists.

**The loop bench found no replica loop in the extracted netlist.** Magic writes some fingers with drain and source exchanged (XMR3 came out as `vss mirror3 zrep vss`). The netlist reader now tries both readings of each MOS, and the bias figures take magnitudes, because the model reports each finger in its own orientation.

**signoff marks three bias devices as RF devices.** XMB2's two fingers and XMC2 carry `rfmode=1` in the extracted netlist, although the schematic has none, because they share vcas with M2. At DC and at vcas, which is an AC ground, that changes nothing measurable, and it adds three RF instances to the 67 of the schematic.

## Crossings

The record below is of the core drawn before the sign-off view changed (pre_layout=0, capacitance only), and is superseded by the crossings of the redrawn core under "Sign-off view and RF layout". `make crossings` runs sp, nf and loop on the extracted core at thirteen crossings of the specification's ranges that the five locked corners leave out (`crossings/crossings.toml`: slow and cold with low rppd, low cmim or high supply, slow and hot and fast and hot at low supply with the passives both ways, fast and cold with high cmim or low supply, and sf and fs at both temperature ends). Each figure is the worse of the two pin settings. Every binding row of the specification holds at every crossing, so no case was added as a row. The stretch row for NF at 0.9 GHz (3.5 dB, stated at tt) reads 3.60 to 3.72 dB at ff_hot_low_cwcs, sf_hot and fs_hot, which is expected away from tt.

| Crossing | S21 0.9 GHz (dB) | S21 second (dB) | Worst S11 at a centre (dB) | Worst match offset (%) | NF 0.9 GHz (dB) | NF second (dB) | Least K | Least headroom (V) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rbcs | 21.21 | 17.54 | -12.88 | -2.39 | 2.67 | 2.96 | 119 | 0.181 (M1) | 88.7 |
| ss_cold_cbcs | 23.76 | 18.61 | -14.12 | +2.93 | 2.10 | 3.10 | 109 | 0.198 (M1) | 83.0 |
| ss_cold_high | 23.56 | 19.56 | -12.93 | -2.39 | 2.54 | 2.82 | 110 | 0.240 (M1) | 82.9 |
| ss_hot_rwcs | 21.21 | 17.17 | -16.09 | -1.60 | 3.49 | 3.93 | 117 | 0.187 (M1) | 91.0 |
| ss_hot_cbcs | 20.00 | 15.23 | -11.16 | +3.46 | 3.09 | 4.40 | 126 | 0.171 (M1) | 94.5 |
| ff_hot_low_rbcs | 19.89 | 15.06 | -12.68 | +2.39 | 3.15 | 4.48 | 116 | 0.169 (M1) | 94.0 |
| ff_hot_low_cwcs | 20.94 | 16.92 | -13.56 | -2.66 | 3.60 | 4.06 | 104 | 0.192 (M1) | 89.8 |
| ff_cold_cwcs | 22.99 | 19.04 | -11.15 | -3.19 | 2.64 | 2.96 | 104 | 0.236 (M1) | 82.7 |
| ff_cold_low | 23.40 | 18.19 | -14.93 | +1.86 | 2.16 | 3.19 | 101 | 0.208 (M1) | 82.0 |
| sf_hot | 19.21 | 15.49 | -14.74 | -2.13 | 3.72 | 4.18 | 125 | 0.172 (M1) | 95.5 |
| fs_hot | 19.10 | 15.40 | -14.92 | -2.13 | 3.68 | 4.14 | 122 | 0.169 (M1) | 95.7 |
| sf_cold | 23.59 | 18.41 | -14.63 | +2.39 | 2.14 | 3.16 | 106 | 0.202 (M1) | 82.5 |
| fs_cold | 23.36 | 18.18 | -15.42 | +2.39 | 2.13 | 3.15 | 104 | 0.205 (M1) | 82.6 |


## Benches and scripts

**A concurrent run whose band pin did nothing still passed.** The tone figure judged each second-band tone only in its own pin setting, and a tone keeps most of its gain and a fair match out of its setting. The figure now also needs each second-band tone's S11 to be 3 dB better in its own setting than in the other. With the band input tied off in a scratch copy of the schematic, the tone margin reads -3.09 dB at tt, where the working circuit reads 8.14 dB (`signoff sim concurrent`, both on the schematic before the extracted refit).

**The concurrent run had to fit 10 minutes of CPU on the extracted core.** It now runs to 1.04 us with 200 ns windows at 0.42 and 0.84 us, each a whole number of cycles of every tone, and took 8.3 minutes of CPU at tt on the extracted core with 70 RF instances (`signoff sim concurrent --corner tt`).

**The first CI run stopped every concurrent run at its 10-minute time-out.** In `make test` the same runs had taken 493 to 503 s, but on a fresh clone, with the five corners sharing 8 cores, they ran past 10 minutes of wall time, and function_typical, function_corners and the dead_pin fault had no value. A larger step cap barely helps, because the simulator's own error control sets the step: four parallel runs at tt and ss_cold took 7.7 to 8.3 minutes of CPU with caps of 12.5 and 14 ps, and the tone figures moved by up to 0.18 dB. The cap stays at 10 ps, and the bench's time-out is now 20 minutes of wall time. The CPU time of a run is still under the 10 minutes that the run is budgeted.

**The nf bench ran no noise analysis.** A `save v(rf_out)` ahead of `noise` left ngspice with nothing to save for it ("no data saved for Noise analysis"). The bench now runs `noise` first and saves the AC node after it.

**The concurrent bench took 390 s of CPU at tt, against a plan budget of 180 s.** Sixteen varactor cells on the NQS model and about forty PSP instances cost about 1 ms a time step, and the 5 ps step cap forced 300,000 steps. The cap is now 10 ps, 53 points a cycle at 1.88 GHz, which moved the tone gains by under 0.05 dB and halved the run (202 s at tt, hand run of the bench deck). The run is still about 10% over the plan budget. CI still fits in its time, because the five corner runs go in parallel.

**The tones test took 30 s for nine cases.** Loading scipy's cubic spline in every script call and slow text parsing were the cause. The script now resamples with `np.interp` and parses with a fast path that falls back to a line-by-line scan only to name a fault.

**The concurrent run spent 0.42 us of its 1.04 us waiting for start-up.** The supply ramp from zero left the M3 replica loop in its start-up tail until about 0.4 us, and the first window at 0.42 us still saw it, with gains about 0.01 dB above their settled values. The run now starts from the operating point with the supply, the reference and the band pin at their initial values, and the power bench alone shows start-up at every corner. The tones ring up in the coils within 5 ns, and vctl is within 0.53% of its step 150 ns after the pin edge at ss_cold and 0.14% at tt (scratch copies of the deck that also saved vctl, at tt, ss_hot and ss_cold). The windows therefore start at 0.02 and 0.37 us, the pin rises at 0.22 us and the run ends at 0.57 us. At tt every figure moved by 0.011 dB or less, the tone margin from 7.54 to 7.53 dB, and the run took 5.5 minutes of CPU against 8.8 (`signoff sim signoff/homing_band.toml concurrent --corner tt`, old and new bench).

**The gate-bias print read the tones rather than the bias.** g1 carries about 6 mV rms of the three tones, and the script compared one sample at the first window's start with the run's last sample, so it read 1.58% at tt and 1.75% at ss_hot on a gate that had settled. It now compares the mean of g1 over the first window with its mean over the run's last 200 ns, and the same two runs read 0.0024% and 0.0026% (`python3 -m rfmeasure.tones` on the old bench's runs).

## Model

**The model's S21 was 0.8 dB low across the band, growing to 4.8 dB at 2.2 GHz, while its S11 matched a netlist of ideal elements with the same values.** OpenVAF compiled the drain's capacitance to vss, `I(drain, vss) <+ ddt(cd * V(drain, vss))`, into nothing: 10 pF there moved no node voltage. Written to vdd, which is the same node at RF, the capacitance takes effect, and the model then equals the ideal netlist within 1e-8. `tests/test_model.py` now runs the compiled model against that netlist (`tests/cases/model_twin.cir`) in both pin settings, so that a contribution lost in compilation fails a test. The cause inside OpenVAF was not found.

**Each transformer winding first lost its shunt loss in the model.** A voltage contribution (the leakage inductance) and a current contribution (its shunt resistor) on one pair of nodes make one branch, and the resistor did not act. The leakage and its shunt are now two named branches between the same nodes.

**The first fit left the model 0.79 dB from the transistors in the second band, and the match at 1.88 GHz at -18 dB against -40 dB.** M1 was fitted with src grounded, so the whole of the admittance at g1 (Cgs, C_ex, the Miller part of Cgd and g1's wiring to vss) sat between the gate and src, and all of it saw the degeneration. M1 is now fitted from two drives, at the gate and at src, which splits the gate capacitance into 0.94 pF to src and 0.25 pF to ground and adds src's own 0.3 pF. The error fell to 0.24 dB (`signoff sim signoff/homing_band.toml model --corner tt`).

**A tenfold slip in C1 does not move the fixed band.** With C1 at 0.18 pF the model's S21 at 0.9 GHz is 22.5 dB, and with 17.9 pF 20.2 dB, against 21.9 dB as designed (model card of the tt run above, C1 changed by hand). C1 and L1 form a trap between the bands near 1.2 GHz, where S21 falls to 10 dB, while the gate loop sets the fixed band. A C1 of 3.6 to 3.9 pF moves the trap onto 0.9 GHz. The planted fault `c1_model` is therefore C1 sized for two MIMs in series but drawn as one, which doubles it to 3.58 pF. The transistors then give 7.33 dB at 0.9 GHz with the pin low and the model 7.82 dB, and `make check-model` fails on the model's figure.

**The model's two-tone run expanded by 4 dB at -20 dBm a tone.** The model's polynomial terms have no limit, and at -20 dBm the output swing would exceed the supply of the transistor LNA. The run now drives -40 and -30 dBm a tone, where the fundamental rises 1.02 dB/dB and the third-order products 2.90 dB/dB.

**IIP3 at 0.9 GHz misses the stretch goal of -10 dBm.** With M1's third-order term alone the model read -0.42 dBm. M3 sees the signal after the gain of the input network and of M1, so its third-order term, added from a sweep of its gate with its drain held, sets the intercept at -13.1 dBm (`signoff sim signoff/homing_band.toml model --corner tt`). The row is a stretch row and gates nothing.

**The fit failed at ss_cold and ff_cold with a negative drain conductance (-45 and -37 uS).** The model gives the buffer's gate feed its design value of 5 kohm, and the fitted conductance of the drain is what is left after that feed. At the cold corners the drawn feed, an rppd at wcs to a bypassed node, loads the drain less than 5 kohm would. A feed of 1 Mohm in the model removed the sign problem but left g3's DC point to settle for 5 us, longer than the two-tone run, and the third-order products rose only 2.58 dB/dB at ff_cold. The feed keeps 5 kohm, gd may be a little negative, and the fit fails only when the drain's whole conductance to ground is negative. The model is then within 0.20 to 0.24 dB of the transistors in the second band at every corner, and its IIP3 lies between -14.8 dBm (ss_cold) and -12.7 dBm (ff_cold) (`signoff sim signoff/homing_band.toml model` at the five corners).

## Sign-off view and RF layout

**The released view left out the gate-to-contact capacitance and every wiring resistance.** signoff simulates each extracted MOS with `pre_layout=0`, which expects the extraction to hold the capacitance between gate and contacts, and Magic extracts none inside a device. The capacitance-only extraction also holds no series resistance, while the core drawn for that release fed M1's gate and source, the varactor and both supplies through single via cuts. `make extract` now builds two views of lna_core from the GDS with `pre_layout=1` on every MOS: the capacitance view (`layout/extract_c.toml`), which `signoff/homing_band.toml` names through the cell's extracted key, and the rc view (`layout/extract_rc.toml`), which `signoff/lna_core.toml` names. The landed layout and coils gave the figures below on the three views. The released column is `signoff sim build/x/released.toml sp nf --corner tt,ss_hot --samples 0`, where `build/x/released.toml` is `signoff/homing_band.toml` of the release (no extracted key), the capacitance column `signoff sim signoff/homing_band.toml sp nf --corner tt,ss_hot --samples 0` and the rc column `signoff sim signoff/lna_core.toml sp nf --corner tt,ss_hot --samples 0`, both on the views that `make extract` built from the landed GDS. These figures are superseded by the redrawn core below.

| View | Corner | Pin | S21 0.9 GHz (dB) | S21 second (dB) | S11 0.9 GHz (dB) | S11 second (dB) | NF 0.9 GHz (dB) | NF second (dB) | Second-band S11 minimum (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| released | tt | low | 21.69 | 17.18 | -19.14 | -16.62 | 2.89 | 3.69 | 1.575 |
| released | tt | high | 22.18 | 17.41 | -16.64 | -40.10 | 2.42 | 2.89 | 1.885 |
| released | ss_hot | low | 19.39 | 15.68 | -15.88 | -18.17 | 3.65 | 4.08 | 1.590 |
| released | ss_hot | high | 20.07 | 15.85 | -18.66 | -23.21 | 3.04 | 3.33 | 1.850 |
| capacitance | tt | low | 17.37 | 13.05 | -6.18 | -7.74 | 3.76 | 4.98 | 1.395 |
| capacitance | tt | high | 19.43 | 13.57 | -10.56 | -8.22 | 2.68 | 4.02 | 1.700 |
| capacitance | ss_hot | low | 14.90 | 11.68 | -5.56 | -8.58 | 4.78 | 5.57 | 1.410 |
| capacitance | ss_hot | high | 17.24 | 12.12 | -9.59 | -7.57 | 3.40 | 4.61 | 1.680 |
| rc | tt | low | 6.52 | -3.16 | -12.28 | -6.20 | 6.34 | 11.14 | 1.950 |
| rc | tt | high | 7.33 | -2.43 | -14.70 | -8.66 | 5.37 | 10.12 | 1.740 |
| rc | ss_hot | low | 4.44 | -3.55 | -10.91 | -7.20 | 7.55 | 11.63 | 1.825 |
| rc | ss_hot | high | 5.47 | -3.18 | -12.97 | -8.79 | 6.41 | 10.95 | 1.705 |

On the capacitance view the second band sat 10 to 11% low and S11 at 0.9 GHz missed at ss_hot. On the rc view S21 at 0.9 GHz fell to 4.4 dB at ss_hot and the second band lost all its gain. A scratch extraction with the wiring resistance of one net at a time showed where the loss came from. The resistance from a net's label to its devices, with the devices' terminals shorted together, was 24.7 ohm on g1, 8.0 ohm on src, 9.6 ohm on sec, 73.7 ohm on vctl, 60 ohm from vss to M3's sources and 11.9 ohm on drain.

**The RF devices could not carry their current through one riser a strip.** M2's 14 fingers of 25 um put 0.79 mA on each shared drain and source strip, and M3's 7 of 30 um 1.0 mA, while a Metal3 riser between fingers at 0.54 um pitch can be at most 0.3 um wide (M3.e asks 0.24 um between wide lines), which carries 0.45 mA at 75% of the tech LEF's 2 mA/um. M2 is now 28 fingers of 12.5 um and M3 21 of 10 um, with their references in the same fingers (M1's cascode 7 of 12.5 um, M3's reference 3 of 10 um), so a strip carries 0.4 mA or less. The RF devices have full-length vias on every strip, so the current leaves the finger where it enters, and 0.3 um risers between the end strips. The RF instance count rose from 70 to 100.

**The redrawn core.** M1 sits at the core's bottom edge. Its gate is fed at both ends of the finger row by Metal2 to TopMetal1 stacks from a TopMetal1 plane that comes down from C_in, and its source bus and the M1 reference's join one Metal3 and Metal4 plate, which drops through Via3 and Via4 arrays onto a 26 um Metal5 strap to the src pin. C_ex hangs on that strap. pk leaves R_L on a Metal5 strap to the bottom edge, and drain runs on an 8 um Metal4 and Metal3 track to a via stack beside C_c. C_out now lies over C_c, and rf_out leaves C_out on an 18 um Metal4 strap. The varactor cells are fed at both ends of their gate rows from a sec bar of Metal5 and TopMetal1, and C_byp lies over the row with its bottom plate dropped onto vctl along its width and its top plate on vss. That plate is the vss pin's metal, so the tank's return is C_byp itself. Every other ground reaches that plate on its own TopMetal1 path, and vdd enters at R_O and runs up a TopMetal1 spine and across the top into the bias. The core measures 128,250 um2.

**The vss drop to M3's sources kept the replica loop from measuring.** With the vss pin away from M3, M3 and its reference shared about 2 ohm of ground, and M3's current lifted the reference's source. Broken at the reference's gate alone, the bench then measured the loop's inner path through R_G3, M3 and the shared ground, which feeds back positively, and reported the loop gain at 180 degrees. The loop closes through both paths, so the bench now moves R_G3's end to the break as well, and the rc view gives 81 degrees of phase margin at tt. M3's source strap, not the corridor, now carries M3's and its reference's current to the vss plate through a stack under M3, and the drop from the pin to M3's sources is 6.5 mV (loop bench on the rc view at tt).

**M1 drew 30% less on the rc view than on the capacitance view.** Its reference current fed ref1 at the bias's end, so 0.78 mA ran past the point where XMB1's gates and R_b tap ref1, and M1's gate sat 21 mV below the reference's. The feed now enters ref1 beside the cascode's drain, where no gate taps it. The PMOS mirror in the bias works in weak inversion, so the few mV that its single-cut risers and thin vdd tracks dropped moved its copies by several percent: supply risers in the bias are now as wide as their buses, its supply tracks 3 um, and TopMetal1 drops feed its vdd tracks over the devices they supply. The drop from the vdd pin to the PMOS sources fell from 15.7 to 7.4 mV.

**M1's mirror was 2.9% off its ratio on the capacitance view.** The M1 reference's cascode runs with 0.17 V across it, so at M2's density it needed a larger gate voltage than M2 and left x1 28 mV below m1d. With seven fingers in place of four, at half of M2's density, x1 follows m1d, and the error is 0.5% at tt and 2.5% at worst over the five corners on the rc view (loop bench).

**The cascode gate cost 0.7 dB of second-band NF on the rc view.** C_ccas, M2's RF ground, sits in the bias, and its Metal4 and Metal5 path to M2's gates read 110 ohm. Wider vcas tracks in the bias and the stage and a 2.5 um lane bring that down to about 20 ohm. One net at a time, the next largest costs were p1 (0.5 dB with the pin high), then vss, vdd and sec at 0.1 to 0.2 dB each; p1 and p2 now leave C1 on 5 um tabs and 4 um TopMetal1 rails.

**On the rc view the second band sits 1 to 1.5% below the capacitance view's.** L2 was trimmed from 11.5 to 11.1 nH, so that both views centre within 2% at tt and 5% at every corner.

**The schematic sat 3.8 and 4.3% above the drawn core's second band.** With the same device model on both, the difference is the drawn core's wiring on its input nets: 92 fF on sec (68 fF of it to vctl), 48 and 36 fF on p1 and p2, and 74 fF on gate (capacitance view at tt; dropping those capacitors from a scratch copy of the view moved its minima from 1.565 and 1.880 GHz to 1.630 and 1.965 GHz, the schematic's). A wire load cannot sit in lna_core's schematic, because LVS refuses its ideal elements, so homing_band instantiates `lna_core_wiring`, a subcircuit beside lna_core that holds those loads as kit parasitic capacitors. `make extract` appends an empty `lna_core_wiring` to each sign-off view, which carries Magic's own wiring. The schematic's minima then sit at 1.575 and 1.895 GHz at tt, 0.6% and 0.8% above the capacitance view's.

**Doubling C1 no longer caught the model's fixed band.** With L1 refitted to 6 nH, the trap of L1 with twice C1 sits near 1.05 GHz, and the model still gave 10.70 dB at 0.9 GHz with the pin low (10.93 dB on the transistors), so `make check-model` passed on the planted fault. A scan of C1 on the model card put the trap on 0.9 GHz near 2.5 times the design value. The fault `c1_model` is now C1's side mistyped as 54.5 um for 34.5 um, 2.5 times the area, and the model gives 5.93 and 7.23 dB with the pin low and high (the fault planted by hand in a copy of the project, then `make check-model`).

**M1's body transconductance was missing from the model, and OpenVAF lost a second contribution on one branch.** With the M1 reference's source on src, the model's input needed the reference's branch (R_b to a node held by C_ref and fed from src) and M1's body term. Written as a second `<+` on the branch from m1d to src, the body term made OpenVAF drop part of the output path (S21 off by up to 139% against the ideal netlist of `tests/cases/model_twin.cir`), so it shares one contribution with the channel current. The agreement is 0.48 dB at tt (`make plot-model`).

**The concurrent run took 12.2 minutes of CPU at tt with 100 RF instances.** The step cap went from 10 to 15 ps, which moved the tone gains by under 0.1 dB and the tone margin from 7.62 to 7.55 dB, and brought the run to 9.4 minutes (`signoff sim signoff/homing_band.toml concurrent --corner tt`, both caps).

**One crossing missed second-band NF on the rc view.** At ff_hot_low_rbcs (low rppd with fast hot transistors at 1.08 V) the rc view gave 5.524 dB with the pin low against 5.5 dB, and ss_hot_cbcs 5.488 dB. One group of nets at a time, the rc view's resistance there cost 0.17 dB on vss, 0.13 dB on gate, g1 and src, and 0.12 dB on sec and vctl. The gate pin's Metal5 tab and TopVia1 stack were 2 by 2 um and read 0.82 ohm; at 6 by 5.6 um they read 0.21 ohm, and the crossing gives 5.49 dB (`signoff sim crossings/crossings_rc.toml nf --corner ff_hot_low_rbcs,ss_hot_cbcs`). The crossing is met with 0.01 dB to spare, so it is kept in the crossing record rather than made a row.

The crossings on the redrawn core, from `make -j 4 crossings` (capacitance view) and `make -j 4 crossings-rc` (rc view) before the gate pin was widened, give the worse of the two pin settings as capacitance / rc. After the widening, ff_hot_low_rbcs reads 5.49 dB and ss_hot_cbcs 5.46 dB on the rc view; the other crossings were not rerun.

| Crossing | S21 0.9 GHz (dB) | S21 second (dB) | S11 0.9 GHz (dB) | S11 second (dB) | NF 0.9 GHz (dB) | NF second (dB) | Least K | Phase margin (deg) | Match offset (%) | Least headroom (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rbcs | 19.59 / 19.15 | 15.25 / 13.96 | -14.09 / -13.94 | -18.55 / -16.79 | 2.11 / 2.50 | 3.20 / 3.80 | 71.2 / 53.6 | 77.9 / 82.5 | -1.86 / -3.19 | 0.166 / 0.167 |
| ss_cold_cbcs | 21.64 / 21.16 | 15.86 / 14.19 | -15.14 / -13.93 | -19.57 / -21.00 | 1.77 / 2.09 | 3.33 / 3.93 | 73.4 / 55.7 | 75.8 / 82.0 | +2.13 / -0.95 | 0.182 / 0.180 |
| ss_cold_high | 21.83 / 21.26 | 17.06 / 15.37 | -14.03 / -13.63 | -19.17 / -16.84 | 2.00 / 2.38 | 3.04 / 3.63 | 68.4 / 48.4 | 75.2 / 80.2 | -1.86 / -3.46 | 0.224 / 0.234 |
| ss_hot_rwcs | 19.34 / 18.85 | 14.52 / 12.94 | -16.29 / -15.94 | -18.92 / -17.96 | 2.86 / 3.33 | 4.32 / 5.02 | 76.0 / 60.1 | 80.2 / 84.5 | -1.33 / -2.66 | 0.173 / 0.171 |
| ss_hot_cbcs | 18.00 / 17.77 | 12.76 / 11.56 | -12.91 / -12.47 | -17.49 / -21.90 | 2.69 / 3.09 | 4.79 / 5.49 | 80.1 / 69.3 | 79.6 / 82.9 | +2.66 / +1.60 | 0.157 / 0.158 |
| ff_hot_low_rbcs | 17.83 / 17.58 | 12.61 / 11.34 | -13.74 / -13.17 | -22.50 / -21.15 | 2.73 / 3.15 | 4.81 / 5.52 | 76.3 / 66.8 | 79.0 / 82.3 | +1.33 / -1.27 | 0.156 / 0.162 |
| ff_hot_low_cwcs | 19.09 / 18.58 | 14.29 / 12.65 | -14.03 / -13.80 | -17.12 / -15.53 | 2.93 / 3.42 | 4.39 / 5.11 | 70.9 / 57.6 | 78.6 / 82.3 | -2.66 / -3.99 | 0.179 / 0.173 |
| ff_cold_cwcs | 21.24 / 20.64 | 16.53 / 14.78 | -12.11 / -11.86 | -16.80 / -14.67 | 2.07 / 2.48 | 3.16 / 3.78 | 67.1 / 48.7 | 74.9 / 79.8 | -3.17 / -4.52 | 0.221 / 0.231 |
| ff_cold_low | 21.21 / 20.70 | 15.47 / 13.72 | -15.56 / -14.05 | -19.28 / -17.43 | 1.81 / 2.16 | 3.39 / 4.01 | 71.1 / 54.8 | 73.9 / 78.5 | -1.90 / -2.86 | 0.194 / 0.200 |
| sf_hot | 17.50 / 17.16 | 13.12 / 11.99 | -15.78 / -15.81 | -17.98 / -16.83 | 3.05 / 3.53 | 4.52 / 5.23 | 76.4 / 64.0 | 97.3 / 84.0 | -1.86 / -3.19 | 0.158 / 0.161 |
| fs_hot | 17.34 / 17.01 | 12.97 / 11.79 | -15.22 / -15.16 | -17.69 / -16.84 | 3.04 / 3.52 | 4.53 / 5.25 | 75.7 / 63.9 | 80.7 / 84.1 | -1.86 / -3.19 | 0.155 / 0.161 |
| sf_cold | 21.45 / 20.97 | 15.70 / 14.03 | -15.30 / -14.01 | -20.39 / -18.87 | 1.80 / 2.12 | 3.35 / 3.95 | 72.6 / 56.2 | 74.6 / 79.7 | +1.60 / -2.22 | 0.186 / 0.186 |
| fs_cold | 21.16 / 20.68 | 15.39 / 13.66 | -15.28 / -13.92 | -21.40 / -20.00 | 1.79 / 2.13 | 3.39 / 4.01 | 72.8 / 55.3 | 74.4 / 79.1 | +1.60 / -1.59 | 0.190 / 0.195 |

On the rc view the IR drops stay at 2.51 (src), 6.53 (vss) and 7.52 mV (vdd) or less at every crossing, and the mirrors within 2.51% (M1) and 1.65% (M3), both at ff_hot_low_cwcs. The stretch row for NF at 0.9 GHz reads 3.05 dB at worst on the capacitance view.

**Three views of the redrawn core.** With the coils refitted on the capacitance view, the redrawn core gives the figures below at tt and ss_hot. The pre_layout=0 column is the view that the release was judged on, `signoff sim build/x/prelayout0.toml sp nf --corner tt,ss_hot --samples 0`, where `build/x/prelayout0.toml` is `signoff/homing_band.toml` without its extracted key, so that signoff extracts the GDS itself. The capacitance and rc columns come from the same commands on `signoff/homing_band.toml` and `signoff/lna_core.toml` as for the landed core. On the pre_layout=0 view the second band sits 8 to 9% high and S11 at 0.9 GHz reaches -8.8 dB with the pin high, which is the gate capacitance that view leaves out.

| View | Corner | Pin | S21 0.9 GHz (dB) | S21 second (dB) | S11 0.9 GHz (dB) | S11 second (dB) | NF 0.9 GHz (dB) | NF second (dB) | Second-band S11 minimum (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| pre_layout=0 | tt | low | 21.73 | 16.85 | -11.92 | -10.56 | 2.16 | 3.49 | 1.700 |
| pre_layout=0 | tt | high | 21.70 | 17.02 | -8.76 | -11.29 | 1.98 | 2.98 | 2.000 |
| pre_layout=0 | ss_hot | low | 19.67 | 15.31 | -13.39 | -10.29 | 2.69 | 3.90 | 1.710 |
| pre_layout=0 | ss_hot | high | 19.70 | 15.71 | -9.45 | -13.58 | 2.46 | 3.33 | 1.970 |
| capacitance | tt | low | 19.69 | 14.66 | -17.15 | -24.04 | 2.40 | 3.97 | 1.565 |
| capacitance | tt | high | 20.14 | 14.78 | -16.09 | -23.30 | 2.09 | 3.44 | 1.880 |
| capacitance | ss_hot | low | 17.66 | 13.27 | -16.50 | -30.98 | 3.00 | 4.47 | 1.575 |
| capacitance | ss_hot | high | 18.19 | 13.50 | -16.97 | -18.57 | 2.61 | 3.89 | 1.855 |
| rc | tt | low | 19.35 | 13.74 | -15.92 | -21.89 | 2.77 | 4.61 | 1.545 |
| rc | tt | high | 19.88 | 13.30 | -14.57 | -22.39 | 2.41 | 4.41 | 1.855 |
| rc | ss_hot | low | 17.38 | 12.52 | -16.17 | -28.86 | 3.43 | 5.14 | 1.560 |
| rc | ss_hot | high | 17.99 | 12.18 | -15.78 | -17.60 | 2.98 | 4.94 | 1.830 |

## Wiring's NF cost on the rc view

**The wiring cost 0.66 to 1.03 dB of second-band NF on the rc view.** With every wiring resistance of the rc view set to 1e-4 ohm, the second-band NF at ff_hot_low and ss_hot fell by that much, against a budget of 0.3 dB between the rc and capacitance views. `make wiring-cost` (`rfmeasure/wiring_cost.py` with `crossings/wiring_cost.toml`) runs nf on the rc view as extracted, with every wiring resistor near zero, and with one net's resistors near zero at a time, at ff_hot_low and ss_hot in both pin settings. The table gives the NF as extracted and each net's change, before any change (the landed core) and after attempt 4 below. Nets that moved the NF by under 0.02 dB are left out.

| Net | Before: ff_hot_low low / high | Before: ss_hot low / high | After: ff_hot_low low / high | After: ss_hot low / high |
|---|---|---|---|---|
| as extracted (dB) | 5.31 / 5.22 | 5.13 / 4.93 | 5.01 / 4.64 | 4.82 / 4.30 |
| all | -0.66 / -0.99 | -0.65 / -1.03 | -0.29 / -0.33 | -0.27 / -0.32 |
| vcas | -0.23 / -0.29 | -0.22 / -0.29 | -0.01 / -0.01 | -0.01 / -0.01 |
| vss | -0.17 / -0.20 | -0.16 / -0.21 | -0.05 / -0.06 | -0.05 / -0.05 |
| p1 | +0.01 / -0.18 | -0.01 / -0.21 | see below | see below |
| p2 | +0.00 / -0.09 | -0.01 / -0.10 | see below | see below |
| sec | -0.08 / -0.04 | -0.07 / -0.02 | -0.08 / -0.04 | -0.07 / -0.02 |
| g3 | -0.07 / -0.07 | -0.07 / -0.08 | -0.03 / -0.04 | -0.04 / -0.04 |
| m1d | -0.06 / -0.07 | -0.06 / -0.07 | -0.06 / -0.07 | -0.07 / -0.08 |
| src | -0.04 / -0.05 | -0.04 / -0.04 | -0.04 / -0.05 | -0.04 / -0.04 |
| g1 | -0.04 / -0.04 | -0.04 / -0.04 | -0.03 / -0.04 | -0.03 / -0.04 |
| vctl | -0.04 / -0.02 | -0.03 / -0.01 | -0.04 / -0.02 | -0.03 / -0.01 |
| gate | -0.02 / -0.02 | -0.02 / -0.02 | -0.02 / -0.02 | -0.02 / -0.02 |

The before columns are `python3 -m rfmeasure.wiring_cost --dir build/wiring-cost/before` on commit 324100c's views, with p1, p2 and gate from a second run with `--nets p1,p2,gate,rf_out`, and the after columns `make wiring-cost` on the views of the final layout. The after run's p1 and p2 rows sit under the 0.02 dB cut in the pin-low setting and read -0.03 to -0.04 dB with the pin high (`--corners ff_hot_low` alone, attempt 2).

The attempts, with the difference between the rc and capacitance views' second-band NF at ff_hot_low and ss_hot (pin low / pin high), each from `signoff sim signoff/lna_core.toml nf` and `signoff sim signoff/homing_band.toml nf --at band=0,1` on the views of that attempt:

| Attempt | Change | ff_hot_low (dB) | ss_hot (dB) |
|---|---|---|---|
| start | the landed core, against its rc view with every wiring resistance near zero, which sat within 0.01 dB of the capacitance view | 0.66 / 0.99 | 0.65 / 1.03 |
| 1 | the cascode's bypass moved from the bias to a 4.2 pF MIM over M2, strapped to both ends of its gate rows and returned to C_byp's plate on a 20 um TopMetal2 strap. C1's plates leave on 12 um tabs, the bottom plate up to TopMetal1 just clear of C1, and the primary runs on 10 um TopMetal1 lines in a lane widened from 12.5 to 26 um | 0.37 / 0.45 | 0.36 / 0.45 |
| 2 | M3's gate fed at both ends, C_c's plate dropped onto a 2.2 um g3 track through a via array under the plate, the buffer's return and the primary's lines doubled on TopMetal2 | 0.32 / 0.37 | 0.31 / 0.35 |
| 3 | the input rings' vss track tied to the bypass's TopMetal2 return beside M1 | 0.30 / 0.34 | 0.29 / 0.33 |
| 4 | sec doubled on TopMetal2 from its pin to the last varactor gate | 0.30 / 0.34 | 0.29 / 0.33 |
| 5 | the m1d track doubled on Metal2 between M1's drain riser and M2's source riser, with Via2 arrays under both risers, M1's ring riser widened above the ring and tied at the ring's top right corner, and the vss track doubled on Metal5 | 0.26 / 0.29 | 0.25 / 0.29 |

After attempt 5, `signoff sim signoff/homing_band.toml nf --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --at band=0,1 --samples 0` and `signoff sim signoff/lna_core.toml nf` at the same corners give the second-band NF of both views (pin low / pin high):

| Corner | Capacitance view (dB) | rc view (dB) | Difference (dB) |
|---|---|---|---|
| tt | 4.05 / 3.53 | 4.28 / 3.79 | 0.24 / 0.26 |
| ss_hot | 4.55 / 3.98 | 4.80 / 4.27 | 0.25 / 0.29 |
| ss_cold | 3.16 / 2.67 | 3.36 / 2.90 | 0.21 / 0.23 |
| ff_cold | 3.41 / 3.02 | 3.62 / 3.26 | 0.22 / 0.24 |
| ff_hot_low | 4.72 / 4.31 | 4.99 / 4.60 | 0.26 / 0.29 |

The rc view now lies within the budget of 0.3 dB at every corner, with 0.006 dB to spare at ff_hot_low with the pin high. Attempt 5 raised the capacitance view's second-band NF by 0.01 dB, because the doubled m1d track adds 12.5 fF to vss.

Two more changes were tried in attempt 4 and dropped: an 8 um m1d track in place of 4.4 um gained 0.004 dB for 3.6 um of core height, and TopVia2 along the whole of the primary's doubled lines read 0.015 dB worse than vias at their ends. Removing XCCAS from the bias narrowed the core by 14 um, which paid for the wider lane.

**M3's second gate riser broke M3.b.** Fed at both ends, M3's right gate strip first took a riser centred on the strip, as the left one does, and it came 0.16 um from the ring's tie along M3's right side. The right riser is now set off outwards by 0.1 um beyond the strip (KLayout DRC through `signoff run layout/extract_c.toml --only drc`).

**The first tie of the rings' vss track left a TopMetal1 notch and tied nothing.** A TopMetal1 tab from a stack on the vss track to C_ccas's top plate ended short of the plate's own TopMetal1, so DRC found a 1.2 um notch (TM1.b) and the effective resistance from M1's body to the pin stayed at 19 ohm. The tie now goes from the track up to TopMetal2 beside C_ccas and joins the bypass's return strap there, which took that resistance to 11 ohm.

**Widening M1's ring Metal1 broke M1.e.** Metal1 wider than 0.3 um needs 0.22 um beside it, and the gaps to the gate pad bars are about 0.185 um. The widening gained nothing on the rc view and added 42 fF from g1 to vss, so it was dropped in favour of the wider riser above the ring.

**The widened ring riser broke M3.b.** Its edges came 0.2 um from M1's drain bus and from the g1 riser's via. Both edges are now set 0.22 um away (KLayout DRC through `signoff run layout/extract_c.toml --only drc`).

**A Metal2 double of the m1d track left its middle piece floating, and LVS still matched.** The strip had been cut under the two g1 risers, and a floating piece holds no device, so no check failed. The strip is now continuous, and each g1 crossing adds about 0.1 fF.

**The via stack helper refused the ring's corner tie.** A Via1 box of 0.19 um is under the helper's 0.2 um minimum. The box is now 0.2 um, and the upper gate row is widened by 0.29 um rather than 0.3 um to keep 0.21 um to the tie's Metal2.

**The band setting that signoff sim sweeps was refused.** `signoff sim ... --at band=0,1` passes the band to the scripts as "0.0" and "1.0", and the sp and nf scripts accepted only "0" and "1", so a configuration without a row that sets band could not run them. The scripts now accept any number equal to 0 or 1 and still refuse 0.5, 2 and words (`tests/test_inputs.py`).

**The bias loop's phase margin on the capacitance view moved with attempt 5.** In the fresh-clone CI run after attempt 5, the M3 replica loop reads 64.9 degrees at tt on the capacitance view, against 74.7 degrees before, and 73.2 to 89.3 degrees at the other corners, while the rc view reads 77.0 to 83.6 degrees. The loop gain crosses unity near 30 MHz, where its phase is ragged, with a notch near 100 MHz in the loop gain at tt (`loop_gain.txt` of that run), so a small change of the layout can move the margin by several degrees. The notch's cause was not traced. The crossings show the same spread (64.6 to 98.7 degrees on the capacitance view). The row holds with 4.9 degrees to spare, and the loop was not changed.

**Where the remaining cost sits.** Setting groups of resistors near zero in copies of attempt 4's rc view (`signoff sim crossings/wiring_cost.toml nf -D view=...`) placed m1d's cost of -0.06 to -0.08 dB mostly in the 36 um track between M1 and M2, which is that long because the reference devices sit between them, and only -0.01 dB in each device's own bus. Around M1, vss cost -0.02 dB in the riser from the ring to the track, which Magic read at about 15 ohm, and nothing in the ring or the track alone. Attempt 5 doubled the track and widened the riser, which took M1's body-to-pin resistance in Magic's unreduced network from 15 to 5.6 ohm. What is left inside M1's and M2's own wiring is under about 0.02 dB. src's remaining cost sits in the resistance at the device terminals (about 5 ohm a strip on M1), which the wiring does not set. Moving M2 beside M1 would shorten the m1d track further, but it breaks M1's shared source plate with its reference device, and was not tried.

The crossings on the final layout, from `make -j 2 crossings` (capacitance view) and `make -j 2 crossings-rc` (rc view), give the worse of the two pin settings as capacitance / rc. Every row holds at every crossing. The worst second-band NF on the rc view is 5.16 dB at ff_hot_low_rbcs, where it was 5.49 dB before the four attempts, and at every crossing the rc view's second-band NF lies within 0.27 dB of the capacitance view's.

| Crossing | S21 0.9 GHz (dB) | S21 second (dB) | S11 0.9 GHz (dB) | S11 second (dB) | NF 0.9 GHz (dB) | NF second (dB) | Least K | Phase margin (deg) | Match offset (%) | Least headroom (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rbcs | 19.09 / 18.91 | 14.85 / 14.33 | -12.17 / -12.66 | -17.15 / -17.45 | 2.15 / 2.26 | 3.26 / 3.47 | 66.4 / 77.0 | 81.9 / 81.5 | -2.66 / -2.93 | 0.166 / 0.169 |
| ss_cold_cbcs | 21.13 / 20.83 | 15.40 / 14.65 | -15.34 / -15.57 | -21.21 / -19.04 | 1.79 / 1.89 | 3.39 / 3.62 | 67.1 / 72.5 | 87.0 / 80.8 | +1.33 / +1.06 | 0.182 / 0.182 |
| ss_cold_high | 21.28 / 20.98 | 16.57 / 15.85 | -12.07 / -12.55 | -17.66 / -17.84 | 2.03 / 2.14 | 3.10 / 3.30 | 63.1 / 68.8 | 74.5 / 79.1 | -2.66 / -2.93 | 0.224 / 0.236 |
| ss_hot_rwcs | 18.83 / 18.60 | 14.06 / 13.41 | -13.86 / -14.47 | -17.88 / -18.63 | 2.90 / 3.04 | 4.39 / 4.65 | 72.2 / 76.5 | 64.6 / 83.6 | -2.13 / -2.39 | 0.173 / 0.172 |
| ss_hot_cbcs | 17.58 / 17.49 | 12.35 / 11.92 | -13.63 / -13.93 | -20.33 / -20.01 | 2.73 / 2.85 | 4.87 / 5.14 | 75.7 / 89.0 | 79.1 / 82.2 | +1.86 / +1.60 | 0.157 / 0.160 |
| ff_hot_low_rbcs | 17.37 / 17.28 | 12.17 / 11.75 | -14.13 / -14.58 | -21.81 / -19.47 | 2.78 / 2.90 | 4.89 / 5.16 | 71.6 / 83.2 | 72.7 / 81.6 | -0.95 / -1.27 | 0.156 / 0.164 |
| ff_hot_low_cwcs | 18.55 / 18.33 | 13.81 / 13.18 | -12.14 / -12.62 | -15.93 / -16.28 | 2.98 / 3.12 | 4.47 / 4.72 | 66.9 / 70.7 | 98.7 / 81.5 | -3.19 / -3.72 | 0.179 / 0.172 |
| ff_cold_cwcs | 20.66 / 20.37 | 16.05 / 15.33 | -10.61 / -11.03 | -15.47 / -15.54 | 2.11 / 2.23 | 3.22 / 3.43 | 61.5 / 67.1 | 74.8 / 78.8 | -3.81 / -4.13 | 0.221 / 0.233 |
| ff_cold_low | 20.64 / 20.34 | 14.97 / 14.23 | -14.40 / -14.95 | -18.04 / -16.64 | 1.85 / 1.95 | 3.45 / 3.68 | 64.3 / 69.1 | 73.8 / 77.5 | -2.54 / -2.86 | 0.194 / 0.202 |
| sf_hot | 17.02 / 16.93 | 12.73 / 12.31 | -13.47 / -14.09 | -16.79 / -17.35 | 3.11 / 3.24 | 4.61 / 4.86 | 72.9 / 84.6 | 80.6 / 83.2 | -2.66 / -2.93 | 0.158 / 0.163 |
| fs_hot | 16.86 / 16.77 | 12.58 / 12.17 | -13.08 / -13.66 | -16.63 / -17.32 | 3.09 / 3.22 | 4.61 / 4.86 | 72.1 / 83.3 | 73.4 / 83.4 | -2.66 / -2.93 | 0.155 / 0.163 |
| sf_cold | 20.92 / 20.62 | 15.23 / 14.49 | -15.34 / -15.61 | -19.40 / -17.66 | 1.83 / 1.93 | 3.41 / 3.63 | 66.2 / 72.1 | 74.5 / 78.7 | -1.59 / -1.90 | 0.186 / 0.188 |
| fs_cold | 20.62 / 20.32 | 14.91 / 14.18 | -14.99 / -15.44 | -20.58 / -18.51 | 1.83 / 1.93 | 3.45 / 3.68 | 66.2 / 70.3 | 74.4 / 78.1 | -1.27 / -1.59 | 0.190 / 0.197 |

## Feasibility of a movable first band

**The kit's varactor cells.** `make varactor` runs `benches/varactor.sp` (`feasibility/varactor.toml`) at the five corners: an array of one-finger sg13_lv_pmos instances on the RF model, gate on the RF node and source, drain and well on a control node fed through about 2 kohm of rppd, swept across the string's taps. An array of n fingers is exactly n times one finger's C and 1/n of its series resistance.

| W / L (um) | C at 0.9 vdd, a finger (fF) | C at 0.1 vdd (fF) | Ratio | ESR at 1.88 GHz, 0.1 vdd, a finger (ohm) | Q at 0.9 GHz, 0.9 vdd |
|---|---|---|---|---|---|
| 16 / 0.28 | 64 to 69 | 28 to 30 | 2.25 to 2.33 | 114 to 125 | 23.6 to 24.4 |
| 16 / 0.5 | 107 to 116 | 36 to 39 | 2.90 to 3.08 | 106 to 130 | 15.5 to 17.2 |
| 16 / 1.0 | 203 to 220 | 54 to 58 | 3.65 to 3.98 | 119 to 135 | 6.5 to 8.5 |
| 8 / 1.0 | 104 to 113 | 28 to 30 | 3.67 to 4.00 | 178 to 210 | 8.2 to 12.2 |

The ranges are over the five corners. Between the taps the loss peaks near 0.3 vdd, where Q falls to 2.5 to 8 at 0.9 GHz for L 0.5 and 1.0 um, so a band_first edge passes through a lossy region.

**Bias in C1's place.** p1 and p2 both sit at 0 V through the primary and the DC returns, so the varactor needs a biased node of its own. Behind a series MIM block (scheme a), 14 fingers of 16/1.0 um behind an 8.4 pF block, with 1.09 pF of fixed MIM beside, give 1.81 pF at 0.1 vdd and 3.29 pF at 0.9 vdd at tt (1.69 to 1.93 and 3.15 to 3.43 pF over the corners), with 1.38 ohm at 1.88 GHz in the low setting. An anti-series pair around a biased centre (scheme b) needs four times the varactor for the same swing: 20 plus 20 fingers of 16/1.0 um for 1.72 and 3.27 pF, and more loss. The kit has no plain n-well junction to the substrate, so the sweep stands in the isolation box's `ddnwpsub` diode, sized from the cells' outline (0.09 to 0.12 pF for scheme a), which is an estimate.

**The sweep.** `feasibility/first_band_view.py` writes copies of both sign-off views with C1 replaced by scheme a, the 10 kohm DC returns on p1 and p2 and the junction element, and `feasibility/first_band_fit.py` refits L1, L2, k and Lg on the core's port admittances at the five corners. lna_control is not built for the first band, so a bench source drives the new tap through the on-chip rppd. Every figure below comes from `signoff sim feasibility/first_band.toml sp nf --corner tt,ss_hot,ff_hot_low --samples 0 --at band=0,1 --at band_first=0,1 -D attempt=... -D view=c|rc`, whose exact lines `feasibility/first_band_runs.sh` holds.

| Attempt | First-band element | C2 | C2's tap | L1 / L2 (nH), k, Lg (nH) | Worst offset at tt | Worst at a corner (fit) |
|---|---|---|---|---|---|---|
| 0 | scheme a | 18 of 16/0.28 | by band | 6 / 11.1, 0.57, 10 (today's) | second band -11.2% with both pins high | |
| 1 | scheme a | 18 of 16/0.28 | by band | 6.29 / 13.13, 0.531, 7.86 | -3.33% (first band) | -4.59% |
| 2 | scheme a | 11 of 16/0.5 | by band | 6.06 / 13.82, 0.584, 8.35 | +4.52% (second band) | -5.80%, over 5% |
| 3 | scheme a | 18 of 16/0.28 | follows both pins | 6.37 / 13.31, 0.513, 7.76 | -2.78% (first band) | -4.75% |
| 4 | 18 of 16/1.0, 24 um MIM beside | 18 of 16/0.28 | by band | 6.12 / 13.84, 0.558, 7.62 | ±2.78% (first band) | -4.08% |

Refitting the coils alone brings the band_first-high, band-high setting from 11% low to 2.1 to 2.7% low, so the drag of finding 35 is taken back in the tank. A C2 of longer channel overshoots, and a tap that follows both pins gains 0.5% at tt and loses at ff_cold. No attempt centres every band within 2% at tt. What is left is not in the second band: the band pin moves the first band by 3.8 to 5.5% through C2 and the coupling, which a fixed gate-loop capacitance would not remove, so the gate-loop split was not run. C1's tap following both pins is the next step, and was not run.

Attempt 4 at tt, capacitance / rc view (bXfY is band X, band_first Y):

| Setting | First-band minimum (GHz) | Second-band minimum (GHz) | S11 at the first centre (dB) | NF at the first centre (dB) | NF at the second centre (dB) |
|---|---|---|---|---|---|
| b0f0 | 0.875 / 0.875 | 1.535 / 1.530 | -15.66 / -16.49 | 3.11 / 3.30 | 4.43 / 4.72 |
| b1f0 | 0.925 / 0.925 | 1.930 / 1.925 | -14.63 / -15.11 | 2.40 / 2.56 | 4.02 / 4.37 |
| b0f1 | 0.780 / 0.785 | 1.600 / 1.590 | -16.23 / -15.98 | 4.37 / 4.55 | 4.06 / 4.28 |
| b1f1 | 0.820 / 0.820 | 1.830 / 1.820 | -18.73 / -18.09 | 3.36 / 3.54 | 3.35 / 3.68 |

With band_first high the match at 0.8 GHz is -14.8 to -18.7 dB, against -7.2 to -9.3 dB with band_first low, so the first band does move. Two rows miss: NF at 0.8 GHz with band low and band_first high is 5.43 dB at ss_hot on the rc view (4.5 dB limit), and the second-band NF on the rc view is 5.44 dB at ss_hot in band_first low, against 5.5 dB with 0.06 dB to spare. Against the budget lines, the well junction costs -0.01 to +0.02 dB and the bias and DC returns 0.10 to 0.13 dB at 1.575 GHz (over their 0.05 dB), and removing the varactor's RF model did not separate its series resistance. Most of the rise in second-band NF, 0.25 to 0.56 dB over today's core, comes from the refitted match, whose Lg falls from 10 to 7.6 nH. These figures were taken on the views of attempt 1 above, so attempts 2 to 4 would take the rc view's second-band NF about 0.05 to 0.1 dB lower, which still leaves the centring and the NF at 0.8 GHz short.

**Where the NF at 0.8 GHz went.** Attempt 4's refit lowered Lg from 10 to 7.6 nH, which lowers the match's voltage gain ahead of M1, so every noise source after the match counts for more. Its NF at 0.9 GHz with both pins low is 3.80 dB at ss_hot on the capacitance view, against 3.03 dB on today's core (`signoff sim feasibility/first_band.toml sp nf` on attempt 4 and `signoff sim signoff/homing_band.toml nf` at ss_hot). Taking the RF model off the first band's varactor gained only 0.30 dB at 0.8 GHz (5.42 to 5.12 dB on the rc view at ss_hot, band low, `-D attempt=build/feasibility/a1_f18_lossless`), so the loss of the 16/1.0 um fingers (Q 6.5 to 8.5) is only part of it. The kit's RF model adds its gate, well and bulk resistance once per instance whatever its size, so a finger's Q falls as its capacitance grows, and shorter fingers in greater number lose less for the same swing.

**The search.** `feasibility/first_band_search.py` keeps one ngspice shared library a corner and setting, rewrites the decks of one signoff nf run of attempt 4 with the searched tank, solves the coils, C1's fixed MIM and its taps for the offsets at tt by least squares, with soft terms for the second-band NF (4.4 dB at tt) and both matches, and then judges the solution at the five corners on the capacitance view. Lg stays at 10 nH, and C2's tap stays at 0.9 and 0.1 vdd by band. The runs are the `search` lines of `feasibility/first_band_runs.sh`. Figures are the worst over the five corners, capacitance view (bXfY is band X, band_first Y).

| Attempt | Tank | Worst first-band offset | Second-band offset, b1f1 | NF at 0.8 GHz | Second-band NF with band_first low |
|---|---|---|---|---|---|
| 5 | C1's varactor as 36 fingers of 16/0.5 um, its high tap solved | +8.13% (ss_cold, b1f1) | -7.93% (ff_cold) | 3.59 dB | 5.66 dB (ss_hot) |
| 5, rails | the same with C1's taps held at the rails | -3.75% (ss_cold, b0f0) | -10.20% (ss_cold) | 3.74 dB | 5.67 dB (ss_hot) |
| 6 | 5 with C2 as 9 fingers of 16/0.5 um and a bank of 2 that is low only with both pins high | +4.24% (ff_hot_low, b1f1) | -9.09% (ss_cold) | 3.82 dB | 5.89 dB (ss_hot) |
| 7 | 24 fingers of 16/0.5 um, with 0.4 pF of Q 30 in the gate loop with band_first high | +2.61% (ff_hot_low, b1f0) | -10.78% (ss_cold) | 3.34 dB | 5.78 dB (ss_hot) |
| 8 | 5 with C1's tap following both pins | -3.70% (ss_cold, b0f0) | -10.21% (ss_cold) | 3.75 dB | 5.71 dB (ss_hot) |
| 9 | 5 with the taps at the rails, C2 as 14 fingers and a bank of 6 of 16/0.28 um that is low with band_first high | -3.54% (ff_hot_low, b1f1) | -8.58% (ss_cold) | 3.54 dB | 6.06 dB (ss_hot) |
| 10 | 5 with the taps at the rails, the varactor and its block moved to a shunt from p2 to vss, outside the plan | -8.86% (ss_cold, b0f0) | no minimum | 3.54 dB | 6.74 dB (ff_hot_low) |

Lg at 10 nH and the shorter fingers take back the NF at 0.8 GHz: 3.74 dB at ss_hot with the taps at the rails, against 5.29 dB in attempt 4 on the same view. The first band then sits within 2.4% of its centre at tt and 3.8% at every corner. Two figures still miss in every attempt. With both pins high, the second band sits 8 to 11% below 1.88 GHz, because C1's larger capacitance pulls the upper pole down and C2 is already at its lowest. And the refit coils (L2 10.4 to 10.5 nH, k 0.51 to 0.56) that pull the other settings onto their centres raise the locked second-band NF at ss_hot to 5.13 to 5.89 dB on the capacitance view, which the rc view's 0.25 dB takes over the 5.5 dB row.

Taking the second band back needs the capacitance on sec to span about 3 to 1 over the four settings, against 2.3 to 1 for C2's 16/0.28 um fingers. A wider range on sec, from longer fingers (attempt 6) or a bank at its high level in the other three settings, costs the Q that the locked second-band NF needs. The gate-loop split moves the first band with a smaller pull on the second (attempt 7 centres the first band within 1.5% at tt), but with C2 unchanged it still leaves the second band 9.7% low at tt, and it raises the second-band NF with band_first high by 0.7 to 0.8 dB at tt. A solved tap between the rails (attempt 5) lands in the varactor's lossy and steep region, which spreads the first band from -1.3 to +8.1% over the corners. The solver's own result for C1's tap following both pins (attempt 8) sits within 0.1 dB and 0.1% of the taps at the rails.

A bank on sec that follows band_first alone (attempt 9) leaves the both-pins-high second band 7 to 9% low and takes the locked second-band NF to 6.06 dB. A shunt at p2 (attempt 10) moves the first band less for the same capacitance and loses the second band's minimum with both pins high. Judged on the rc view with the same tank (`first_band_search.py --free ''` on an nf base of the rc view), attempt 5 with its taps at the rails gives 3.90 dB at 0.8 GHz and a locked second-band NF of 6.43 dB at ss_hot. The search ran on the views of commit aa887b6, before the fifth wiring attempt, which moves the capacitance view by 0.01 dB.

No attempt meets every row in the four settings, so the circuit was not changed, and the movable first band stays in `signoff/pending`. The binding figure is the second band with both pins high. It needs either a wider range on sec at a Q that the locked second-band NF can spare, or a first-band element that pulls the upper pole less than C1's place does, which neither place of the plan provides.

## Three-state tank in copies of the views

The first band moves only while band is low, so the tank has three states to hold, not four. The tank was first built in copies of the sign-off views of commit cd4e81e, before anything was drawn, and judged on the second-band NF of the locked states, which the new cells must not raise by more than 0.3 dB. `feasibility/first_band_view.py` writes the copies, with every new element on the pieces of C1 that it replaces, so that the rc copy keeps each element's own wiring and none of it hangs behind the hub node of Magic's resistance network. The bench drives the first band's node through its bias resistor to the rails, high only with band low and band_first high, as lna_control decodes it, and C2's tap at 0.9 and 0.1 vdd by band. Every figure below is from `signoff sim feasibility/first_band.toml sp nf --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0 --at band=0,1 --at band_first=0,1` with `--at coil_l1=6.04e-9 --at coil_l2=10.18e-9 --at coil_k=0.537 --at coil_lg=10e-9`, the two taps above and `-D attempt=... -D view=c|rc`, run on commit 78ce0c6, and the views' own figures from `signoff sim signoff/homing_band.toml nf` and `signoff sim signoff/lna_core.toml nf` at the same corners on commit cd4e81e.

The tank that was built (attempt `s2`, `--candidate t24 --bias-ohm 16000 --return-at p1`) is 24 fingers of 16/0.5 um behind a 75 um (8.4 pF) block, with the gate on p1 and the well on the biased node, 26.2 um of MIM beside it as C1, the node biased through 16 kohm, one 10 kohm return at p1, and L1 6.04 nH, L2 10.18 nH, k 0.537 with Lg held at 10 nH. It met the budget at the first attempt.

| Corner | Pin-low second-band NF, capacitance view, today / copy (dB) | Pin-low second-band NF, rc view, today / copy (dB) | Pin-high second-band NF, capacitance view, today / copy (dB) |
|---|---|---|---|
| tt | 4.05 / 4.21 | 4.28 / 4.47 | 3.53 / 3.71 |
| ss_hot | 4.55 / 4.77 | 4.80 / 5.05 | 3.98 / 4.23 |
| ss_cold | 3.16 / 3.33 | 3.36 / 3.56 | 2.67 / 2.87 |
| ff_cold | 3.41 / 3.52 | 3.62 / 3.75 | 3.02 / 3.10 |
| ff_hot_low | 4.72 / 4.86 | 4.99 / 5.14 | 4.31 / 4.40 |

The cost is 0.11 to 0.22 dB on the capacitance copy and 0.13 to 0.25 dB on the rc copy, and the rc copy's worst is 5.14 dB at ff_hot_low, inside 5.29 dB (today's 4.99 dB plus 0.3 dB). At the two crossings of ff_hot_low the capacitance copy gives 5.05 dB (rbcs, against 4.89 dB today) and 4.64 dB (cwcs, against 4.47 dB), from the same command at `--corner ff_hot_low_rbcs,ff_hot_low_cwcs` on attempt `s1` (the same tank with a 10 kohm bias, which reads 0.01 to 0.03 dB higher than `s2`) and `signoff sim crossings/crossings.toml nf` for today's core.

In the new state the capacitance copy puts the first band's S11 minimum at 0.800 to 0.825 GHz (within 3.1% of 0.8 GHz) and the second's at 1.545 to 1.570 GHz (within 1.9% of 1.575 GHz) at the five corners, with NF of 3.21 dB or less at 0.8 GHz and 3.91 dB or less at 1.575 GHz, S21 of 17.7 dB or more at 0.8 GHz and S11 of -15.8 dB or lower there. The rc copy gives 3.35 and 4.15 dB. In the locked states the first band sits where it sat before (0.860 to 0.910 GHz) and the second band within 1.6% of its centre.

**Each element's share.** One element at a time was idealised in copies of attempt `s1`, and nf was run at ss_hot and ff_hot_low with both pins low on the capacitance view (`--corner ss_hot,ff_hot_low --at band=0 --at band_first=0`).

| Element | How it was taken out | Share at ss_hot / ff_hot_low (dB) |
|---|---|---|
| Well junction | `--no-junction` | 0.03 / 0.03 |
| DC return at p1 | `--return-ohm 0` | 0.04 / 0.03 |
| Bias resistor, 10 kohm against 100 kohm | `--bias-ohm 1e5` | 0.03 / 0.02 |
| Block | `--block-ideal`, a lossless 8.4 pF | 0.00 / 0.01 |
| Array's capacitance and the coil refit | the rest | 0.15 / 0.06 |
| Whole tank | attempt `s1` against today | 0.25 / 0.15 |

A bias resistor left open (1 Mohm or more) lets the array's node float and reads 0.1 to 7 dB worse, so the node needs its drive. Taking the array's RF model off (`--first-rfmode 0`) changes its capacitance as well as its loss, and reads 0.12 dB higher, so the array's loss cannot be separated from its capacitance that way. The coils alone, fitted for the three states, cost 0.11 / 0.24 dB on today's tank with C1 fixed (`--candidate none` with the new and the old coils), so most of the rest is the refit that the added capacitance needs. The well on p1 (`--well-on p1`) gave the same NF within 0.02 dB but 1.2% less swing, with the new state's first band at +5.0% at ff_hot_low, so the well stays on the biased node.

**Choice of the finger.** 24 fingers of 16/0.5 um give the swing with Q 15 to 17 each. The 36 fingers of the earlier search, or fingers of L 1 um, add RF instances or lose Q. On the schematic, the first 0.15 us of the concurrent run at tt took 68 s of CPU with the array against 50 s without it (a copy of `benches/concurrent.sp` stopped at 0.15 us, on commits 86e9488 and 78ce0c6), so the whole run is expected to grow from 5.5 to about 7.5 minutes, inside its 10-minute budget. The array's cells take about 2,700 um2 and the block 5,625 um2.

## Bias loop's phase margin

The loop bench breaks the M3 replica loop at the gates of XMR3's fingers and at R_G3's end on mirror3, because the loop closes through both (see "The vss drop to M3's sources kept the replica loop from measuring" above). The break node is joined to the first finger's gate piece by a voltage source of zero DC volts, so the bias point is the closed loop's own. The bench sweeps twice, once with 1 V in that source and once with 1 A injected into the break node, and combines the voltage and current loop gains by Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2). The result does not depend on the impedances on the two sides of the break. Each run writes `loop_gain.csv` (frequency, gain in dB and unwrapped phase) beside its ngspice files, and the bench fails if either sweep lacks its own injection.

![Loop gain and phase of the M3 replica loop at tt](loop_gain.png)

**The phase margin on the capacitance view fell from 74.7 to 64.9 degrees at tt with attempt 5.** This is the untraced notch recorded under "Sign-off view and RF layout", and the loop did not change. Attempt 5 redrew only M1's ring riser, the m1d track and the vss track beside M1 (layout/stage.tcl), and every capacitor on mirror3, zrep and pcomp in the capacitance view is the same in commits aa887b6 and 6072f9c. Only couplings on g1, m1d, vcas, src and the M1 reference moved, by up to 12 fF. The old bench fed the break through a 1 kH inductor and drove it through a 1 F capacitor, and on the capacitance view the AC solution then carried round-off in the imaginary part of the return of up to 0.23 V against a real part of 0.01 to 0.06 V. At some frequencies the imaginary part fell to the drive's own 2.5e-13 V, which produced the ragged phase near crossover, the flat stretch from 48 to 63 MHz and the dip to -29.8 dB at 144 MHz with the phase at exactly -180 degrees. A few fF anywhere in the core reshuffles that round-off, so the printed margin moved by 9.8 degrees at tt between the two layouts. On the final layout it read from 27.1 degrees below (ss_hot_rwcs) to 8.4 degrees above (ff_hot_low_cwcs) the figure of the corrected bench. The schematic and the rc view were smooth. In the run folder of the old bench, replacing the inductor and capacitor with a series source gave a smooth curve on the same netlist.

**The old bench also left R_G3's load off the return.** Moving R_G3's end to an ideal drive took R_G3 and g3's capacitance (C_c and M3's gate) off mirror3, where they sit in parallel with XCM3 in the closed loop. Above a few MHz that branch looks like 5 kohm and lowers both the loop gain and its phase lag. Without it, the smooth views read about 12 degrees low (77.1 against 89.5 degrees on the schematic and 80.5 against 91.9 on the rc view at tt). A series voltage injection alone reads 80.4 to 85.6 degrees at tt on the three netlists (the voltage sweep of the runs below, `loop_voltage.txt`), because it keeps R_G3 on the return but is exact only where the break side's impedance is much higher than the return's, which XCM3 against 5 kohm is not near crossover. The double injection needs no such ratio, and `tests/test_loop.py` checks it against the exact loop gain of a one-loop circuit with these impedances.

The fix is in the bench (rfmeasure/loop.py). The circuit and the layout were not changed, because every corner and crossing now holds 70 degrees with at least 11 degrees to spare. With the new bench the layout of commit aa887b6 reads 89.0 degrees on the capacitance view and 91.9 on the rc view at tt, the same as the final layout to 0.01 degree.

You can rerun the figures below with `signoff sim signoff/homing_band.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low` (capacitance view), `signoff sim signoff/lna_core.toml loop --corner ...` (rc view) and `signoff sim crossings/crossings.toml loop --corner ... --samples 0` or `crossings/crossings_rc.toml` at the thirteen crossings. The "before" columns are the same commands on commit cd4e81e, with the old bench. The plot comes from `python3 doc/plot_loop.py --schematic RUN --capacitance RUN --rc RUN doc/loop_gain.png` on three loop runs at tt, whose commands its footer names.

| Corner | Capacitance view, before (deg) | Capacitance view, after (deg) | rc view, before (deg) | rc view, after (deg) | Unity gain after, capacitance / rc (MHz) |
|---|---|---|---|---|---|
| tt | 64.9 | 89.0 | 80.5 | 91.9 | 26.9 / 25.4 |
| ss_hot | 78.2 | 96.2 | 83.6 | 98.5 | 18.8 / 17.6 |
| ss_cold | 89.3 | 85.6 | 82.2 | 90.3 | 32.0 / 30.4 |
| ff_cold | 73.2 | 81.7 | 77.0 | 85.3 | 38.8 / 36.8 |
| ff_hot_low | 78.4 | 89.1 | 80.0 | 91.8 | 25.7 / 24.2 |

On the schematic at tt the margin is 89.5 degrees at 26.8 MHz, against 77.1 degrees with the old bench (`signoff sim signoff/homing_band.toml loop --schematic --corner tt`). The phase never reaches -180 degrees below 100 GHz on any netlist, so the printed gain margin (52 to 65 dB) is a lower bound.

| Crossing | Capacitance view, before (deg) | Capacitance view, after (deg) | rc view, before (deg) | rc view, after (deg) |
|---|---|---|---|---|
| ss_cold_rbcs | 81.9 | 89.2 | 81.5 | 92.5 |
| ss_cold_cbcs | 87.0 | 84.5 | 80.8 | 89.2 |
| ss_cold_high | 74.5 | 83.3 | 79.1 | 87.1 |
| ss_hot_rwcs | 64.6 | 91.8 | 83.6 | 94.9 |
| ss_hot_cbcs | 79.1 | 95.2 | 82.2 | 97.4 |
| ff_hot_low_rbcs | 72.7 | 94.6 | 81.6 | 96.8 |
| ff_hot_low_cwcs | 98.7 | 90.3 | 81.5 | 93.1 |
| ff_cold_cwcs | 74.8 | 83.1 | 78.8 | 86.8 |
| ff_cold_low | 73.8 | 82.7 | 77.5 | 86.2 |
| sf_hot | 80.6 | 96.0 | 83.2 | 98.2 |
| fs_hot | 73.4 | 96.1 | 83.4 | 98.4 |
| sf_cold | 74.5 | 83.5 | 78.7 | 87.3 |
| fs_cold | 74.4 | 83.3 | 78.1 | 86.8 |

The least margin is now 81.7 degrees at ff_cold on the capacitance view, where the loop is fastest (unity gain at 38.8 MHz). The sp, nf, loop and power rows all hold at tt on the capacitance view after the change (`signoff sim signoff/homing_band.toml sp nf loop power --corner tt`), and none of their figures moved, because only the loop bench changed.

## Design failures met with the first band's mode

**The first band's node missed its 1 us settling behind a DC block.** With the node biased through 16 kohm, the edge bench put vfirst's 1% settling at 1010 ns at tt, 1045 ns at ss_hot and 1201 ns at ss_cold, against 865 ns at tt with a DC-coupled source. Each edge steps p1 by about 75 mV through the array and block, and behind the 100 pF block p1 recovers only through the 10 kohm return (about 1.2 us), which drags vfirst. The bias resistor is now 13 kohm, a time constant near 155 ns at tt, and the node settles within 978 ns at every corner (`signoff sim signoff/homing_band.toml edge --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low` on the schematic, then on the capacitance view).

**The model bench lost the well junction.** The model and loop benches build their own decks without `circuit/lna_core.spice`, so `lna_core_well` was undefined and both stopped on the new core. `rfmeasure/corebench.py` now takes every subcircuit that the simulated netlist lacks (the wire loads and the well junction) from the circuit file.

## Spaces beside wide lines

**Two spaces beside wide lines were under the kit's rules, and the kit's deck passed them.** M1's ring riser, 2.52 um wide, stood 0.22 um from M1's drain riser and 0.21 um from the right gate stack's Metal3 (Mn.e asks 0.24 um beside a line over 0.39 um wide along more than 1 um), and p1's and p2's TopMetal2 lines stood 2.8 um apart along 182 um (TM2.bR asks 5 um beside a line over 5 um wide along more than 50 um). The deck finds the wide part by shrinking and regrowing each shape, so the wide part's edges lie on the shape's own, and those edges shield the space from the deck's separation check. A space to the wide part of a larger shape therefore goes unreported. The riser now keeps `wide_space` from both, and the two TopMetal2 lines are narrowed on their facing sides to 8.1 and 12.1 um, 5 um apart. The second-band NF at tt with the band pin low is 4.15 dB on the capacitance view and 4.40 dB on the rc view (`signoff sim signoff/homing_band.toml nf --corner tt` and `signoff sim signoff/lna_core.toml nf --corner tt`), and the sp rows hold at tt on both views.
