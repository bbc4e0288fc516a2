# ---------------------------------------------------------------------------
# test_model.py    model fit, model arithmetic and array figures
# ---------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import metrics      # noqa: E402
import model_bench  # noqa: E402
import model_fit    # noqa: E402



# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------

def ideal_parameters(quadrature_deg=0.0, buffer_gain=1.0, other=0.0):
    """Unit buffer and I pair, Q pair at +90 degrees, linear cells."""
    parameters = {"residual": {}}
    q_transfer = 1j * cmath.exp(1j * math.radians(quadrature_deg))
    for band in model_fit.BANDS:
        parameters[("gbuf", band)] = complex(buffer_gain)
        for beam in model_fit.BEAMS:
            parameters[("h0", band, beam, "i")] = 1 + 0j
            parameters[("h0", band, beam, "q")] = q_transfer
        for cell in model_fit.CELLS:
            parameters[("own", band, cell)] = 0j
            parameters[("other", band, cell)] = complex(other)
            parameters[("own2", band, cell)] = 0j
            parameters[("w", band, cell)] = [1 + 0j, 0j, 0j]
    return parameters


def project_tables():
    return {band: model_bench.read_table(ROOT / "codes" / f"table_{band}.csv")
            for band in model_fit.BANDS}


def run_model(tmp_path, parameters, tables, simulator="icarus"):
    (tmp_path / "params.txt").write_text(model_fit.parameter_lines(parameters, tables))
    runner = model_bench.run_icarus if simulator == "icarus" else model_bench.run_verilator
    runner(tmp_path, "params.txt", f"{simulator}.txt")
    return model_bench.read_model(tmp_path / f"{simulator}.txt")


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def synthetic_points(parameters, tables_codes):
    """Block-run signals that the fit's own equations give for known parameters."""
    points = []
    for codes in tables_codes:
        signals = {}
        for band in model_fit.BANDS:
            vin = 0.8 - 0.1j
            vbuf = parameters[("gbuf", band)] * vin
            values = {"vin": vin, "vbuf": vbuf}
            for beam, own, other in (("a", codes[0:2], codes[2:4]), ("b", codes[2:4], codes[0:2])):
                out = 0j
                for number, cell in enumerate(model_fit.CELLS):
                    load = (1 + parameters[("own", band, cell)] * abs(own[number]) / 15
                            + parameters[("other", band, cell)] * abs(other[number]) / 15
                            + parameters[("own2", band, cell)] * (own[number] / 15) ** 2)
                    current = parameters[("h0", band, beam, cell)] * load * vbuf
                    values[f"i{beam}{cell}"] = current
                    out += model_fit.weight(parameters[("w", band, cell)], own[number]) * current
                values[f"out{beam}"] = out
            signals[band] = values
        points.append((codes, signals))
    return points


def known_parameters():
    parameters = {"residual": {}}
    for band in model_fit.BANDS:
        parameters[("gbuf", band)] = cmath.rect(1.9, math.radians(120 + band))
        for beam, skew in (("a", 1.0), ("b", -0.5)):
            parameters[("h0", band, beam, "i")] = cmath.rect(0.02, math.radians(30 + skew))
            parameters[("h0", band, beam, "q")] = cmath.rect(0.021, math.radians(121 + skew))
        parameters[("own", band, "i")] = -0.003 - 0.02j
        parameters[("own", band, "q")] = -0.004 - 0.018j
        parameters[("other", band, "i")] = -0.0004 - 0.006j
        parameters[("other", band, "q")] = 0.001 - 0.007j
        parameters[("own2", band, "i")] = 0.002 + 0.009j
        parameters[("own2", band, "q")] = -0.001 + 0.008j
        parameters[("w", band, "i")] = [cmath.rect(33.3, 2.8), cmath.rect(4.3, -0.04), cmath.rect(11.6, 2.9)]
        parameters[("w", band, "q")] = [cmath.rect(33.1, 2.83), cmath.rect(4.4, -0.06), cmath.rect(11.8, 2.88)]
    return parameters


def test_fit_recovers_known_parameters():
    truth = known_parameters()
    fitted = model_fit.fit(synthetic_points(truth, model_bench.FIT_CODES))
    for key, value in truth.items():
        if key == "residual":
            continue
        values = value if isinstance(value, list) else [value]
        found = fitted[key] if isinstance(fitted[key], list) else [fitted[key]]
        for expected, got in zip(values, found):
            assert abs(got - expected) <= 1e-9 * max(1.0, abs(expected)), key
    assert all(residual < 1e-9 for residual in fitted["residual"].values())


def test_fit_residual_shows_a_doubled_output():
    truth = known_parameters()
    points = synthetic_points(truth, model_bench.FIT_CODES)
    points[3][1][28]["outa"] *= 2
    fitted = model_fit.fit(points)
    assert fitted["residual"][28] > model_bench.FIT_LIMIT
    assert fitted["residual"][39] < 1e-9


def test_fit_refuses_a_first_point_off_zero():
    points = synthetic_points(known_parameters(), model_bench.FIT_CODES[1:])
    with pytest.raises(model_fit.FitError):
        model_fit.fit(points)


def test_fit_refuses_too_few_points():
    points = synthetic_points(known_parameters(), model_bench.FIT_CODES[:2])
    with pytest.raises(model_fit.FitError):
        model_fit.fit(points)


# ---------------------------------------------------------------------------
# Model arithmetic
# ---------------------------------------------------------------------------

def test_ideal_cells_give_the_tables_own_phase_error(tmp_path):
    tables = project_tables()
    model = run_model(tmp_path, ideal_parameters(), tables)
    for band in model_fit.BANDS:
        gains = [complex(i_code, q_code) for i_code, q_code in tables[band]]
        expected = metrics.phase_rms_deg(gains)
        assert model["figure"][f"phase_rms_{band}_a_deg"] == pytest.approx(expected, abs=1e-3)
        assert model["figure"][f"gain_mean_{band}_a_db"] == pytest.approx(
            metrics.gain_mean_db(gain / 15 for gain in gains), abs=1e-3)
        assert model["figure"][f"quad_{band}_a_deg"] == pytest.approx(0.0, abs=1e-4)


def test_quadrature_error_keeps_its_sign(tmp_path):
    model = run_model(tmp_path, ideal_parameters(quadrature_deg=7.0), project_tables())
    assert model["figure"]["quad_28_a_deg"] == pytest.approx(7.0, abs=1e-4)
    assert model["figure"]["quad_39_b_deg"] == pytest.approx(7.0, abs=1e-4)


def test_quadrature_error_moves_the_phase_error(tmp_path):
    tables = project_tables()
    skewed = run_model(tmp_path, ideal_parameters(quadrature_deg=10.0), tables)
    gains = [complex(i_code, 0) + q_code * 1j * cmath.exp(1j * math.radians(10.0))
             for i_code, q_code in tables[28]]
    assert skewed["figure"]["phase_rms_28_a_deg"] == pytest.approx(metrics.phase_rms_deg(gains), abs=1e-3)


def test_buffer_gain_of_two_adds_six_db(tmp_path):
    tables = project_tables()
    unit = run_model(tmp_path, ideal_parameters(), tables)
    double = run_model(tmp_path, ideal_parameters(buffer_gain=2.0), tables)
    shift = double["figure"]["gain_mean_28_a_db"] - unit["figure"]["gain_mean_28_a_db"]
    assert shift == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_cross_term_follows_the_other_beam(tmp_path):
    tables = project_tables()
    model = run_model(tmp_path, ideal_parameters(other=0.1), tables)
    parameters = ideal_parameters(other=0.1)
    for a_state, b_state in ((0, 0), (5, 21), (21, 5), (13, 30)):
        gain = model_fit.beam_gain(parameters, tables, 28, "a", a_state, b_state)
        level = model["map"][(28, a_state, b_state)][1]
        reference = metrics.mean(metrics.gain_db(model_fit.beam_gain(parameters, tables, 28, "a", s, s))
                                 for s in range(metrics.STATES))
        assert level == pytest.approx(metrics.gain_db(gain) - reference, abs=1e-3)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def quarter_table():
    """Every state at a multiple of 90 degrees, full scale: exact nulls."""
    corners = [(15, 0), (0, 15), (-15, 0), (0, -15)]
    return [corners[(state // 8) % 4] for state in range(metrics.STATES)]


def eighth_table():
    """Beam A's elements at 0, 45, 90 and 135 degrees."""
    table = quarter_table()
    table[8], table[16], table[24] = (10, 10), (0, 15), (-10, 10)
    return table


def test_array_points_both_beams_and_nulls_the_other(tmp_path):
    table = quarter_table()
    model = run_model(tmp_path, ideal_parameters(), {28: table, 39: table})
    figures = model["figure"]
    for band in model_fit.BANDS:
        assert figures[f"array_pointing_error_{band}_a_deg"] == pytest.approx(0.0, abs=0.006)
        assert figures[f"array_pointing_error_{band}_b_deg"] == pytest.approx(0.0, abs=0.006)
        assert figures[f"array_peak_{band}_a_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
        assert figures[f"array_leak_{band}_a_db"] < -60
        assert figures[f"array_leak_{band}_b_db"] < -60


def test_array_points_at_a_known_angle(tmp_path):
    # Element phases n * 45 deg, so the beam sits at asin(-45/180): a
    # doubled spacing would give asin(-45/360) and a swapped sign +14.48.
    table = eighth_table()
    model = run_model(tmp_path, ideal_parameters(), {28: table, 39: table})
    expected = math.degrees(math.asin(-0.25)) + 30.0
    assert model["figure"]["array_pointing_error_28_a_deg"] == pytest.approx(expected, abs=0.006)


def test_array_pattern_rows_cover_the_half_space(tmp_path):
    table = quarter_table()
    model = run_model(tmp_path, ideal_parameters(), {28: table, 39: table})
    angles = sorted(angle for band, angle in model["array"] if band == 28)
    assert angles[0] == -90.0 and angles[-1] == 90.0 and len(angles) == 361
    assert model["array"][(28, -30.0)][0] == pytest.approx(0.0, abs=1e-3)
    assert model["array"][(28, 30.0)][1] == pytest.approx(0.0, abs=1e-3)


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

def garbles():
    """A good parameter file, spoilt in one way each."""
    lines = model_fit.parameter_lines(known_parameters(), project_tables()).split("\n")
    swapped = list(lines)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    return {
        "empty":     "",
        "truncated": "\n".join(lines[:40]) + "\n",
        "swapped":   "\n".join(swapped),
        "word":      "\n".join(lines).replace(lines[5].split()[1], "nan_value", 1),
        "version":   "\n".join(lines).replace("halquad_model_parameters 2 0", "halquad_model_parameters 3 0"),
        "code":      "\n".join(lines).replace(lines[-3], "code_39 16 0"),
        "no_end":    "\n".join(line for line in lines if not line.startswith("end")),
    }


@pytest.mark.parametrize("case", sorted(garbles()))
def test_model_refuses_a_garbled_parameter_file(tmp_path, case):
    (tmp_path / "params.txt").write_text(garbles()[case])
    with pytest.raises(model_bench.RunError):
        model_bench.run_icarus(tmp_path, "params.txt", "icarus.txt")


def test_model_output_reader_refuses_garbled_lines(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("figure phase_rms_28_a_deg 1.0\nstate 28 a zero 1.0 2.0\n")
    with pytest.raises(model_bench.RunError):
        model_bench.read_model(path)


def test_model_output_reader_refuses_a_short_run(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("figure phase_rms_28_a_deg 1.0\nstate 28 a 0 1.0 2.0\n")
    with pytest.raises(model_bench.RunError):
        model_bench.read_model(path)


def test_block_reader_refuses_a_missing_band(tmp_path):
    path = tmp_path / "fit_0.txt"
    row = " ".join(["2.80000000e+10 1.0 0.0"] * len(model_bench.SIGNALS))
    path.write_text(row + "\n")
    with pytest.raises(model_bench.RunError):
        model_bench.read_points(path, model_bench.BANDS_HZ)


# ---------------------------------------------------------------------------
# State by state
# ---------------------------------------------------------------------------

def typed_transistors():
    lines = (ROOT / "tests" / "cases" / "model_transistors_tt.txt").read_text().split("\n")
    rows = [line.split() for line in lines[2:] if line.strip()]
    assert [int(row[0]) for row in rows] == list(range(metrics.STATES))
    return [(float(row[1]), float(row[2])) for row in rows]


def offset_states(level_db, offset_deg):
    return [(level_db, offset_deg + 7.0 * state) for state in range(metrics.STATES)]


def as_gains(states):
    return [cmath.rect(10 ** (level / 20), math.radians(phase)) for level, phase in states]


def known_pair():
    """States 5 and 20 off by +-0.7 deg and state 9 by 0.3 dB, on a 170 deg offset."""
    # The two phase errors have opposite signs so that the circular mean
    # stays on the offset itself. One error alone would move the mean by a
    # thirty-second of it, and the figure would come out below 0.7.
    reference = offset_states(1.5, -40.0)
    shifted = [(level, phase + 170.0) for level, phase in reference]
    shifted[5] = (shifted[5][0], shifted[5][1] + 0.7)
    shifted[20] = (shifted[20][0], shifted[20][1] - 0.7)
    shifted[9] = (shifted[9][0] + 0.3, shifted[9][1])
    return reference, shifted


@pytest.mark.parametrize("order", ["model_first", "transistors_first"])
def test_state_differences_find_known_errors(order):
    reference, shifted = known_pair()
    first, second = reference, as_gains(shifted)
    if order == "transistors_first":
        first, second = second, first
    phase, gain = model_bench.state_differences(first, second)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert gain == pytest.approx(0.3, abs=1e-9)


def test_state_differences_ignore_a_constant_phase_offset():
    reference = offset_states(2.0, 10.0)
    shifted = [(level, phase - 150.0) for level, phase in reference]
    phase, gain = model_bench.state_differences(reference, shifted)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert gain == 0.0


def garbled_states():
    good = offset_states(1.0, 0.0)
    nan_phase = list(good)
    nan_phase[7] = (1.0, math.nan)
    nan_gain = as_gains(good)
    nan_gain[31] = complex(math.nan, 0.0)
    return {"short": good[:31], "long": good + good[:1], "nan_phase": nan_phase, "nan_gain": nan_gain,
            "zero_gain": as_gains(good)[:31] + [0j], "triple": good[:31] + [(1.0, 0.0, 0.0)]}


@pytest.mark.parametrize("case", sorted(garbled_states()))
def test_state_differences_refuse_garbled_states(case):
    good = offset_states(1.0, 0.0)
    with pytest.raises(model_bench.RunError):
        model_bench.state_differences(garbled_states()[case], good)
    with pytest.raises(model_bench.RunError):
        model_bench.state_differences(good, garbled_states()[case])


def test_exact_steps_miss_the_transistors():
    # An error-free model with the transistors' gains: the transistors' own
    # per-state phase error, about 0.73 deg at tt, must show against it.
    transistors = typed_transistors()
    ideal = [(level, transistors[0][1] + metrics.STEP_DEG * state)
             for state, (level, _) in enumerate(transistors)]
    phase, gain = model_bench.state_differences(ideal, transistors)
    assert phase > 0.5
    assert gain == 0.0


# ---------------------------------------------------------------------------
# Both simulators
# ---------------------------------------------------------------------------

def test_icarus_and_verilator_agree(tmp_path):
    tables = project_tables()
    parameters = known_parameters()
    run_model(tmp_path, parameters, tables, "icarus")
    run_model(tmp_path, parameters, tables, "verilator")
    assert (tmp_path / "icarus.txt").read_text() == (tmp_path / "verilator.txt").read_text()
