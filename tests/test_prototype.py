import numpy as np
import pytest

from tarlin.prototype import Prototype, fit_sections


@pytest.fixture(scope="module")
def prototype():
    return Prototype()


def test_sections_match_table(prototype):
    first, second = prototype.sections
    assert first.w0 == pytest.approx(1.0753, abs=2e-4)
    assert first.q == pytest.approx(0.5573, abs=2e-4)
    assert second.w0 == pytest.approx(1.5865, abs=2e-4)
    assert second.q == pytest.approx(1.0651, abs=2e-4)


def test_gains(prototype):
    gains = prototype.gain_db([0.25, 1.0, 2.0, 4.0])
    assert gains == pytest.approx([-0.17, -3.01, -14.78, -38.56], abs=0.006)


def test_delay_spread_to_cutoff(prototype):
    ratio = np.linspace(1e-5, 1.0, 20001)
    delay = prototype.group_delay(ratio)
    assert (delay.max() - delay.min()) / delay[0] * 100 == pytest.approx(0.63, abs=0.01)


def test_group_delay_matches_phase_slope(prototype):
    ratio = np.linspace(0.01, 2.0, 4001)
    slope = -np.gradient(np.unwrap(prototype.phase(ratio)), ratio)
    assert np.max(np.abs(slope[5:-5] - prototype.group_delay(ratio)[5:-5])) < 1e-4


def test_wider_ripple_gives_another_filter():
    first, _ = fit_sections(0.5)
    assert abs(first.q - 0.5573) > 0.005
