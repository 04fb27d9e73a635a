# homing-band

homing-band is a concurrent dual-band receive LNA for IHP SG13G2, built from sg13_lv transistors at 1.2 V. One 50 ohm input receives a fixed band at 0.9 GHz and, at the same time, a second band at 1.575 GHz (band pin low) or 1.88 GHz (band pin high). No switch sits in the signal path. A double-tuned transformer is placed in series with the gate of an inductively degenerated cascode. A fixed capacitor C1 across the primary places a trap between the bands, and a MOS varactor C2 across the secondary moves the second pole and its matching zero, after the technique of "A Pseudo-Concurrent Multiband LNA Using Double Tuned Transformers" (Sections II and III). A Verilog-A model of the whole amplifier, fitted on the extracted core, and a datasheet (`doc/datasheet.md`) come with it.

## Block diagram

```
                 off-core coils                         lna_core (drawn)
 rf_in ==p1==+=== primary L1 ===+==p2== Lg ==gate==[C_in]==g1== M1 gate, C_ex to src
             +------[ C1 ]------+                              |   M1 src ==src== Ls == vss
                k (L1 : L2)                                    |   g1 <- R_b <- M1 reference <- iref
 vss == secondary L2 ==sec==+--[varactor C2]--vctl--[C_byp]--vss
                                                  vctl <- TG <- rppd taps <- band
                                                  M2 cascode on m1d, gate vcas from the replica bias
 vdd == Lpk ==pk==[R_L]== drain ==[C_c]== g3, M3 (out), R_O to vdd ==[C_out]== rf_out
```

`==` marks a net that leaves the core. The coils (L1 and L2 with their coupling, Lg, Ls and Lpk) are lumped models outside the core, each with a series and a shunt loss for a Q of 10 at 0.9 and 1.88 GHz.

## Results

The extracted columns come from `signoff run signoff/homing_band.toml --release` and the drawn core's row from `signoff run signoff/lna_core.toml --release`. Both ended `SIGNOFF PASS`, with nothing open, and `make test`, the test command that CI runs, runs the same checks without `--release`. Among the release run's notes, the stretch row iip3_fixed is reported missed, and it gates nothing. Every extracted figure is simulated on lna_core drawn and extracted (capacitance only) with the coils lumped outside. The schematic column comes from `signoff sim signoff/homing_band.toml sp nf power loop concurrent --schematic` on the same circuit files. A worst value is taken over the five corners of the locked configuration and both pin settings, and the specification's limits hold on the extracted core.

| Row | Limit | Extracted, tt, pin low / high | Extracted, worst (where) | Schematic, worst (where) | Status |
|---|---|---|---|---|---|
| S21 at 0.9 GHz | at least 10 dB | 21.69 / 22.18 dB | 19.40 dB (ss_hot, pin low) | 16.19 dB (ss_hot, pin low) | met |
| S21 in the second band (1.575 / 1.88 GHz) | at least 7 dB | 17.18 / 17.41 dB | 15.68 dB (ss_hot, pin low) | 12.64 dB (ss_hot, pin low) | met |
| S11 at 0.9 GHz | at most -6 dB | -19.14 / -16.64 dB | -12.81 dB (ff_hot_low, pin high) | -6.06 dB (ss_cold, pin low) | met |
| S11 at the second band centre | at most -6 dB | -16.62 / -40.10 dB | -14.85 dB (ff_cold, pin low) | -7.91 dB (ff_cold, pin low) | met |
| NF at 0.9 GHz | at most 4.5 dB | 2.89 / 2.42 dB | 3.65 dB (ss_hot, pin low) | 4.49 dB (ss_hot, pin low) | met |
| NF in the second band | at most 5.5 dB | 3.69 / 2.89 dB | 4.33 dB (ff_hot_low, pin low) | 5.28 dB (ff_hot_low, pin low) | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 112.6 / 115.2 | 102.9 (ff_hot_low, pin low) | 95.2 (ff_hot_low, pin low) | met |
| Phase margin of the M3 replica loop | at least 60 degrees | 88.4 | 81.1 (ff_cold) | 80.5 (ff_cold) | met |
| Power, reference included, at tt | at most 14 mW | 13.22 mW | | 13.30 mW | met on the schematic |
| Three concurrent tones, least margin, at tt | at least 0 dB | 10.10 dB | | -1.05 dB | met |
| The same at every corner | at least 0 dB | | 6.72 dB (ss_cold) | -3.57 dB (ss_cold) | met |
| S21 in the second band over mismatch (10 samples) | at least 7 dB | | 16.96 dB (tt, pin low) | 13.83 dB (tt, pin low) | met |
| S21 at 0.9 GHz, lna_core's own row | at least 10 dB | 21.69 / 22.18 dB | 19.40 dB (ss_hot, pin low) | | met |
| Model S21 against the extracted transistors, second band | within 1 dB at tt | 0.24 dB (model) | | | met |
| IIP3 at 0.9 GHz on the model (stretch) | at least -10 dBm | -13.10 dBm (model, pin low) | | | missed (stretch) |
| NF at 0.9 GHz at tt (stretch) | at most 3.5 dB | 2.89 / 2.42 dB | | 3.56 dB (tt, pin low) | met on the extracted core (stretch) |

The coils are fitted on the extracted core, where signoff simulates each transistor with `pre_layout=0` (see Blocks), so the schematic sits about 10% low in frequency. Its second-band S11 minimum is at 1.425 and 1.745 GHz at tt, and its pin contrast falls to 1.95 dB with the pin low, which is why its tone margin is negative. The extracted core's minimum is at 1.575 and 1.885 GHz at tt (0% and +0.27%), and within 2.4% of its centre at every corner (ss_cold, pin high, 1.835 GHz). The tone run's pin contrast on the extracted core is 12.1 dB or more at every corner. The power row is stated on the schematic, and the extracted core draws 13.22 mW.

The drawn core passes DRC with no error in the kit's KLayout deck, and its LVS matches. It measures 105,551 um2, inside the area budget of 0.12 mm2, with lna_core.wiring_fF of 2310 fF. Its four planted faults are caught in the same runs: `tap_swap` (the tap selection swapped in lna_control and its drawing) takes S11 in the second band to -2.37 dB at ff_hot_low with the pin low, `dead_pin` (the band input tied to vss inside the core) takes the tone margin to -3.00 dB at tt, `c1_model` (C1 doubled in the schematic and its drawing) makes `make check-model` fail on the model's S21 at 0.9 GHz, and `layout_slip` (a via left out under the cascode drain wire) fails LVS.

Over the five corners of the extracted core, M1, M2 and M3 keep 0.171 V or more above Vdsat (M1 at ss_hot), from the loop bench. Over 30 mismatch samples at tt on the extracted core (`signoff sim signoff/homing_band.toml sp --corner tt --samples 30`), M1's current spreads 2.17% and M3's 2.87% one sigma.

| Bench, one run on the extracted core | Time |
|---|---|
| sp | 5 s |
| nf | 2 s |
| power | 8 s |
| loop | 3 s or less |
| concurrent | 8.3 minutes of CPU at tt, 9.4 to 10.4 minutes of wall time in CI |
| model | 124 s of CPU at tt, extraction and fit included |
| two_tone (outside CI) | about 10 minutes of wall time at tt |

The short benches' times are the wall times of each run in `make test`, where every ngspice run has one thread, so each is close to its CPU time. The model bench's time is the user time of `signoff sim signoff/homing_band.toml model --corner tt` while a sign-off ran beside it. The concurrent run's CPU time is the user time of `signoff sim signoff/homing_band.toml concurrent --corner tt` with no other long run beside it. In CI its five corners share the 8 cores with the other benches, and each took 564 to 625 s, so the run's time-out in `signoff/homing_band.toml` is 20 minutes. The whole CI run (`bash .ci/run` on a fresh clone of commit 63c0d17 with an empty HOME) took 17.6 minutes and 61.5 minutes of CPU on 8 cores, with both configurations ending `SIGNOFF PASS`. A 2-core machine would need roughly half the CPU time in wall time, about 31 minutes, inside CI's 120-minute limit. That figure is an estimate, and no 2-core run was made.

The plots below were made by `make plots` (generator `doc/plots.py`), each from its own `signoff sim` run on the extracted core, which its footer names. The datasheet holds the rest.

![S-parameters over the five corners](doc/sparameters.png)

![Noise figure over the five corners](doc/noise_figure.png)

## Getting started

You need ngspice 45 with OSDI, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic and Netgen, Python 3 with pip and the klayout module, GNU make, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs but does not contain: it judges every row of the specification at every corner, and for the drawn core also DRC, LVS and the extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Each command installs the Python packages in `requirements.txt` first.

| Command | What it runs |
|---|---|
| `make test` | The tests of the measurement scripts (pytest), then `make layout`, then `signoff run` on `signoff/homing_band.toml` and on `signoff/lna_core.toml` |
| `make layout` | Magic draws lna_core from `layout/lna_core.tcl`, and `layout/extblock.py` adds EXTBlock over the rppd, giving `build/gds/lna_core.gds` |
| `make sim` | The concurrent three-tone bench at tt (`BENCH=` and `CORNER=` pick another) |
| `make crossings` | sp, nf and loop at the thirteen crossings in `crossings/crossings.toml`, outside CI |
| `make crossings-rc` | The same benches at the same crossings on the rc view of lna_core, from `crossings/crossings_rc.toml`, outside CI |
| `make model` | OpenVAF compiles `model/homing_band.va` into `build/model/homing_band.osdi` |
| `make check-model` | The model bench at tt, then a check that the model's S21 at 0.9 GHz is at least 10 dB in both pin settings |
| `make touchstone` | The sp bench at the five corners, one Touchstone file for every corner and pin setting in `build/touchstone/` |
| `make two-tone` | Two tones through the transistor LNA at tt, outside CI |
| `make plots`, `make layout-plot` | The PNG figures of this page and the datasheet, from fresh runs and from the GDS |
| `make datasheet` | The datasheet's table, from the last `make test`, `make touchstone` and a schematic power run |

`make test` is the test command that CI runs. Its reports are left in `build/signoff/homing_band/` and `build/signoff/lna_core/`, and `spec/table.md` in each holds its table of rows.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC at 0 V through the coils |
| rf_out | output | 50 ohm RF output, DC-blocked inside |
| band | input | band select, CMOS level: low 1.575 GHz, high 1.88 GHz |
| iref | input | 100 uA reference current into the bias, drawn from vdd |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

lna_core, the drawn cell, has the ports p1 and p2 (the primary, with C1 between them), sec (the secondary's hot end), gate (the end of Lg, ahead of C_in), src (the source of M1, to Ls), pk (the top of R_L, to Lpk), rf_out, band, iref, vdd and vss, in that order. Its inner nets g1, m1d, drain, vctl, vcas and out are labelled in the layout, so that benches and the model can probe them on the extracted netlist by the same names as on the schematic.

## Blocks

| File | Contents |
|---|---|
| `circuit/lna_stage.spice` | C_in (9.95 pF), M1 (28 fingers of 25/0.13 um, 5.5 mA), C_ex (0.16 pF), cascode M2 (14 fingers of 25 um), load R_L (51 ohm) |
| `circuit/lna_tank.spice` | C1 (1.79 pF), the varactor (18 sg13_lv_pmos fingers of 16/0.28 um, 1.2 pF to 0.52 pF at tt on the schematic model), C_byp (12.2 pF) |
| `circuit/lna_control.spice` | rppd string with taps at 0.1 and 0.9 vdd, two transmission gates, inverter |
| `circuit/lna_bias.spice` | Long-channel copies of iref, a PMOS mirror into the M1 reference (four 25 um fingers, 1:7 of M1) through R_b (3.3 kohm), the cascode replica for M2's gate, and the M3 replica loop (one 30 um finger, 1:7 of M3, held at M3's Vds by a PMOS pair on copies of R_O) |
| `circuit/lna_buffer.spice` | C_c, M3 (7 fingers of 30/0.13 um, 3.5 mA), R_O (100 ohm), C_out |
| `circuit/lna_core.spice` | The five blocks, the drawn cell |
| `circuit/coils.spice` | Lossy coil and transformer models |
| `circuit/homing_band.spice` | lna_core with its coils (L1 7.22 nH, L2 14.2 nH, k 0.555, Lg 12.6 nH, Ls 0.55 nH, Lpk 2 nH), the level that every bench includes |

M1, M2, M3 and the varactor run on the kit's RF model (`rfmode=1`), written as one ng=1 instance for each drawn finger, because the model adds its gate resistance offset once per instance and the extracted device is simulated finger by finger. Junction areas are left at zero in the circuit files, so the model computes them from w and ng, and the extracted netlist carries the drawn ones.

The coils were fitted on the extracted core. signoff simulates each extracted transistor with `pre_layout=0`, which leaves out the gate capacitance that the kit's schematic model (`pre_layout=1`) adds as an estimate of layout parasitics, so the schematic with the same coils sits about 10% lower in frequency.

## Layout

`layout/lna_core.tcl` draws lna_core in Magic from the kit's device generators, with every wire painted as an explicit box, and keeps every device size in one table at its top. The RF path runs from C_in through M1 and M2 to C_c, M3 and C_out, and C1 sits over the tank's varactor row beside sec. M1's gate is contacted at both ends. The M1 reference shares M1's row, finger width and orientation between shorted dummies, as does M3's reference in M3's row. The loop pair is drawn in A B B A order with dummies at both ends, and the rppd units of the string and of the M3 replica are alike with dummies at both ends. Every port is a labelled pin on the core's edge. The core measures 279.3 by 377.9 um.

![lna_core layout](doc/lna_core_layout.png)

## Benches and measurement

The benches in `benches/` are plain ngspice decks that `signoff` runs at each corner on the extracted core, with the deck parameter `band` driving the band pin through 1 kohm. The scripts in `rfmeasure/` turn what a deck writes into figures.

| Bench | Analysis | Script | Figures |
|---|---|---|---|
| sp | operating point, then two AC runs, 0.1 to 10 GHz on a 5 MHz grid, each port driven in turn through 50 ohm | `rfmeasure.sparams` | S11, S21, S12, S22 at each band centre, least Rollett K (scikit-rf's `Network.stability`) and mu (computed in the script, because scikit-rf 2.3 has no mu), the frequency of the least S11 between 1.2 and 2.4 GHz and its offset from the band centre, the branch currents, a Touchstone file |
| nf | `.noise` with both 50 ohm terminations noiseless, and an AC run | `rfmeasure.noise` | NF at each band centre, referred to a 290 K source |
| power | operating point, then a transient from a supply ramp at 0 V, averaged from 1.5 to 2 us | `rfmeasure.power` | power, and a check that the averaged current equals the operating point within 1% |
| concurrent | transient to 1.04 us with -40 dBm tones at 0.9, 1.575 and 1.88 GHz, pin low then high at 0.64 us, 200 ns windows at 0.42 and 0.84 us | `rfmeasure.tones` | each tone's gain and S11 in its own pin setting, the pin contrast, and the least margin |
| loop | command bench: an operating point, then the open-loop gain of the M3 replica loop in its own copy of the simulated netlist | `rfmeasure.loop` | phase margin, unity-gain frequency, gain margin, and the headroom and current of M1, M2 and M3 |
| model | command bench: AC runs of the core's blocks and of the transistor LNA, DC sweeps of M1 and M3, the fit, then the model in AC and in a two-tone transient | `rfmeasure.model` | the largest S21 difference in the second band, the model's IIP3 at 0.9 GHz, the model's and the transistors' S21 at each band centre, the fit errors |
| two_tone | transient of two LNAs from the operating point, tones at 0.895 and 0.905 GHz at -40 and -30 dBm, a 200 ns window after 200 ns (no row, `make two-tone`) | `rfmeasure.two_tone` | IIP3 of the transistor LNA and the slopes of both products |

The concurrent figure is the least of these margins: each tone's gain over its limit (10 dB at 0.9 GHz, 7 dB in the second band) and its S11 under -6 dB, in its own pin setting, and the pin contrast over 3 dB. The pin contrast is how much better each second-band tone is matched in its own setting than in the other. 3 dB is half of the specified 6 dB of return loss, a dead pin gives 0 dB, and the mismatch spread of S11 at a band centre is about 0.2 dB, so a working band select cannot be confused with a pin that does nothing.

The branch currents in the sp and power benches come from the DC currents of the off-core coils Ls and Lpk (M1 and M2) and from a copy of R_O in the bench held across R_O's drop (M3), so they read the same on the schematic and the extracted core. The loop bench finds M1, M2 and M3 by model and terminal nets in the netlist that signoff simulates, reads each finger's own Vds, Vdsat and current, and fails when a device or net is missing. Its headroom figures are printed at every corner on the extracted core. The specification has no row for them, so the 0.15 V that the design keeps above Vdsat is read from these figures and from the crossing record in `doc/design_notes.md`, not judged by signoff.

The loop bench breaks the loop at XMR3's gate, found by its shape (an NMOS reference whose drain feeds the source of a PMOS that drives its gate), keeps the DC point through 1 kH and injects through 1 F. It fails when it finds no such loop or more than one. The M3 loop overshoots at start-up, and its 20 uA sensing pair slews it back within 0.4 us at tt, so no tone window starts earlier.

## Open items

Whatever is not met or not built stands in `signoff/pending` with its reason, and CI prints that list. Every part of the specification is built and every binding row is met on the extracted core. The stretch row iip3_fixed is missed: the model gives -13.10 dBm at 0.9 GHz against the stretch goal of -10 dBm, and a two-tone run of the transistor LNA gives -15.9 dBm (see the Model section). A stretch row gates nothing, so signoff prints it as missed, and `signoff/pending` lists it under the project's own key `stretch:iip3_fixed`. Design failures met so far are kept in `doc/design_notes.md` with their causes and fixes, the crossing record among them, and the design review table in `doc/design_review.rst`.

## Model

`model/homing_band.va` is one Verilog-A module with the ports of homing_band, written as its equations: the transformer, Lg, Ls and Lpk with the same losses as `circuit/coils.spice`, C1 and the plates of the tank, the varactor as a capacitor and its series loss chosen by the band pin, M1 as C_in, its gate capacitance behind its gate resistance and a transconductance with a first-order lag and second- and third-order terms, the cascode as a transconductance into the capacitance at its source, the load with R_L, the drain's own admittance and the peaking coil, and the buffer as a transconductance with second- and third-order terms, its output conductance and capacitance, its feedback capacitance and C_out. It uses continuous-time constructs only. `make model` compiles it with OpenVAF into `build/`.

The model bench (`rfmeasure.model`, a command bench on lna_core) fits it at the bench's corner on the core that signoff simulates, extracted in `signoff run`. One ngspice run holds a copy of the core for each block drive and the transistor LNA with its coils:

| Block | Drive | What is fitted |
|---|---|---|
| Tank | each of p1, p2 and sec in turn, the others at 0 V, in both pin settings | C1 with its loss, p1's and p2's capacitance to ground, the varactor and its loss in each setting |
| Input stage | the gate with src grounded, then src with the gate grounded | C_in and its bottom plate, the bias conductance at g1, M1's gate capacitance to src and to ground, its gate resistance, transconductance and lag, src's capacitance |
| Cascode | the gate, as above, read at m1d and drain | the cascode's transconductance and the capacitance at m1d |
| Load | pk, with the gate grounded | R_L, pk's capacitance, the drain's own conductance and capacitance |
| Buffer | pk, and rf_out through 50 ohm | the buffer's transconductance, its output conductance and capacitance, its feedback capacitance, C_out and its bottom plate |
| Third-order terms | DC sweeps of g1 (drain held by the cascode) and of g3 (out held at its bias) | the polynomial of each drain current to the third order, within 50 mV of the bias point |

Each fit is a least-squares fit (numpy or scipy) of the block's own equations to its AC response from 0.5 to 2.5 GHz, and fails on a value that cannot be physical. The bench then runs the compiled model between 50 ohm ports in both pin settings and prints s21_second_error_db, the largest absolute difference between the model's and the transistors' S21 over each second band (the centre and 2% either side), in both pin settings. The model's own figures carry the prefix `model_`. A test in `tests/test_model.py` compiles the model and compares it with the same equations written as ideal SPICE elements (`tests/cases/model_twin.cir`), because OpenVAF once dropped a capacitance without a message.

At tt the model is within 0.24 dB of the transistors in the second band, and its S21 at 0.9 GHz is 21.93 and 22.42 dB against the transistors' 21.69 and 22.18 dB (`signoff sim signoff/homing_band.toml model --corner tt`). The bench takes about 100 s of CPU.

iip3_fixed_dbm comes from a transient of the model with two tones 10 MHz apart around 0.9 GHz, at -40 and -30 dBm a tone, each read from one DFT bin of a 400 ns Hann-windowed record. The script fails unless the fundamental rises 1 dB/dB within 0.1 and the third-order products 3 dB/dB within 0.3. The model gives -13.10 dBm, set mostly by the buffer's third-order term, and a two-tone run of the transistor LNA (`make two-tone`) gives -15.9 dBm, so the model's linearity is optimistic by about 3 dB.

The planted fault `c1_model` sizes C1 for two MIMs in series but draws it as one, in the schematic and the layout script alike, so C1 doubles to 3.58 pF. `make check-model`, which fits the model at tt and fails when the model's S21 at 0.9 GHz is under the specification's 10 dB, passes on the design and fails on the fault (7.82 dB on the model, 7.33 dB on the transistors, with the pin low). A tenfold slip in C1 would not do: C1 sets the trap between the bands, not the fixed band, and the model's S21 at 0.9 GHz stays at 20.2 dB with C1 ten times larger and 22.5 dB with it ten times smaller (`doc/design_notes.md`).
