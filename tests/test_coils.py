# Coil and transformer model tests

import math
from pathlib import Path

import pytest

from rfmeasure import grid_index, wrdata

CASES = Path(__file__).parent / "cases"
WINDINGS = {
    "coil l=0.7n": "v(coil1)",
    "coil l=2n": "v(coil2)",
    "coil l=9.2n": "v(coil3)",
    "transformer primary": "v(primary)",
    "transformer secondary": "v(secondary)",
}


@pytest.fixture(scope="module")
def impedances(tmp_path_factory, simulate):
    folder = tmp_path_factory.mktemp("coils")
    simulate(CASES / "coils_q.cir", folder)
    return wrdata.read(folder / "coils_q.txt")


@pytest.mark.parametrize("hertz", [0.9e9, 1.88e9])
@pytest.mark.parametrize("winding", list(WINDINGS))
def test_quality_factor(winding, hertz, impedances, progress):
    # Drive each winding with 1 A, so that its node voltage is its impedance
    index = grid_index(impedances.real("frequency"), hertz, impedances.path)
    impedance = impedances.complex(WINDINGS[winding])[index]
    quality = impedance.imag / impedance.real
    inductance = impedance.imag / (2 * math.pi * hertz)
    progress(f"{winding} at {hertz / 1e9:g} GHz: Q {quality:.3f}, "
             f"L {inductance * 1e9:.3f} nH")
    assert quality == pytest.approx(10.0, rel=0.02)
