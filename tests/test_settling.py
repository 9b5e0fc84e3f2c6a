"""Known-answer tests of the phase margin fitted to a closed-loop response."""

import numpy as np
import pytest
from scipy.optimize import brentq

from nenro import settling

NATURAL = 100e6
KICK = 60e-9
BEGIN = 1e-9
LENGTH = 16e-9


def step(zeta, t):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    omega = 2 * np.pi * NATURAL
    return 1 - settling.free_response(t, zeta, omega, 1.0, 0.0)


def kick_record(zeta, level=0.9, size=0.01):
    """Differential y1 around a kick at KICK that decays back to level, on uneven time points."""
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([np.linspace(0, 78e-9, 2000), rng.uniform(0, 78e-9, 500)]))
    t = np.unique(t)
    after = np.clip(t - KICK, 0, None)
    y = level + np.where(t >= KICK, size * (1 - step(zeta, after)), 0.0)
    return t, y


def write_record(path, t, y, header="time y1"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for time, value in zip(t, y):
            handle.write(f"{time:.10e} {value:.10e}\n")


def loop_margin(zeta):
    """Phase margin of wn^2 / (s (s + 2 zeta wn)) found from its crossover."""
    omega = 1.0
    gain = lambda w: omega**2 / (w * np.hypot(w, 2 * zeta * omega)) - 1
    crossover = brentq(gain, 1e-6, 1e3)
    return 90 - np.degrees(np.arctan(crossover / (2 * zeta * omega)))


def test_margin_matches_the_loop():
    for zeta in (0.3, 0.5, 0.7, 1.0, 2.0):
        assert settling.phase_margin(zeta) == pytest.approx(loop_margin(zeta), abs=1e-6)
    assert settling.phase_margin(0.5) == pytest.approx(51.83, abs=0.01)


def test_step_recovers_damping():
    t = np.linspace(0, 40e-9, 3000)
    for zeta, margin in ((0.5, 51.83), (0.65, 62.4), (2.0, 86.4)):
        found, natural, _ = settling.damping(t, step(zeta, t), BEGIN, LENGTH, 1.0)
        print(f"zeta {zeta}: fitted {found:.4f}, natural {natural / 1e6:.2f} MHz")
        assert found == pytest.approx(zeta, rel=0.01)
        assert natural == pytest.approx(NATURAL, rel=0.01)
        assert settling.phase_margin(found) == pytest.approx(margin, abs=0.2)


def test_halved_damping_is_told_apart():
    t = np.linspace(0, 40e-9, 3000)
    half, _, _ = settling.damping(t, step(0.3, t), BEGIN, LENGTH, 1.0)
    full, _, _ = settling.damping(t, step(0.6, t), BEGIN, LENGTH, 1.0)
    assert settling.phase_margin(full) - settling.phase_margin(half) > 20


def test_kick_either_way_gives_one_margin():
    t, y = kick_record(0.6)
    up, _, _ = settling.damping(t, y, KICK + BEGIN, LENGTH, 0.9)
    down, _, _ = settling.damping(t, 1.8 - y, KICK + BEGIN, LENGTH, 0.9)
    assert up == pytest.approx(0.6, rel=0.01)
    assert down == pytest.approx(0.6, rel=0.01)


def test_growing_response_fails():
    t = np.linspace(0, 40e-9, 3000)
    rising = np.exp(t / 10e-9) * np.cos(2 * np.pi * NATURAL * t)
    with pytest.raises(ValueError):
        settling.damping(t, rising, BEGIN, LENGTH, 0.0)


def test_lowest_state_in_both_orders():
    assert settling.lowest({1: 70.0, 2: 60.0}) == (2, 60.0)
    assert settling.lowest({1: 60.0, 2: 70.0}) == (1, 60.0)
    with pytest.raises(ValueError):
        settling.lowest({})


@pytest.mark.parametrize("order", [(0.7, 0.5), (0.5, 0.7)])
def test_main_prints_lowest_state(tmp_path, capsys, order):
    for state, zeta in enumerate(order, start=1):
        write_record(tmp_path / f"kick_{state}.txt", *kick_record(zeta))
    code = settling.main(["--states", "2", "--kick", str(KICK), "--begin", str(BEGIN),
                          "--length", str(LENGTH), "--data", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["phase_margin_deg"]) == pytest.approx(51.83, abs=0.2)
    assert int(printed["worst_state"]) == order.index(0.5) + 1


def test_missing_record_fails(tmp_path, capsys):
    write_record(tmp_path / "kick_1.txt", *kick_record(0.6))
    code = settling.main(["--states", "2", "--kick", str(KICK), "--begin", str(BEGIN),
                          "--length", str(LENGTH), "--data", str(tmp_path)])
    assert code == 1
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_garbled_records_fail(tmp_path):
    t, y = kick_record(0.6)
    wrong = tmp_path / "wrong.txt"
    write_record(wrong, t, y, header="time y2")
    with pytest.raises(ValueError):
        settling.read_record(str(wrong))

    text = tmp_path / "text.txt"
    write_record(text, t, y)
    with open(text, "a") as handle:
        handle.write("tran simulation(s) aborted\n")
    with pytest.raises(ValueError):
        settling.read_record(str(text))

    with pytest.raises(ValueError, match="no response"):
        settling.damping(t, np.full_like(t, 0.9), KICK + BEGIN, LENGTH, 0.9)
    with pytest.raises(ValueError, match="spans"):
        settling.damping(t[t < 70e-9], y[t < 70e-9], KICK + BEGIN, LENGTH, 0.9)


def test_noise_is_not_a_loop_response():
    rng = np.random.default_rng(2)
    t = np.linspace(0, 78e-9, 3000)
    with pytest.raises(ValueError, match="misses"):
        settling.damping(t, 0.9 + 0.01 * rng.standard_normal(t.size), KICK + BEGIN, LENGTH, 0.9)
