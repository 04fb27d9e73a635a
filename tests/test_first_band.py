# First-band and decode measurement tests

import math

import numpy as np
import pytest

SP_GRID_HZ = np.linspace(0.1e9, 10e9, 1981)
NF_GRID_HZ = np.linspace(0.8e9, 2.0e9, 241)
BOLTZMANN = 1.380649e-23

# Selected first-band centre of each pin state (band, band_first)
CENTRES_GHZ = {(0, 0): 0.9, (1, 0): 0.9, (0, 1): 0.8, (1, 1): 0.9}


def write_sp(wrdata_file, folder, dips_ghz):
    # S11 is 0.5 everywhere but for dips of 0.05 and 0.2, S21 is 10 at 0.8 GHz and 5 elsewhere
    s11 = np.full(len(SP_GRID_HZ), 0.5 + 0j)
    s21 = np.full(len(SP_GRID_HZ), 5.0 + 0j)
    for ghz, depth in zip(dips_ghz, (0.05, 0.2)):
        s11[np.argmin(np.abs(SP_GRID_HZ - ghz * 1e9))] = depth
    s21[np.argmin(np.abs(SP_GRID_HZ - 0.8e9))] = 10.0
    flat = np.full(len(SP_GRID_HZ), 0.01 + 0j)
    wrdata_file(folder / "sp_fwd.txt", "frequency", SP_GRID_HZ,
                [("v(rf_in)", (1 + s11) / 2), ("v(rf_out)", s21 / 2)])
    wrdata_file(folder / "sp_rev.txt", "frequency", SP_GRID_HZ,
                [("v(rf_in)", flat), ("v(rf_out)", (1 + flat) / 2)])


def write_op(folder, vdd, vctl, vfirst):
    # An operating point's wrdata leads with a stray scale column
    (folder / "control_op.txt").write_text(
        " band_drive v(vdd) v(xdut.xcore.vctl) v(xdut.xcore.vfirst)\n"
        f" 0.0 {vdd:.10e} {vctl:.10e} {vfirst:.10e}\n")


def pins(band, band_first):
    return ["--band", band, "--band-first", band_first]


@pytest.mark.parametrize("band, band_first", sorted(CENTRES_GHZ))
def test_match_at_the_selected_centre(band, band_first, tmp_path, wrdata_file, measure, figures,
                                      progress):
    # Put the deeper first-band dip 2% above the selected centre
    centre = CENTRES_GHZ[(band, band_first)]
    write_sp(wrdata_file, tmp_path, (centre * 1.02, 1.6))
    vctl = 0.9 if band == 0 else 0.1
    write_op(tmp_path, 1.2, vctl * 1.2, 1.2 * (band == 0 and band_first == 1))

    result = figures(measure("first_band", tmp_path, "sp", *pins(band, band_first)))
    progress(f"band {band}, band_first {band_first}: minimum {result['s11_first_min_ghz']:g} GHz, "
             f"offset {result['s11_first_min_offset_pct']:.3f} %, "
             f"decode error {result['control_error_pct']:.3g} %")
    assert result["s11_first_min_ghz"] == pytest.approx(SP_GRID_HZ[np.argmin(
        np.abs(SP_GRID_HZ - centre * 1.02e9))] / 1e9, abs=1e-9)
    assert result["s11_first_min_offset_pct"] == pytest.approx(
        100 * (result["s11_first_min_ghz"] - centre) / centre, abs=1e-6)
    assert result["s21_first_db"] == pytest.approx(20 if centre == 0.8 else 20 * math.log10(5), abs=1e-6)
    assert result["s11_first_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert result["control_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("deeper", ["low", "high"])
def test_deeper_dip_wins(deeper, tmp_path, wrdata_file, measure, figures, progress):
    dips = (0.78, 0.95) if deeper == "low" else (0.95, 0.78)
    write_sp(wrdata_file, tmp_path, dips)
    write_op(tmp_path, 1.2, 1.08, 1.2)
    result = figures(measure("first_band", tmp_path, "sp", *pins(0, 1)))
    progress(f"deeper dip {deeper}: minimum {result['s11_first_min_ghz']:g} GHz")
    assert result["s11_first_min_ghz"] == pytest.approx(dips[0], abs=1e-9)


@pytest.mark.parametrize("fault, expected_pct", [
    ("vfirst stuck low", 100.0),
    ("vfirst high with band high", 100.0),
    ("vctl on the wrong tap", 80.0),
    ("vctl 3% of vdd low", 3.0),
])
def test_decode_error(fault, expected_pct, tmp_path, wrdata_file, measure, figures, progress):
    write_sp(wrdata_file, tmp_path, (0.8, 1.6))
    band, band_first, vctl, vfirst = {
        "vfirst stuck low": (0, 1, 0.9, 0.0),
        "vfirst high with band high": (1, 1, 0.1, 1.0),
        "vctl on the wrong tap": (1, 0, 0.9, 0.0),
        "vctl 3% of vdd low": (0, 0, 0.87, 0.0),
    }[fault]
    write_op(tmp_path, 1.08, vctl * 1.08, vfirst * 1.08)
    result = figures(measure("first_band", tmp_path, "sp", *pins(band, band_first)))
    progress(f"{fault}: control_error_pct {result['control_error_pct']:.4f}")
    assert result["control_error_pct"] == pytest.approx(expected_pct, abs=1e-6)


@pytest.mark.parametrize("band, band_first, expected_db", [
    (0, 1, 10 * math.log10(2)), (0, 0, 10 * math.log10(4)), (1, 1, 10 * math.log10(4))])
def test_noise_at_the_selected_centre(band, band_first, expected_db, tmp_path, wrdata_file,
                                      measure, figures, progress):
    # Noise factor 2 at 0.8 GHz and 4 elsewhere, with unit voltage gain
    factor = np.full(len(NF_GRID_HZ), 4.0)
    factor[0] = 2.0
    density = np.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * 50)
    wrdata_file(tmp_path / "nf_noise.txt", "frequency", NF_GRID_HZ, [("onoise_spectrum", density)])
    wrdata_file(tmp_path / "nf_gain.txt", "frequency", NF_GRID_HZ,
                [("v(rf_out)", np.ones(len(NF_GRID_HZ), dtype=complex))])
    result = figures(measure("first_band", tmp_path, "nf", *pins(band, band_first)))
    progress(f"band {band}, band_first {band_first}: nf_first_db {result['nf_first_db']:.4f}")
    assert result["nf_first_db"] == pytest.approx(expected_db, abs=1e-6)


@pytest.mark.parametrize("case", ["no operating point", "garbled operating point",
                                  "no band_first", "band_first 2", "no first-band dip"])
def test_bad_input_fails(case, tmp_path, wrdata_file, measure, progress):
    write_sp(wrdata_file, tmp_path, (0.8, 1.6))
    write_op(tmp_path, 1.2, 1.08, 1.2)
    options = pins(0, 1)
    if case == "no operating point":
        (tmp_path / "control_op.txt").unlink()
    elif case == "garbled operating point":
        (tmp_path / "control_op.txt").write_text(" v(vdd) v(xdut.xcore.vctl)\n 1.2 nan-ish\n")
    elif case == "no band_first":
        options = ["--band", 0]
    elif case == "band_first 2":
        options = pins(0, 2)
    else:
        # A flat S11 has its minimum at the window's edge
        flat = np.full(len(SP_GRID_HZ), 0.5 + 0j)
        wrdata_file(tmp_path / "sp_fwd.txt", "frequency", SP_GRID_HZ,
                    [("v(rf_in)", (1 + flat) / 2), ("v(rf_out)", flat)])
    result = measure("first_band", tmp_path, "sp", *options)
    progress(f"{case}: exit {result.returncode}, {result.stderr.strip()[:90]}")
    assert result.returncode != 0
    assert "error" in result.stderr
