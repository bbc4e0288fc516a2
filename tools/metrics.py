# ---------------------------------------------------------------------------
# metrics.py    phase and gain reductions and data readers
# ---------------------------------------------------------------------------
import cmath
import csv
import math
import sys
from pathlib import Path

STATES    = 32
STEP_DEG  = 360.0 / STATES
BANDS     = (28, 39)
BEAMS     = ("A", "B")
CELLS     = ("I", "Q")
CODES     = tuple(range(-15, 16))
HOLDS     = (5, 21)


class DataError(ValueError):
    """A data file that is missing, garbled or incomplete."""

    def __init__(self, path, reason, line=None):
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {reason}")
        self.path = str(path)
        self.line = line
        self.reason = reason


# ---------------------------------------------------------------------------
# Angles and levels
# ---------------------------------------------------------------------------

def wrap_deg(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def phase_deg(gain):
    return math.degrees(cmath.phase(gain))


def gain_db(gain):
    magnitude = abs(gain)
    if magnitude == 0.0:
        return -math.inf
    return 20.0 * math.log10(magnitude)


def rms(values):
    values = list(values)
    if not values:
        raise ValueError("rms of an empty list")
    return math.sqrt(sum(value * value for value in values) / len(values))


def mean(values):
    values = list(values)
    if not values:
        raise ValueError("mean of an empty list")
    return sum(values) / len(values)


def circular_mean_deg(angles):
    """Mean direction of angles in degrees, 0 when they cancel."""
    total = sum(cmath.rect(1.0, math.radians(angle)) for angle in angles)
    if abs(total) < 1e-12 * max(1, len(angles)):
        return 0.0
    return math.degrees(cmath.phase(total))


# ---------------------------------------------------------------------------
# Worst of a set
# ---------------------------------------------------------------------------
# A NaN is taken as the worst value. Python's max and min would keep or drop
# it depending on where it sits in the list.

def worst(values):
    """Largest value; NaN if any value is NaN."""
    values = list(values)
    if not values:
        raise ValueError("worst of an empty list")
    if any(math.isnan(value) for value in values):
        return math.nan
    return max(values)


def least(values):
    """Smallest value; NaN if any value is NaN."""
    values = list(values)
    if not values:
        raise ValueError("least of an empty list")
    if any(math.isnan(value) for value in values):
        return math.nan
    return min(values)


# ---------------------------------------------------------------------------
# State reductions
# ---------------------------------------------------------------------------

def _check_states(gains):
    gains = list(gains)
    if len(gains) != STATES:
        raise ValueError(f"expected {STATES} gains in state order, got {len(gains)}")
    return gains


def phase_errors_deg(gains):
    """Phase error of each state against the ideal staircase, mean offset removed."""
    gains = _check_states(gains)
    residuals = [phase_deg(gain) - state * STEP_DEG for state, gain in enumerate(gains)]

    # The circular mean only centres the residuals away from the +-180 cut.
    # The linear mean of the centred residuals is the offset of least rms.
    centre = circular_mean_deg(residuals)
    centred = [wrap_deg(residual - centre) for residual in residuals]
    offset = mean(centred)
    return [error - offset for error in centred]


def phase_rms_deg(gains):
    return rms(phase_errors_deg(gains))


def gain_mean_db(gains):
    return mean(gain_db(gain) for gain in _check_states(gains))


def gain_rms_db(gains):
    levels = [gain_db(gain) for gain in _check_states(gains)]
    centre = mean(levels)
    return rms(level - centre for level in levels)


def steps_deg(gains):
    """Phase advance from each state to the next, 31 back to 0 included."""
    gains = _check_states(gains)
    return [wrap_deg(phase_deg(gains[(state + 1) % STATES]) - phase_deg(gains[state]))
            for state in range(STATES)]


def step_error_max_deg(gains):
    return worst(abs(step - STEP_DEG) for step in steps_deg(gains))


def phase_pp_deg(phases):
    """Peak-to-peak of phases in degrees: the shortest arc holding them all."""
    points = sorted(phase % 360.0 for phase in phases)
    if not points:
        raise ValueError("peak-to-peak of an empty list")
    gaps = [later - earlier for earlier, later in zip(points, points[1:])]
    gaps.append(points[0] + 360.0 - points[-1])
    return 360.0 - max(gaps)


def gain_pp_db(gains):
    levels = [gain_db(gain) for gain in gains]
    return worst(levels) - least(levels)


# ---------------------------------------------------------------------------
# CSV readers
# ---------------------------------------------------------------------------

def rows(path, columns):
    """Yield (line number, {column: stripped text}) for every data line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(path, f"cannot read ({error.strerror})") from None

    header = None
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in next(csv.reader([line]))]
        if header is None:
            header = fields
            missing = [column for column in columns if column not in header]
            if missing:
                raise DataError(path, f"missing column {', '.join(missing)}", number)
            continue
        if len(fields) != len(header):
            raise DataError(path, f"{len(fields)} fields where the header has {len(header)}", number)
        count += 1
        yield number, dict(zip(header, fields))

    if header is None:
        raise DataError(path, "empty file, no header")
    if count == 0:
        raise DataError(path, "no data lines")


def _number(path, number, row, column):
    text = row[column]
    try:
        value = float(text)
    except ValueError:
        raise DataError(path, f"{column} is not a number: '{text}'", number) from None
    if not math.isfinite(value):
        raise DataError(path, f"{column} is not finite: '{text}'", number)
    return value


def _integer(path, number, row, column, allowed):
    value = _number(path, number, row, column)
    if value != round(value) or int(round(value)) not in allowed:
        raise DataError(path, f"{column} {row[column]} is out of range", number)
    return int(round(value))


def _band(path, number, row):
    value = _number(path, number, row, "freq_ghz")
    for band in BANDS:
        if abs(value - band) < 1e-3:
            return band
    raise DataError(path, f"unknown band {row['freq_ghz']} GHz", number)


def _label(path, number, row, column, allowed):
    text = row[column].upper()
    if text not in allowed:
        raise DataError(path, f"unknown {column} '{row[column]}'", number)
    return text


def _gain(path, number, row):
    return complex(_number(path, number, row, "gain_re"), _number(path, number, row, "gain_im"))


def _store(path, number, table, key, value):
    if key in table:
        raise DataError(path, f"duplicate of line {table[key][0]}", number)
    table[key] = (number, value)


def _require(path, table, keys, columns):
    for key in keys:
        if key not in table:
            where = ", ".join(f"{column} {part}" for column, part in zip(columns, key))
            raise DataError(path, f"no line for {where}")


def read_characterisation(path):
    """I and Q code sweeps: {(beam, band): {"I": [31 gains], "Q": [31 gains]}}, code -15 first."""
    columns = ("beam", "cell", "code", "freq_ghz", "gain_re", "gain_im")
    table = {}
    for number, row in rows(path, columns):
        beam = _label(path, number, row, "beam", BEAMS)
        cell = _label(path, number, row, "cell", CELLS)
        code = _integer(path, number, row, "code", CODES)
        band = _band(path, number, row)
        _store(path, number, table, (beam, cell, code, band), _gain(path, number, row))

    keys = [(beam, cell, code, band)
            for beam in BEAMS for cell in CELLS for band in BANDS for code in CODES]
    _require(path, table, keys, ("beam", "cell", "code", "freq_ghz"))
    return {(beam, band): {cell: [table[(beam, cell, code, band)][1] for code in CODES]
                           for cell in CELLS}
            for beam in BEAMS for band in BANDS}


def read_sweep(path, noise=True):
    """State sweeps: {(beam, band): ([32 gains], [32 noise figures in dB])}.

    Without noise the file has no nf_db column and the noise lists are empty.
    """
    columns = ("beam", "state", "freq_ghz", "gain_re", "gain_im") + (("nf_db",) if noise else ())
    table = {}
    for number, row in rows(path, columns):
        beam = _label(path, number, row, "beam", BEAMS)
        state = _integer(path, number, row, "state", range(STATES))
        band = _band(path, number, row)
        figure = _number(path, number, row, "nf_db") if noise else None
        _store(path, number, table, (beam, state, band), (_gain(path, number, row), figure))

    keys = [(beam, state, band) for beam in BEAMS for band in BANDS for state in range(STATES)]
    _require(path, table, keys, ("beam", "state", "freq_ghz"))
    return {(beam, band): ([table[(beam, state, band)][1][0] for state in range(STATES)],
                           [table[(beam, state, band)][1][1] for state in range(STATES)] if noise else [])
            for beam in BEAMS for band in BANDS}


def read_quadrature(path):
    """Signed quadrature error at the input-pair bases: {band: [32 errors in degrees]}.

    Both beams' lines of a state come from one ac run, so they must agree.
    """
    columns = ("beam", "state", "freq_ghz", "quad_deg")
    table = {}
    for number, row in rows(path, columns):
        beam = _label(path, number, row, "beam", BEAMS)
        state = _integer(path, number, row, "state", range(STATES))
        band = _band(path, number, row)
        _store(path, number, table, (beam, state, band), _number(path, number, row, "quad_deg"))

    keys = [(beam, state, band) for beam in BEAMS for band in BANDS for state in range(STATES)]
    _require(path, table, keys, ("beam", "state", "freq_ghz"))
    for band in BANDS:
        for state in range(STATES):
            (line_a, error_a), (line_b, error_b) = (table[(beam, state, band)] for beam in BEAMS)
            if abs(error_a - error_b) > 1e-9 * max(1.0, abs(error_a)):
                raise DataError(path, f"quad_deg differs from line {line_a} of the same state", line_b)
    return {band: [table[(BEAMS[0], state, band)][1] for state in range(STATES)] for band in BANDS}


def read_quad_states(path):
    """Committed states of the quad bench: {band: [states]}, from lines such as
    'set quad_states_28 = ( 15 8 )'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(path, f"cannot read ({error.strerror})") from None

    states = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if (len(words) < 6 or words[0] != "set" or not words[1].startswith("quad_states_")
                or words[2:4] != ["=", "("] or words[-1] != ")"):
            raise DataError(path, f"not a state list: '{line.strip()}'", number)
        band_text = words[1][len("quad_states_"):]
        if band_text not in [str(band) for band in BANDS]:
            raise DataError(path, f"unknown band '{band_text}'", number)
        band = int(band_text)
        if band in states:
            raise DataError(path, f"second list for band {band}", number)
        values = []
        for word in words[4:-1]:
            if not word.isdigit() or int(word) >= STATES:
                raise DataError(path, f"state '{word}' is out of range", number)
            if int(word) in values:
                raise DataError(path, f"state {word} twice", number)
            values.append(int(word))
        states[band] = values

    for band in BANDS:
        if band not in states:
            raise DataError(path, f"no state list for band {band}")
    return states


def signed_range(errors):
    """((largest error, its state), (smallest error, its state))."""
    high = max(range(len(errors)), key=lambda state: errors[state])
    low = min(range(len(errors)), key=lambda state: errors[state])
    return (errors[high], high), (errors[low], low)


def worst_magnitude(errors, states=None):
    """(largest |error|, its state) over the states given, or over all."""
    states = range(len(errors)) if states is None else states
    state = max(states, key=lambda state: abs(errors[state]))
    return abs(errors[state]), state


def read_cross(path):
    """Beam A gain with A held: {(hold, band): [32 gains by beam B state]}."""
    columns = ("a_state", "b_state", "freq_ghz", "gain_re", "gain_im")
    table = {}
    for number, row in rows(path, columns):
        hold = _integer(path, number, row, "a_state", HOLDS)
        state = _integer(path, number, row, "b_state", range(STATES))
        band = _band(path, number, row)
        _store(path, number, table, (hold, state, band), _gain(path, number, row))

    keys = [(hold, state, band) for hold in HOLDS for band in BANDS for state in range(STATES)]
    _require(path, table, keys, ("a_state", "b_state", "freq_ghz"))
    return {(hold, band): [table[(hold, state, band)][1] for state in range(STATES)]
            for hold in HOLDS for band in BANDS}


# ---------------------------------------------------------------------------
# Bench post scripts
# ---------------------------------------------------------------------------

def run_file(name, arguments, environment):
    """Data file of a bench run: in SIGNOFF_DIR, or else in the folder given."""
    folder = environment.get("SIGNOFF_DIR") or (arguments[0] if arguments else None)
    if not folder:
        raise DataError(name, "no run folder: SIGNOFF_DIR is unset and no folder was given")
    return Path(folder) / name


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def post(script, file_name, read, figures, arguments, environment):
    """Read a run's data file and print its figures; 1 and nothing printed on bad data."""
    try:
        data = read(run_file(file_name, arguments, environment))
    except DataError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for name, value in figures(data):
        print(figure_line(name, value))
    return 0


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def return_ratio(vret, vfwd, iret):
    """Tian's return ratio from a voltage injection (the return and forward
    node voltages, source from return to forward) and a current injection
    (the current through the voltage source) at one frequency."""
    tv = -vret / vfwd
    ti = -iret / (iret + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def unity_margin(frequencies, ratios):
    """(unity-gain frequency, phase margin in degrees) at the first fall of
    |T| through 1. The phase is unwrapped from the first point, and the
    margin is 180 degrees plus the phase, wrapped into (-180, 180]."""
    if len(frequencies) != len(ratios) or len(frequencies) < 2:
        raise ValueError("need two or more points of frequency and return ratio")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies do not rise")
    magnitudes = [abs(ratio) for ratio in ratios]
    if magnitudes[0] <= 1:
        raise ValueError(f"loop gain is {magnitudes[0]:.3g} at the first point, not above 1")

    phases = [math.degrees(cmath.phase(ratios[0]))]
    for ratio in ratios[1:]:
        step = math.degrees(cmath.phase(ratio)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))

    for index in range(1, len(magnitudes)):
        if magnitudes[index - 1] > 1 >= magnitudes[index]:
            # interpolate on log frequency and log magnitude
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = low / (low - high)
            log_frequency = math.log(frequencies[index - 1]) + share * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margin = 180 + phase
            margin -= 360 * math.floor((margin + 180) / 360)
            return math.exp(log_frequency), margin
    raise ValueError("loop gain never falls through 1")
