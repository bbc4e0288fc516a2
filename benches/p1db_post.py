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
    for number, row in metrics._rows(path, columns):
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


def read_wave(path):
    """Columns time, vout and v(emf) of a wrdata file with vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise metrics.DataError(path, f"cannot read ({error.strerror})") from None

    header = None
    times, outputs, sources = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None:
            header = [field.lower() for field in fields]
            for column in ("time", "vout", "v(emf)"):
                if column not in header:
                    raise metrics.DataError(path, f"missing column {column}", number)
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
        outputs.append(values["vout"])
        sources.append(values["v(emf)"])

    if header is None:
        raise metrics.DataError(path, "empty file, no header")
    if not times:
        raise metrics.DataError(path, "no data lines")
    return times, outputs, sources


def window(wave, start, stop):
    """Samples from start up to stop, stop itself left out."""
    times, outputs, sources = wave
    step = (times[-1] - times[0]) / max(1, len(times) - 1)
    first = bisect.bisect_left(times, start - 0.5 * step)
    last = bisect.bisect_left(times, stop - 0.5 * step)
    return times[first:last], outputs[first:last], sources[first:last]


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def step_gain(wave, step, start, stop, where):
    times, outputs, sources = window(wave, start, stop)
    if not times:
        raise metrics.DataError(where, f"no samples between {start:.6e} and {stop:.6e} s")
    out_peak = abs(fundamental(times, outputs, step["freq_hz"], where))
    emf_peak = abs(fundamental(times, sources, step["freq_hz"], where))
    if out_peak == 0.0 or emf_peak == 0.0:
        raise metrics.DataError(where, "no signal at the test frequency")
    return transducer_db(out_peak, emf_peak), emf_peak


def gains(steps, wave, where):
    """Transducer gain of every step over its window, checked for settling and drive."""
    rows = []
    for step in steps:
        here = f"{where}:{step['line']}"
        start, stop = step["window_start"], step["window_stop"]
        gain, emf_peak = step_gain(wave, step, start, stop, here)

        if abs(available_dbm(emf_peak) - step["pin_dbm"]) > EMF_DB:
            raise metrics.DataError(here, f"EMF is {available_dbm(emf_peak):.3f} dBm, "
                                          f"listed as {step['pin_dbm']:.3f} dBm")

        # Same length of window just before, if the step holds it.
        earlier = start - (stop - start)
        if earlier >= step["settle_start"] - 1e-3 * (stop - start):
            previous, _ = step_gain(wave, step, earlier, start, here)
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


def figures(steps_path, wave_path):
    steps = read_steps(steps_path)
    wave = read_wave(wave_path)
    ip1db, small, top = compression(gains(steps, wave, steps_path), steps_path)
    return [
        ("ip1db_28_dbm",       ip1db),
        ("gain_small_db",      small),
        ("compression_top_db", top),
    ]


def main(arguments):
    try:
        steps_path = metrics.run_file(STEPS_FILE, arguments, os.environ)
        wave_path = metrics.run_file(WAVE_FILE, arguments, os.environ)
        results = figures(steps_path, wave_path)
    except metrics.DataError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(metrics.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
