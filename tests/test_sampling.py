"""Known-answer tests of the sampled values, sample lags and replayed loop."""

import numpy as np
import pytest

from nenro import figures, loop, sampling

VDD = 1.8
THRESHOLD = VDD / 2
FREQ = 1e6
OMEGA = 2 * np.pi * FREQ
VCM = 0.8
VCM_IN = 0.74
FEEDBACK_GAIN = 0.97
DROOP = 0.05e6
EDGE = 2e-9
RELEASE = 3e-6
FIRST_STROBE = 3.5e-6

# channel 2 lags channel 1 by 30 degrees; both peak, then trough, then transfer
PHASE = {1: np.pi, 2: np.pi + np.pi / 6}
TRANSFER_DELAY = {1: 15e-9, 2: 12e-9}
TRANSFER_WIDTH = 60e-9
RETRACK_DELAY = 20e-9


def source(channel, amplitude, t):
    return VCM + amplitude * np.sin(OMEGA * t - PHASE[channel])


def schedule(channel, cycles, peak_lag, trough_lag):
    """Sample, transfer and retrack times of one channel, one row a cycle.

    Cycle k transfers inside the interval of decision k; the two cycles
    before the release give every later transfer a sample before it.
    """
    k = np.arange(-2, cycles)
    first_peak = (0.25 + PHASE[channel] / (2 * np.pi)) / FREQ
    peak = first_peak + (k + 2) * 1e-6 + np.broadcast_to(peak_lag, k.shape)
    trough = first_peak + (k + 2.5) * 1e-6 + np.broadcast_to(trough_lag, k.shape)
    transfer = trough + TRANSFER_DELAY[channel]
    retrack = transfer + TRANSFER_WIDTH + RETRACK_DELAY
    return {"peak": peak, "trough": trough, "transfer": transfer, "retrack": retrack}


def pulses(t, starts, ends):
    """0 to 1 pulses with EDGE-wide linear edges centred on each start and end."""
    starts, ends = np.asarray(starts), np.asarray(ends)
    level = np.zeros_like(t)
    k = np.searchsorted(starts, t + EDGE, side="right") - 1
    for shift in (0, -1):
        j = np.clip(k + shift, 0, starts.size - 1)
        rise = (t - starts[j]) / EDGE + 0.5
        fall = (ends[j] - t) / EDGE + 0.5
        level = np.maximum(level, np.clip(np.minimum(rise, fall), 0.0, 1.0))
    return level


def plate(t, signal, falls, transfers, retracks, gain):
    """Voltage across a sampling capacitor: track, hold with droop, drained."""
    k = np.searchsorted(falls, t, side="right") - 1
    j = np.clip(k, 0, None)
    held = (k >= 0) & (t < transfers[j])
    drained = (k >= 0) & (t >= transfers[j]) & (t < retracks[j])
    value = signal(t) - VCM_IN
    value = np.where(held, signal(falls[j]) - VCM_IN + DROOP * (t - falls[j]), value)
    value = np.where(drained, 0.0, value)
    return gain * value


def whole_run(values, x1=0.314, x2=0.086, lags=None, events=None, steps=(1e-9, 2e-9), seed=1):
    """A whole-circuit table: enable at 1 us, release at 3 us, decision k at 3.5 + k us.

    lags maps each channel to its (peak, trough) lags, constant or one a
    cycle; events, when given, replaces a channel's schedule.
    """
    cycles = len(values)
    lags = lags or {1: (25e-9, 35e-9), 2: (40e-9, 50e-9)}
    events = events or {}
    plan = {c: events.get(c) or schedule(c, cycles, *lags[c]) for c in (1, 2)}
    strobes = FIRST_STROBE + np.arange(cycles) * 1e-6

    # grid of uneven steps that holds every edge centre
    count = int((strobes[-1] + 1e-6) / np.mean(steps))
    steps = np.random.default_rng(seed).uniform(*steps, count)
    marks = [strobes, strobes + 20e-9]
    for c in (1, 2):
        marks += [plan[c][name] for name in ("peak", "trough", "transfer", "retrack")]
        marks.append(plan[c]["transfer"] + TRANSFER_WIDTH)
    t = np.unique(np.concatenate([[0.0], np.cumsum(steps)] + marks))
    t = t[t <= strobes[-1] + 0.5e-6]

    run = {"time": t}
    bit = np.where(np.asarray(values) > 0, VDD, 0.0)
    k = np.clip(np.searchsorted(strobes - 0.5e-6, t, side="right") - 1, 0, cycles - 1)
    run["bit"] = np.where(t >= strobes[0] - 0.5e-6, bit[k], 0.0)
    run["strobe"] = VDD * pulses(t, strobes, strobes + 20e-9)
    run["pd"] = np.where(t < 1e-6, VDD, 0.0)
    run["rst"] = np.where(t < RELEASE, VDD, 0.0)
    run["y1"] = 0.1 * np.sin(OMEGA * t)
    run["y2"] = 0.3 * np.sin(OMEGA * t)
    run["supply"] = np.full_like(t, -300e-6)
    for c, amplitude in ((1, x1), (2, x2)):
        run[f"src{c}"] = source(c, amplitude, t)
    for c, amplitude in ((1, x1), (2, x2)):
        p = plan[c]
        signal = (lambda c, a: lambda s: source(c, a, s))(c, amplitude)
        run[f"xf{c}"] = VDD * pulses(t, p["transfer"], p["transfer"] + TRANSFER_WIDTH)
        run[f"tt_pk{c}"] = VDD * (1 - pulses(t, p["peak"], p["retrack"]))
        run[f"tt_tr{c}"] = VDD * (1 - pulses(t, p["trough"], p["retrack"]))
        for kind, gain in (("cin", 1.0), ("cfb", FEEDBACK_GAIN)):
            run[f"{kind}_pk{c}"] = plate(t, signal, p["peak"], p["transfer"], p["retrack"], gain)
            run[f"{kind}_tr{c}"] = plate(t, signal, p["trough"], p["transfer"], p["retrack"], gain)
    return {name: run[name] for name in figures.COLUMNS}


def expected_samples(amplitude, peak_lag, trough_lag):
    """S_in of a plate that holds the source at its opening."""
    return amplitude * (np.cos(OMEGA * np.asarray(peak_lag)) + np.cos(OMEGA * np.asarray(trough_lag)))


def conversion(run, count):
    times = FIRST_STROBE + np.arange(count) * 1e-6
    return sampling.conversion_figures(run, RELEASE, times, THRESHOLD)


def test_extremes_of_unevenly_sampled_sine():
    t = np.cumsum(np.random.default_rng(3).uniform(0.5e-9, 2.0e-9, 4000))
    for maximum, offset in ((True, 0.25), (False, 0.75)):
        found = sampling.extremes(t, 0.8 + 0.086 * np.sin(OMEGA * t - 0.3), maximum)
        true = (offset + 0.3 / (2 * np.pi) + np.arange(found.size)) / FREQ
        if found[0] > true[0] + 0.5e-6:
            true = true + 1e-6
        print(f"{'maxima' if maximum else 'minima'}: {found.size}, worst {np.abs(found - true).max() * 1e12:.1f} ps")
        assert np.abs(found - true).max() < 20e-12


def test_sampled_values_known_answer():
    print("building a 20-decision run with known plate voltages")
    run = whole_run(np.ones(20))
    result = conversion(run, 20)
    s1 = expected_samples(0.314, 25e-9, 35e-9)
    s2 = expected_samples(0.086, 40e-9, 50e-9)
    assert result["sampled_tm"] == pytest.approx((s1 - s2) / (FEEDBACK_GAIN * (s1 + s2)), abs=1e-9)
    assert (result["transfers1"], result["transfers2"]) == (20, 20)

    # a factor of two in either sum would read far off
    ideal = (0.314 - 0.086) / 0.4
    assert abs(result["sampled_tm"] - ideal) < 0.05


def test_sampled_values_swapped_channel_and_sign():
    run = whole_run(np.ones(10))
    base = conversion(run, 10)["sampled_tm"]
    swapped = dict(run)
    for name in ("src", "xf", "tt_pk", "tt_tr", "cin_pk", "cin_tr", "cfb_pk", "cfb_tr"):
        swapped[f"{name}1"], swapped[f"{name}2"] = run[f"{name}2"], run[f"{name}1"]
    assert conversion(swapped, 10)["sampled_tm"] == pytest.approx(-base, abs=1e-9)

    # peak and trough plates read at each other's opening
    crossed = dict(run)
    for c in (1, 2):
        crossed[f"tt_pk{c}"], crossed[f"tt_tr{c}"] = run[f"tt_tr{c}"], run[f"tt_pk{c}"]
    assert abs(conversion(crossed, 10)["sampled_tm"] - base) > 0.1

    # plates read top side less input side
    negative = dict(run)
    for name in ("cin_pk", "cin_tr", "cfb_pk", "cfb_tr"):
        for c in (1, 2):
            negative[f"{name}{c}"] = -run[f"{name}{c}"]
    with pytest.raises(ValueError):
        conversion(negative, 10)


def test_sampled_values_need_the_falling_edge():
    # read at the retrack, both plates of a pair see the same voltage
    run = whole_run(np.ones(10))
    inverted = dict(run)
    for c in (1, 2):
        for kind in ("pk", "tr"):
            inverted[f"tt_{kind}{c}"] = VDD - run[f"tt_{kind}{c}"]
    with pytest.raises(ValueError, match="no positive charge"):
        conversion(inverted, 10)


def test_sample_lags_median_and_skew():
    count = 15
    # channel 2's lag steps each cycle, so median and skew have one answer
    trough2 = 50e-9 + 4e-9 * (np.arange(-2, count) % 5)
    run = whole_run(np.ones(count), lags={1: (25e-9, 35e-9), 2: (40e-9, trough2)})
    result = conversion(run, count)
    cycle2 = (40e-9 + trough2[2:]) / 2
    print(f"lags {result['lag1'] * 1e9:.3f} and {result['lag2'] * 1e9:.3f} ns, skew {result['skew'] * 1e9:.3f} ns")
    assert result["lag1"] == pytest.approx(30e-9, abs=0.05e-9)
    assert result["lag2"] == pytest.approx(np.median(cycle2), abs=0.05e-9)
    assert result["skew"] == pytest.approx((cycle2 - 30e-9).max(), abs=0.05e-9)


@pytest.mark.parametrize("order", [(1e-9, 7e-9), (7e-9, 1e-9)])
def test_skew_picks_the_largest_in_both_orders(order):
    index = np.array([0, 1, 2])
    lag1 = np.array([30e-9, 30e-9, 30e-9])
    lag2 = np.array([30e-9 + order[0], 30e-9 - order[1], 30e-9])
    assert sampling.paired_skew(index, lag1, index, lag2, 3) == pytest.approx(7e-9)
    assert sampling.paired_skew(index, lag2, index, lag1, 3) == pytest.approx(7e-9)


def test_skew_leaves_out_unpaired_decisions():
    # decision 1 has two channel-1 transfers and decision 2 none of channel 2
    index1 = np.array([0, 1, 1, 2])
    lag1 = np.array([30e-9, 90e-9, 95e-9, 30e-9])
    index2 = np.array([0, 1])
    lag2 = np.array([33e-9, 31e-9])
    assert sampling.paired_skew(index1, lag1, index2, lag2, 3) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        sampling.paired_skew(index1[1:3], lag1[1:3], index2, lag2, 3)


def test_replay_matches_the_ideal_loop():
    # one transfer then one decision, from d = -1, is modulate from y1 = b1 (tm + 1)
    for tm in (0.57, -0.57, 0.013):
        replayed = loop.replay(np.full(256, tm), np.ones(256))
        assert np.array_equal(replayed, loop.modulate(tm, 256, y1=loop.B1 * (tm + 1)))
    assert loop.replay([0.57], [1.0])[0] == 1.0
    assert loop.replay([-0.9], [1.0])[0] == 1.0
    assert loop.replay([-0.9, -0.9], [1.0, 1.0])[1] == -1.0


def test_replay_rejects_garbled_charges():
    with pytest.raises(ValueError):
        loop.replay([0.5, np.nan], [1.0, 1.0])
    with pytest.raises(ValueError):
        loop.replay([0.5, 0.5], [1.0])


def test_whole_circuit_splits_the_error():
    values = loop.modulate(0.57, 40)
    run = whole_run(values)
    result = figures.whole_circuit(run, 0.57, 0.02, VDD, count=32)
    s1 = expected_samples(0.314, 25e-9, 35e-9)
    s2 = expected_samples(0.086, 40e-9, 50e-9)
    sampled = (s1 - s2) / (FEEDBACK_GAIN * (s1 + s2))
    replayed = loop.replay(np.full(32, sampled), np.ones(32))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    assert result["transfers_per_decision"] == 0
    assert result["sampled_tm_error"] == pytest.approx(abs(sampled - 0.57), abs=1e-9)
    assert result["transfer_tm_error"] == pytest.approx(abs(values[:32].mean() - replayed.mean()), abs=1e-12)
    assert result["sample_lag1_ns"] == pytest.approx(30.0, abs=0.05)
    assert result["sample_lag2_ns"] == pytest.approx(45.0, abs=0.05)
    assert result["sample_skew_ns"] == pytest.approx(15.0, abs=0.05)


def test_short_run_gives_the_same_split():
    values = loop.modulate(-0.57, 40)
    run = whole_run(values, x1=0.086, x2=0.314)
    full = figures.whole_circuit(run, -0.57, 0.02, VDD, count=32)
    short = figures.short_run(run, -0.57, VDD, count=32)
    for name in ("transfers_per_decision", "sampled_tm_error", "transfer_tm_error",
                 "sample_lag1_ns", "sample_lag2_ns", "sample_skew_ns", "mean"):
        assert short[name] == pytest.approx(full[name], abs=1e-12)
    assert short["sampled_tm"] < 0
    with pytest.raises(ValueError):
        figures.short_run(run, -0.57, VDD, count=41)


def test_whole_circuit_counts_a_missing_transfer():
    count = 12
    plan = {c: schedule(c, count, *lags) for c, lags in ((1, (25e-9, 35e-9)), (2, (40e-9, 50e-9)))}
    # drop channel 2's pair of decision 5
    plan[2] = {name: np.delete(times, 5 + 2) for name, times in plan[2].items()}
    run = whole_run(np.ones(count), events=plan)
    result = figures.whole_circuit(run, 0.57, 0.02, VDD, count=count)
    assert result["transfers_per_decision"] == 1
    s1 = expected_samples(0.314, 25e-9, 35e-9)
    s2 = expected_samples(0.086, 40e-9, 50e-9)
    expected = (count * s1 - (count - 1) * s2) / (FEEDBACK_GAIN * (count * s1 + (count - 1) * s2))
    assert result["sampled_tm"] == pytest.approx(expected, abs=1e-9)


def test_transfer_without_sample_fails():
    run = whole_run(np.ones(6))
    late = dict(run)
    # hold channel 1's peak plate on vcm_in until after its first conversion transfer
    late["tt_pk1"] = np.where(run["time"] < 3.4e-6, VDD, run["tt_pk1"])
    with pytest.raises(ValueError, match="no sample before it"):
        conversion(late, 6)


def test_nan_in_a_plate_fails():
    run = whole_run(np.ones(6))
    run["cfb_tr2"] = run["cfb_tr2"].copy()
    run["cfb_tr2"][100] = np.nan
    with pytest.raises(ValueError):
        conversion(run, 6)


def write_table(path, run, names=None):
    names = names or figures.COLUMNS
    table = np.column_stack([run[name] for name in figures.COLUMNS])
    np.savetxt(path, table, header=" ".join(names), comments="")


def test_read_run_round_trip(tmp_path):
    run = whole_run(np.ones(4))
    path = tmp_path / "whole.txt"
    write_table(path, run)
    again = figures.read_run(str(path))
    assert list(again) == list(figures.COLUMNS)
    assert np.allclose(again["cin_pk2"], run["cin_pk2"])


@pytest.mark.parametrize("garble", ["missing", "renamed", "reordered", "old", "nan", "word"])
def test_read_run_garbled_fails(tmp_path, garble):
    run = whole_run(np.ones(4))
    path = tmp_path / "whole.txt"
    names = list(figures.COLUMNS)
    if garble == "renamed":
        names[17] = "cin_tr_1"
    elif garble == "reordered":
        names[16], names[17] = names[17], names[16]
    if garble != "missing":
        write_table(path, run, names)
    lines = path.read_text().splitlines() if path.exists() else []
    if garble == "old":
        lines = [" ".join(line.split()[:8]) for line in lines]
    elif garble == "nan":
        lines[50] = " ".join(["nan"] + lines[50].split()[1:])
    elif garble == "word":
        lines[50] = " ".join(lines[50].split()[:-1] + ["x"])
    if lines:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        figures.read_run(str(path))


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    values = loop.modulate(0.57, 270)
    path = tmp_path / "whole.txt"
    write_table(path, whole_run(values, steps=(3e-9, 5e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert figures.main(["convert", "--tm", "0.57", "--limit", "0.02"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("tm_error", "transfers_per_decision", "sampled_tm_error", "transfer_tm_error",
                 "sample_lag1_ns", "sample_lag2_ns", "sample_skew_ns"):
        assert name in printed
    assert float(printed["sample_skew_ns"]) == pytest.approx(15.0, abs=0.05)
