"""Known-answer tests of the convergence check."""

import numpy as np
import pytest

from nenro import convergence, loop
from test_sampling import FEEDBACK_GAIN, FIRST_STROBE, VDD, expected_samples, whole_run

START = 3.2e-6
LAGS = {1: (25e-9, 35e-9), 2: (40e-9, 50e-9)}
PATTERN = np.array([1, -1, 1, 1, -1, 1, -1, -1, 1, 1, -1, 1], dtype=float)


def shifted(shift1, shift2):
    """Run whose openings come shift1 and shift2 later than the plain run's."""
    lags = {1: tuple(x + shift1 for x in LAGS[1]), 2: tuple(x + shift2 for x in LAGS[2])}
    return whole_run(PATTERN, lags=lags)


def with_residual(run, residual):
    """Give the run a y1 that steps by the ideal step of its samples plus residual a cycle."""
    s1 = expected_samples(0.314, *LAGS[1])
    s2 = expected_samples(0.086, *LAGS[2])
    strobes = FIRST_STROBE + np.arange(PATTERN.size) * 1e-6
    steps = loop.B1 * ((s1 - s2) - PATTERN[:-1] * FEEDBACK_GAIN * (s1 + s2)) + residual
    levels = np.concatenate([[0.0], np.cumsum(steps)])

    # hold each level from half a cycle before its strobe
    k = np.clip(np.searchsorted(strobes - 0.5e-6, run["time"], side="right") - 1, 0, PATTERN.size - 1)
    run = dict(run)
    run["y1"] = levels[k]
    return run


def summary(run):
    return convergence.summarize(run, VDD, START)


def test_known_shift_per_channel():
    print("comparing runs whose channel openings move by 1.0 and 0.3 ns")
    reference = summary(shifted(0.0, 0.0))
    result = convergence.compare(summary(shifted(1e-9, 0.3e-9)), reference, (1e-9, 2e-9, 1e-2, 1e-3))
    assert result["shift1"] == pytest.approx(1e-9, abs=0.02e-9)
    assert result["shift2"] == pytest.approx(0.3e-9, abs=0.02e-9)
    assert result["skew"] == pytest.approx(0.7e-9, abs=0.03e-9)
    assert result["unmatched"] == 0

    # a swapped channel reads the shifts the other way round
    swapped = convergence.compare(summary(shifted(0.3e-9, 1e-9)), reference, (1e-9, 2e-9, 1e-2, 1e-3))
    assert swapped["shift1"] == pytest.approx(0.3e-9, abs=0.02e-9)
    assert swapped["shift2"] == pytest.approx(1e-9, abs=0.02e-9)


@pytest.mark.parametrize("order", [(0.0, 0.6e-9), (0.6e-9, 0.0)])
def test_skew_limit_in_both_orders(order):
    reference = summary(shifted(0.0, 0.0))
    candidate = summary(shifted(*order))
    result = convergence.compare(candidate, reference, (0.25e-9, 2e-9, 1e-2, 1e-3))
    assert result["skew"] == pytest.approx(0.6e-9, abs=0.03e-9)
    assert not result["passed"]

    # the same shift on both channels is no skew
    even = convergence.compare(summary(shifted(0.6e-9, 0.6e-9)), reference, (0.25e-9, 2e-9, 1e-2, 1e-3))
    assert even["skew"] < 0.03e-9
    assert even["passed"]


def test_residual_known_answer():
    base = whole_run(PATTERN, lags=LAGS)
    clean = summary(with_residual(base, 0.0))
    offset = summary(with_residual(base, 0.2e-3))
    print(f"residuals {clean['residual'] * 1e3:.4f} and {offset['residual'] * 1e3:.4f} mV")
    assert clean["residual"] == pytest.approx(0.0, abs=2e-6)
    assert offset["residual"] == pytest.approx(0.2e-3, abs=2e-6)
    assert clean["bad_cycles"] == 0

    # against its limit, in both orders
    for first, second in ((clean, offset), (offset, clean)):
        result = convergence.compare(first, second, (1e-9, 2e-9, 1e-2, 0.16e-3))
        assert result["residual"] == pytest.approx(0.2e-3, abs=2e-6)
        assert not result["passed"]

    # y1 of the wrong sign reads far off
    inverted = with_residual(base, 0.0)
    inverted["y1"] = -inverted["y1"]
    assert abs(summary(inverted)["residual"]) > 0.1


def test_sampled_tm_difference():
    reference = summary(shifted(0.0, 0.0))
    later = summary(shifted(0.0, 20e-9))
    result = convergence.compare(later, reference, (1e-6, 1e-6, 5e-4, 1.0))
    # a later opening of the small channel samples less of it, so TM rises
    assert later["sampled_tm"] > reference["sampled_tm"]
    assert result["tm"] == pytest.approx(later["sampled_tm"] - reference["sampled_tm"], abs=1e-12)
    assert not result["passed"]


def test_missing_transfer_is_unmatched():
    reference = whole_run(PATTERN, lags=LAGS)
    gapped = dict(reference)
    t = reference["time"]
    gap = (t > 6.0e-6) & (t < 6.9e-6)
    for name in ("tt_pk2", "tt_tr2"):
        gapped[name] = np.where(gap, VDD, reference[name])
    gapped["xf2"] = np.where(gap, 0.0, reference["xf2"])
    candidate = summary(gapped)
    assert candidate["bad_cycles"] >= 1
    result = convergence.compare(candidate, summary(reference), (1e-6, 1e-6, 1.0, 1.0))
    assert result["unmatched"] >= 1
    assert not result["passed"]


def test_garbled_and_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        convergence.run_cost(str(tmp_path / "run.log"))
    log = tmp_path / "run.log"
    log.write_text("Accepted timepoints = 1200\nTransient iterations = banana\n")
    with pytest.raises(ValueError, match="iterations"):
        convergence.run_cost(str(log))

    # a run with no decision after the start
    run = whole_run(PATTERN, lags=LAGS)
    with pytest.raises(ValueError, match="decisions"):
        convergence.summarize(run, VDD, 30e-6)

    # a folder with no runs makes the whole check fail
    assert convergence.main([str(tmp_path), "--bench", "convergence_pos", "--corner", "typical"]) == 1


def test_run_cost_reads_rusage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 183.2 \nTransient iterations = 41234\n"
                   "Accepted timepoints = 10086\n")
    assert convergence.run_cost(str(log)) == {"points": 10086.0, "iterations": 41234.0, "seconds": 183.2}


def test_largest_shift_picks_the_worst_opening():
    # channel 2's trough opens 3 ns late and its peak on time
    reference = summary(shifted(0.0, 0.0))
    lags = {1: LAGS[1], 2: (LAGS[2][0], LAGS[2][1] + 3e-9)}
    result = convergence.compare(summary(whole_run(PATTERN, lags=lags)), reference, (1e-9, 2e-9, 1.0, 1.0))
    assert result["largest2"] == pytest.approx(3e-9, abs=0.02e-9)
    peaks, troughs = (reference["openings"][line].size for line in ("tt_pk2", "tt_tr2"))
    assert result["shift2"] == pytest.approx(3e-9 * troughs / (peaks + troughs), abs=0.02e-9)
    assert result["largest1"] < 0.02e-9
