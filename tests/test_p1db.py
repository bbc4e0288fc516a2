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
TABLE = CASES / "p1db_table"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))
import make_p1db  # noqa: E402
import metrics  # noqa: E402
import p1db_post  # noqa: E402


def run(folder, *options):
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/p1db_post.py", *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def run_case(tmp_path, wave, steps="known", *options):
    if steps is not None:
        shutil.copy(P1DB / f"{steps}_steps.csv", tmp_path / "p1db_steps.csv")
    if wave is not None:
        shutil.copy(P1DB / f"{wave}_wave.txt", tmp_path / "p1db_wave.txt")
    return run(tmp_path, *options)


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


@pytest.mark.parametrize("write, folder", [
    (make_p1db.write,       P1DB),
    (make_p1db.write_table, TABLE),
])
def test_regenerated_cases_match(tmp_path, write, folder):
    write(tmp_path)
    made = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    assert made == sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))
    for name in made:
        if (tmp_path / name).is_file():
            assert (tmp_path / name).read_text() == (folder / name).read_text(), name


# ---------------------------------------------------------------------------
# Both beams
# ---------------------------------------------------------------------------
# Beam A is the limiter above, beam B the same limiter with a lower limit,
# so its 1 dB point lies 3.52 dB lower at the same small-signal gain.

BEAM_NAMES = {f"{figure}_{beam}_{unit}"
              for figure, unit in (("ip1db", "dbm"), ("gain_small", "db"), ("compression_top", "db"))
              for beam in "ab"}


def beam_figures(result, expect=0):
    assert result.returncode == expect, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in values.items()}


def test_both_beams(tmp_path):
    values = beam_figures(run_case(tmp_path, "beams", "known", "--beams"))
    assert set(values) == BEAM_NAMES
    assert values["ip1db_a_dbm"] == pytest.approx(make_p1db.limiter_ip1db(), abs=0.1)
    assert values["ip1db_b_dbm"] == pytest.approx(make_p1db.limiter_ip1db(make_p1db.LIMIT_B), abs=0.1)
    assert values["ip1db_a_dbm"] - values["ip1db_b_dbm"] == pytest.approx(20 * math.log10(1.5), abs=0.1)
    assert values["gain_small_a_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert values["gain_small_b_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_beam_a_matches_single_output(tmp_path):
    single = figures(run_case(tmp_path, "known"))
    values = beam_figures(run_case(tmp_path, "beams", "known", "--beams"))
    assert values["ip1db_a_dbm"] == pytest.approx(single["ip1db_28_dbm"], abs=1e-9)
    assert values["gain_small_a_db"] == pytest.approx(single["gain_small_db"], abs=1e-9)


def test_swapped_columns(tmp_path):
    straight = beam_figures(run_case(tmp_path, "beams", "known", "--beams"))
    swapped = beam_figures(run_case(tmp_path, "swapped", "known", "--beams"))
    for figure in ("ip1db_{}_dbm", "gain_small_{}_db", "compression_top_{}_db"):
        assert swapped[figure.format("a")] == pytest.approx(straight[figure.format("b")], abs=1e-9)
        assert swapped[figure.format("b")] == pytest.approx(straight[figure.format("a")], abs=1e-9)


def test_doubled_beam(tmp_path):
    values = beam_figures(run_case(tmp_path, "beams_double", "known", "--beams"))
    assert values["ip1db_b_dbm"] == pytest.approx(values["ip1db_a_dbm"], abs=1e-3)
    assert values["gain_small_b_db"] - values["gain_small_a_db"] == pytest.approx(6.0206, abs=1e-3)


def test_one_beam_fails(tmp_path):
    result = run_case(tmp_path, "beams_linear", "known", "--beams")
    values = beam_figures(result, expect=1)
    assert set(values) == {"ip1db_a_dbm", "gain_small_a_db", "compression_top_a_db"}
    assert values["ip1db_a_dbm"] == pytest.approx(make_p1db.limiter_ip1db(), abs=0.1)
    assert "beam B:" in result.stderr
    assert "no 1 dB point" in result.stderr
    assert "beam A:" not in result.stderr


@pytest.mark.parametrize("wave, steps, reason", [
    ("beams_word", "known",   "not a number"),
    ("known",      "known",   "missing column vouta"),
    ("beams",      "column",  "missing column window_start"),
    ("beams",      "shifted", "listed as"),
])
def test_beams_refused(tmp_path, wave, steps, reason):
    refused(run_case(tmp_path, wave, steps, "--beams"), reason)


def test_beams_not_read_as_one_output(tmp_path):
    refused(run_case(tmp_path, "beams"), "missing column vout")


# ---------------------------------------------------------------------------
# Record over the runs
# ---------------------------------------------------------------------------
# Five run folders of tests/cases/p1db_table: one good, one ngspice crash,
# one beam without a 1 dB point, one that ran another state, one missing.

def make_record(tmp_path, states=5):
    out = tmp_path / "p1db.txt"
    result = subprocess.run([sys.executable, "tools/p1db_table.py", str(TABLE), "--out", str(out),
                             "--command", "signoff sim STATE BAND", "--bands", "28",
                             "--states", str(states)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out.read_text() if out.exists() else ""


def rows(text):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[0].isdigit():
            table[int(fields[0])] = fields
    return table


def test_record_lists_every_failure(tmp_path):
    result, text = make_record(tmp_path)
    assert result.returncode == 1
    assert result.stdout == text
    assert text.startswith("# made by make p1db, one run a state and band: signoff sim STATE BAND\n")
    assert "corner tt" in text.splitlines()[1]
    assert "no figure comes from the model" in text

    table = rows(text)
    assert sorted(table) == [0, 1, 2, 3, 4]
    assert float(table[0][2]) == pytest.approx(make_p1db.limiter_ip1db(), abs=0.1)
    assert float(table[0][3]) == pytest.approx(make_p1db.limiter_ip1db(make_p1db.LIMIT_B), abs=0.1)
    assert float(table[2][2]) == pytest.approx(float(table[0][2]), abs=1e-9)
    assert [table[state][2:4] for state in (1, 3, 4)] == [["failed", "failed"]] * 3
    assert table[2][3] == "failed"
    assert table[0][6:8] == ["191", "200"]
    assert table[4][6:8] == ["-", "-"]

    assert "failures: 7" in text
    failures = text.split("failures: 7\n")[1]
    assert "28 GHz state 1 beam A: ngspice: exit code -11" in failures
    assert "28 GHz state 2 beam B:" in failures and "no 1 dB point" in failures
    assert "28 GHz state 2 beam A" not in failures
    assert "28 GHz state 3 beam A: the deck ran state 4 at 28 GHz" in failures
    assert "28 GHz state 4 beam B: no line for p1db_states" in failures


def test_record_worst_and_typical(tmp_path):
    _, text = make_record(tmp_path)
    summary = [line.split() for line in text.splitlines() if line.split()[:2] in (["28", "A"], ["28", "B"])]
    assert [line[1] for line in summary] == ["A", "B"]
    assert summary[0][5] == "2/5"
    assert summary[1][5] == "1/5"
    assert float(summary[0][2]) == pytest.approx(make_p1db.limiter_ip1db(), abs=0.1)


def test_record_clean_run(tmp_path):
    result, text = make_record(tmp_path, states=1)
    assert result.returncode == 0, result.stderr
    assert "failures: 0" in text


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
