# ----------------------------------------------------------------------------
# tests/test_ring.py  damping of a ringing step response (kobrel/ring.py)
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kobrel import ring

T = np.arange(0, 20e-6, 2e-9)


def damped(zeta, f=0.2e6, final=-8e-3):
    """A second-order step response of damping zeta to a final value."""
    w = 2 * np.pi * f
    wd = w * np.sqrt(1 - zeta ** 2)
    phi = np.arctan(zeta / np.sqrt(1 - zeta ** 2))
    return final * (1 - np.exp(-zeta * w * T) * np.cos(wd * T - phi) / np.cos(phi))


@pytest.mark.parametrize("zeta", [0.1, 0.25, 0.42])
def test_damping_of_a_second_order_step(zeta):
    v = damped(zeta)
    found = ring.turns(v, 0.005 * np.max(np.abs(v)))
    assert len(found) >= 3
    assert ring.damping(ring.ring_ratio(v[found])) == pytest.approx(zeta, rel=2e-3)


def test_offset_does_not_change_the_ratio():
    v = damped(0.3)
    found = ring.turns(v, 1e-5)
    assert ring.ring_ratio(v[found] + 0.5) == pytest.approx(ring.ring_ratio(v[found]))


def test_jitter_under_the_dead_band_makes_no_turn():
    v = damped(0.3) + 1e-6 * np.sin(2 * np.pi * 16e6 * T)
    clean = ring.turns(damped(0.3), 4e-5)
    assert ring.turns(v, 4e-5) == pytest.approx(clean, abs=60)


def test_forty_five_degrees():
    # a second-order loop with 45 degrees of phase margin closes with zeta 0.42: each
    # swing 0.233 of the one before
    assert ring.swing_ratio(0.42) == pytest.approx(0.233, abs=1e-3)
    assert ring.damping(ring.swing_ratio(0.42)) == pytest.approx(0.42)


def test_growing_ring_has_negative_damping():
    assert ring.damping(1.5) < 0


def test_too_few_turns_fail():
    with pytest.raises(ValueError):
        ring.ring_ratio([1.0, 0.0])
    with pytest.raises(ValueError):
        ring.damping(0.0)


def test_cycle_mean_removes_the_carrier():
    v = 0.3 + 0.2 * np.sin(2 * np.pi * 16e6 * T)
    m = ring.cycle_mean(T, v, 1 / 16e6)
    assert np.allclose(m[T > 1e-7], 0.3, atol=2e-4)
