# ---------------------------------------------------------------------------
# test_post.py    sweep and cross post scripts on synthetic runs
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(script, folder=None, argument=None, options=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, f"benches/{script}", *options] + ([str(argument)] if argument else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in values
        values[name] = float(value)
    return values


def run_folder(tmp_path, case, name):
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def check(values, expected):
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=2e-4), name


# ---------------------------------------------------------------------------
# sweep_post.py
# ---------------------------------------------------------------------------
# In sweep_known.csv beam A is worse for some figures and beam B for others,
# and sweep_mirror.csv swaps beams and bands, so every worst pick is made
# from both sides.

KNOWN_BEAMS = {
    "phase_rms_28_a_deg": 2.0,  "phase_rms_28_b_deg": 1.0,
    "phase_rms_39_a_deg": 1.5,  "phase_rms_39_b_deg": 3.0,
    "gain_rms_28_a_db":   0.30, "gain_rms_28_b_db":   0.40,
    "gain_rms_39_a_db":   0.50, "gain_rms_39_b_db":   0.25,
    "gain_mean_28_a_db": -1.0,  "gain_mean_28_b_db": -0.5,
    "gain_mean_39_a_db": -0.5,  "gain_mean_39_b_db": -2.0,
    "nf_28_a_db":        11.0,  "nf_28_b_db":        12.5,
    "nf_39_a_db":        13.0,  "nf_39_b_db":        12.0,
}

KNOWN_BANDS = {
    "phase_rms_28_deg":  2.0,  "phase_rms_39_deg":  3.0,
    "gain_rms_28_db":    0.40, "gain_rms_39_db":    0.50,
    "gain_mean_28_db":  -1.0,  "gain_mean_39_db":  -2.0,
    "nf_28_db":         12.5,  "nf_39_db":         13.0,
    "step_error_max_deg": 6.0,
}

MIRROR_BANDS = {
    "phase_rms_28_deg":  3.0,  "phase_rms_39_deg":  2.0,
    "gain_rms_28_db":    0.50, "gain_rms_39_db":    0.40,
    "gain_mean_28_db":  -2.0,  "gain_mean_39_db":  -1.0,
    "nf_28_db":         13.0,  "nf_39_db":         12.5,
    "step_error_max_deg": 6.0,
}


def mirrored(name):
    swap = {"28": "39", "39": "28", "a": "b", "b": "a"}
    return "_".join(swap.get(part, part) for part in name.split("_"))


def test_sweep_known(tmp_path):
    values = figures(run("sweep_post.py", run_folder(tmp_path, "sweep_known.csv", "sweep.csv")))
    assert len(values) == 9 + 16 + 16
    check(values, KNOWN_BANDS)
    check(values, KNOWN_BEAMS)


def test_sweep_mirror(tmp_path):
    values = figures(run("sweep_post.py", run_folder(tmp_path, "sweep_mirror.csv", "sweep.csv")))
    check(values, MIRROR_BANDS)
    check(values, {mirrored(name): value for name, value in KNOWN_BEAMS.items()})


def test_sweep_doubled(tmp_path):
    values = figures(run("sweep_post.py", run_folder(tmp_path, "sweep_double.csv", "sweep.csv")))
    doubled = {name: 2 * value for name, value in {**KNOWN_BANDS, **KNOWN_BEAMS}.items()
               if name.startswith(("phase_rms", "gain_rms", "step_error"))}
    same = {name: value for name, value in {**KNOWN_BANDS, **KNOWN_BEAMS}.items()
            if name.startswith(("gain_mean", "nf"))}
    check(values, doubled)
    check(values, same)


def test_sweep_conjugate(tmp_path):
    values = figures(run("sweep_post.py", run_folder(tmp_path, "sweep_conjugate.csv", "sweep.csv")))
    assert values["step_error_max_deg"] == pytest.approx(22.5 + 6.0, abs=2e-4)
    assert values["phase_rms_28_deg"] > 90
    assert values["phase_rms_39_deg"] > 90


def test_sweep_folder_argument(tmp_path):
    folder = run_folder(tmp_path, "sweep_known.csv", "sweep.csv")
    check(figures(run("sweep_post.py", argument=folder)), KNOWN_BANDS)


def test_sweep_environment_first(tmp_path):
    known = run_folder(tmp_path, "sweep_known.csv", "sweep.csv")
    other = tmp_path / "other"
    other.mkdir()
    shutil.copy(CASES / "sweep_double.csv", other / "sweep.csv")
    check(figures(run("sweep_post.py", folder=known, argument=other)), KNOWN_BANDS)


# ---------------------------------------------------------------------------
# sweep_post.py, quadrature over all states
# ---------------------------------------------------------------------------
# At 28 GHz the negative peak (-3.0 deg at state 20) is the worst and at
# 39 GHz the positive one (1.75 deg at state 30); sweep_mirror.csv swaps
# the bands, so the worst is picked from both signs in both bands.

def quadrature(tmp_path, case, states, options=()):
    folder = run_folder(tmp_path, case, "sweep.csv")
    states_option = ("--states", str(CASES / states))
    return run("sweep_post.py", folder, options=(*options, *states_option))


def test_quadrature_known(tmp_path):
    values = figures(quadrature(tmp_path, "sweep_known.csv", "quad_states_ends.inc"))
    check(values, {
        "quad_worst_28_deg": 3.0,  "quad_worst_28_state": 20, "quad_gap_28_deg": 0.0,
        "quad_high_28_deg":  2.5,  "quad_high_28_state":   9,
        "quad_low_28_deg":  -3.0,  "quad_low_28_state":   20, "quad_held_28_state": 20,
        "quad_worst_39_deg": 1.75, "quad_worst_39_state": 30, "quad_gap_39_deg": 0.0,
        "quad_high_39_deg":  1.75, "quad_high_39_state":  30,
        "quad_low_39_deg":  -1.25, "quad_low_39_state":    3, "quad_held_39_state": 30,
    })


def test_quadrature_mirror(tmp_path):
    values = figures(quadrature(tmp_path, "sweep_mirror.csv", "quad_states_ends.inc"))
    check(values, {
        "quad_worst_28_deg": 1.75, "quad_worst_28_state": 30, "quad_gap_28_deg": 1.55,
        "quad_worst_39_deg": 3.0,  "quad_worst_39_state": 20, "quad_gap_39_deg": 2.5,
    })


def test_quadrature_gap(tmp_path):
    values = figures(quadrature(tmp_path, "sweep_known.csv", "quad_states_one.inc"))
    check(values, {"quad_gap_28_deg": 0.5, "quad_held_28_state": 9,
                   "quad_gap_39_deg": 0.5, "quad_held_39_state": 3})


def test_quadrature_without_noise(tmp_path):
    values = figures(quadrature(tmp_path, "sweep_known.csv", "quad_states_ends.inc", ("--no-noise",)))
    check(values, {"quad_worst_28_deg": 3.0, "quad_worst_39_deg": 1.75})
    assert "nf_28_db" not in values


@pytest.mark.parametrize("case", ["sweep_split.csv", "sweep_noquad.csv"])
def test_quadrature_garbled_run(tmp_path, case):
    result = quadrature(tmp_path, case, "quad_states_ends.inc")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sweep.csv" in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("states", ["quad_states_word.inc", "quad_states_range.inc",
                                    "quad_states_missing.inc", "quad_states_twice.inc",
                                    "quad_states_absent.inc"])
def test_quadrature_garbled_states(tmp_path, states):
    result = quadrature(tmp_path, "sweep_known.csv", states)
    assert result.returncode != 0
    assert result.stdout == ""
    assert states in result.stderr
    assert "Traceback" not in result.stderr


def test_quadrature_committed_states():
    """The committed list names both bands with states in range."""
    sys.path.insert(0, str(ROOT / "tools"))
    import metrics
    states = metrics.read_quad_states(ROOT / "benches" / "quad_states.inc")
    assert sorted(states) == [28, 39]
    assert all(states[band] for band in states)


# ---------------------------------------------------------------------------
# cross_post.py
# ---------------------------------------------------------------------------
# Beam A at state 5 is worse in phase at 28 GHz and in gain at 39 GHz, and
# at state 21 the other way round.

KNOWN_HOLDS = {
    "phase_pp_28_a5_deg": 0.8,  "phase_pp_28_a21_deg": 0.5,
    "phase_pp_39_a5_deg": 0.3,  "phase_pp_39_a21_deg": 1.2,
    "gain_pp_28_a5_db":   0.10, "gain_pp_28_a21_db":   0.20,
    "gain_pp_39_a5_db":   0.15, "gain_pp_39_a21_db":   0.05,
}

KNOWN_CROSS = {
    "phase_pp_28_deg": 0.8,  "phase_pp_39_deg": 1.2,
    "gain_pp_28_db":   0.20, "gain_pp_39_db":   0.15,
}


def test_cross_known(tmp_path):
    values = figures(run("cross_post.py", run_folder(tmp_path, "cross_known.csv", "cross.csv")))
    assert len(values) == 4 + 8
    check(values, KNOWN_CROSS)
    check(values, KNOWN_HOLDS)


def test_cross_doubled(tmp_path):
    values = figures(run("cross_post.py", run_folder(tmp_path, "cross_double.csv", "cross.csv")))
    check(values, {name: 2 * value for name, value in {**KNOWN_CROSS, **KNOWN_HOLDS}.items()})


def test_cross_folder_argument(tmp_path):
    folder = run_folder(tmp_path, "cross_known.csv", "cross.csv")
    check(figures(run("cross_post.py", argument=folder)), KNOWN_CROSS)


# ---------------------------------------------------------------------------
# Missing and garbled runs
# ---------------------------------------------------------------------------

GARBLES = ["truncated", "word", "missing", "column", "duplicate", "band", "empty"]

POSTS = [("sweep_post.py", "sweep", "sweep.csv", "beam"),
         ("cross_post.py", "cross", "cross.csv", "hold")]


@pytest.mark.parametrize("script, prefix, name, unknown", POSTS)
@pytest.mark.parametrize("suffix", GARBLES + ["unknown"])
def test_garbled_run(tmp_path, script, prefix, name, unknown, suffix):
    case = f"{prefix}_{unknown if suffix == 'unknown' else suffix}.csv"
    result = run(script, run_folder(tmp_path, case, name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("script, prefix, name, unknown", POSTS)
def test_missing_run_file(tmp_path, script, prefix, name, unknown):
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("script, prefix, name, unknown", POSTS)
def test_no_run_folder(script, prefix, name, unknown):
    result = run(script)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
