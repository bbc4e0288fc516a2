# ---------------------------------------------------------------------------
# test_p1db.py    compression post script on synthetic stepped transients
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
P1DB  = CASES / "p1db"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))
import make_p1db  # noqa: E402
import metrics  # noqa: E402
import p1db_post  # noqa: E402


def run(folder):
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/p1db_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def run_case(tmp_path, wave, steps="known"):
    if steps is not None:
        shutil.copy(P1DB / f"{steps}_steps.csv", tmp_path / "p1db_steps.csv")
    if wave is not None:
        shutil.copy(P1DB / f"{wave}_wave.txt", tmp_path / "p1db_wave.txt")
    return run(tmp_path)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert set(values) == {"ip1db_28_dbm", "gain_small_db", "compression_top_db"}
    return values


def refused(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# ---------------------------------------------------------------------------
# Known curve
# ---------------------------------------------------------------------------
# A tanh limiter with unity voltage gain into the load, so 6.02 dB transducer
# gain. Its 1 dB point comes from the generator's own bisection.

def limiter_gain_db(pin):
    peak = make_p1db.emf_peak(pin)
    return 20 * math.log10(2 * make_p1db.limiter_fundamental(peak) / peak)


def test_known_limiter(tmp_path):
    values = figures(run_case(tmp_path, "known"))
    small = (limiter_gain_db(-40) + limiter_gain_db(-36)) / 2
    assert values["ip1db_28_dbm"] == pytest.approx(make_p1db.limiter_ip1db(), abs=0.1)
    assert values["gain_small_db"] == pytest.approx(small, abs=1e-4)
    assert values["gain_small_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert values["compression_top_db"] == pytest.approx(small - limiter_gain_db(-6), abs=1e-3)


def test_doubled_output(tmp_path):
    known = figures(run_case(tmp_path, "known"))
    double = figures(run_case(tmp_path, "double"))
    assert double["ip1db_28_dbm"] == pytest.approx(known["ip1db_28_dbm"], abs=1e-3)
    assert double["gain_small_db"] - known["gain_small_db"] == pytest.approx(6.0206, abs=1e-3)
    assert double["compression_top_db"] == pytest.approx(known["compression_top_db"], abs=1e-3)


# ---------------------------------------------------------------------------
# Refused runs
# ---------------------------------------------------------------------------

def test_never_compresses(tmp_path):
    refused(run_case(tmp_path, "linear"), "no 1 dB point")


def test_unsettled_step(tmp_path):
    refused(run_case(tmp_path, "drift"), "between the last two windows")


def test_listed_power_disagrees(tmp_path):
    refused(run_case(tmp_path, "known", steps="shifted"), "listed as")


@pytest.mark.parametrize("wave, steps, reason", [
    ("word",      "known",  "not a number"),
    ("truncated", "known",  "not a whole number"),
    ("known",     "column", "missing column window_start"),
    (None,        "known",  "p1db_wave.txt: cannot read"),
    ("known",     None,     "p1db_steps.csv: cannot read"),
])
def test_garbled_or_missing(tmp_path, wave, steps, reason):
    refused(run_case(tmp_path, wave, steps), reason)


def test_empty_wave(tmp_path):
    shutil.copy(P1DB / "known_steps.csv", tmp_path / "p1db_steps.csv")
    (tmp_path / "p1db_wave.txt").write_text("")
    refused(run(tmp_path), "empty file")


def test_no_run_folder():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "benches/p1db_post.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    refused(result, "no run folder")


def test_regenerated_cases_match(tmp_path):
    make_p1db.write(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in P1DB.iterdir())
    for name in made:
        assert (tmp_path / name).read_text() == (P1DB / name).read_text(), name


# ---------------------------------------------------------------------------
# Fourier coefficient
# ---------------------------------------------------------------------------
# 0.37 V at 28 GHz and 40 degrees, 0.2 V of second harmonic and an offset,
# 64 samples a period over 5 periods.

FREQ = 28e9


def synthetic(periods, points=64, start=3e-9):
    step = 1.0 / FREQ / points
    times = [start + index * step for index in range(int(round(periods * points)))]
    values = [0.1
              + 0.37 * math.cos(2 * math.pi * FREQ * time + math.radians(40))
              + 0.2 * math.sin(4 * math.pi * FREQ * time)
              for time in times]
    return times, values


def test_fundamental_exact():
    times, values = synthetic(5)
    coefficient = p1db_post.fundamental(times, values, FREQ)
    assert abs(coefficient) == pytest.approx(0.37, rel=1e-9)
    assert math.degrees(math.atan2(coefficient.imag, coefficient.real)) == pytest.approx(40.0, abs=1e-6)
    assert abs(p1db_post.fundamental(times, values, 2 * FREQ)) == pytest.approx(0.2, rel=1e-9)


def test_fundamental_part_period():
    times, values = synthetic(4.5)
    with pytest.raises(metrics.DataError, match="not a whole number"):
        p1db_post.fundamental(times, values, FREQ)


def test_fundamental_wrong_frequency():
    times, values = synthetic(5)
    with pytest.raises(metrics.DataError, match="not a whole number"):
        p1db_post.fundamental(times, values, 39e9)


def test_fundamental_uneven():
    times, values = synthetic(5)
    times[100] += 0.2 * (times[1] - times[0])
    with pytest.raises(metrics.DataError, match="uneven"):
        p1db_post.fundamental(times, values, FREQ)


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

def test_available_power():
    assert p1db_post.available_dbm(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert p1db_post.available_dbm(0.159054) == pytest.approx(-15.0, abs=1e-4)
    assert p1db_post.transducer_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
