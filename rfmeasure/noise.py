# Noise figure referred to a 290 K source

import math

import numpy as np

from rfmeasure import FIXED_HZ, SECOND_HZ, band_run, grid_index, read_sweeps, report, run

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_factor(density, transfer, resistance):
    # Refer the added noise to the thermal noise of the source at 290 K
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * resistance * np.abs(transfer) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return 1 + density ** 2 / source


def measure():
    args, folder, band = band_run("Noise figure from nf_noise.txt and nf_gain.txt",
                                  "source resistance, ohm")

    # Read added output noise and voltage gain
    noise, gain, frequency = read_sweeps(folder, "nf_noise.txt", "nf_gain.txt")
    density = noise.real("onoise_spectrum")
    transfer = gain.complex("v(rf_out)")

    factor = noise_factor(density, transfer, args.rs)

    figures = {}
    for name, hertz in (("nf_fixed_db", FIXED_HZ), ("nf_second_db", SECOND_HZ[band])):
        index = grid_index(frequency, hertz, noise.path)
        figures[name] = 10 * math.log10(factor[index]) if factor[index] > 0 else math.nan
    report(figures)


if __name__ == "__main__":
    run(measure)
