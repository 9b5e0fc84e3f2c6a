"""Known-answer tests of the quantizer bench figures."""

import numpy as np

from nenro import figures

VDD = 1.8


def quantizer_run(signs, answers, settle=3e-9, extra_strobe=None):
    """dec every 200 ns, bit set 5 ns after dec and strobe settle later."""
    t = np.arange(0.0, 200e-9 * len(signs) + 100e-9, 0.1e-9)
    bit = np.zeros_like(t)
    strobe = np.zeros_like(t)
    dec = np.zeros_like(t)
    total = np.zeros_like(t)
    for k, (sign, answer) in enumerate(zip(signs, answers)):
        start = 50e-9 + k * 200e-9
        dec[(t >= start) & (t < start + 40e-9)] = VDD
        total[(t >= start - 40e-9) & (t < start + 160e-9)] = sign * 2e-3
        bit[t >= start + 5e-9] = VDD * answer
        strobe[(t >= start + 5e-9 + settle) & (t < start + 45e-9)] = VDD
    if extra_strobe is not None:
        strobe[(t >= extra_strobe) & (t < extra_strobe + 2e-9)] = VDD
    return t, bit, strobe, dec, total


def test_right_decisions():
    t, bit, strobe, dec, total = quantizer_run([1, -1, -1, 1], [1, 0, 0, 1])
    result = figures.quantizer_decisions(t, bit, strobe, dec, total, VDD)
    print(result)
    assert result["decisions"] == 4
    assert result["wrong_decisions"] == 0
    assert result["strobe_faults"] == 0
    assert result["bit_changes_in_strobe"] == 0
    assert abs(result["settle_to_strobe_min_ns"] - 3) < 0.2


def test_wrong_decision_and_extra_strobe():
    t, bit, strobe, dec, total = quantizer_run([1, -1, 1], [1, 1, 1], extra_strobe=500e-9)
    result = figures.quantizer_decisions(t, bit, strobe, dec, total, VDD)
    print(result)
    assert result["wrong_decisions"] == 1
    assert result["strobe_faults"] == 1
