# ---------------------------------------------------------------------------
# test_corners.py    corner grid table on synthetic run folders
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "ss_3v135_m40": ("ss", 3.135, -40),
    "tt_3v3_27":    ("tt", 3.3,   27),
    "ff_3v465_85":  ("ff", 3.465, 85),
}

# phase_pp_28, phase_pp_39, gain_pp_28, gain_pp_39 for each corner; the
# worst of each figure sits at a different corner
KNOWN = {
    "ss_3v135_m40": (0.57, 0.30, 0.074, 0.020),
    "tt_3v3_27":    (0.20, 0.47, 0.030, 0.054),
    "ff_3v465_85":  (0.10, 0.25, 0.090, 0.010),
}

QUAD = {1: (1.5, 1.0), 2: (3.9, 2.5), 3: (2.0, 0.5)}


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def write_config(folder):
    lines = []
    for name, (process, vdd, temp) in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}", ""]
    path = folder / "corners.toml"
    path.write_text("\n".join(lines))
    return path


def write_cross(folder, corner, figures, text=None):
    spec = folder / corner / "spec"
    spec.mkdir(parents=True)
    rows = ["cross_phase_28", "cross_phase_39", "cross_gain_28", "cross_gain_39"]
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},{'deg' if 'phase' in row else 'dB'},schematic"
              for row, value in zip(rows, figures)]
    (spec / "values.csv").write_text(text if text is not None else "\n".join(lines) + "\n")
    (folder / f"{corner}.time").write_text("wall 600.00 s, user 590.50 s, system 9.50 s\n")
    (folder / f"{corner}.log").write_text("row cross_phase_28, met on the schematic: 1 deg\n")


def write_quad(folder, samples):
    spec = folder / "tt.quad" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for number, (error_28, error_39) in samples.items():
        lines += [f"quad_28,tt sample {number},{error_28},deg,schematic",
                  f"quad_39,tt sample {number},{error_39},deg,schematic"]
    lines += ["quad_28_nominal,tt,1.87,deg,schematic", "quad_39_nominal,tt,1.35,deg,schematic"]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "tt.quad.time").write_text("wall 200.00 s, user 190.00 s, system 2.00 s\n")


def run(folder, *extra, corners=tuple(CORNERS), limits="signoff/halquad.limits.toml"):
    out = folder / "corners.txt"
    command = [sys.executable, "tools/corners.py", "--folder", str(folder), "--config", str(folder / "corners.toml"),
               "--limits", limits, "--samples", str(len(QUAD)), "--out", str(out), *extra, *corners]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, (out.read_text() if out.exists() else "")


def table_row(text, first):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [first])


def setup(tmp_path, known=KNOWN, quad=QUAD):
    write_config(tmp_path)
    for corner, figures in known.items():
        write_cross(tmp_path, corner, figures)
    write_quad(tmp_path, quad)


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_known(tmp_path):
    setup(tmp_path)
    result, text = run(tmp_path)
    assert result.returncode == 0, result.stderr + text
    assert text.splitlines()[0].startswith("# make corners")
    assert "Transistor level" in text.splitlines()[3]
    assert table_row(text, "ss_3v135_m40") == [
        "ss_3v135_m40", "ss", "3.135", "-40", "0.570", "0.300", "0.074", "0.020", "0/0", "600", "600", "pass"]
    assert table_row(text, "worst") == [
        "worst", "0.570", "ss_3v135_m40", "0.470", "tt_3v3_27", "0.090", "ff_3v465_85", "0.054", "tt_3v3_27"]
    assert table_row(text, "limit") == ["limit", "1.5", "1.5", "0.25", "0.25"]
    assert table_row(text, "quad_28") == ["quad_28", "error_28_deg", "4", "3.900", "2", "0", "of", "3", "1.870"]
    assert text.rstrip().endswith("Failures: 0")


def test_swapped_worst(tmp_path):
    swapped = {"ss_3v135_m40": KNOWN["ff_3v465_85"], "ff_3v465_85": KNOWN["ss_3v135_m40"],
               "tt_3v3_27": KNOWN["tt_3v3_27"]}
    setup(tmp_path, swapped, {1: QUAD[2], 2: QUAD[1], 3: QUAD[3]})
    result, text = run(tmp_path)
    assert result.returncode == 0, result.stderr + text
    assert table_row(text, "worst")[1:7] == ["0.570", "ff_3v465_85", "0.470", "tt_3v3_27", "0.090", "ss_3v135_m40"]
    assert table_row(text, "quad_28")[3:5] == ["3.900", "1"]


# ---------------------------------------------------------------------------
# Misses and failures
# ---------------------------------------------------------------------------

def test_miss_marked(tmp_path):
    setup(tmp_path, {**KNOWN, "tt_3v3_27": (0.20, 1.62, 0.030, 0.054)}, {**QUAD, 3: (4.2, 0.5)})
    result, text = run(tmp_path)
    assert result.returncode == 1
    assert table_row(text, "tt_3v3_27")[5:7] == ["1.620", "*"]
    assert table_row(text, "tt_3v3_27")[-1] == "fail"
    assert "cross tt_3v3_27: cross_phase_39: 1.62 deg (at most 1.5)" in text
    assert "quad tt mismatch: sample 3 quad_28: 4.2 deg (at most 4)" in text
    assert "Failures: 2" in text


def test_run_without_figures(tmp_path):
    setup(tmp_path, {corner: KNOWN[corner] for corner in ("ss_3v135_m40", "tt_3v3_27")}, {1: QUAD[1], 3: QUAD[3]})
    (tmp_path / "ff_3v465_85.log").write_text("Note: Starting dynamic gmin stepping\n"
                                              "Error: Transient op failed, timestep too small\n")
    result, text = run(tmp_path)
    assert result.returncode == 1
    assert table_row(text, "ff_3v465_85")[4:8] == ["-", "-", "-", "-"]
    assert "cross ff_3v465_85: no figures: Error: Transient op failed, timestep too small" in text
    assert "quad tt mismatch: sample 2 quad_28: no figure" in text


def test_garbled_values(tmp_path):
    setup(tmp_path, {corner: KNOWN[corner] for corner in ("ss_3v135_m40", "tt_3v3_27")})
    write_cross(tmp_path, "ff_3v465_85", (),
                "row,where,value,unit,netlist\ncross_phase_28,ff_3v465_85,abc,deg,schematic\n")
    result, text = run(tmp_path)
    assert result.returncode == 1
    assert "cross ff_3v465_85: no figures:" in text and "'abc' is not a number" in text


def test_garbled_limits(tmp_path):
    setup(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]\nname = "cross_phase_28"\n')
    result, text = run(tmp_path, limits=str(limits))
    assert result.returncode == 2
    assert "not TOML" in result.stderr
    assert text == ""


def test_unknown_corner(tmp_path):
    setup(tmp_path)
    result, text = run(tmp_path, corners=("ss_3v135_m40", "slow_cold"))
    assert result.returncode == 2
    assert "no corner slow_cold" in result.stderr
