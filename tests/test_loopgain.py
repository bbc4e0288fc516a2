# ---------------------------------------------------------------------------
# test_loopgain.py    return ratio, phase margin and the wrdata reader
# ---------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loops"
sys.path[:0] = [str(ROOT / "tools")]

import loopgain  # noqa: E402
import metrics   # noqa: E402


# ---------------------------------------------------------------------------
# Two-pole loop with a known margin
# ---------------------------------------------------------------------------
# T = A / ((1 + jf/p1)(1 + jf/p2)). Its unity frequency solves
# A^2 = (1 + (f/p1)^2)(1 + (f/p2)^2), and the margin is
# 180 - atan(f/p1) - atan(f/p2).

GAIN, POLE_1, POLE_2 = 1000.0, 1e4, 2e7


def two_pole(gain=GAIN, sign=1.0):
    frequencies = [10 ** (3 + k / 50) for k in range(401)]
    ratios = [sign * gain / ((1 + 1j * f / POLE_1) * (1 + 1j * f / POLE_2)) for f in frequencies]
    return frequencies, ratios


def exact(gain=GAIN):
    low, high = POLE_1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = (1 + (middle / POLE_1) ** 2) * (1 + (middle / POLE_2) ** 2)
        low, high = (middle, high) if value < gain ** 2 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / POLE_1) + math.atan(unity / POLE_2))


def test_known_margin():
    unity, margin = metrics.unity_margin(*two_pole())
    want_unity, want_margin = exact()
    assert unity == pytest.approx(want_unity, rel=0.02)
    assert margin == pytest.approx(want_margin, abs=0.3)


def test_doubled_gain_moves_the_margin():
    _, margin = metrics.unity_margin(*two_pole(2 * GAIN))
    _, want = exact(2 * GAIN)
    assert margin == pytest.approx(want, abs=0.3)
    assert abs(margin - exact()[1]) > 5


def test_swapped_sign_is_no_margin():
    _, margin = metrics.unity_margin(*two_pole(sign=-1.0))
    assert margin == pytest.approx(exact()[1] - 180, abs=0.3)


def test_gain_below_one_fails():
    with pytest.raises(ValueError):
        metrics.unity_margin(*two_pole(0.5))


def test_falling_frequencies_fail():
    frequencies, ratios = two_pole()
    with pytest.raises(ValueError):
        metrics.unity_margin(frequencies[::-1], ratios[::-1])


# ---------------------------------------------------------------------------
# Tian's return ratio on an ideal unilateral loop
# ---------------------------------------------------------------------------
# With an ideal amplifier (no input current, no output impedance) the
# voltage run gives vret = T/(1+T), vfwd = -1/(1+T), and the current run
# sends the whole injected current back through the source.

@pytest.mark.parametrize("loop", [500.0, 500.0 * cmath.exp(-1j * 2.0), 3.0 - 4.0j])
def test_return_ratio_ideal(loop):
    vret, vfwd = loop / (1 + loop), -1 / (1 + loop)
    assert metrics.return_ratio(vret, vfwd, -1 + 1e-12) == pytest.approx(loop, rel=1e-6)


def test_return_ratio_sign():
    loop = 100.0
    ratio = metrics.return_ratio(-loop / (1 - loop), -1 / (1 - loop), -1 + 1e-12)
    assert ratio == pytest.approx(-loop, rel=1e-6)


# ---------------------------------------------------------------------------
# wrdata reader
# ---------------------------------------------------------------------------

def test_reader_known(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("1.0e3 2.0 -1.0 1.0e3 0.5 0.25\n2.0e3 3.0 0.0 2.0e3 0.0 1.0\n")
    frequencies, (first, second) = loopgain.read_columns(path)
    assert frequencies == [1e3, 2e3]
    assert first == [2 - 1j, 3 + 0j]
    assert second == [0.5 + 0.25j, 1j]


@pytest.mark.parametrize("name", ["garbled.txt", "short_line.txt", "missing.txt"])
def test_reader_refuses(name):
    with pytest.raises(loopgain.RunError):
        loopgain.read_columns(CASES / name)
