# S-parameter measurement tests

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

CASES = Path(__file__).parent / "cases"

GRID_HZ = np.linspace(0.1e9, 10e9, 1981)
SECOND_HZ = {0: 1.575e9, 1: 1.88e9}


def series_rlc_s21(hertz):
    omega = 2 * math.pi * hertz
    reactance = omega * 20e-9 - 1 / (omega * 0.510562779755e-12)
    return 100 / (110 + 1j * reactance)


def write_sparams(wrdata_file, folder, s11, s12, s21, s22):
    wrdata_file(folder / "sp_fwd.txt", "frequency", GRID_HZ,
                [("v(rf_in)", (1 + s11) / 2), ("v(rf_out)", s21 / 2)])
    wrdata_file(folder / "sp_rev.txt", "frequency", GRID_HZ,
                [("v(rf_in)", s12 / 2), ("v(rf_out)", (1 + s22) / 2)])


@pytest.mark.parametrize("band", [0, 1])
def test_series_rlc(band, tmp_path, simulate, measure, figures, progress):
    simulate(CASES / "rlc_sparams.cir", tmp_path)
    result = figures(measure("sparams", tmp_path, "--band", band))
    progress(f"series RLC, band {band}: s21_second_db {result['s21_second_db']:.4f}, "
             f"s11_second_db {result['s11_second_db']:.4f}")

    # Compare both band points with the closed form
    for name, hertz in (("fixed", 0.9e9), ("second", SECOND_HZ[band])):
        s21 = series_rlc_s21(hertz)
        s11 = 1 - s21
        assert result[f"s21_{name}_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=0.01)
        assert result[f"s12_{name}_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=0.01)
        assert result[f"s11_{name}_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=0.01)
        assert result[f"s22_{name}_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=0.01)

    # Check resonance at 1.575 GHz in the Touchstone file
    network = skrf.Network(str(tmp_path / "sp.s2p"))
    peak = network.f[np.argmax(np.abs(network.s[:, 1, 0]))]
    assert peak == pytest.approx(1.575e9, abs=1e3)
    if band == 0:
        assert result["s21_second_db"] == pytest.approx(20 * math.log10(100 / 110), abs=0.01)
        assert result["s11_second_db"] == pytest.approx(20 * math.log10(10 / 110), abs=0.01)


def test_matched_pad(tmp_path, simulate, measure, figures, progress):
    simulate(CASES / "pad_sparams.cir", tmp_path)
    result = figures(measure("sparams", tmp_path, env={"SIGNOFF_BAND": "1"}))
    loss = 10 ** (3 / 10)
    progress(f"3 dB pad: s21_fixed_db {result['s21_fixed_db']:.4f}, k_min {result['k_min']:.6f}")

    for name in ("fixed", "second"):
        assert result[f"s21_{name}_db"] == pytest.approx(-3.0, abs=0.01)
        assert result[f"s12_{name}_db"] == pytest.approx(-3.0, abs=0.01)
        assert result[f"s11_{name}_db"] < -40
        assert result[f"s22_{name}_db"] < -40

    # Rollett K of a matched pad is (L + 1/L) / 2 and mu is L
    assert result["k_min"] == pytest.approx((loss + 1 / loss) / 2, abs=1e-4)
    assert result["mu_min"] == pytest.approx(loss, abs=1e-4)


@pytest.mark.parametrize("order", ["least early", "least late"])
def test_least_k(order, tmp_path, wrdata_file, measure, figures, progress):
    s11 = np.full(len(GRID_HZ), 0.5 + 0j)
    s22 = np.full(len(GRID_HZ), 0.25 + 0j)
    s21 = np.full(len(GRID_HZ), 2.0 + 0j)
    s12 = np.full(len(GRID_HZ), 0.1 + 0j)

    # Raise the feedback at two points, the larger one giving the least K
    early = np.argmin(np.abs(GRID_HZ - 0.5e9))
    late = np.argmin(np.abs(GRID_HZ - 7e9))
    least, other = (early, late) if order == "least early" else (late, early)
    s12[least] = 0.2
    s12[other] = 0.15
    write_sparams(wrdata_file, tmp_path, s11, s12, s21, s22)

    result = figures(measure("sparams", tmp_path, "--band", "0"))
    progress(f"{order}: k_min {result['k_min']:.6f} at {result['k_min_ghz']:g} GHz, "
             f"mu_min {result['mu_min']:.6f}")

    # K is 1.7328125 elsewhere, 1.196875 at the other point
    assert result["k_min"] == pytest.approx(0.95390625, abs=1e-5)
    assert result["k_min_ghz"] == pytest.approx(GRID_HZ[least] / 1e9, abs=1e-6)
    assert result["mu_min"] == pytest.approx(0.75 / 0.7875, abs=1e-5)

    # Check the band figures against the written network
    assert result["s21_fixed_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)
    assert result["s12_fixed_db"] == pytest.approx(-20.0, abs=1e-4)
    assert result["s11_second_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert result["s22_second_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)

    # Read the Touchstone file back
    network = skrf.Network(str(tmp_path / "sp.s2p"))
    assert np.allclose(network.s[:, 0, 0], s11, atol=1e-7)
    assert np.allclose(network.s[:, 0, 1], s12, atol=1e-7)
    assert np.allclose(network.s[:, 1, 0], s21, atol=1e-7)
    assert np.allclose(network.s[:, 1, 1], s22, atol=1e-7)
    assert np.allclose(network.f, GRID_HZ, atol=1e3)


@pytest.mark.parametrize("deeper", ["1.62 GHz", "1.86 GHz"])
def test_second_match(deeper, tmp_path, wrdata_file, measure, figures, progress):
    # Cut S11 to 0.05 at 0.9 GHz, and to 0.1 and 0.2 at two second-band points
    s11 = np.full(len(GRID_HZ), 0.8 + 0j)
    s11[np.argmin(np.abs(GRID_HZ - 0.9e9))] = 0.05
    first = np.argmin(np.abs(GRID_HZ - 1.62e9))
    second = np.argmin(np.abs(GRID_HZ - 1.86e9))
    s11[first], s11[second] = (0.1, 0.2) if deeper == "1.62 GHz" else (0.2, 0.1)
    flat = np.full(len(GRID_HZ), 0.1 + 0j)
    write_sparams(wrdata_file, tmp_path, s11, flat, flat * 20, flat)

    result = figures(measure("sparams", tmp_path, "--band", "1"))
    progress(f"deeper dip at {deeper}: s11_second_min_ghz {result['s11_second_min_ghz']:g}, "
             f"offset {result['s11_second_min_offset_pct']:.4f} %")
    expected = 1.62 if deeper == "1.62 GHz" else 1.86
    assert result["s11_second_min_ghz"] == pytest.approx(expected, abs=1e-6)
    assert result["s11_second_min_offset_pct"] == pytest.approx(
        100 * (expected - 1.88) / 1.88, abs=1e-4)
