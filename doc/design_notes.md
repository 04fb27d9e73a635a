# Design notes

Each entry is a failure met while designing homing-band, with its cause and its fix. Figures name the run that made them. "Own sweep" means a hand-run ngspice deck outside CI at the corners of the locked configuration, with the same kit sections and options as `signoff run`.

## Input network and match

**S11 at 1.575 GHz read 12 dB too high in an early sweep.** A `meas ... at=1.575e9` on a three-point AC sweep interpolated between 0.9 and 1.39 GHz. Every AC sweep in the benches now runs on a 5 MHz grid that holds 0.9, 1.575 and 1.88 GHz exactly, and the scripts fail when a band centre is off the grid.

**The fixed-band match fell to -8.5 dB at ss_hot and -8.1 dB at ss_cold.** With C1 at 3.24 pF and Lg at 9.2 nH the match was centred at tt, but cmim wcs raises C1, C2, C_in and C_ex together by 10% and pulls the fixed band down. C1 was reduced to 2.59 pF, Lg set to 8.3 nH, Ls to 0.9 nH and C_pad to 0.66 pF, which centres the match between the cmim extremes. The worst S11 at a band centre then became -11.4 dB, at ss_cold with the pin low (own sweep of the transistor LNA, five corners, both pin settings).

**A transformer winding showed Q of 9.24 at 0.9 GHz and 8.55 at 1.88 GHz.** The first model put the shunt loss straight across each coupled winding, so an open winding still carried an induced current through its own shunt resistor and loaded the other winding. Each winding is now a coupled part, an uncoupled fifth that carries the shunt loss, and a series loss, with constants solved so that each winding alone shows Q 10 at both frequencies and its nominal inductance at 0.9 GHz (`tests/test_coils.py`).

## Bias

**The gate bias was 19% low 200 ns after the supply ramp.** C_in's far side reaches ground at DC through Lg, the primary and the source, so R_b charges about 21.4 pF, not 1.4 pF, and the time constant is about 107 ns. The first tone window now starts at 0.9 us and the power average at 1.5 us, and the power script fails unless the averaged current agrees with the operating point within 1%. The gate was within 0.3% of its final value from 750 ns on (hand run of the concurrent deck at tt).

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

**One wide varactor had Q of 24.** The RF model adds its well and bulk resistance once per instance, so Q falls roughly as 1/ng. The varactor is 16 repeated cells of four 4 um fingers, with Q near 33 at 1.88 GHz.

**At L 0.13 um the varactor could not reach 0.98 pF.** Its Cmin/Cmax ratio there is 0.70. At 0.28 um it is 0.41.

**The in-circuit swing was only 0.43 pF.** It had been sized with vctl on an ideal source, which shorted C_byp. The cell count went from 14 to 16 and C_byp was resized for the 8 times rule.

**Taps at 0.15 and 0.85 vdd were off the flat ends.** At ff, 85 C the varactor leaves its depletion floor near 0.09 V, and the 0.1275 R tap resistance also made 1% settling too slow. The taps moved to 0.1 and 0.9 vdd.

**vctl settled in 146.7 ns at ss_cold against 150 ns.** Doubling the switch widths brought it to 139.3 ns (control and tank test deck, five corners).

## Benches and scripts

**The nf bench ran no noise analysis.** A `save v(rf_out)` ahead of `noise` left ngspice with nothing to save for it ("no data saved for Noise analysis"). The bench now runs `noise` first and saves the AC node after it.

**The concurrent bench took 390 s of CPU at tt, against a plan budget of 180 s.** Sixteen varactor cells on the NQS model and about forty PSP instances cost about 1 ms a time step, and the 5 ps step cap forced 300,000 steps. The cap is now 10 ps, 53 points a cycle at 1.88 GHz, which moved the tone gains by under 0.05 dB and halved the run (202 s at tt, hand run of the bench deck). The run is still about 10% over the plan budget. CI still fits in its time, because the five corner runs go in parallel.

**The tones test took 30 s for nine cases.** Loading scipy's cubic spline in every script call and slow text parsing were the cause. The script now resamples with `np.interp` and parses with a fast path that falls back to a line-by-line scan only to name a fault.
