# ---------------------------------------------------------------------------
# test_codes.py    code table chooser on synthetic I/Q sets
# ---------------------------------------------------------------------------
import csv
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "tools"), str(CASES)]

import codes       # noqa: E402
import make_cases  # noqa: E402
import metrics     # noqa: E402

BANDS = (28, 39)


def choose(case, out):
    command = [sys.executable, "tools/codes.py", str(CASES / case), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def read_include(path, band):
    vectors = {}
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        assert words[0] == "compose" and words[2] == "values"
        vectors[words[1]] = [int(word) for word in words[3:]]
    assert sorted(vectors) == sorted(f"t{band}_{cell}{bit}" for cell in "iq" for bit in range(5))
    codes = {}
    for cell in "iq":
        for vector in (vectors[f"t{band}_{cell}{bit}"] for bit in range(5)):
            assert len(vector) == 32 and set(vector) <= {0, 1}
        magnitudes = [sum(vectors[f"t{band}_{cell}{bit}"][state] << bit for bit in range(4))
                      for state in range(32)]
        signs = vectors[f"t{band}_{cell}4"]
        codes[cell] = [-magnitude if sign else magnitude
                       for sign, magnitude in zip(signs, magnitudes)]
        assert all(magnitude for sign, magnitude in zip(signs, magnitudes) if sign), "negative zero"
    return list(zip(codes["i"], codes["q"]))


def predicted(case, beam, band, pairs):
    sweeps = metrics.read_characterisation(CASES / case)[(beam, band)]
    i_gains = dict(zip(metrics.CODES, sweeps["I"]))
    q_gains = dict(zip(metrics.CODES, sweeps["Q"]))
    origin = (i_gains[0] + q_gains[0]) / 2
    return [i_gains[i_code] + q_gains[q_code] - origin for i_code, q_code in pairs]


def table_pairs(out, band):
    return [(int(row["i_code"]), int(row["q_code"])) for row in read_table(out / f"table_{band}.csv")]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    done = {}
    for case in ("char_ideal.csv", "char_skew.csv", "char_skew_swapped.csv"):
        out = tmp_path_factory.mktemp(case.split(".")[0]) / "codes"
        done[case] = (printed(choose(case, out)), out)
    return done


# ---------------------------------------------------------------------------
# Ideal modulator
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("band", BANDS)
def test_ideal_figures(runs, band):
    values, _ = runs["char_ideal.csv"]
    for beam in "ab":
        assert values[f"phase_rms_{band}_{beam}_deg"] < 1.0
        assert values[f"gain_rms_{band}_{beam}_db"] < 0.75
    assert 0.0 <= values[f"offset_{band}_deg"] < 11.25


@pytest.mark.parametrize("case", ["char_ideal.csv", "char_skew.csv"])
@pytest.mark.parametrize("band", BANDS)
def test_states_in_order(runs, case, band):
    _, out = runs[case]
    pairs = table_pairs(out, band)
    assert len(pairs) == 32
    for beam in "AB":
        steps = metrics.steps_deg(predicted(case, beam, band, pairs))
        assert all(0.0 < step < 22.5 for step in steps), steps
    phases = [row["phase_deg"] for row in read_table(out / f"table_{band}.csv")]
    assert phases[0] == 0.0
    assert all(later > earlier for earlier, later in zip(phases, phases[1:]))
    assert phases[-1] < 360.0


@pytest.mark.parametrize("case", ["char_ideal.csv", "char_skew.csv"])
@pytest.mark.parametrize("band", BANDS)
def test_printed_figures_match_table(runs, case, band):
    values, out = runs[case]
    pairs = table_pairs(out, band)
    rows = read_table(out / f"table_{band}.csv")
    for beam in "AB":
        gains = predicted(case, beam, band, pairs)
        suffix = f"{band}_{beam.lower()}"
        assert values[f"phase_rms_{suffix}_deg"] == pytest.approx(metrics.phase_rms_deg(gains), abs=1e-4)
        assert values[f"gain_rms_{suffix}_db"] == pytest.approx(metrics.gain_rms_db(gains), abs=1e-4)
        assert values[f"gain_mean_{suffix}_db"] == pytest.approx(metrics.gain_mean_db(gains), abs=1e-4)
        column = "gain_db" if beam == "A" else "gain_b_db"
        for row, gain in zip(rows, gains):
            assert row[column] == pytest.approx(metrics.gain_db(gain), abs=1e-3)


@pytest.mark.parametrize("band", BANDS)
def test_include_matches_table(runs, band):
    _, out = runs["char_ideal.csv"]
    assert read_include(out / f"table_{band}.inc", band) == table_pairs(out, band)


def test_generated_first_lines(runs):
    _, out = runs["char_ideal.csv"]
    assert sorted(path.name for path in out.iterdir()) == [
        "table_28.csv", "table_28.inc", "table_39.csv", "table_39.inc"]
    for band in BANDS:
        first = (out / f"table_{band}.csv").read_text().splitlines()[0]
        assert first == "# generated by tools/codes.py from char_ideal.csv; do not edit"
        first = (out / f"table_{band}.inc").read_text().splitlines()[0]
        assert first == "* generated by tools/codes.py from char_ideal.csv; do not edit"


# ---------------------------------------------------------------------------
# Gain imbalance and quadrature skew
# ---------------------------------------------------------------------------
# A table laid on a circle of codes leaves the imbalance in place (over 3
# degrees rms on this set). The chooser must take it out.

def code_circle(radius):
    return [(round(radius * math.cos(math.radians(state * 11.25))),
             round(radius * math.sin(math.radians(state * 11.25)))) for state in range(32)]


@pytest.mark.parametrize("band", BANDS)
def test_skew_bounded(runs, band):
    values, _ = runs["char_skew.csv"]
    for beam in "AB":
        naive = metrics.phase_rms_deg(predicted("char_skew.csv", beam, band, code_circle(14)))
        assert naive > 3.0
        assert values[f"phase_rms_{band}_{beam.lower()}_deg"] < 1.0
        assert values[f"gain_rms_{band}_{beam.lower()}_db"] < 0.75


@pytest.mark.parametrize("band", BANDS)
def test_swapped_beams(runs, band):
    values, out = runs["char_skew.csv"]
    swapped, swapped_out = runs["char_skew_swapped.csv"]
    assert table_pairs(out, band) == table_pairs(swapped_out, band)
    for figure in ("phase_rms", "gain_rms", "gain_mean"):
        unit = "deg" if figure == "phase_rms" else "db"
        a_name = f"{figure}_{band}_a_{unit}"
        b_name = f"{figure}_{band}_b_{unit}"
        assert values[a_name] != values[b_name]
        assert swapped[a_name] == values[b_name]
        assert swapped[b_name] == values[a_name]


def candidate(radius, phase, feasible=True):
    return SimpleNamespace(radius=radius, worst_phase=phase, feasible=feasible)


@pytest.mark.parametrize("order", [1, -1])
def test_select(order):
    small = candidate(0.90, 0.50)
    large = candidate(1.00, 0.55)
    far = candidate(1.10, 0.80)
    wild = candidate(1.20, 0.10, feasible=False)
    assert codes.select([small, large, far, wild][::order]) is large
    assert codes.select([small, far][::order]) is small
    assert codes.select([wild]) is None


def test_states_out_of_order_rejected(tmp_path):
    # Cells in phase put every pair on one line, so the gain can be held but
    # the states cannot be placed in order.
    model = {key: (value[0], 1.0, 0.0, 0.0) for key, value in make_cases.IDEAL.items()}
    path = tmp_path / "parallel.csv"
    path.write_text("\n".join(make_cases.characterisation(model)) + "\n")
    band = codes.Band(28, metrics.read_characterisation(path))
    choice = codes.Choice(band, 0.9, 0.0, 1.0)
    assert metrics.worst(choice.gain_rms) < codes.GAIN_RMS_MAX_DB
    assert choice.step_error >= 11.25
    assert not choice.feasible
    assert codes.select([choice]) is None


def test_dead_cell_rejected(tmp_path):
    model = {key: (value[0], 0.0, 90.0, 0.0) for key, value in make_cases.IDEAL.items()}
    path = tmp_path / "dead.csv"
    path.write_text("\n".join(make_cases.characterisation(model)) + "\n")
    with pytest.raises(codes.ChoiceError):
        codes.Band(39, metrics.read_characterisation(path))


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

FAILURES = ["char_truncated.csv", "char_word.csv", "char_missing.csv", "char_column.csv",
            "char_duplicate.csv", "char_beam.csv", "char_band.csv", "char_empty.csv",
            "char_absent.csv"]


@pytest.mark.parametrize("case", FAILURES)
def test_bad_input_writes_nothing(tmp_path, case):
    out = tmp_path / "codes"
    out.mkdir()
    result = choose(case, out)
    assert result.returncode != 0
    assert result.stdout == ""
    assert case in result.stderr
    assert "Traceback" not in result.stderr
    assert list(out.iterdir()) == []


def test_bad_input_keeps_old_tables(runs, tmp_path):
    _, good = runs["char_ideal.csv"]
    out = tmp_path / "codes"
    out.mkdir()
    before = {}
    for path in good.iterdir():
        before[path.name] = path.read_text()
        (out / path.name).write_text(before[path.name])
    stamps = {path.name: os.stat(path).st_mtime_ns for path in out.iterdir()}

    result = choose("char_missing.csv", out)
    assert result.returncode != 0
    assert {path.name: path.read_text() for path in out.iterdir()} == before
    assert {path.name: os.stat(path).st_mtime_ns for path in out.iterdir()} == stamps
