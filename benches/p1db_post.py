#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# p1db_post.py    input 1 dB compression from the stepped transient
# ---------------------------------------------------------------------------
import bisect
import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import metrics  # noqa: E402

STEPS_FILE   = "p1db_steps.csv"
WAVE_FILE    = "p1db_wave.txt"
SOURCE_OHM   = 100.0
REFERENCE    = 2          # lowest steps averaged for the small-signal gain
LINEAR_DB    = 0.05       # largest spread of the reference steps
SETTLE_DB    = 0.05       # largest change between the last two windows of a step
EMF_DB       = 0.05       # largest error of the EMF against its listed power
PERIOD_SLACK = 1e-6
BEAM_OUTPUTS = {"a": "vouta", "b": "voutb"}


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

def available_dbm(emf_peak):
    """Available power of the 100 ohm source for an EMF of this peak."""
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * SOURCE_OHM) / 1e-3)


def transducer_db(out_peak, emf_peak):
    """Load power over available power, 100 ohm on both sides."""
    return 20.0 * math.log10(2.0 * out_peak / emf_peak)


# ---------------------------------------------------------------------------
# Fourier coefficient
# ---------------------------------------------------------------------------

def fundamental(times, values, freq, where="samples"):
    """Complex peak amplitude at freq of uniform samples spanning whole periods."""
    count = len(times)
    if count < 8:
        raise metrics.DataError(where, f"only {count} samples in the window")
    step = (times[-1] - times[0]) / (count - 1)
    if step <= 0.0:
        raise metrics.DataError(where, "time does not increase")
    for earlier, later in zip(times, times[1:]):
        if abs(later - earlier - step) > 1e-3 * step:
            raise metrics.DataError(where, f"uneven sample spacing near {earlier:.6e} s")

    # The window is count steps long, so the sample after the last one
    # would start the next period.
    periods = count * step * freq
    if abs(periods - round(periods)) > PERIOD_SLACK * max(1.0, periods) or round(periods) < 1:
        raise metrics.DataError(where, f"window is {periods:.6f} periods, not a whole number")

    total = sum(value * cmath.exp(-2j * math.pi * freq * time)
                for time, value in zip(times, values))
    return 2.0 * total / count


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_steps(path):
    """Steps in file order: dicts of step, pin_dbm, emf_amp, freq_hz, window times."""
    columns = ("step", "pin_dbm", "emf_amp", "freq_ghz",
               "settle_start", "window_start", "window_stop")
    steps = []
    for number, row in metrics.rows(path, columns):
        step = {column: metrics._number(path, number, row, column) for column in columns}
        step["freq_hz"] = step.pop("freq_ghz") * 1e9
        step["line"] = number
        if not step["settle_start"] < step["window_start"] < step["window_stop"]:
            raise metrics.DataError(path, "window times out of order", number)
        if step["emf_amp"] <= 0.0:
            raise metrics.DataError(path, "EMF amplitude is not positive", number)
        if steps and step["pin_dbm"] <= steps[-1]["pin_dbm"]:
            raise metrics.DataError(path, "pin_dbm does not rise from the line before", number)
        steps.append(step)
    return steps


def read_wave(path, outputs=("vout",)):
    """Time, the named outputs and v(emf) of a wrdata file with vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise metrics.DataError(path, f"cannot read ({error.strerror})") from None

    header = None
    times, sources = [], []
    columns = {output: [] for output in outputs}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None:
            header = [field.lower() for field in fields]
            for column in ("time", *outputs, "v(emf)"):
                if column not in header:
                    raise metrics.DataError(path, f"missing column {column}", number)
            if len(set(header)) != len(header):
                raise metrics.DataError(path, "a column name appears twice", number)
            continue
        if len(fields) != len(header):
            raise metrics.DataError(path, f"{len(fields)} fields where the header has {len(header)}", number)
        try:
            values = dict(zip(header, (float(field) for field in fields)))
        except ValueError:
            raise metrics.DataError(path, "a field is not a number", number) from None
        if not all(math.isfinite(value) for value in values.values()):
            raise metrics.DataError(path, "a field is not finite", number)
        if times and values["time"] <= times[-1]:
            raise metrics.DataError(path, "time does not increase", number)
        times.append(values["time"])
        sources.append(values["v(emf)"])
        for output in outputs:
            columns[output].append(values[output])

    if header is None:
        raise metrics.DataError(path, "empty file, no header")
    if not times:
        raise metrics.DataError(path, "no data lines")
    return times, columns, sources


def window(wave, start, stop):
    """Samples from start up to stop, stop itself left out."""
    times, columns, sources = wave
    step = (times[-1] - times[0]) / max(1, len(times) - 1)
    first = bisect.bisect_left(times, start - 0.5 * step)
    last = bisect.bisect_left(times, stop - 0.5 * step)
    return (times[first:last],
            {output: values[first:last] for output, values in columns.items()},
            sources[first:last])


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def step_gain(wave, output, step, start, stop, where):
    times, columns, sources = window(wave, start, stop)
    if not times:
        raise metrics.DataError(where, f"no samples between {start:.6e} and {stop:.6e} s")
    out_peak = abs(fundamental(times, columns[output], step["freq_hz"], where))
    emf_peak = abs(fundamental(times, sources, step["freq_hz"], where))
    if out_peak == 0.0 or emf_peak == 0.0:
        raise metrics.DataError(where, "no signal at the test frequency")
    return transducer_db(out_peak, emf_peak), emf_peak


def gains(steps, wave, where, output="vout"):
    """Transducer gain of every step over its window, checked for settling and drive."""
    rows = []
    for step in steps:
        here = f"{where}:{step['line']}"
        start, stop = step["window_start"], step["window_stop"]
        gain, emf_peak = step_gain(wave, output, step, start, stop, here)

        if abs(available_dbm(emf_peak) - step["pin_dbm"]) > EMF_DB:
            raise metrics.DataError(here, f"EMF is {available_dbm(emf_peak):.3f} dBm, "
                                          f"listed as {step['pin_dbm']:.3f} dBm")

        # Same length of window just before, if the step holds it.
        earlier = start - (stop - start)
        if earlier >= step["settle_start"] - 1e-3 * (stop - start):
            previous, _ = step_gain(wave, output, step, earlier, start, here)
            if abs(gain - previous) > SETTLE_DB:
                raise metrics.DataError(here, f"gain still moves by {gain - previous:+.3f} dB "
                                              f"between the last two windows")
        rows.append((step["pin_dbm"], gain))
    return rows


def compression(rows, where):
    """Input 1 dB point, small-signal gain and compression at the top step."""
    if len(rows) < REFERENCE + 2:
        raise metrics.DataError(where, f"only {len(rows)} steps")
    reference = [gain for _, gain in rows[:REFERENCE]]
    if max(reference) - min(reference) > LINEAR_DB:
        raise metrics.DataError(where, "the lowest steps already differ by "
                                       f"{max(reference) - min(reference):.3f} dB, no small-signal reference")
    small = metrics.mean(reference)

    drops = [(pin, small - gain) for pin, gain in rows]
    for (pin_low, drop_low), (pin_high, drop_high) in zip(drops, drops[1:]):
        if drop_high >= 1.0:
            fraction = (1.0 - drop_low) / (drop_high - drop_low)
            return pin_low + fraction * (pin_high - pin_low), small, drops[-1][1]

    top_pin, top_drop = drops[-1]
    top_drop = round(top_drop, 3) + 0.0
    raise metrics.DataError(where, f"gain falls by only {top_drop:.3f} dB up to the top step "
                                   f"at {top_pin:.2f} dBm, no 1 dB point in range")


def figures(steps_path, wave_path, output="vout"):
    steps = read_steps(steps_path)
    wave = read_wave(wave_path, (output,))
    ip1db, small, top = compression(gains(steps, wave, steps_path, output), steps_path)
    return [
        ("ip1db_28_dbm",       ip1db),
        ("gain_small_db",      small),
        ("compression_top_db", top),
    ]


# ---------------------------------------------------------------------------
# Both beams
# ---------------------------------------------------------------------------
# Each beam is reduced on its own, so one that fails leaves the other's
# figures standing.

def beam_results(steps_path, wave_path):
    """{beam: (ip1db, small-signal gain, top compression) or the DataError}."""
    steps = read_steps(steps_path)
    wave = read_wave(wave_path, tuple(BEAM_OUTPUTS.values()))
    results = {}
    for beam, output in BEAM_OUTPUTS.items():
        try:
            results[beam] = compression(gains(steps, wave, steps_path, output), steps_path)
        except metrics.DataError as error:
            results[beam] = error
    return results


def beam_figures(results):
    lines, failures = [], []
    for beam, result in results.items():
        if isinstance(result, metrics.DataError):
            failures.append(f"beam {beam.upper()}: {result}")
            continue
        ip1db, small, top = result
        lines += [
            (f"ip1db_{beam}_dbm",          ip1db),
            (f"gain_small_{beam}_db",      small),
            (f"compression_top_{beam}_db", top),
        ]
    return lines, failures


def main(arguments):
    # --beams reduces both beams of a two-beam wave; --output NAME reduces
    # one named column under the single-beam figure names.
    beams = "--beams" in arguments
    arguments = [argument for argument in arguments if argument != "--beams"]
    output = "vout"
    if "--output" in arguments:
        where = arguments.index("--output")
        if where + 1 >= len(arguments):
            print("p1db_post: --output needs a column name", file=sys.stderr)
            return 1
        output = arguments[where + 1]
        del arguments[where:where + 2]
    try:
        steps_path = metrics.run_file(STEPS_FILE, arguments, os.environ)
        wave_path = metrics.run_file(WAVE_FILE, arguments, os.environ)
        if beams:
            results, failures = beam_figures(beam_results(steps_path, wave_path))
        else:
            results, failures = figures(steps_path, wave_path, output), []
    except metrics.DataError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(metrics.figure_line(name, value))
    for failure in failures:
        print(f"p1db_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
