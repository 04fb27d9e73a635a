# Two-port S-parameters and stability

import numpy as np

from rfmeasure import (FIXED_HZ, SECOND_HZ, MeasureError, band_run, decibels, grid_index,
                       read_sweeps, report, run)

SWEEP_START_HZ = 0.1e9
SWEEP_STOP_HZ = 10e9
MATCH_SEARCH_HZ = (1.2e9, 2.4e9)


def two_port(frequency, s11, s12, s21, s22, resistance):
    # Import scikit-rf here, because it is slow to load and only the sp bench needs it
    import skrf

    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix,
                        z0=resistance, name="sp")


def rollett_k(network):
    return network.stability


def edwards_mu(network):
    # scikit-rf gives Rollett K only, so the load-side mu is computed here from its S matrix.
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def least(values, frequency, name):
    finite = np.where(np.isnan(values), np.inf, values)
    index = int(np.argmin(finite))
    if not np.isfinite(finite[index]):
        raise MeasureError(f"{name} is not finite anywhere on the grid (S12 S21 is zero)")
    return float(finite[index]), float(frequency[index])


def measure():
    args, folder, band = band_run("S-parameters, Rollett K and mu from sp_fwd.txt and sp_rev.txt",
                                  "port resistance, ohm")

    # Read both drive directions
    forward, reverse, frequency = read_sweeps(folder, "sp_fwd.txt", "sp_rev.txt")

    # Convert node voltages to S-parameters for a 1 V source EMF
    s11 = 2 * forward.complex("v(rf_in)") - 1
    s21 = 2 * forward.complex("v(rf_out)")
    s22 = 2 * reverse.complex("v(rf_out)") - 1
    s12 = 2 * reverse.complex("v(rf_in)")

    # Pick the band points and the stability sweep
    fixed = grid_index(frequency, FIXED_HZ, forward.path)
    second = grid_index(frequency, SECOND_HZ[band], forward.path)
    first = grid_index(frequency, SWEEP_START_HZ, forward.path)
    last = grid_index(frequency, SWEEP_STOP_HZ, forward.path)
    sweep = slice(first, last + 1)
    network = two_port(frequency, s11, s12, s21, s22, args.rs)
    k_min, k_hz = least(rollett_k(network)[sweep], frequency[sweep], "Rollett K")
    mu_min, _ = least(edwards_mu(network)[sweep], frequency[sweep], "mu")

    # Find the second-band match, searched well clear of the fixed band
    search = slice(grid_index(frequency, MATCH_SEARCH_HZ[0], forward.path),
                   grid_index(frequency, MATCH_SEARCH_HZ[1], forward.path) + 1)
    _, match_hz = least(np.abs(s11[search]), frequency[search], "S11")

    figures = {
        "s21_fixed_db": decibels(abs(s21[fixed])),
        "s21_second_db": decibels(abs(s21[second])),
        "s11_fixed_db": decibels(abs(s11[fixed])),
        "s11_second_db": decibels(abs(s11[second])),
        "s22_fixed_db": decibels(abs(s22[fixed])),
        "s22_second_db": decibels(abs(s22[second])),
        "s12_fixed_db": decibels(abs(s12[fixed])),
        "s12_second_db": decibels(abs(s12[second])),
        "k_min": k_min,
        "k_min_ghz": k_hz / 1e9,
        "mu_min": mu_min,
        "s11_second_min_ghz": match_hz / 1e9,
        "s11_second_min_offset_pct": 100 * (match_hz - SECOND_HZ[band]) / SECOND_HZ[band],
    }
    network.write_touchstone(filename="sp", dir=str(folder))
    report(figures)


if __name__ == "__main__":
    run(measure)
