# homing-band

homing-band is a concurrent dual-band receive LNA for IHP SG13G2, built from sg13_lv transistors at 1.2 V. One 50 ohm input receives a fixed band at 0.9 GHz and, at the same time, a second band at 1.575 GHz (band pin low) or 1.88 GHz (band pin high). No switch sits in the signal path. A double-tuned transformer is placed in series with the gate of an inductively degenerated cascode. A fixed capacitor C1 across the primary sets the fixed band, and a MOS varactor C2 across the secondary moves the second pole and its matching zero, after the technique of "A Pseudo-Concurrent Multiband LNA Using Double Tuned Transformers" (Sections II and III).

## Block diagram

```
                 off-core coils                         lna_core
 rf_in ==p1==+=== primary L1 ===+==p2== Lg ==gate==[C_in]==g1== M1 gate, C_ex to src
             +------[ C1 ]------+                              |   M1 src ==src== Ls == vss
                k (L1 : L2)                                    |   g1 <- R_b <- bias <- iref
 vss == secondary L2 ==sec==+--[varactor C2]--vctl--[C_byp]--vss
                            +--[C_pad]--vss       vctl <- TG <- rppd taps <- band
                                                  M2 cascode, gate from the replica bias
 vdd == Lpk ==pk==[R_L]== drain ==[C_c]== M3 (mirror bias), R_O to vdd ==[C_out]== rf_out
```

`==` marks a net that leaves the core. The coils (L1 and L2 with their coupling, Lg, Ls and Lpk) are lumped models outside the core, each with a series and a shunt loss for a Q of 10 at 0.9 and 1.88 GHz.

## Results

Every figure below comes from `signoff run signoff/homing_band.toml` on the schematic of lna_core (the core is not drawn yet, so no figure comes from an extracted layout or from the model). The worst value is taken over the five corners of the locked configuration and both pin settings. The specification's limits hold at the worst corner.

| Row | Limit | tt, pin low / high | Worst (where) | Status |
|---|---|---|---|---|
| S21 at 0.9 GHz | at least 10 dB | 18.5 / 18.7 dB | 16.1 dB (ss_hot, pin low) | met on the schematic |
| S21 in the second band (1.575 / 1.88 GHz) | at least 7 dB | 14.3 / 13.5 dB | 11.6 dB (ss_hot, pin high) | met on the schematic |
| S11 at 0.9 GHz | at most -6 dB | -15.4 / -17.6 dB | -11.5 dB (ss_cold, pin low) | met on the schematic |
| S11 at the second band centre | at most -6 dB | -16.2 / -16.2 dB | -11.6 dB (ff_hot_low, pin low) | met on the schematic |
| NF at 0.9 GHz | at most 4.5 dB | 2.15 / 2.04 dB | 2.90 dB (ss_hot, pin low) | met on the schematic |
| NF in the second band | at most 5.5 dB | 3.29 / 3.40 dB | 4.25 dB (ss_hot, pin high) | met on the schematic |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 92.4 / 92.7 | 74.2 (ff_hot_low, pin low) | met on the schematic |
| Power, reference included | at most 14 mW at tt | 11.49 mW | | met on the schematic |
| Three concurrent tones, least margin | at least 0 dB at tt | 6.44 dB | | met on the schematic |
| The same at every corner | at least 0 dB | | 4.52 dB (ss_hot) | met on the schematic |
| S21 in the second band over mismatch (10 samples) | at least 7 dB | | 12.5 dB (tt, pin high) | met on the schematic |
| Model S21 against the extracted transistors | within 1 dB at tt | | | not built |
| IIP3 at 0.9 GHz on the model (stretch) | at least -10 dBm | | | not built |
| NF at 0.9 GHz at tt (stretch) | at most 3.5 dB | 2.15 / 2.04 dB | | met on the schematic |

The plots below were made by `make plots` (generator `doc/plots.py`) from `signoff sim` runs of the sp and nf benches at tt on the schematic.

![S-parameters at tt](doc/sparameters_tt.png)

![Noise figure at tt](doc/noise_figure_tt.png)

## Getting started

You need ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with pip, GNU make, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. Each installs the Python packages in `requirements.txt` first.

| Command | What it runs |
|---|---|
| `make sim` | The main job: the concurrent three-tone bench at tt (`BENCH=` and `CORNER=` pick another) |
| `make test` | The tests of the measurement scripts (pytest), then `signoff run signoff/homing_band.toml` |

A whole `signoff run` takes about five minutes on 8 cores. Its reports are left in `build/signoff/homing_band/`, and `spec/table.md` there holds the table above.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC at 0 V through the coils |
| rf_out | output | 50 ohm RF output, DC-blocked inside |
| band | input | band select, CMOS level: low 1.575 GHz, high 1.88 GHz |
| iref | input | 100 uA reference current into the bias, drawn from vdd |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

lna_core, the cell to be drawn, has the ports p1 and p2 (the primary, with C1 between them), sec (the secondary's hot end), gate (the end of Lg, ahead of C_in), src (the source of M1, to Ls), pk (the top of R_L, to Lpk), rf_out, band, iref, vdd and vss.

## Blocks

| File | Contents |
|---|---|
| `circuit/lna_stage.spice` | C_in, M1 (700/0.13 um, 5.5 mA), C_ex, cascode M2, load R_L |
| `circuit/lna_tank.spice` | C1, the varactor (16 sg13_lv_pmos cells), C_pad, C_byp |
| `circuit/lna_control.spice` | rppd string with taps at 0.1 and 0.9 vdd, two transmission gates, inverter |
| `circuit/lna_bias.spice` | Low-voltage cascode mirror to M1 (1:55) through R_b, cascode replica for M2's gate, replica-loop mirror to M3 (1:35) |
| `circuit/lna_buffer.spice` | C_c, M3 (210/0.13 um, 3.5 mA), R_O, C_out |
| `circuit/lna_core.spice` | The five blocks and the estimated wire loads of the main nets |
| `circuit/coils.spice` | Lossy coil and transformer models |
| `circuit/homing_band.spice` | lna_core with its coils, the level that every bench includes |

Junction areas and perimeters are left at zero in the circuit files, so the kit's model computes them from w and ng. The simulated netlist carries them (M1 has 134.5 um2 of source area at the operating point).

## Benches and measurement

The benches in `benches/` are plain ngspice decks that `signoff` runs at each corner, with the deck parameter `band` driving the band pin through 1 kohm. The scripts in `rfmeasure/` turn what a deck writes into figures.

| Bench | Analysis | Script | Figures |
|---|---|---|---|
| sp | two AC runs, 0.1 to 10 GHz on a 5 MHz grid, each port driven in turn through 50 ohm | `rfmeasure.sparams` | S11, S21, S12, S22 at each band centre, least Rollett K and mu, a Touchstone file |
| nf | `.noise` with both 50 ohm terminations noiseless, and an AC run | `rfmeasure.noise` | NF at each band centre, referred to a 290 K source |
| power | operating point, then a transient from a supply ramp at 0 V, averaged from 1.5 to 2 us | `rfmeasure.power` | power, and a check that the averaged current equals the operating point within 1% |
| concurrent | transient with -40 dBm tones at 0.9, 1.575 and 1.88 GHz, pin low then high at 1.1 us, windows at 0.9 and 1.3 us | `rfmeasure.tones` | each tone's gain and S11 in its own pin setting, and the least margin |

The sp and power benches also print each branch current and the headroom (Vds minus Vdsat) of M1, M2 and M3. The concurrent bench prints the gate bias at the first window against its final value. The gate bias node charges through R_b with C_in on it, about 107 ns a time constant, so no window or average starts before 0.75 us.

## Open items

Whatever is not met or not built stands in `signoff/pending` with its reason, and CI prints that list. Today it holds the Verilog-A model and its agreement row, the drawn core, the crossing runs outside CI, and the two planted faults that need the model or the layout. The planted fault `tap_swap` (`tests/faults/tap_swap.patch`) is built, and `signoff` shows that it fails `s11_second`. Design failures met so far are kept in `doc/design_notes.md`, and the design review table in `doc/design_review.rst`.

## Model (not built yet)

The model will be Verilog-A compiled with OpenVAF, fitted by one command at each corner. It must be fitted on the extracted lna_core, not on the schematic blocks: the tank at p1, p2 and sec, and the active path from gate to rf_out, with the M2 drain net labelled in the layout so that the stage gain can be probed. Its error figure is the largest absolute difference from the transistors over both pin settings.
