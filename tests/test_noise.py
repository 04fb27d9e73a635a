# Noise figure measurement tests

import math
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
LOSS_DB = 3.0


def pad_figure_db(celsius):
    loss = 10 ** (LOSS_DB / 10)
    return 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)


@pytest.mark.parametrize("celsius, expected, tolerance", [
    (16.85, LOSS_DB, 0.01),
    (27.0, LOSS_DB, 0.1),
    (85.0, pad_figure_db(85.0), 0.02),
])
def test_pad_noise_figure(celsius, expected, tolerance, tmp_path, simulate, measure, figures,
                          progress):
    # Set the simulation temperature in a copy of the deck
    deck = (CASES / "pad_noise.cir").read_text()
    assert ".temp 27\n" in deck
    (tmp_path / "pad_noise.cir").write_text(deck.replace(".temp 27\n", f".temp {celsius}\n"))
    simulate(tmp_path / "pad_noise.cir", tmp_path)

    for band in ("0", "1"):
        result = figures(measure("noise", tmp_path, "--band", band))
        progress(f"3 dB pad at {celsius} C, band {band}: nf_fixed_db "
                 f"{result['nf_fixed_db']:.4f}, nf_second_db {result['nf_second_db']:.4f}, "
                 f"expected {expected:.4f}")
        assert result["nf_fixed_db"] == pytest.approx(expected, abs=tolerance)
        assert result["nf_second_db"] == pytest.approx(expected, abs=tolerance)
