"""Known-answer tests of the step-cap comparison."""

import numpy as np
import pytest

from nenro import capcheck, figures, loop
from test_sampling import VDD, expected_samples, whole_run


def shifted(lag_change=0.0, seed=1):
    values = loop.modulate(0.57, 12)
    lags = {1: (25e-9 + lag_change, 35e-9), 2: (40e-9, 50e-9)}
    return capcheck.openings(whole_run(values, lags=lags, seed=seed), VDD)


def test_same_run_on_another_grid_is_the_same():
    shift, change = capcheck.compare(shifted(seed=1), shifted(seed=2))
    assert shift < 0.05e-9
    assert change < 1e-4


@pytest.mark.parametrize("order", ["coarse_late", "fine_late"])
def test_moved_opening_is_found_in_both_orders(order):
    late, early = shifted(lag_change=3e-9), shifted()
    coarse, fine = (late, early) if order == "coarse_late" else (early, late)
    shift, change = capcheck.compare(coarse, fine)
    assert shift == pytest.approx(3e-9, abs=0.05e-9)

    # a 3 ns later peak of channel 1 holds cos(omega * 28 ns) instead of cos(omega * 25 ns)
    moved = abs(expected_samples(0.314, 28e-9, 0) - expected_samples(0.314, 25e-9, 0))
    scale = expected_samples(0.314, 25e-9, 35e-9)
    assert change == pytest.approx(moved / scale, rel=0.05)
    assert shift > 1e-9


def test_scale_is_the_channel_sample_not_twice_it():
    found = shifted()
    assert capcheck.channel_scale(found, "1") == pytest.approx(expected_samples(0.314, 25e-9, 35e-9), rel=1e-3)
    assert capcheck.channel_scale(found, "2") == pytest.approx(expected_samples(0.086, 40e-9, 50e-9), rel=1e-3)


def test_garbled_runs_fail(tmp_path):
    run = whole_run(loop.modulate(0.57, 12))
    run["tt_pk2"] = np.full_like(run["time"], VDD)
    with pytest.raises(ValueError):
        capcheck.openings(run, VDD)
    assert capcheck.main([str(tmp_path / "absent"), str(tmp_path), "--vdd", "1.8"]) != 0
