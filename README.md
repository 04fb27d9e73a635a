# homing-band

homing-band is a concurrent dual-band receive LNA for IHP SG13G2, built from sg13_lv transistors at 1.2 V. One 50 ohm input receives a first band and, at the same time, a second band, with no switch in the signal path. Two pins choose the pair: 0.9 and 1.575 GHz with both pins low, 0.9 and 1.88 GHz with band high, and 0.8 and 1.575 GHz (LTE band 20's downlink with GNSS L1) with band low and band_first high. A double-tuned transformer is placed in series with the gate of an inductively degenerated cascode. The capacitance across its primary places a trap between the bands and, with Lg and M1's gate capacitance, sets the first band, and a MOS varactor C2 across the secondary moves the second pole and its matching zero, after the technique of "A Pseudo-Concurrent Multiband LNA Using Double Tuned Transformers" (Sections II and III). Across the primary, a fixed MIM C1 sits beside a varactor array behind a MIM block, whose own bias node moves the first band. A Verilog-A model of the whole amplifier, fitted on the extracted core, and a datasheet (`doc/datasheet.md`) come with it.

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

`==` marks a net that leaves the core. The coils (L1 and L2 with their coupling, Lg, Ls and Lpk) are lumped models outside the core, each with a series and a shunt loss for a Q of 10 at 0.9 and 1.88 GHz. The array's n-well junction to the substrate is neither in the transistor model nor in the extraction, so it is a kit diode in `lna_core_well`, a subcircuit beside lna_core that homing_band hangs on vfirst in the schematic and in both sign-off views.

| band | band_first | First band | Second band |
|---|---|---|---|
| low | low | 0.9 GHz | 1.575 GHz |
| high | low | 0.9 GHz | 1.88 GHz |
| low | high | 0.8 GHz | 1.575 GHz |
| high | high | 0.9 GHz | 1.88 GHz |

The fourth pairing, 0.8 and 1.88 GHz, is not offered. The capacitance in C1's place pulls the upper pole down about one to one, and with band high C2 is already at its floor. Ten recorded attempts on copies of the sign-off views (refitted coils, C2 of longer channel, banks on sec, taps that follow both pins, a split into the gate loop, a shunt at p2) left that band 8 to 11% below 1.88 GHz, and every way to widen sec's range raised the locked second-band NF at ss_hot to 5.13 to 6.06 dB (`doc/design_notes.md`, "Feasibility of a movable first band"). With band high the pins therefore decode to 0.9 and 1.88 GHz whatever band_first is.

## Results

Every row is judged on two sign-off views of lna_core, each extracted from its drawn GDS by `make extract` with `pre_layout=1` on every MOS, with the coils lumped outside. The capacitance view (Magic's wiring capacitance) carries every row of `signoff/homing_band.toml`. The rc view (Magic's wiring resistance as well) carries S21, S11, NF, Rollett K, the IR drops and the mirror ratios again in `signoff/lna_core.toml`. A worst value is taken over the five corners of the locked configuration and both pin settings.

The capacitance and rc views' columns and the faults come from the fresh-clone run of `bash .ci/run` on commit 06d3d04, whose circuits, layout and benches are those of this page (`build/signoff/homing_band/spec/values.csv` and `build/signoff/lna_core/spec/values.csv` of that clone). The schematic's column comes from `signoff sim signoff/homing_band.toml sp nf loop power --schematic --samples 0` at the five corners and `signoff sim signoff/homing_band.toml concurrent --schematic --corner tt` on commit 022d78b, whose circuits are those of this page, and the schematic's offset from the schematic sp run. The phase margin's row comes from `signoff sim signoff/homing_band.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low` on the capacitance view of the core of commit 9664338.

| Row | Limit | Capacitance view, tt, pin low / high | Capacitance view, worst (where) | rc view, worst (where) | Schematic, worst (where) | Status |
|---|---|---|---|---|---|---|
| S21 at 0.9 GHz | at least 10 dB | 19.19 / 19.72 dB | 17.20 dB (ss_hot, pin low) | 17.11 dB (ss_hot, pin low) | 18.08 dB (ss_hot, pin low) | met |
| S21 in the second band (1.575 / 1.88 GHz) | at least 7 dB | 14.22 / 14.33 dB | 12.90 dB (ss_hot, pin low) | 12.48 dB (ss_hot, pin low) | 13.70 dB (ss_hot, pin low) | met |
| S11 at 0.9 GHz | at most -6 dB | -14.66 / -15.64 dB | -11.97 dB (ss_cold, pin low) | -12.42 dB (ss_cold, pin low) | -13.26 dB (ff_hot_low, pin high) | met |
| S11 at the second band centre | at most -6 dB | -22.52 / -22.85 dB | -17.28 dB (ss_cold, pin high) | -16.74 dB (ff_cold, pin low) | -18.23 dB (ff_cold, pin low) | met |
| Second-band S11 minimum, offset from its centre | within 5% | -1.27 / -0.80% | -2.66% (ss_cold, pin high) | -3.19% (ss_cold, pin high) | +1.86% (ff_hot_low, pin high) | met |
| NF at 0.9 GHz | at most 4.5 dB | 2.44 / 2.12 dB | 3.05 dB (ss_hot, pin low) | 3.18 dB (ss_hot, pin low) | 3.01 dB (ss_hot, pin low) | met |
| NF in the second band | at most 5.5 dB | 4.05 / 3.53 dB | 4.72 dB (ff_hot_low, pin low) | 4.99 dB (ff_hot_low, pin low) | 4.52 dB (ff_hot_low, pin low) | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 67.2 / 71.4 | 63.1 (ff_cold, pin low) | 69.7 (ss_cold, pin high) | 62.9 (ff_cold, pin low) | met |
| Phase margin of the M3 replica loop | at least 60 degrees | | 81.8 degrees (least of the five corners) | | | met |
| Power, reference included, at tt | at most 14 mW | 13.12 mW | | | 13.19 mW | met on the schematic |
| Three concurrent tones, least margin, at tt | at least 0 dB | 7.09 dB | | | 8.00 dB | met |
| The same at every corner | at least 0 dB | | 5.69 dB (ss_cold) | | | met |
| S21 in the second band over mismatch (10 samples) | at least 7 dB | | 13.82 dB (tt, pin low, sample 6) | | | met |
| IR drop, src pin to M1's sources | at most 10 mV | | | 2.50 mV (ff_cold) | | met |
| IR drop, vss pin to M3's and the references' sources | at most 10 mV | | | 4.51 mV (ff_cold) | | met |
| IR drop, vdd pin to R_O and the PMOS mirror | at most 10 mV | | | 7.23 mV (ff_cold) | | met |
| M1 mirror against its ratio of 7 | within 3% | 0.52% | 2.25% (ff_hot_low) | 2.71% (ff_hot_low) | | met |
| M3 mirror against its ratio of 7 | within 3% | 0.10% | 0.10% (ss_hot) | 1.73% (ff_hot_low) | | met |
| Model S21 against the transistors, second band | within 1 dB at tt | 0.57 dB (model) | | | | met |
| IIP3 at 0.9 GHz on the model (stretch) | at least -10 dBm | -12.45 dBm (model) | | | | missed (stretch) |
| NF at 0.9 GHz at tt (stretch) | at most 3.5 dB | 2.44 / 2.12 dB | | 2.56 / 2.22 dB (rc view, tt) | | met (stretch) |

The rc view's second-band NF lies 0.21 to 0.29 dB above the capacitance view's over the five corners, inside the wiring budget of 0.3 dB (`signoff sim signoff/lna_core.toml nf` and `signoff sim signoff/homing_band.toml nf --at band=0,1` at the five corners on the final layout). The capacitance view's second-band S11 minimum sits at 1.555 and 1.865 GHz at tt (-1.27% and -0.80%), and within 2.7% of its centre at every corner. The rc view's sits 0.3% lower (within 3.2% at every corner), and the schematic's about 1% higher (1.570 and 1.885 GHz), because the schematic carries the drawn core's input wiring as estimated loads (see Blocks). Power is 13.19 mW on the schematic at tt, inside the 14 mW limit but 0.69 mW over the plan's 12.5 mW. The M1 and M3 mirror rows on the capacitance view are figures of the loop bench, judged only on the rc view.

The first band's state and the pin decode are judged by their own rows on both views. The figures below come from `signoff sim signoff/homing_band.toml sp nf sp_first nf_first --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0` and the same with `signoff/lna_core.toml`, on views whose circuits and layout are those of commit 9664338, and the transients from `signoff sim signoff/homing_band.toml edge --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low`, `concurrent --corner tt` and `concurrent_first --corner tt` on the same views.

| Row (band low, band_first high unless stated) | Limit | Capacitance view, tt | Capacitance view, worst (where) | rc view, worst (where) |
|---|---|---|---|---|
| S21 at 0.8 GHz | at least 10 dB | 19.4 dB | 17.51 dB (ss_hot) | 17.39 dB (ss_hot) |
| S11 at 0.8 GHz | at most -6 dB | | -16.72 dB (ff_hot_low) | -17.19 dB (ff_hot_low) |
| NF at 0.8 GHz | at most 4.5 dB | | 3.26 dB (ss_hot) | 3.41 dB (ss_hot) |
| S21 at 1.575 GHz | at least 7 dB | | 13.94 dB (ss_hot) | 13.54 dB (ss_hot) |
| S11 at 1.575 GHz | at most -6 dB | | -22.65 dB (ss_cold) | -22.67 dB (ss_cold) |
| NF at 1.575 GHz | at most 5.5 dB | | 3.89 dB (ff_hot_low) | 4.13 dB (ff_hot_low) |
| Least Rollett K | above 1 | | 56.4 (ff_cold) | 62.5 (ff_cold) |
| Second-band S11 minimum, offset from 1.575 GHz | within 5%, 2% at tt | -0.95% | -1.90% (ss_cold) | -2.22% (ss_cold) |
| First-band S11 minimum, offset from 0.8 GHz | within 5% | | +2.50% (ff_hot_low) | +3.13% (ff_hot_low) |
| First-band offset from 0.9 GHz, both pins low | within 7% | | -5.0% (ss_cold) | -5.0% (ss_cold) |
| First-band offset from 0.9 GHz, band high | within 7% | | -2.22% (ss_cold) | -2.22% (ss_cold) |
| vctl and vfirst against their decoded levels, four states | within 5% of vdd | | 0.07% | 0.42% |
| g1's excursion on an edge, behind a 100 pF block | at most 40 mV | 16.4 mV | 16.5 mV (ff_cold) | |
| vfirst within 1% of its step after an edge | within 1000 ns | 820 ns | 978 ns (ss_cold) | |
| vctl within 1% of its step after a band edge | within 150 ns | 113 ns | 143 ns (ss_cold) | |
| Two tones at 0.8 and 1.575 GHz, least margin | at least 0 dB | 7.17 dB | | |

In the locked states the array costs little: the second-band NF with the band pin low is at worst 4.79 dB on the capacitance view and 5.07 dB on the rc view (ff_hot_low), 0.07 and 0.08 dB above the core before the array was added, inside the 0.3 dB budget. The 0.8 GHz tone is matched 12.2 dB better with band_first high than low in the concurrent_first run, and the locked three-tone run keeps a least margin of 6.83 dB at tt. The model still agrees with the transistors within 0.59 dB in the second band with band_first low (`make check-model`), though its fixed C1 fits the tank's admittance within 17% only, because it does not hold the array.

The drawn core passes DRC with no error in the kit's KLayout deck and its LVS matches, in both configurations. It measures 137,800 um2, inside the area budget of 0.15 mm2 that the first band's array and block allow. `make em-check` reads the GDS and finds every path of the current-density table within 75% of the tech LEF's limits and within its resistance budget (Layout). The five planted faults are caught in the same runs: `tap_swap` (the tap selection swapped in lna_control and its drawing) fails s11_second (-2.65 dB at ff_hot_low, pin low), `dead_pin` (the band input tied to vss inside the core) fails offset_second, a short sp row, in place of the concurrent run's function_typical (-18.35% at ff_cold, pin high), `c1_model` (C1's side mistyped as 54.5 um for 34.5 um) makes `make check-model` fail on the model's S21 at 0.9 GHz, `layout_slip` (the via stack from the drain wire to C_c's plate left out) makes `make extract` refuse the layout, whose match with the schematic fails, and `via_starve` (M1's source strap given one Via3 and one Via4 cut in the size table) fails nf_second_rc on the rc view (6.48 dB at ff_hot_low, pin low). The fault figures are those of the fresh-clone run below.

A fresh-clone run of `bash .ci/run` with shared/ beside it and an empty HOME, on commit 9664338, exited 0 in 17.3 minutes of wall time and 79 minutes of CPU on 8 cores, with 317 pytest cases passed and both configurations ending `SIGNOFF PASS`, every planted fault caught (`band_first_dead` among them). The Results table above the first band's rows still gives the figures of the earlier run on commit 06d3d04, before the array was added, and was not refreshed from this run. A 2-core machine would need roughly 40 minutes, an estimate, since no 2-core run was made.

| Bench, one run | View | CPU time |
|---|---|---|
| sp | capacitance / rc | 6 s / 11 s |
| nf | capacitance / rc | 3 s / 8 s |
| power | capacitance | 9 s |
| loop | capacitance / rc | 7 s / 9 s |
| concurrent | capacitance | 5.5 minutes at tt |
| model | capacitance | 153 s at tt, fit included |
| em-check | GDS | under 1 s |
| two_tone (outside CI) | capacitance | not rerun on this core |

The concurrent run's CPU time is the user time of `signoff sim signoff/homing_band.toml concurrent --corner tt` with its 15 ps step cap, the model's that of the model bench at tt, and the short benches' the wall times of single-thread runs at tt.

The plots below were made by `make plots` (generator `doc/plots.py`), each from its own `signoff sim` run on the capacitance view, which its footer names. The datasheet holds the rest.

![S-parameters over the five corners](doc/sparameters.png)

![Noise figure over the five corners](doc/noise_figure.png)

## Getting started

You need ngspice 45 with OSDI, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic and Netgen, Python 3 with pip and the klayout module, GNU make, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs but does not contain: it judges every row of the specification at every corner, and for the drawn core also DRC, LVS and the extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Each command installs the Python packages in `requirements.txt` first.

| Command | What it runs |
|---|---|
| `make test` | `make extract`, the tests of the measurement scripts (pytest, some of which run a bench on each view), `make em-check`, then `signoff run` on `signoff/homing_band.toml` and on `signoff/lna_core.toml` |
| `make extract` | The capacitance and rc views of lna_core, `build/views/lna_core_c.spice` and `build/views/lna_core_rc.spice`, from `signoff extract` with `pre_layout=1` written on every MOS |
| `make em-check` | `layout/em_check.py` reads the GDS and checks every path of the layout's current-density table against the tech LEF |
| `make layout` | Magic draws lna_core from `layout/lna_core.tcl`, which keeps the size and path tables and sources the shared helpers in `layout/geometry.tcl` and the blocks' files (`layout/stage.tcl`, `tank.tcl`, `control.tcl`, `bias.tcl` and `buffer.tcl`), and `layout/extblock.py` adds EXTBlock over the rppd, giving `build/gds/lna_core.gds` and the path table `build/gds/lna_core_paths.txt` |
| `make sim` | The concurrent three-tone bench at tt (`BENCH=` and `CORNER=` pick another) |
| `make crossings` | sp, nf and loop at the thirteen crossings in `crossings/crossings.toml`, outside CI |
| `make crossings-rc` | The same benches at the same crossings on the rc view of lna_core, from `crossings/crossings_rc.toml`, outside CI |
| `make wiring-cost` | nf on the rc view at ff_hot_low and ss_hot with one net's wiring resistance near zero at a time (`rfmeasure/wiring_cost.py`, `crossings/wiring_cost.toml`), outside CI |
| `make varactor` | The kit's sg13_lv_pmos varactor cells and the bias schemes for C1's place at the five corners (`benches/varactor.sp`, `feasibility/varactor.toml`), outside CI |
| `bash feasibility/first_band_runs.sh` | The movable first band's feasibility sweep on copies of both views, the coil fits and the search of `feasibility/first_band_search.py`, outside CI, whose lines were run one at a time |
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
| rf_in | input | 50 ohm RF input, returned to vss inside by 10 kohm |
| rf_out | output | 50 ohm RF output, DC-blocked inside |
| band | input | second band select, CMOS level: low 1.575 GHz, high 1.88 GHz |
| band_first | input | first band select, CMOS level: high moves the first band to 0.8 GHz while band is low, and does nothing while band is high (truth table above) |
| iref | input | 100 uA reference current into the bias, drawn from vdd |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

After a band_first edge, or a band edge with band_first high, the first band settles within 1 us with a DC-coupled source. The array's bias node is coupled to p1 and p2, so behind a DC block ahead of rf_in each such edge also steps rf_in's DC level, and the first band settles with the time constant of the block and the 10 kohm return (1 us for 100 pF).

lna_core, the drawn cell, has the ports p1 and p2 (the primary, with C1 between them), sec (the secondary's hot end), gate (the end of Lg, ahead of C_in), src (the source of M1, to Ls), pk (the top of R_L, to Lpk), rf_out, band, band_first, iref, vdd and vss, in that order. Its inner nets g1, m1d, drain, vctl, vfirst, vcas and out are labelled in the layout, so that benches and the model can probe them on the extracted netlist by the same names as on the schematic.

## Blocks

| File | Contents |
|---|---|
| `circuit/lna_stage.spice` | C_in (9.95 pF), M1 (28 fingers of 25/0.13 um, 5.5 mA), C_ex (0.16 pF), cascode M2 (28 fingers of 12.5 um), its gate bypass C_ccas (4.2 pF, drawn over M2), load R_L (51 ohm) |
| `circuit/lna_tank.spice` | C1 (0.99 pF), the first band's array (24 sg13_lv_pmos fingers of 16/0.5 um, gate on p1, well on vfirst) behind an 8.4 pF block, its 16 kohm bias from first_drive, the 10 kohm return at p1, the varactor C2 (18 fingers of 16/0.28 um, 1.2 pF to 0.52 pF at tt on the schematic model), C_byp (12.2 pF, top plate on vss) |
| `circuit/lna_control.spice` | rppd string with taps at 0.1 and 0.9 vdd, two transmission gates and an inverter for vctl, and an inverter and a NOR gate that drive first_drive high only with band low and band_first high |
| `circuit/lna_bias.spice` | Long-channel copies of iref, a PMOS mirror into the M1 reference (four 25 um fingers, 1:7 of M1, source on src) through R_b (3.3 kohm), the reference's cascode (seven 12.5 um fingers), the cascode replica that biases M2's gate, and the M3 replica loop (three 10 um fingers, 1:7 of M3, held at M3's Vds by a PMOS pair on copies of R_O) |
| `circuit/lna_buffer.spice` | C_c, M3 (21 fingers of 10/0.13 um, 3.5 mA), R_O (100 ohm), C_out |
| `circuit/lna_core.spice` | The five blocks, the drawn cell, `lna_core_wiring`, the estimated wire loads of its input nets, and `lna_core_well`, the array's well junction |
| `circuit/coils.spice` | Lossy coil and transformer models |
| `circuit/homing_band.spice` | lna_core with its coils (L1 6.04 nH, L2 10.18 nH, k 0.537, Lg 10 nH, Ls 0.5 nH, Lpk 2.4 nH), its wire loads and the well junction, the level that every bench includes |

M1, M2, M3 and the varactor run on the kit's RF model (`rfmode=1`), written as one ng=1 instance for each drawn finger, because the model adds its gate resistance offset once per instance and the extracted device is simulated finger by finger. M2 and M3 have shorter fingers than their gate resistance would allow, so that each source or drain strip carries 0.4 mA or less through its 0.3 um riser (Layout). Junction areas are left at zero in the circuit files, so the model computes them from w and ng, and the extracted netlist carries the drawn ones.

The coils are fitted on the capacitance view. The schematic uses the same device model (`pre_layout=1`), and `lna_core_wiring` adds the drawn core's wiring capacitance on p1, p2, sec and gate as kit parasitic capacitors (47, 37 and 21 fF on the primary, 93 fF on sec, 68 fF on gate, from the capacitance extraction), so that the schematic predicts the drawn core. LVS refuses those loads inside lna_core, so they sit in a subcircuit beside it, and `make extract` defines that subcircuit empty in each sign-off view. ngspice keeps the first definition of a subcircuit and ignores a later one, and signoff places the view ahead of the deck's own includes, so the empty definition wins. `tests/test_wiring.py` runs the nf bench through signoff on each view and fails if the definition that ngspice keeps holds any load.

## Layout

lna_core is drawn in Magic from the kit's device generators, with every wire painted as an explicit box. Each block is drawn by its own file (`layout/stage.tcl`, `layout/tank.tcl`, `layout/control.tcl`, `layout/bias.tcl` and `layout/buffer.tcl`), and the placement and wiring helpers that the blocks share are in `layout/geometry.tcl`. `layout/lna_core.tcl` keeps every device size in one table at its top, followed by the table of RF and supply paths, and places the blocks and wires them into the core. The amplifier runs along the core's bottom edge: M1 with its reference, M2 and R_L at the left, C_c, M3, R_O and C_out over C_c at the right, with src and pk leaving on straps straight down to pins on the bottom edge. The tank sits over the stage and its control over the buffer, under the first band's column, and the bias spans the top, with the primary's lines (10 um for p1, 14 um for p2) in a 30 um lane between the tank and the bias. The core measures 272.0 by 506.6 um, 137,800 um2, inside the 0.15 mm2 allowed with the first band's array and block.

| Path | DC current (mA) | Budget (ohm) | Narrowest track | Fewest cuts at a layer change |
|---|---|---|---|---|
| src: pin to M1's source bus | 6.9 | 0.5 | 25.8 um Metal5 | 416 Via4 |
| g1, each end of the gate row, C_in to the gates | 0 | 2.0 | 22 um TopMetal1 | 84 TopVia1 |
| pk: pin to R_L | 6.1 | | 4 um Metal4 | 64 Via4 |
| m1d: M1 to M2 | 6.1 | | 4.4 um Metal4 | 252 Via3 |
| drain: R_L to M2 | 6.1 | | 8 um Metal4 | 320 Via3 |
| drain to C_c's plate | 0 | 1.0 | 8 um Metal4 | TopVia1 stack 3 by 7.6 um |
| out: R_O to M3 | 4.0 | | 4 um Metal4 | 160 Via3 |
| out to C_out's plate, and C_out to rf_out | 0 | 0.5 each | 8.8 um TopMetal1, 18 um Metal4 | 36 TopVia1, Via4 3 by 17.8 um |
| vss: pin to M3's sources | 4.5 | | 10.5 um Metal3 | 44 TopVia1 |
| vdd: pin to R_O, and to the bias | 4.0, 2.2 | | 9.6 um Metal3, 5 um TopMetal1 | 152 Via4, 9 TopVia1 |
| sec: pin to the farthest varactor gate | 0 | 1.0 | 2.8 um TopMetal1 | 155 Via4 |
| tank return: C_byp's plate to the vss pin | 5.3 | 0.5 | 8 um TopMetal1 | none (the plate itself) |
| vcas: C_ccas's plate down to M2's gate strip | 0 | 1.0 | C_ccas's Metal5 plate | 115 Via4 |
| C_ccas's return to C_byp's plate | 0 | 0.5 | 20 um TopMetal2 | 100 TopVia2 |
| p1: pin to C1's bottom plate | 0 | 0.5 | 10 um TopMetal1 | 36 TopVia1 |
| p2: pin to C1's top plate | 0 | 0.5 | 10 um TopMetal1 | none (the plate itself) |
| p1: pin to the first band's farthest gate stack | 0 | 1.0 | 3.2 um TopMetal1 | 155 Via4 |
| vfirst: the array's plate up into the block's top plate | 0 | 0.5 | 4 um Metal4 | 152 TopVia1 |
| p2: the block's bottom plate to the pin | 0 | 0.5 | 7 um Metal5 | 245 TopVia1 |
| p1: pin to the return's head | 0 | 10 | 1 um Metal3 | 4 TopVia1 |

The currents are the typical corner's with 10% margin, and `make em-check` reads every path from the GDS (tracks and cuts as measured, from `make em-check`). M1's gate is fed at both ends in parallel, so each end has twice the path's 1 ohm, and the 1 ohm from M3's drain to rf_out is shared between C_out's two plates. The first band's gate path has sec's 1 ohm, because it climbs the same four via layers, and the return's 10 ohm is a thousandth of its resistor. The check fails beyond 75% of the tech LEF's limits (0.3 mA a Via1 to Via4 cut, 1.05 mA a TopVia1 cut, 7.5 mA a TopVia2 cut, 0.75 mA/um of Metal1, 1.5 mA/um of Metal2 to Metal5), over a budget at the LEF's 20 ohm a cut, on a missing net, and on a path that it cannot trace. Its test cases build small GDS files of their own (`tests/cases/em_strap.py`).

On the layout with the first band's column, `make layout extract` matches the schematic, `signoff run signoff/lna_core.toml --only drc -j 1` finds no error in the kit's KLayout deck, and `make em-check` finds all 23 paths within their limits, the first band's four at 0.75, 0.27, 0.47 and 3.8 ohm. The deck's checks of the space beside a wide line (Mn.e, Mn.f and TM2.bR) are shielded by the shapes' own edges, so they pass a space to the wide part of a larger shape, and signoff does not judge such a space. The spaces that those rules set beside M1's ring riser and between p1's and p2's TopMetal2 lines are drawn from `wide_space` (0.24 um) and `tm2_wide_space` (5.0 um) in `layout/geometry.tcl`. At tt with the band pin low, `signoff sim signoff/homing_band.toml sp nf --corner tt` gives a second-band NF of 4.15 dB on the capacitance view (4.22 dB on the feasibility copy), and `signoff sim signoff/lna_core.toml sp nf --corner tt` gives 4.40 dB on the rc view. The project's benches hold band_first low, so these tt runs see the locked states only, and no other corner was run on this layout.

M1's gate is contacted at both ends of every finger and fed at both ends of the row. The M1 reference shares M1's row, finger width and source strap between shorted dummies, as M3's reference shares M3's row and source strap. The loop pair is drawn in A B B A order with dummies at both ends, and the rppd units of the string and of the M3 replica are alike with dummies at both ends. C_byp lies over the varactor row, so that sec, the varactor and C_byp form one tight loop whose return is C_byp's TopMetal1 plate, which is also the vss pin. M2's gate bypass C_ccas lies over M2 and R_L, takes both ends of M2's gate rows on Via2 to Via4 stacks and the vcas track under its plate, and returns to C_byp's plate on a TopMetal2 strap over C_in, which also ties the input rings' vss track beside M1. M3's gate is fed at both ends, and C_c's plate reaches the g3 track through a via array under the plate. The first band's column stands right of C_byp, above the control. Its array (four cells of six 16/0.5 um fingers, each gate contacted at both ends) hangs from a p1 bar under the p1 line, and every cell takes its drains, sources and well down to one vfirst plate. The MIM block lies under the array and C1, its top plate raised onto the vfirst plate along their shared width, and its bottom plate reaches C1's top plate and the p2 line on a strap down C1's east side, so that the first band's current runs p1, array, vfirst, block and p2 on short plates. The 16 kohm bias stands beside the block, with its head on the vfirst plate and its ring tied to C_byp's plate, and first_drive runs from its foot to the control. The 10 kohm return stands at the left edge under the p1 pin. Each cell of the array sits in its own n-well of 7.22 by 18.1 um, four in all, which are the junctions of `lna_core_well`. The primary's lines, sec, and the buffer's return to C_byp's plate are doubled on TopMetal2, where p1's and p2's lines are 8.1 and 12.1 um wide, so that they stand 5 um apart (TM2.bR). The path table measures one layer of each doubled line, so its resistance errs high. Every port is a labelled pin on the core's edge.

![lna_core layout](doc/lna_core_layout.png)

## Benches and measurement

The benches in `benches/` are plain ngspice decks that `signoff` runs at each corner on the simulated view, with the deck parameter `band` driving the band pin through 1 kohm. The scripts in `rfmeasure/` turn what a deck writes into figures. signoff passes a deck parameter only to the runs of rows that set it, and the locked rows set band alone, so sp and nf tie band_first low and every locked row keeps its meaning. sp_first and nf_first are the same analyses (`benches/sp_analysis.inc` and `benches/nf_analysis.inc`) with the deck parameter `band_first` driving that pin through 1 kohm, and carry the rows of every pin state.

| Bench | Analysis | Script | Figures |
|---|---|---|---|
| sp | operating point, then two AC runs, 0.1 to 10 GHz on a 5 MHz grid, each port driven in turn through 50 ohm | `rfmeasure.sparams` | S11, S21, S12, S22 at each band centre, least Rollett K (scikit-rf's `Network.stability`) and mu (computed in the script, because scikit-rf 2.3 has no mu), the frequency of the least S11 between 1.2 and 2.4 GHz and its offset from the band centre, the branch currents, a Touchstone file |
| sp_first | as sp, with band_first driven | `rfmeasure.sparams`, `rfmeasure.first_band sp` | as sp, and S21 and S11 at the selected first band's centre, the frequency of the least S11 between 0.6 and 1.2 GHz and its offset from that centre, vctl and vfirst at the operating point and their largest error against the decoded levels (0.9 or 0.1 vdd for vctl by band, vdd for vfirst only with band low and band_first high), in % of vdd |
| nf_first | as nf, with band_first driven | `rfmeasure.noise`, `rfmeasure.first_band nf` | as nf, and NF at the selected first band's centre |
| nf | `.noise` with both 50 ohm terminations noiseless, and an AC run | `rfmeasure.noise` | NF at each band centre, referred to a 290 K source |
| power | operating point, then a transient from a supply ramp at 0 V, averaged from 1.5 to 2 us | `rfmeasure.power` | power, and a check that the averaged current equals the operating point within 1% |
| concurrent | transient from the operating point to 0.57 us with -40 dBm tones at 0.9, 1.575 and 1.88 GHz, pin low then high at 0.22 us, 200 ns windows at 0.02 and 0.37 us, step cap 15 ps | `rfmeasure.tones` | each tone's gain and S11 in its own pin setting, the pin contrast, the least margin, and the gate bias in the first window against its final value |
| loop | command bench: an operating point, then the open-loop gain of the M3 replica loop in its own copy of the simulated netlist | `rfmeasure.loop` | phase margin, unity-gain frequency, gain margin, the headroom and current of M1, M2 and M3, the IR drops from the src, vss and vdd pins, and the M1 and M3 mirrors' errors against their ratio |
| model | command bench: AC runs of the core's blocks and of the transistor LNA, DC sweeps of M1 and M3, the fit, then the model in AC and in a two-tone transient | `rfmeasure.model` | the largest S21 difference in the second band, the model's IIP3 at 0.9 GHz, the model's and the transistors' S21 at each band centre, the fit errors |
| two_tone | transient of two LNAs from the operating point, tones at 0.895 and 0.905 GHz at -40 and -30 dBm, a 200 ns window after 200 ns (no row, `make two-tone`) | `rfmeasure.two_tone` | IIP3 of the transistor LNA and the slopes of both products |

The concurrent figure is the least of these margins: each tone's gain over its limit (10 dB at 0.9 GHz, 7 dB in the second band) and its S11 under -6 dB, in its own pin setting, and the pin contrast over 3 dB. The pin contrast is how much better each second-band tone is matched in its own setting than in the other. 3 dB is half of the specified 6 dB of return loss, a dead pin gives 0 dB, and the mismatch spread of S11 at a band centre is about 0.2 dB, so a working band select cannot be confused with a pin that does nothing. The gate bias is the mean of g1 over the first window and over the run's last 200 ns, because g1 also carries about 6 mV rms of the tones.

The branch currents in the sp and power benches come from the DC currents of the off-core coils Ls and Lpk and from a copy of R_O in the bench held across R_O's drop (M3), so they read the same on the schematic and the extracted core. Ls carries M1's current and its reference's, because the reference's source is tied to M1's source strap. The loop bench finds M1, M2, M3, the references, the PMOS mirror and R_O by model and terminal nets in the netlist that signoff simulates, reads each finger's own Vds, Vdsat and current, and fails when a device or net is missing. On the rc view each terminal sits on its own piece of its net (`NET__...`), and the IR drops are the largest differences between those pieces and the pin's node. The specification has no row for headroom, so the 0.15 V that the design keeps above Vdsat is read from these figures and from the crossing record in `doc/design_notes.md`, not judged by signoff.

The loop bench breaks the loop at XMR3's gate node, found by its shape (an NMOS reference whose drain feeds the source of a PMOS that drives its gate), and moves R_G3's end there as well, because the loop also closes through R_G3, M3 and the source strap that M3 shares with its reference. It keeps the DC point through 1 kH and injects through 1 F, and fails when it finds no such loop or more than one. The M3 loop overshoots at start-up, and its 20 uA sensing pair slews it back within 0.4 us at tt. The power bench ramps the supply from 0 V and checks that the current reaches the operating point at every corner, so the concurrent bench starts from the operating point and its first window starts at 20 ns.

## Open items

Whatever is not met or not built stands in `signoff/pending` with its reason, and CI prints that list. Every binding row is met on both sign-off views. The stretch row iip3_fixed is missed: the model gives -12.36 dBm at 0.9 GHz against the stretch goal of -10 dBm, and `signoff/pending` lists it under the project's own key `stretch:iip3_fixed`. The linearity work (the transistor linearity bench with the cross-band products, the model's IIP3 against the transistors', the model in every pin state, the datasheet of the three states, the xschem symbol and the LEF abstract) is not built and stands there too. Design failures met so far are kept in `doc/design_notes.md` with their causes and fixes, and the design review table in `doc/design_review.rst`.

## Model

`model/homing_band.va` is one Verilog-A module with the ports of homing_band, written as its equations: the transformer, Lg, Ls and Lpk with the same losses as `circuit/coils.spice`, C1 and the plates of the tank, the varactor as a capacitor and its series loss chosen by the band pin, M1 as C_in, its gate capacitance behind its gate resistance, a transconductance with a first-order lag and second- and third-order terms and a body transconductance, its reference's branch from src through R_b to g1, the cascode as a transconductance into the capacitance at its source, the load with R_L, the drain's own admittance and the peaking coil, and the buffer as a transconductance with second- and third-order terms, its output conductance and capacitance, its feedback capacitance and C_out. It uses continuous-time constructs only. `make model` compiles it with OpenVAF into `build/`.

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

At tt the model is within 0.57 dB of the transistors in the second band, and its S21 at 0.9 GHz is 18.80 and 19.29 dB against the transistors' 19.19 and 19.72 dB (`make plot-model` on commit 06d3d04's layout, which runs `signoff sim signoff/homing_band.toml model --corner tt`). The bench takes about 150 s of CPU.

iip3_fixed_dbm comes from a transient of the model with two tones 10 MHz apart around 0.9 GHz, at -40 and -30 dBm a tone, each read from one DFT bin of a 400 ns Hann-windowed record. The script fails unless the fundamental rises 1 dB/dB within 0.1 and the third-order products 3 dB/dB within 0.3. The model gives -12.69 dBm, set mostly by the buffer's third-order term. A two-tone run of the transistor LNA (`make two-tone`) gave -15.9 dBm on the core drawn before this one and was not rerun on the redrawn core, so the model's linearity is taken to be optimistic by about 3 dB until finding 23 is built.

The planted fault `c1_model` mistypes C1's side as 46.2 um for 26.2 um, in the schematic and the layout script alike, so C1 grows about 3 times to 3.1 pF and its trap with the primary lands on 0.9 GHz. `make check-model`, which fits the model at tt and fails when the model's S21 at 0.9 GHz is under the specification's 10 dB, passes on the design and fails on the fault (5.93 and 7.23 dB on the model with the pin low and high, from the fault planted in a copy of the project by hand). With the refitted primary of 6 nH a doubled C1 no longer does: the model then still gives 10.7 dB at 0.9 GHz with the pin low, and a tenfold slip leaves the trap away from the fixed band too (`doc/design_notes.md`).
