#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py    block runs, model fit and transistor comparison
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_bench  # noqa: E402
from codes import code_bits  # noqa: E402
import metrics  # noqa: E402
import model_fit  # noqa: E402
from command_bench import RunError, read_columns  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
PINS      = ("ai", "aq", "bi", "bq")
BANDS_HZ  = (28e9, 39e9)
FIT_LIMIT = 0.02      # largest fit residual over the largest output
AGREE     = 1e-3      # model against the fit's own arithmetic, dB and deg
SOURCES   = (ROOT / "model" / "halquad.sv", ROOT / "model" / "halquad_run.sv")

# Fit points: codes of beam A's I and Q cells, then beam B's. The first is
# the idle point that gives the buffer and the bare filter; the others put
# every cell at both signs of small, middle and full magnitudes, with the
# other beam's codes moving under each.
FIT_CODES = (
    (  0,   0,   0,   0),
    ( 15,  -4,  -8,  12),
    (-12,   8,   4, -15),
    (  4,  15, -15,  -8),
    ( -8, -12,  12,   4),
    (  8,  -8, -4,  -4),
)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def code_lines(codes):
    lines = []
    for pin, code in zip(PINS, codes):
        for bit, value in zip((4, 3, 2, 1, 0), code_bits(code)):
            lines.append(f"alter @v{pin}{bit}[dc] = {'$high' if value else '0'}")
    return lines


def deck(header, netlist, sweep_codes):
    # The header comes after the fixture, so that the corner's supplies
    # override the fixture's default .param values: ngspice keeps the last.
    lines = [
        "* model fit points and beam A's 28 GHz states",
        f".include {netlist}",
        f".include {ROOT}/benches/probed_channel.inc",
        f".include {header}",
        ".control",
        "set noaskquit",
        "let lv_level = @vlv[dc]",
        'set high = "$&lv_level"',
    ]
    signals = [
        "let vin  = v(rfp) - v(rfn)",
        "let vbuf = v(xfront.ppf_p) - v(xfront.ppf_n)",
        "let iai  = i(vai_cp) - i(vai_cn)",
        "let iaq  = i(vaq_cp) - i(vaq_cn)",
        "let ibi  = i(vbi_cp) - i(vbi_cn)",
        "let ibq  = i(vbq_cp) - i(vbq_cn)",
        "let outa = v(outap) - v(outan)",
        "let outb = v(outbp) - v(outbn)",
    ]
    saved = "vin vbuf iai iaq ibi ibq outa outb"

    # fit points
    for index, codes in enumerate(FIT_CODES):
        lines += code_lines(codes)
        lines.append("ac lin 12 28e9 39e9")
        lines += signals
        lines += [f"wrdata fit_{index}.txt {saved}", "destroy all"]

    # beam A's states, both beams at the same state, as the sweep sets them
    for state, (i_code, q_code) in enumerate(sweep_codes):
        lines += code_lines((i_code, q_code, i_code, q_code))
        lines.append("ac lin 1 28e9 28e9")
        lines += signals
        lines += [f"wrdata state_{state}.txt {saved}", "destroy all"]

    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

SIGNALS = ("vin", "vbuf", "iai", "iaq", "ibi", "ibq", "outa", "outb")


def read_points(path, frequencies):
    """wrdata rows of complex vectors: a dict of signal to its values at the frequencies given."""
    scale, vectors = read_columns(path)
    if len(vectors) != len(SIGNALS):
        raise RunError(f"{path.name}: {len(vectors)} vectors, not {len(SIGNALS)}")
    rows = {}
    for number, frequency in enumerate(scale):
        values = [vector[number] for vector in vectors]
        if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
            raise RunError(f"{path.name}: line {number + 1} is not finite")
        rows[round(frequency / 1e6)] = dict(zip(SIGNALS, values))

    picked = []
    for frequency in frequencies:
        key = round(frequency / 1e6)
        if key not in rows:
            raise RunError(f"{path.name}: no row at {frequency / 1e9:g} GHz")
        picked.append(rows[key])
    return picked


def read_table(path):
    """State table of a band: (I code, Q code) for states 0 to 31."""
    pairs = {}
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    header = None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            continue
        try:
            row = dict(zip(header, fields))
            state, i_code, q_code = int(row["state"]), int(row["i_code"]), int(row["q_code"])
        except (KeyError, ValueError):
            raise RunError(f"{path}:{number}: not a table row") from None
        pairs[state] = (i_code, q_code)
    if sorted(pairs) != list(range(metrics.STATES)):
        raise RunError(f"{path}: states are not 0 to {metrics.STATES - 1}")
    return [pairs[state] for state in range(metrics.STATES)]


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
# The model is compiled and run in both simulators from the same parameter
# file; their outputs must be the same text.

def run_tool(folder, name, command):
    with open(folder / f"{name}.log", "a") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise RunError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        raise RunError(f"{command[0]} exit {result.returncode}, see {name}.log")


def run_icarus(folder, params, output):
    sources = [str(path) for path in SOURCES]
    run_tool(folder, "icarus", ["iverilog", "-g2012", "-o", "halquad.vvp", *sources])
    run_tool(folder, "icarus", ["vvp", "-n", "halquad.vvp", f"+params={params}", f"+out={output}"])


def run_verilator(folder, params, output):
    # No loop unrolling and no C++ optimisation: the model runs in a tenth
    # of a second either way, and the build is most of the cost.
    sources = [str(path) for path in SOURCES]
    run_tool(folder, "verilator", [
        "verilator", "--binary", "--no-timing", "-j", "1", "--unroll-count", "1",
        "-MAKEFLAGS", "OPT_GLOBAL=-O0 OPT_FAST=-O0 OPT_SLOW=-O0",
        "--top-module", "halquad_run", "-Mdir", "verilator_obj", *sources])
    run_tool(folder, "verilator", [str(folder / "verilator_obj" / "Vhalquad_run"),
                                   f"+params={params}", f"+out={output}"])


def read_model(path):
    """Figures, states, map and array rows of a model run."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise RunError(f"{path.name}: cannot read ({error.strerror})") from None
    result = {"figure": {}, "state": {}, "map": {}, "array": {}}
    shapes = {"figure": 3, "state": 6, "map": 6, "array": 5}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in shapes or len(fields) != shapes[kind]:
            raise RunError(f"{path.name}:{number}: not a model line")
        try:
            if kind == "figure":
                result["figure"][fields[1]] = float(fields[2])
            elif kind == "state":
                key = (int(fields[1]), fields[2], int(fields[3]))
                result["state"][key] = (float(fields[4]), float(fields[5]))
            elif kind == "map":
                key = (int(fields[1]), int(fields[2]), int(fields[3]))
                result["map"][key] = (float(fields[4]), float(fields[5]))
            else:
                result["array"][(int(fields[1]), float(fields[2]))] = (float(fields[3]), float(fields[4]))
        except ValueError:
            raise RunError(f"{path.name}:{number}: not numbers") from None
    if len(result["state"]) != 2 * 2 * metrics.STATES or len(result["map"]) != 2 * metrics.STATES ** 2:
        raise RunError(f"{path.name}: states or map incomplete")
    return result


def check_arithmetic(model, parameters, tables):
    """The model's states against the fit's own equations."""
    for band in model_fit.BANDS:
        for beam in model_fit.BEAMS:
            for state in range(metrics.STATES):
                gain = model_fit.beam_gain(parameters, tables, band, beam, state, state)
                level, phase = model["state"][(band, beam, state)]
                if (abs(level - metrics.gain_db(gain)) > AGREE
                        or abs(metrics.wrap_deg(phase - metrics.phase_deg(gain))) > AGREE):
                    raise RunError(f"model and fit disagree at {band} GHz, beam {beam}, state {state}")


def write_csv(path, header, rows):
    path.write_text(header + "\n" + "".join(",".join(str(field) for field in row) + "\n" for row in rows))


def write_records(folder, model):
    for band in model_fit.BANDS:
        write_csv(folder / f"map_{band}.csv", "a_state,b_state,phase_error_deg,gain_error_db",
                  [(a, b, *model["map"][(band, a, b)])
                   for a in range(metrics.STATES) for b in range(metrics.STATES)])
        write_csv(folder / f"array_{band}.csv", "angle_deg,beam_a_db,beam_b_db",
                  [(angle, *values) for (key, angle), values in sorted(model["array"].items())
                   if key == band])
    write_csv(folder / "states.csv", "band,beam,state,gain_db,phase_deg",
              [(band, beam, state, *model["state"][(band, beam, state)])
               for band in model_fit.BANDS for beam in model_fit.BEAMS for state in range(metrics.STATES)])


# ---------------------------------------------------------------------------
# State comparison
# ---------------------------------------------------------------------------

def state_levels(states):
    """(gain in dB, phase in deg) of each state, from complex gains or from such pairs."""
    states = list(states)
    if len(states) != metrics.STATES:
        raise RunError(f"{len(states)} states, not {metrics.STATES}")
    levels = []
    for state, value in enumerate(states):
        try:
            if isinstance(value, (tuple, list)):
                level, phase = (float(part) for part in value)
            else:
                level, phase = metrics.gain_db(value), metrics.phase_deg(value)
        except (TypeError, ValueError):
            raise RunError(f"state {state} is not a gain") from None
        if not (math.isfinite(level) and math.isfinite(phase)):
            raise RunError(f"state {state} is not finite")
        levels.append((level, phase))
    return levels


def state_differences(first, second):
    """Largest |phase difference| of two state lists, mean offset removed, and largest |gain difference|."""
    first, second = state_levels(first), state_levels(second)
    phases = [metrics.wrap_deg(one[1] - other[1]) for one, other in zip(first, second)]
    offset = metrics.circular_mean_deg(phases)
    phase_max = metrics.worst(abs(metrics.wrap_deg(phase - offset)) for phase in phases)
    gain_max = metrics.worst(abs(one[0] - other[0]) for one, other in zip(first, second))
    return phase_max, gain_max


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def fit_points(folder):
    points = []
    for index, codes in enumerate(FIT_CODES):
        values = read_points(folder / f"fit_{index}.txt", BANDS_HZ)
        points.append((codes, dict(zip(model_fit.BANDS, values))))
    return points


def transistor_gains(folder):
    gains = []
    for state in range(metrics.STATES):
        values = read_points(folder / f"state_{state}.txt", BANDS_HZ[:1])[0]
        gains.append(values["outa"] / values["vin"])
    return gains


def main():
    try:
        folder, header, netlist = command_bench.signoff_environment()
        tables = {band: read_table(ROOT / "codes" / f"table_{band}.csv") for band in model_fit.BANDS}

        # block runs
        command_bench.write_spiceinit(folder)
        command_bench.run_ngspice(folder, "model_blocks", deck(header, netlist, tables[28]))
        parameters = model_fit.fit(fit_points(folder))
        for band, residual in parameters["residual"].items():
            if residual > FIT_LIMIT:
                raise RunError(f"fit residual {100 * residual:.2f} % at {band} GHz")
        (folder / "params.txt").write_text(model_fit.parameter_lines(parameters, tables))

        # model in both simulators
        run_icarus(folder, "params.txt", "icarus.txt")
        run_verilator(folder, "params.txt", "verilator.txt")
        if (folder / "icarus.txt").read_text() != (folder / "verilator.txt").read_text():
            raise RunError("Icarus and Verilator outputs differ (icarus.txt, verilator.txt)")
        model = read_model(folder / "icarus.txt")
        check_arithmetic(model, parameters, tables)
        write_records(folder, model)

        # transistors
        transistors = transistor_gains(folder)
        transistor_rms = metrics.phase_rms_deg(transistors)
        states = [model["state"][(28, "a", state)] for state in range(metrics.STATES)]
        state_phase, state_gain = state_differences(states, transistors)
    except (RunError, model_fit.FitError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    figures = model["figure"]
    model_rms = figures["phase_rms_28_a_deg"]
    print(metrics.figure_line("phase_rms_28_delta_deg", abs(model_rms - transistor_rms)))
    print(metrics.figure_line("phase_rms_28_model_deg", model_rms))
    print(metrics.figure_line("phase_rms_28_transistor_deg", transistor_rms))
    print(metrics.figure_line("state_phase_max_28_deg", state_phase))
    print(metrics.figure_line("state_gain_max_28_db", state_gain))
    for band in model_fit.BANDS:
        print(metrics.figure_line(f"fit_residual_{band}_pct", 100 * parameters["residual"][band]))
        print(metrics.figure_line(f"quad_{band}_deg", max(abs(figures[f"quad_{band}_{beam}_deg"])
                                                          for beam in model_fit.BEAMS)))
    for name, value in figures.items():
        if not name.startswith("quad_"):
            print(metrics.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
