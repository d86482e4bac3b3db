# Supply power

import numpy as np
import pytest

from tac.power import mean_power


def near(value, rel=1e-9):
    # Bound the relative error only, since approx's default absolute bound swamps SI values
    return pytest.approx(value, rel=rel, abs=0)


def test_mean_power_over_window():
    # Hold 100 uA, then 150 uA for 1 us after the trigger, on a dense grid before it
    time = np.concatenate((np.linspace(0, 1e-6, 501), [1e-6, 2e-6, 2e-6, 3e-6]))
    current = np.concatenate((np.full(501, 100e-6), [150e-6, 150e-6, 100e-6, 100e-6]))
    assert mean_power(time, current, 1.8, 1e-6, 2.78e-6) == near(
        1.8 * (150e-6 * 1 + 100e-6 * 0.78) / 1.78)
    assert mean_power(time, current, 1.62, 0.5e-6, 1.5e-6) == near(1.62 * 125e-6)
