# ---------------------------------------------------------------------------
# test_metrics.py    reductions and readers on synthetic sets
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "tools"), str(CASES)]

import make_cases  # noqa: E402
import metrics     # noqa: E402

ENTRIES = sorted(make_cases.SWEEP.items())


# ---------------------------------------------------------------------------
# Angles
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("angle, wrapped", [
    (180.0, 180.0), (-180.0, 180.0), (190.0, -170.0), (-190.0, 170.0),
    (540.0, 180.0), (-359.0, 1.0), (11.25, 11.25),
])
def test_wrap(angle, wrapped):
    assert metrics.wrap_deg(angle) == pytest.approx(wrapped)


# ---------------------------------------------------------------------------
# Known errors, doubled errors, reversed staircase
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, entry", ENTRIES)
def test_known_set(key, entry):
    error, ripple, level = entry[:3]
    gains = make_cases.sweep_gains(entry)
    assert metrics.phase_rms_deg(gains) == pytest.approx(error, abs=1e-9)
    assert metrics.gain_rms_db(gains) == pytest.approx(ripple, abs=1e-9)
    assert metrics.gain_mean_db(gains) == pytest.approx(level, abs=1e-9)
    assert metrics.step_error_max_deg(gains) == pytest.approx(2 * error, abs=1e-9)


@pytest.mark.parametrize("key, entry", ENTRIES)
def test_doubled_set(key, entry):
    error, ripple, level = entry[:3]
    gains = make_cases.sweep_gains(entry, scale=2.0)
    assert metrics.phase_rms_deg(gains) == pytest.approx(2 * error, abs=1e-9)
    assert metrics.gain_rms_db(gains) == pytest.approx(2 * ripple, abs=1e-9)
    assert metrics.gain_mean_db(gains) == pytest.approx(level, abs=1e-9)
    assert metrics.step_error_max_deg(gains) == pytest.approx(4 * error, abs=1e-9)


@pytest.mark.parametrize("key, entry", ENTRIES)
def test_conjugate_set(key, entry):
    error = entry[0]
    gains = make_cases.sweep_gains(entry, conjugate=True)
    assert metrics.step_error_max_deg(gains) == pytest.approx(22.5 + 2 * error, abs=1e-9)
    assert metrics.phase_rms_deg(gains) > 90.0


def test_ideal_staircase():
    entry = (0.0, 0.0, -3.0, -170.0, 0, 0.0)
    gains = make_cases.sweep_gains(entry)
    assert metrics.phase_rms_deg(gains) == pytest.approx(0.0, abs=1e-9)
    assert metrics.gain_rms_db(gains) == pytest.approx(0.0, abs=1e-9)
    assert metrics.step_error_max_deg(gains) == pytest.approx(0.0, abs=1e-9)

    backwards = [gain.conjugate() for gain in gains]
    for step in metrics.steps_deg(backwards):
        assert step == pytest.approx(-11.25, abs=1e-9)
    assert metrics.step_error_max_deg(backwards) == pytest.approx(22.5, abs=1e-9)


def test_offset_straddles_180():
    # residuals at 179 and -179 must centre on 180, not on 0
    gains = make_cases.sweep_gains((1.0, 0.0, 0.0, 180.0, 0, 0.0))
    assert metrics.phase_rms_deg(gains) == pytest.approx(1.0, abs=1e-9)
    errors = metrics.phase_errors_deg(gains)
    assert errors[0] == pytest.approx(1.0, abs=1e-9)
    assert errors[1] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("start", [-179.0, -90.0, 0.0, 5.0, 90.0, 175.0, 180.0])
def test_offset_any_start(start):
    # a start of 5 degrees puts the plain mean of the raw residuals exactly
    # opposite the true offset
    gains = make_cases.sweep_gains((1.0, 0.0, 0.0, start, 0, 0.0))
    assert metrics.phase_rms_deg(gains) == pytest.approx(1.0, abs=1e-9)


def test_closing_step():
    # only the step from state 31 back to state 0 is long
    gains = [make_cases.polar(0.0, 11.0 * state) for state in range(32)]
    assert metrics.step_error_max_deg(gains) == pytest.approx(360.0 - 31 * 11.0 - 11.25, abs=1e-9)


def test_state_count():
    with pytest.raises(ValueError):
        metrics.phase_rms_deg([1.0] * 31)
    with pytest.raises(ValueError):
        metrics.gain_rms_db([1.0] * 33)


# ---------------------------------------------------------------------------
# Peak-to-peak
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("phases, spread", [
    ([10.0, 20.0, 15.0], 10.0),
    ([20.0, 10.0, 15.0], 10.0),
    ([179.5, -179.5], 1.0),
    ([-179.5, 179.5], 1.0),
    ([359.0, 1.0, 0.5], 2.0),
    ([42.0], 0.0),
])
def test_phase_pp(phases, spread):
    assert metrics.phase_pp_deg(phases) == pytest.approx(spread, abs=1e-9)


@pytest.mark.parametrize("key, entry", sorted(make_cases.CROSS.items()))
def test_cross_pp_known_and_doubled(key, entry):
    phase_pp, gain_pp = entry[1], entry[3]
    for scale in (1.0, 2.0):
        gains = [make_cases.polar(entry[2] + scale * gain_pp / 2 * math.sin(2 * math.pi * k / 32),
                                  entry[0] + scale * phase_pp / 2 * math.cos(2 * math.pi * k / 32))
                 for k in range(32)]
        phases = [metrics.phase_deg(gain) for gain in gains]
        assert metrics.phase_pp_deg(phases) == pytest.approx(scale * phase_pp, abs=1e-9)
        assert metrics.gain_pp_db(gains) == pytest.approx(scale * gain_pp, abs=1e-9)


# ---------------------------------------------------------------------------
# Worst of a set
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0], [-3.0, 2.0, 0.5], [0.5, 2.0, -3.0]])
def test_worst_and_least_any_order(values):
    assert metrics.worst(values) == 2.0
    assert metrics.least(values) == min(values)


@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan]])
def test_nan_is_worst(values):
    assert math.isnan(metrics.worst(values))
    assert math.isnan(metrics.least(values))


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        metrics.worst([])


# ---------------------------------------------------------------------------
# Readers on good sets
# ---------------------------------------------------------------------------

def test_read_sweep():
    sweep = metrics.read_sweep(CASES / "sweep_known.csv")
    assert sorted(sweep) == sorted((beam, band) for beam in "AB" for band in (28, 39))
    for key, entry in make_cases.SWEEP.items():
        gains, noise = sweep[key]
        for read, made in zip(gains, make_cases.sweep_gains(entry)):
            assert abs(read - made) < 1e-6
        assert noise == pytest.approx(make_cases.noise_figures(entry), abs=1e-6)


def test_read_characterisation():
    characterisation = metrics.read_characterisation(CASES / "char_ideal.csv")
    common = make_cases.IDEAL[("B", 39)][0]
    sweeps = characterisation[("B", 39)]
    assert len(sweeps["I"]) == len(sweeps["Q"]) == 31
    assert abs(sweeps["I"][0] - common * -1.0) < 1e-6
    assert abs(sweeps["Q"][30] - common * 1j) < 1e-6
    assert sweeps["I"][15] == sweeps["Q"][15] == 0


def test_read_cross():
    cross = metrics.read_cross(CASES / "cross_known.csv")
    assert sorted(cross) == [(5, 28), (5, 39), (21, 28), (21, 39)]
    centre, _, level, gain_pp = make_cases.CROSS[(21, 39)]
    assert abs(cross[(21, 39)][8] - make_cases.polar(level + gain_pp / 2, centre)) < 1e-6


def test_regenerated_cases_match(tmp_path):
    make_cases.write(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    kept = sorted(path.name for path in [*CASES.glob("*.csv"), *CASES.glob("quad_states_*.inc")])
    assert made == kept
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ---------------------------------------------------------------------------
# Readers on missing and garbled sets
# ---------------------------------------------------------------------------
# File line numbers count the generated comment and the header.

READERS = {"char": metrics.read_characterisation,
           "sweep": metrics.read_sweep,
           "cross": metrics.read_cross}

GARBLES = {
    "truncated": ("10", "fields where the header has"),
    "word":      ("10", "is not a number: 'ten'"),
    "missing":   (None, "no line for"),
    "column":    ("2",  "missing column gain_im"),
    "duplicate": ("6",  "duplicate of line 5"),
    "band":      ("8",  "unknown band"),
    "empty":     (None, "empty file"),
}

UNKNOWN = {"char": ("beam", "unknown beam 'C'"),
           "sweep": ("beam", "unknown beam 'C'"),
           "cross": ("hold", "a_state 7 is out of range")}


def garbled_cases():
    for prefix in READERS:
        for suffix, (line, reason) in GARBLES.items():
            yield prefix, suffix, line, reason
        yield prefix, UNKNOWN[prefix][0], "7", UNKNOWN[prefix][1]


@pytest.mark.parametrize("prefix, suffix, line, reason", list(garbled_cases()))
def test_reader_garbled(prefix, suffix, line, reason):
    path = CASES / f"{prefix}_{suffix}.csv"
    with pytest.raises(metrics.DataError) as caught:
        READERS[prefix](path)
    message = str(caught.value)
    assert isinstance(caught.value, ValueError)
    assert path.name in message
    assert reason in message
    if line is not None:
        assert f"{path.name}:{line}:" in message


@pytest.mark.parametrize("prefix", READERS)
def test_reader_missing_file(prefix, tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(metrics.DataError) as caught:
        READERS[prefix](path)
    assert "absent.csv" in str(caught.value)
    assert "cannot read" in str(caught.value)


def test_missing_row_is_named():
    with pytest.raises(metrics.DataError) as caught:
        metrics.read_sweep(CASES / "sweep_missing.csv")
    assert "beam A, state 11, freq_ghz 28" in str(caught.value)
    with pytest.raises(metrics.DataError) as caught:
        metrics.read_characterisation(CASES / "char_missing.csv")
    assert "beam A, cell I, code -4, freq_ghz 28" in str(caught.value)
