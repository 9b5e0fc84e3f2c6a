"""Conversion-from-reset bound of the ideal loop over the sensor range."""

import numpy as np
import pytest

from nenro import loop

SWEEP = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.001), 3)


def test_noise_transfer_function():
    # linearised loop: L(z) = b1 (a2 z^-1 (1 - z^-1) + a3 b2 z^-2) / (1 - z^-1)^2
    denominator = np.array([1.0, loop.A2 * loop.B1 - 2.0, 1.0 - loop.A2 * loop.B1 + loop.A3 * loop.B2 * loop.B1])
    assert denominator == pytest.approx([1.0, -1.2, 0.6])


def test_window_from_reset_within_bound():
    worst = 0.0
    for tm in SWEEP:
        errors = loop.window_errors(loop.modulate(tm, 256), tm)
        worst = max(worst, errors[0])
    print(f"worst conversion from reset over {SWEEP.size} inputs: {worst:.4f}")
    assert worst <= 0.007


def test_window_from_any_cycle_is_worse():
    worst = 0.0
    for tm in SWEEP[::10]:
        errors = loop.window_errors(loop.modulate(tm, 256 + 512), tm)
        worst = max(worst, errors.max())
    print(f"worst sliding window: {worst:.4f}")
    assert worst > 0.01


def test_mean_follows_input():
    for tm in (-0.57, 0.0, 0.57):
        assert loop.modulate(tm, 4096).mean() == pytest.approx(tm, abs=2e-3)


def test_input_out_of_range_fails():
    with pytest.raises(ValueError):
        loop.modulate(1.2, 10)
    with pytest.raises(ValueError):
        loop.window_errors(np.ones(10), 0.0)
