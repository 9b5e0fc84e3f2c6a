"""Sample instants and sampled values of a whole-circuit run."""

import numpy as np

from nenro import bitstream, loop


def extremes(t, v, maximum=True):
    """Times of the maxima (or minima) of a sampled sine, each fitted by a parabola.

    Every excursion above (below) the mid level holds one extreme. The fit
    takes the points within a 25th of a half period of the largest sample,
    so the sine's quartic term shifts the vertex by far less than a time step.
    An extreme whose window runs past either end of the record is left out.
    """
    t, v = bitstream.check_waveform(t, v)
    if not maximum:
        v = -v
    middle = (v.max() + v.min()) / 2
    above = np.concatenate([[False], v > middle, [False]])
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    ends = np.nonzero(above[:-1] & ~above[1:])[0]

    # estimate the half period from excursions that lie inside the record
    whole = (starts > 0) & (ends < t.size)
    if not np.any(whole):
        raise ValueError("the source holds no whole half period")
    width = np.median(t[ends[whole] - 1] - t[starts[whole]]) / 25

    times = []
    for start, end in zip(starts, ends):
        peak = start + int(np.argmax(v[start:end]))
        if t[peak] - width < t[0] or t[peak] + width > t[-1]:
            continue
        window = np.arange(np.searchsorted(t, t[peak] - width, side="left"),
                           np.searchsorted(t, t[peak] + width, side="right"))
        if window.size < 3:
            window = np.arange(peak - 1, peak + 2)
        x = (t[window] - t[peak]) / width
        a, b, _ = np.polyfit(x, v[window], 2)
        if a >= 0 or abs(b / (2 * a)) > 1:
            raise ValueError(f"the source has no clean extreme near {t[peak]:.6g} s")
        times.append(t[peak] - b / (2 * a) * width)
    return np.array(times)


def lags(instants, extreme_times):
    """Time from the most recent extreme to each instant."""
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(extreme_times, instants, side="right") - 1
    if np.any(index < 0):
        first = instants[index < 0][0]
        raise ValueError(f"no extreme of the source precedes the sample at {first:.6g} s")
    return instants - extreme_times[index]


def sample_instants(t, plate, transfers, threshold):
    """Last falling edge of a top-plate line before each transfer."""
    falls = bitstream.crossings(t, plate, threshold, rising=False)
    index = np.searchsorted(falls, transfers, side="left") - 1
    if np.any(index < 0):
        first = np.asarray(transfers)[index < 0][0]
        raise ValueError(f"the transfer at {first:.6g} s has no sample before it")
    return falls[index]


def channel_samples(run, channel, transfers, threshold):
    """Sample instants, sampled values and lags of one channel's transfers."""
    names = [f"{kind}{channel}" for kind in ("src", "tt_pk", "tt_tr", "cin_pk", "cin_tr", "cfb_pk", "cfb_tr")]
    t, source, top_peak, top_trough, in_peak, in_trough, fb_peak, fb_trough = bitstream.check_waveform(
        run["time"], *(run[name] for name in names))

    # sample at the top-plate openings
    peak = sample_instants(t, top_peak, transfers, threshold)
    trough = sample_instants(t, top_trough, transfers, threshold)
    s_in = np.interp(peak, t, in_peak) - np.interp(trough, t, in_trough)
    s_fb = np.interp(peak, t, fb_peak) - np.interp(trough, t, fb_trough)

    # time each opening from the source's own extreme
    peak_lag = lags(peak, extremes(t, source, maximum=True))
    trough_lag = lags(trough, extremes(t, source, maximum=False))
    return {"peak": peak, "trough": trough, "s_in": s_in, "s_fb": s_fb,
            "lag": (peak_lag + trough_lag) / 2}


def sampled_tm(first, second):
    """TM of the sampled values alone, summed over the transfers."""
    feedback = first["s_fb"].sum() + second["s_fb"].sum()
    if not feedback > 0:
        raise ValueError("the feedback capacitors sampled no positive charge")
    return float((first["s_in"].sum() - second["s_in"].sum()) / feedback)


def decision_charges(index1, first, index2, second, count):
    """Input and feedback charge of each decision, over the mean feedback."""
    u_in = (np.bincount(index1, weights=first["s_in"], minlength=count)
            - np.bincount(index2, weights=second["s_in"], minlength=count))
    u_fb = (np.bincount(index1, weights=first["s_fb"], minlength=count)
            + np.bincount(index2, weights=second["s_fb"], minlength=count))
    scale = u_fb.mean()
    if not scale > 0:
        raise ValueError("the feedback capacitors sampled no positive charge")
    return u_in / scale, u_fb / scale


def paired_skew(index1, lag1, index2, lag2, count):
    """Largest lag difference over decisions with one transfer of each channel."""
    index1, index2 = np.asarray(index1), np.asarray(index2)
    single1 = np.bincount(index1, minlength=count) == 1
    single2 = np.bincount(index2, minlength=count) == 1
    by_decision1 = np.full(count, np.nan)
    by_decision2 = np.full(count, np.nan)
    by_decision1[index1] = lag1
    by_decision2[index2] = lag2
    paired = single1 & single2
    if not np.any(paired):
        raise ValueError("no decision holds exactly one transfer of each channel")
    return float(np.max(np.abs(by_decision1[paired] - by_decision2[paired])))


def conversion_figures(run, release, decision_times, threshold):
    """Sampled TM, replayed decisions, lags and skew over one conversion."""
    t = run["time"]
    decision_times = np.asarray(decision_times, dtype=float)
    count = decision_times.size

    # gather each channel's transfers by decision
    samples, index = {}, {}
    for channel in (1, 2):
        starts = bitstream.crossings(t, run[f"xf{channel}"], threshold, rising=True)
        where = bitstream.decision_index(starts, release, decision_times)
        if not np.any(where >= 0):
            raise ValueError(f"channel {channel} made no transfer in the conversion")
        samples[channel] = channel_samples(run, channel, starts[where >= 0], threshold)
        index[channel] = where[where >= 0]
    first, second = samples[1], samples[2]

    # replay the sampled charges through the ideal loop
    u_in, u_fb = decision_charges(index[1], first, index[2], second, count)
    return {
        "sampled_tm": sampled_tm(first, second),
        "replayed": loop.replay(u_in, u_fb),
        "lag1": float(np.median(first["lag"])),
        "lag2": float(np.median(second["lag"])),
        "skew": paired_skew(index[1], first["lag"], index[2], second["lag"], count),
        "transfers1": first["peak"].size,
        "transfers2": second["peak"].size,
    }
