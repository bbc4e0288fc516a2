#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_record.py    text records of model bench runs
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import metrics      # noqa: E402
import model_bench  # noqa: E402

# Limits of the specification that the model's figures are read against
LIMITS = {
    "phase_rms_28_delta_deg": ("max", 1.5),
    "phase_rms_28_a_deg":     ("max", 7.0),
    "phase_rms_28_b_deg":     ("max", 7.0),
    "phase_rms_39_a_deg":     ("max", 7.0),
    "phase_rms_39_b_deg":     ("max", 7.0),
    "gain_rms_28_a_db":       ("max", 1.5),
    "gain_rms_39_a_db":       ("max", 1.5),
    "gain_mean_28_a_db":      ("min", -3.0),
    "gain_mean_39_a_db":      ("min", -3.0),
    "step_error_max_28_a_deg": ("max", 11.25),
    "step_error_max_39_a_deg": ("max", 11.25),
    "cross_phase_pp_28_deg":  ("max", 1.5),
    "cross_phase_pp_39_deg":  ("max", 1.5),
    "cross_gain_pp_28_db":    ("max", 0.25),
    "cross_gain_pp_39_db":    ("max", 0.25),
}
# One-line table: column label and figure
TABLE = (
    ("delta",   "phase_rms_28_delta_deg"),
    ("tr_28",   "phase_rms_28_transistor_deg"),
    ("rms_28",  "phase_rms_28_a_deg"),
    ("rms_39",  "phase_rms_39_a_deg"),
    ("grms_28", "gain_rms_28_a_db"),
    ("grms_39", "gain_rms_39_a_db"),
    ("gain_28", "gain_mean_28_a_db"),
    ("gain_39", "gain_mean_39_a_db"),
    ("step_28", "step_error_max_28_a_deg"),
    ("step_39", "step_error_max_39_a_deg"),
    ("xph_28",  "cross_phase_pp_28_deg"),
    ("xph_39",  "cross_phase_pp_39_deg"),
    ("xdb_28",  "cross_gain_pp_28_db"),
    ("xdb_39",  "cross_gain_pp_39_db"),
    ("quad_28", "quad_28_deg"),
    ("quad_39", "quad_39_deg"),
    ("leak_28", "array_leak_28_a_db"),
    ("leak_39", "array_leak_39_a_db"),
)


def printed_figures(folder):
    """The bench's own name = number lines."""
    path = folder / "command.log"
    figures = {}
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise metrics.DataError(path, f"cannot read ({error.strerror})") from None
    for number, line in enumerate(lines, start=1):
        if " = " not in line:
            continue
        name, value = line.split(" = ", 1)
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise metrics.DataError(path, "figure is not a number", number) from None
    if "phase_rms_28_delta_deg" not in figures:
        raise metrics.DataError(path, "no phase_rms_28_delta_deg: the bench did not finish")
    return figures


def failures(figures):
    missed = []
    for name, (kind, limit) in LIMITS.items():
        value = figures[name]
        if (kind == "max" and value > limit) or (kind == "min" and value < limit):
            missed.append(f"{name} = {value:.4f} against {'at most' if kind == 'max' else 'at least'} {limit:g}")
    return missed


# ---------------------------------------------------------------------------
# One run in full
# ---------------------------------------------------------------------------

def single(folder, corner):
    figures = printed_figures(folder)
    model = model_bench.read_model(folder / "icarus.txt")
    lines = [f"## Figures at {corner}", ""]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]

    lines += ["", f"## Beam A at 28 GHz, beam B at the same state, at {corner}", "",
              "state  transistor_db  transistor_deg  model_db  model_deg"]
    for state in range(metrics.STATES):
        values = model_bench.read_points(folder / f"state_{state}.txt", model_bench.BANDS_HZ[:1])[0]
        gain = values["outa"] / values["vin"]
        level, phase = model["state"][(28, "a", state)]
        lines.append(f"{state:5d}  {metrics.gain_db(gain):13.3f}  {metrics.phase_deg(gain):14.2f}"
                     f"  {level:8.3f}  {phase:9.2f}")

    lines += ["", "## Cross-state map of beam A (model)", "",
              "band  worst |phase error| deg  at (A, B)  worst |gain error| dB  at (A, B)"]
    for band in (28, 39):
        cells = {key[1:]: value for key, value in model["map"].items() if key[0] == band}
        phase_at = max(cells, key=lambda key: abs(cells[key][0]))
        gain_at = max(cells, key=lambda key: abs(cells[key][1]))
        lines.append(f"{band:4d}  {abs(cells[phase_at][0]):23.2f}  {str(phase_at):>9}"
                     f"  {abs(cells[gain_at][1]):20.3f}  {str(gain_at):>9}")

    missed = failures(figures)
    lines += ["", "## Failures", ""] + (missed or ["none"])
    return lines, missed


# ---------------------------------------------------------------------------
# One line a corner
# ---------------------------------------------------------------------------

def table(runs):
    width = max([len(corner) for corner, _ in runs] + [6])
    lines = ["Columns (beam A unless named): " + ", ".join(f"{label} {name}" for label, name in TABLE), "",
             f"{'corner':<{width}}" + "".join(f"{label:>9}" for label, _ in TABLE)]
    missed = []
    for corner, folder in runs:
        try:
            figures = printed_figures(folder)
        except metrics.DataError as error:
            lines.append(f"{corner:<{width}}  run failed: {error}")
            missed.append(f"{corner}: run failed: {error}")
            continue
        lines.append(f"{corner:<{width}}" + "".join(f"{figures[name]:9.3f}" for _, name in TABLE))
        missed += [f"{corner}: {text}" for text in failures(figures)]
    return lines + ["", "Failures of the model's figures:"] + (missed or ["none"]), missed


def main(arguments):
    parser = argparse.ArgumentParser(description="records of model bench runs")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the model bench's run folder")
    parser.add_argument("--table", action="store_true", help="one line a corner")
    options = parser.parse_args(arguments)
    runs = []
    for item in options.runs:
        corner, _, folder = item.partition("=")
        if not folder:
            parser.error(f"{item}: expected CORNER=FOLDER")
        runs.append((corner, Path(folder)))
    try:
        if options.table:
            lines, missed = table(runs)
        else:
            lines, missed = [], []
            for corner, folder in runs:
                more_lines, more_missed = single(folder, corner)
                lines += more_lines
                missed += more_missed
    except (metrics.DataError, model_bench.RunError, KeyError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
