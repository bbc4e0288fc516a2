#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# p1db_table.py    compression record over every state and band
# ---------------------------------------------------------------------------
import argparse
import datetime
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import metrics  # noqa: E402
import p1db_post  # noqa: E402

BENCH   = "p1db_states"
BEAMS   = ("a", "b")
SUMMARY = re.compile(rf"^{BENCH} (?P<point>[^:]*): (?P<text>.*)$")
FIGURE  = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

class Run:
    def __init__(self, state, band):
        self.state = state
        self.band = band
        self.figures = {}         # beam: (ip1db, small-signal gain, top compression)
        self.failures = {}        # beam: reason
        self.times = None         # wall, user, system seconds

    @property
    def name(self):
        return f"{self.state}_{self.band}"

    def fail(self, reason, beams=BEAMS):
        for beam in beams:
            self.failures.setdefault(beam, reason)


def summary_line(log):
    """The text after the colon of signoff's line for the bench, or None."""
    try:
        lines = log.read_text().splitlines()
    except OSError:
        return None
    found = [match["text"] for match in map(SUMMARY.match, lines) if match]
    return found[-1] if found else None


def printed_values(run_log):
    """The deck's own 'state = N' and 'band_ghz = B' lines."""
    values = {}
    try:
        text = run_log.read_text(errors="replace")
    except OSError:
        return values
    for line in text.splitlines():
        match = re.match(r"^(state|band_ghz) = (\S+)$", line.strip())
        if match:
            values[match[1]] = match[2]
    return values


def read_times(path):
    try:
        fields = path.read_text().split()
        wall, user, system = (float(field) for field in fields[-3:])
    except (OSError, ValueError):
        return None
    return wall, user, system


def collect(folder, state, band):
    run = Run(state, band)
    log = folder / f"{run.name}.log"
    run.times = read_times(folder / f"{run.name}.time")

    # signoff's verdict on the run
    text = summary_line(log)
    if text is None:
        run.fail(f"no line for {BENCH} in {log}")
        return run
    printed = dict(FIGURE.findall(text))
    post_failed = text.startswith(f"the post of bench {BENCH} ")
    if not post_failed and not all(f"ip1db_{beam}_dbm" in printed for beam in BEAMS):
        run.fail(text)
        return run

    # run folder and the state it ran
    places = sorted(path for path in (folder / run.name / "spec" / BENCH).glob("*") if path.is_dir())
    if len(places) != 1:
        run.fail(f"{len(places)} run folders under {folder / run.name}, not one")
        return run
    place = places[0]
    told = printed_values(place / "run.log")
    if told.get("state") != str(state) or told.get("band_ghz") != str(band):
        run.fail(f"the deck ran state {told.get('state')} at {told.get('band_ghz')} GHz")
        return run

    # each beam from the waveforms
    try:
        results = p1db_post.beam_results(place / p1db_post.STEPS_FILE, place / p1db_post.WAVE_FILE)
    except metrics.DataError as error:
        run.fail(str(error))
        return run
    for beam, result in results.items():
        if isinstance(result, metrics.DataError):
            run.fail(str(result), [beam])
            continue
        run.figures[beam] = result
    if post_failed and not run.failures:
        run.fail(text)
    return run


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def cell(run, beam, index):
    if beam in run.failures:
        return "failed" if index == 0 else "-"
    return f"{run.figures[beam][index]:.2f}"


def record(runs, command, bands, states):
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        f"# made by make p1db, one run a state and band: {command}",
        f"# corner tt, no mismatch, {today}",
        "# transistor level: schematic buffer, modulators, DACs and bias, hq_core extracted",
        "# from its layout (capacitance only); no figure comes from the model",
        "# input 1 dB compression of the available power of the 100 ohm source; gain is",
        "# the small-signal transducer gain; typical is the median over the states",
        "",
        f"{'state':>5}  {'band GHz':>8}  {'A ip1dB dBm':>11}  {'B ip1dB dBm':>11}  "
        f"{'A gain dB':>9}  {'B gain dB':>9}  {'CPU s':>6}  {'wall s':>6}",
    ]
    for run in runs:
        cpu, wall = (f"{run.times[1] + run.times[2]:.0f}", f"{run.times[0]:.0f}") if run.times else ("-", "-")
        lines.append(f"{run.state:>5}  {run.band:>8}  {cell(run, 'a', 0):>11}  {cell(run, 'b', 0):>11}  "
                     f"{cell(run, 'a', 1):>9}  {cell(run, 'b', 1):>9}  {cpu:>6}  {wall:>6}")

    lines += ["", f"{'band GHz':>8}  {'beam':>4}  {'worst dBm':>9}  {'state':>5}  {'typical dBm':>11}  {'states':>6}"]
    for band in bands:
        for beam in BEAMS:
            done = [(run.figures[beam][0], run.state) for run in runs
                    if run.band == band and beam in run.figures]
            if done:
                worst, where = min(done)
                typical = statistics.median(value for value, _ in done)
                lines.append(f"{band:>8}  {beam.upper():>4}  {worst:>9.2f}  {where:>5}  {typical:>11.2f}  "
                             f"{len(done):>3}/{len(states)}")
            else:
                lines.append(f"{band:>8}  {beam.upper():>4}  {'-':>9}  {'-':>5}  {'-':>11}  {0:>3}/{len(states)}")

    failures = [(run, beam) for run in runs for beam in BEAMS if beam in run.failures]
    lines += ["", f"failures: {len(failures)}"]
    for run, beam in failures:
        lines.append(f"  {run.band} GHz state {run.state} beam {beam.upper()}: {run.failures[beam]}")
    return "\n".join(lines) + "\n", len(failures)


def main(arguments):
    parser = argparse.ArgumentParser(description="compression record over every state and band")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--bands", type=int, nargs="+", default=list(metrics.BANDS))
    parser.add_argument("--states", type=int, default=metrics.STATES)
    args = parser.parse_args(arguments)

    bands = args.bands
    states = list(range(args.states))
    runs = [collect(args.folder, state, band) for band in bands for state in states]
    text, failures = record(runs, args.command, bands, states)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    sys.stdout.write(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
