# homing-band datasheet

homing-band is a concurrent dual-band low-noise amplifier for IHP SG13G2, built from sg13_lv transistors on a 1.2 V supply. One 50 ohm input receives a first band and, at the same time, a second band, and two pins choose the pair: 0.9 and 1.575 GHz with both pins low, 0.9 and 1.88 GHz with band high, and 0.8 and 1.575 GHz with band low and band_first high. No switch sits in the signal path, so both bands are amplified at once.

The input network is a double-tuned transformer in series with the gate of an inductively degenerated cascode. The capacitance across the primary places a trap between the two bands and, with Lg and M1's gate capacitance, sets the first band. It is a fixed MIM C1 beside a MOS varactor array behind a MIM block, and the array's bias node vfirst moves the first band. A MOS varactor across the secondary moves the second pole and its matching zero when the band pin changes the varactor's bias. A resistively loaded common-source buffer with shunt peaking drives the 50 ohm output.

The IP is delivered as lna_core, a drawn cell of 272.0 by 463.2 um, and homing_band, the level above it with the five coils as lumped models. A Verilog-A model of the whole amplifier, fitted on the extracted core, is included for system simulation.

## Block diagram

```
                 off-core coils                         lna_core (drawn)
 rf_in ==p1==+=== primary L1 ===+==p2== Lg ==gate==[C_in]==g1== M1 gate, C_ex to src
             +------[ C1 ]------+                              |   M1 src ==src== Ls == vss
             +--[array]-vfirst-[block]--+                      |   g1 <- R_b <- M1 reference <- iref
             +--[R_return]-- vss    vfirst <- R_first <- first_drive <- NOR(band, not band_first)
                k (L1 : L2)
 vss == secondary L2 ==sec==+--[varactor C2]--vctl--[C_byp]--vss
                                                  vctl <- TG <- rppd taps <- band
                                                  M2 cascode on m1d, gate vcas from the replica bias,
                                                  bypassed by C_ccas over M2
 vdd == Lpk ==pk==[R_L]== drain ==[C_c]== g3, M3 (out), R_O to vdd ==[C_out]== rf_out
```

`==` marks a net that leaves lna_core.

| band | band_first | First band | Second band |
|---|---|---|---|
| low | low | 0.9 GHz | 1.575 GHz |
| high | low | 0.9 GHz | 1.88 GHz |
| low | high | 0.8 GHz | 1.575 GHz |
| high | high | 0.9 GHz | 1.88 GHz |

The pair of 0.8 and 1.88 GHz is not offered.

## Ports

| Port of homing_band | Direction | Function |
|---|---|---|
| rf_in | input | 50 ohm RF input, returned to vss inside by 10 kohm |
| rf_out | output | 50 ohm RF output, DC-blocked inside |
| band | input | second band select, CMOS level: low selects 1.575 GHz, high 1.88 GHz |
| band_first | input | first band select, CMOS level: high moves the first band to 0.8 GHz while band is low, and does nothing while band is high |
| iref | input | 100 uA reference current into the bias, drawn from vdd |
| vdd, vss | supply | 1.2 V nominal |

lna_core has the ports p1, p2, sec, gate, src, pk, rf_out, band, band_first, iref, vdd and vss, in that order. You connect the transformer's primary between p1 and p2, its secondary from sec to vss, Lg from p2 to gate, Ls from src to vss and Lpk from vdd to pk, as `circuit/homing_band.spice` does. The array's n-well junction to the substrate is neither in the transistor model nor in the extraction, so in simulation you hang `lna_core_well` from `circuit/lna_core.spice` on the core's inner node vfirst, as homing_band does.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into iref | | 100 | | uA |
| Source and load impedance | | 50 | | ohm |
| Band pin, low (1.575 GHz) | | 0 | | V |
| Band pin, high (1.88 GHz) | | vdd | | V |
| band_first pin, low | | 0 | | V |
| band_first pin, high (0.8 GHz with band low) | | vdd | | V |

You build the coils as `circuit/homing_band.spice` gives them: L1 6.04 nH and L2 10.18 nH with a coupling of 0.537, Lg 10 nH, Ls 0.5 nH and Lpk 2.4 nH, each with a Q of 10 at 0.9 and 1.88 GHz. The band pin is driven to 0 V or vdd through 1 kohm in every bench. On this core band_first is tied to 0 V in the benches of the locked states and driven to 0 V or vdd through 1 kohm in those of the first band's state. No other level of either pin was simulated.

## Electrical characteristics

Every figure is simulated on the capacitance view of lna_core, drawn in Magic and extracted with the kit's own estimate of each transistor's gate-to-contact capacitance (`pre_layout=1`), with the coils outside, unless its conditions say otherwise. The same AC and noise figures hold on the rc view, which adds the wiring's resistance, with the margins given in the README. Min and max are taken over the five corners of the sign-off: tt (27 C, 1.2 V), ss_hot (85 C, 1.08 V), ss_cold (-40 C, 1.08 V), ff_cold (-40 C, 1.32 V) and ff_hot_low (85 C, 1.08 V), each with the rppd and MIM corners paired the harsh way for this amplifier. Typ is the tt corner. The run column names the command that made each figure: `signoff run` is `signoff run signoff/homing_band.toml` in the fresh-clone CI run of commit 06d3d04 that the README names, `make touchstone` is the sp bench at the five corners, and a row marked model comes from the Verilog-A model fitted at tt, not from the transistors. The table is written by `make datasheet` (generator `doc/datasheet.py`). The sign-off run of commit 06d3d04 was made on the core before the first band's array was added and the coils were refitted, and the table has not been refreshed on this core. It gives the two states that band_first low selects, and the README gives the first band's state on this core with the runs that made it.

<!-- table begin: written by doc/datasheet.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| S21, fixed band | 0.9 GHz, pin low | 17.20 | 19.19 | 21.18 | dB | signoff run |
| S21, fixed band | 0.9 GHz, pin high | 17.82 | 19.72 | 21.65 | dB | signoff run |
| S21, second band | 1.575 GHz, pin low | 12.90 | 14.22 | 16.03 | dB | signoff run |
| S21, second band | 1.88 GHz, pin high | 13.10 | 14.33 | 15.97 | dB | signoff run |
| S11, fixed band | 0.9 GHz, pin low | -16.11 | -14.66 | -11.97 | dB | signoff run |
| S11, fixed band | 0.9 GHz, pin high | -16.11 | -15.64 | -14.32 | dB | signoff run |
| S11, second band | 1.575 GHz, pin low | -30.45 | -22.52 | -18.22 | dB | signoff run |
| S11, second band | 1.88 GHz, pin high | -34.13 | -22.85 | -17.28 | dB | signoff run |
| NF, fixed band | 0.9 GHz, pin low | 1.83 | 2.44 | 3.05 | dB | signoff run |
| NF, fixed band | 0.9 GHz, pin high | 1.60 | 2.12 | 2.64 | dB | signoff run |
| NF, second band | 1.575 GHz, pin low | 3.16 | 4.05 | 4.72 | dB | signoff run |
| NF, second band | 1.88 GHz, pin high | 2.67 | 3.53 | 4.31 | dB | signoff run |
| S22, fixed band | 0.9 GHz, pin low | -11.22 | -10.25 | -9.37 | dB | make touchstone |
| S22, second band | 1.575 GHz, pin low | -10.39 | -9.59 | -8.86 | dB | make touchstone |
| S22, fixed band | 0.9 GHz, pin high | -11.21 | -10.25 | -9.37 | dB | make touchstone |
| S22, second band | 1.88 GHz, pin high | -9.89 | -9.20 | -8.56 | dB | make touchstone |
| S12, second band | 1.575 GHz, pin low | -64.63 | -64.15 | -62.03 | dB | make touchstone |
| S12, second band | 1.88 GHz, pin high | -60.96 | -60.52 | -58.71 | dB | make touchstone |
| Least Rollett K | 0.1 to 10 GHz, pin low | 63.1 | 67.2 |  |  | signoff run |
| Least Rollett K | 0.1 to 10 GHz, pin high | 67.7 | 71.3 |  |  | signoff run |
| Least mu | 0.1 to 10 GHz, pin low | 1.439 | 1.505 |  |  | make touchstone |
| Least mu | 0.1 to 10 GHz, pin high | 1.439 | 1.505 |  |  | make touchstone |
| Least margin of three concurrent tones | tt |  | 7.09 |  | dB | signoff run |
| Least margin of three concurrent tones | five corners | 5.69 | 7.09 | 8.34 | dB | signoff run |
| Supply power, reference included | tt, pin low, schematic |  | 13.19 |  | mW | signoff sim power --schematic |
| Supply power, reference included | tt, pin high, schematic |  | 13.19 |  | mW | signoff sim power --schematic |
| Model S21 against the transistors | second band, both pin settings, tt |  | 0.57 |  | dB | signoff run, model |
| IIP3 at 0.9 GHz | tones 10 MHz apart, pin low, tt |  | -12.45 |  | dBm | signoff run, model |
<!-- table end -->

The M3 replica loop in the bias holds a phase margin of 81.8 degrees or more at the five corners, from `signoff sim signoff/homing_band.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low` on the capacitance view of the core of commit 9664338.

The IIP3 row is the model's, whose linearity holds only the third-order terms of M1 and M3 fitted to DC sweeps. No IIP3 of the transistors on this core is given here.

## Typical performance

![S21 and S11 over the five corners](sparameters.png)

![Noise figure over the five corners](noise_figure.png)

![Rollett K and mu](stability.png)

![Output spectrum with three tones](spectrum_tt.png)

![Model against the transistors](model_s21_tt.png)

Each figure's footer names the run that drew it. They are redrawn by `make plots`.

## Switching bands

The band pin moves the varactor's bias between two taps of an rppd string, at 0.9 and 0.1 of vdd, through transmission gates. The fixed band is not interrupted. In the three-tone run the pin rises at 0.22 us and every tone meets its gain and match limits in the window that starts 150 ns later.

The first band's array is biased from a NOR decode of the two pins through 13 kohm. Its node vfirst steps on a band_first edge, and on a band edge while band_first is high. The array couples each step of vfirst to p1, which is rf_in, and to p2, so behind a DC block ahead of rf_in the edge also steps rf_in's DC level, and the first band settles with the time constant of the block and rf_in's 10 kohm return (1 us for 100 pF). Behind a 100 pF block, vfirst settles within 1% of its step in 978 ns at worst (ss_cold), from `signoff sim signoff/homing_band.toml edge --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low` on the capacitance view of the core of commit 9664338.

## Verilog-A model

`model/homing_band.va` is a model of homing_band with every port but band_first, so it covers the two states that band_first low selects. It contains the coils with their losses, C1 and the plate capacitances, the varactor as a capacitor and its loss for each pin setting, M1 as its gate capacitance behind its gate resistance, its transconductance with third-order terms, its body transconductance and its reference's branch, the cascode, the shunt-peaked load, and the buffer as a transconductance with third-order terms, its output conductance and C_out. Compile it with `make model`, which runs OpenVAF into `build/model/homing_band.osdi`, and load it in ngspice with `pre_osdi`.

The parameters come from block simulations of the extracted core at one corner, which the model bench (`signoff sim signoff/homing_band.toml model --corner C`) runs and fits. It writes the fitted card to `model_card.spice` in its run folder. The fit covers 0.5 to 2.5 GHz. The model has no noise and no bias behaviour beyond a fixed supply current, so use the transistors for noise, start-up and power.

## Layout

![lna_core layout](lna_core_layout.png)

lna_core measures 272.0 by 463.2 um (126,000 um2 of drawn area, from `signoff run signoff/lna_core.toml`), and is clean in the kit's DRC and LVS decks. Every port is a labelled metal pin on the cell's edge: src and pk on the bottom edge under M1 and R_L, rf_out, vdd, band and band_first on the right, and p1, p2, sec, gate, vss and iref on the left. The DC paths are sized for their current at 75% of the tech LEF's limits (`make em-check`).
