"""Known-answer tests of the bit-density measurement."""

import numpy as np
import pytest

from nenro import bitstream, figures, loop
from test_sampling import whole_run

VDD = 1.8


def strobe_run(levels_at_rise, levels_at_fall=None, period=1e-6, first=2e-6, step=1e-9):
    """Waveforms with a 20 ns strobe pulse each period and bit held around it.

    bit takes levels_at_rise[k] before pulse k rises and levels_at_fall[k]
    from the middle of the pulse on, so sampling the wrong edge is visible.
    """
    if levels_at_fall is None:
        levels_at_fall = levels_at_rise
    count = len(levels_at_rise)
    t = np.arange(0.0, first + count * period + period, step)
    strobe = np.zeros_like(t)
    bit = np.zeros_like(t)
    for k in range(count):
        rise = first + k * period
        strobe[(t >= rise) & (t < rise + 20e-9)] = VDD
        bit[(t >= rise - 500e-9) & (t < rise + 10e-9)] = VDD * levels_at_rise[k]
        bit[(t >= rise + 10e-9) & (t < rise + 500e-9)] = VDD * levels_at_fall[k]
    return t, bit, strobe


def test_decisions_known_mean():
    pattern = np.array([1, 1, 0, 1, 0, 1, 1, 1])
    t, bit, strobe = strobe_run(pattern)
    times, values = bitstream.decisions(t, bit, strobe, VDD / 2)
    assert values.tolist() == (2 * pattern - 1).tolist()
    # a factor of two (0/1 taken as the level) would give 0.75, not 0.5
    assert values.mean() == pytest.approx(0.5)
    assert np.allclose(np.diff(times), 1e-6, atol=2e-9)


def test_decisions_sample_rising_edge():
    at_rise = np.array([1, 0, 1, 0])
    at_fall = 1 - at_rise
    t, bit, strobe = strobe_run(at_rise, at_fall)
    _, values = bitstream.decisions(t, bit, strobe, VDD / 2)
    assert values.tolist() == [1, -1, 1, -1]


def test_decisions_sign():
    t, bit, strobe = strobe_run(np.ones(5, dtype=int))
    _, values = bitstream.decisions(t, bit, strobe, VDD / 2)
    assert values.mean() == 1.0


def test_conversion_error_known_answer():
    values = loop.modulate(0.57, 256)
    expected = abs(values.mean() - 0.57)
    assert bitstream.conversion_error(values, 0.57) == pytest.approx(expected)
    assert bitstream.conversion_error(values, -0.57) == pytest.approx(abs(values.mean() + 0.57))


def test_window_worst_in_both_orders():
    good = np.tile([1.0, -1.0], 128)
    bad = np.ones(16)
    for values, worst in ((np.concatenate([bad, good]), 0), (np.concatenate([good, bad]), 16)):
        errors = bitstream.window_errors(values, 0.0)
        assert errors.size == 17
        assert int(np.argmax(errors)) == worst
        assert errors.max() == pytest.approx(16 / 256)


def test_first_passing_window():
    values = np.concatenate([np.ones(40), np.tile([1.0, -1.0], 150)])
    starts = np.arange(values.size) * 1e-6
    first = bitstream.first_passing_window(starts, values, 0.0, 0.02)
    errors = bitstream.window_errors(values, 0.0)
    k = int(np.nonzero(errors <= 0.02)[0][0])
    assert k > 0
    assert first == pytest.approx(starts[k])
    assert bitstream.first_passing_window(starts, np.ones(300), 0.0, 0.02) is None


def test_bit_to_strobe_shortest_in_both_orders():
    for gaps in ((5e-9, 40e-9), (40e-9, 5e-9)):
        t = np.arange(0.0, 3e-6, 0.5e-9)
        strobe = np.zeros_like(t)
        bit = np.zeros_like(t)
        edges = [1e-6, 2e-6]
        level = 0.0
        for rise, gap in zip(edges, gaps):
            strobe[(t >= rise) & (t < rise + 10e-9)] = VDD
            level = VDD - level
            bit[t >= rise - gap] = level
        shortest = bitstream.bit_to_strobe(t, bit, strobe, VDD / 2)
        assert shortest == pytest.approx(min(gaps), abs=1e-9)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(garble):
    t, bit, strobe = strobe_run(np.array([1, 0, 1]))
    if garble == "nan":
        bit[10] = np.nan
    elif garble == "backwards":
        t[5], t[6] = t[6], t[5]
    else:
        bit = bit[:-1]
    with pytest.raises(ValueError):
        bitstream.decisions(t, bit, strobe, VDD / 2)


def test_too_few_decisions_fail():
    with pytest.raises(ValueError):
        bitstream.conversion_error(np.ones(255), 0.5)
    with pytest.raises(ValueError):
        bitstream.window_errors(np.ones(10), 0.5)


def synthetic_run(tm, cycles=270):
    """A whole-circuit table with enable at 1 us and release at 3 us."""
    values = loop.modulate(tm, cycles)
    return whole_run(values), values


def test_whole_circuit_known_answer():
    run, values = synthetic_run(0.57)
    result = figures.whole_circuit(run, 0.57, 0.02, VDD)
    assert result["tm_error"] == pytest.approx(abs(values[:256].mean() - 0.57))
    assert result["first_window_us"] == pytest.approx(2.0, abs=0.01)
    assert result["active_ua"] == pytest.approx(300.0, rel=1e-3)
    assert result["y2_peak_v"] == pytest.approx(0.3, rel=1e-2)
    assert result["y1_peak_v"] == pytest.approx(0.1, rel=1e-2)
    wrong_sign = figures.whole_circuit(run, -0.57, 0.02, VDD)
    assert wrong_sign["tm_error"] > 1.0
    assert "first_window_us" not in wrong_sign


def test_whole_circuit_needs_release():
    run, _ = synthetic_run(0.57)
    run["rst"] = np.full_like(run["time"], VDD)
    with pytest.raises(ValueError):
        figures.whole_circuit(run, 0.57, 0.02, VDD)


def test_read_run_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        figures.read_run(str(tmp_path / "absent.txt"))
    path = tmp_path / "whole.txt"
    numbers = " ".join(str(k) for k in range(len(figures.COLUMNS)))
    garbled = numbers.replace(" 5 ", " x ")
    path.write_text(" ".join(figures.COLUMNS) + f"\n{numbers}\n{garbled}\n")
    with pytest.raises(ValueError):
        figures.read_run(str(path))
    path.write_text("time bit strobe\n1 2 3\n2 3 4\n")
    with pytest.raises(ValueError):
        figures.read_run(str(path))


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert figures.main(["convert", "--tm", "0.57", "--limit", "0.02"]) != 0
    assert figures.main(["strobes", "--after", "1e-6"]) != 0
    assert figures.main(["sequence", "--runs", "1", "--least", "1"]) != 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert figures.main(["convert", "--tm", "0.57", "--limit", "0.02"]) != 0


def test_count_strobes_after():
    t, bit, strobe = strobe_run(np.ones(6, dtype=int))
    assert figures.count_strobes(t, strobe, VDD, after=0.0) == 6
    assert figures.count_strobes(t, strobe, VDD, after=4.5e-6) == 3


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = VDD
    return v


def test_sequence_errors_known_answer():
    t = np.arange(0.0, 6e-6, 1e-9)
    strobe = pulses(t, [1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6], 15e-9)
    xf1 = pulses(t, [1.1e-6, 2.1e-6, 3.1e-6, 3.3e-6, 4.1e-6], 80e-9)
    xf2 = pulses(t, [1.2e-6, 2.2e-6, 3.2e-6], 80e-9)
    errors, count = figures.sequence_errors(t, xf1, xf2, strobe, VDD)
    # the third decision follows two channel-1 transfers, the fourth none of channel 2
    assert (errors, count) == (2, 4)
    errors, count = figures.sequence_errors(t, xf2, xf1, strobe, VDD)
    assert (errors, count) == (2, 4)


def test_sequence_errors_from_begin():
    t = np.arange(0.0, 6e-6, 1e-9)
    strobe = pulses(t, [1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6], 15e-9)
    xf1 = pulses(t, [1.1e-6, 2.1e-6, 3.1e-6, 3.3e-6, 4.1e-6], 80e-9)
    xf2 = pulses(t, [1.2e-6, 2.2e-6, 3.2e-6], 80e-9)
    assert figures.sequence_errors(t, xf1, xf2, strobe, VDD, begin=2e-6, count=2) == (1, 2)
    # a transfer before begin belongs to no decision
    assert figures.sequence_errors(t, xf1, xf2, strobe, VDD, begin=2.15e-6, count=2) == (2, 2)
    with pytest.raises(ValueError):
        figures.sequence_errors(t, xf1, xf2, strobe, VDD, begin=2e-6, count=4)
    # a decision ahead of every transfer is a bad one
    early = pulses(t, [0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6], 15e-9)
    assert figures.sequence_errors(t, xf1, xf2, early, VDD) == (3, 5)


def test_sequence_without_decision_fails():
    t = np.arange(0.0, 2e-6, 1e-9)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        figures.sequence_errors(t, flat, flat, flat, VDD)
