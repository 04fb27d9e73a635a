#!/usr/bin/env python3
# Datasheet plots from tt runs

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeasure import wrdata  # noqa: E402
from rfmeasure.noise import noise_factor  # noqa: E402

PIN = {0: "pin low", 1: "pin high"}


def main(sp_root, nf_root, out):
    sp_root, nf_root, out = Path(sp_root), Path(nf_root), Path(out)

    # Plot S21 and S11 in both pin settings
    print("plotting S-parameters")
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for band in (0, 1):
        network = skrf.Network(str(sp_root / f"tt_band_{band}" / "sp.s2p"))
        network = network["0.5-2.5ghz"]
        ghz = network.f / 1e9
        gain.plot(ghz, network.s_db[:, 1, 0], label=PIN[band])
        match.plot(ghz, network.s_db[:, 0, 0], label=PIN[band])
    for axis, limit in ((gain, None), (match, -6)):
        for marker in (0.9, 1.575, 1.88):
            axis.axvline(marker, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
    match.axhline(-6, color="red", linewidth=0.8)
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.legend()
    gain.set_title("homing-band S-parameters, extracted core, tt")
    figure.tight_layout()
    figure.savefig(out / "sparameters_tt.png", dpi=80)

    # Plot the noise figure in both pin settings
    print("plotting noise figure")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for band in (0, 1):
        folder = nf_root / f"tt_band_{band}"
        noise = wrdata.read(folder / "nf_noise.txt")
        gain_table = wrdata.read(folder / "nf_gain.txt")
        factor = noise_factor(noise.real("onoise_spectrum"), gain_table.complex("v(rf_out)"), 50.0)
        axis.plot(noise.real("frequency") / 1e9, 10 * np.log10(factor), label=PIN[band])
    for marker in (0.9, 1.575, 1.88):
        axis.axvline(marker, color="grey", linewidth=0.5)
    axis.set_ylim(0, 8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title("homing-band noise figure, extracted core, tt")
    figure.tight_layout()
    figure.savefig(out / "noise_figure_tt.png", dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SP_RUNS NF_RUNS OUTPUT_FOLDER")
    main(*sys.argv[1:])
