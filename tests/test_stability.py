# Stability figure tests

import numpy as np
import pytest

from rfmeasure import MeasureError
from rfmeasure.sparams import edwards_mu, least, rollett_k, two_port

FREQUENCY_HZ = np.array([0.5e9, 1e9, 2e9])


def constant(value):
    return np.full(len(FREQUENCY_HZ), value, dtype=complex)


def test_matched_pad(progress):
    loss = 10 ** (3 / 10)
    through = constant(loss ** -0.5)
    network = two_port(FREQUENCY_HZ, constant(0), through, through, constant(0), 50.0)
    k, mu = rollett_k(network), edwards_mu(network)
    progress(f"3 dB pad: K {k[0]:.6f}, mu {mu[0]:.6f}")

    # Rollett K of a matched pad is (L + 1/L) / 2 and mu is L
    assert np.allclose(k, (loss + 1 / loss) / 2, rtol=1e-9)
    assert np.allclose(mu, loss, rtol=1e-9)


@pytest.mark.parametrize("order", ["input worse", "output worse"])
def test_unequal_ports(order, progress):
    # Swap the port reflections so that mu taken at the wrong port would show
    s11, s22 = (0.5, 0.25) if order == "input worse" else (0.25, 0.5)
    network = two_port(FREQUENCY_HZ, constant(s11), constant(0.2), constant(2.0), constant(s22),
                       50.0)
    k, mu = rollett_k(network), edwards_mu(network)
    progress(f"{order}: K {k[0]:.6f}, mu {mu[0]:.6f}")

    # K is symmetric in the ports, mu is not
    delta = s11 * s22 - 0.4
    assert np.allclose(k, (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / 0.8, rtol=1e-9)
    assert np.allclose(mu, (1 - s11 ** 2) / (abs(s22 - delta * s11) + 0.4), rtol=1e-9)
    expected = 0.75 / 0.7875 if order == "input worse" else 0.9375 / 0.96875
    assert mu[0] == pytest.approx(expected, rel=1e-9)


def test_no_feedback_fails(progress):
    network = two_port(FREQUENCY_HZ, constant(0.5), constant(0), constant(2.0), constant(0.25),
                       50.0)
    with pytest.raises(MeasureError) as error:
        least(rollett_k(network), FREQUENCY_HZ, "Rollett K")
    progress(f"no feedback: {error.value}")
