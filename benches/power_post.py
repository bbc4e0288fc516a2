#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_post.py    npn13G2 Vce over a supply transient, read with its current
# ---------------------------------------------------------------------------
# Two criteria are printed for the same run:
#  - the largest Vce of any npn13G2 while its Vbe is above 0.65 V, the row
#    startup_vce, which counts a nanoampere at -40 C as conducting;
#  - for each device family, the largest Vce while the collector carries
#    more than 1 % and more than 10 % of the device's own operating current,
#    and the longest time that one device of the family spends above 1.5 V
#    while it carries more than 1 %. The operating current is the device's
#    mean collector current over a window of the settled run.
#
#   power_post.py [--window NAME START_NS END_NS]... [--op START_NS END_NS] [RUN_FOLDER]
#
# Each --window judges that part of the run and prints its figures with
# NAME_ in front; without one, the whole run is judged and the figures carry
# no prefix. --op gives the operating-current window (default: the last 5 ns
# of the run).
import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))
import headroom_post  # noqa: E402
import metrics  # noqa: E402

LISTING   = "power.lst"
RAW       = "power.raw"
VBE_ON    = 0.65
VCE_LIMIT = 1.5
SHARES    = ((0.01, "1pct"), (0.10, "10pct"))
OP_SPAN_S = 5e-9
TIME_EPS  = 1e-15

# Every npn13G2 of the channel falls in exactly one family, by its instance
# path in the expanded listing.
FAMILIES = (
    ("bias",        re.compile(r"^q\.xdut\.xbias\.")),
    ("buf_pair",    re.compile(r"^q\.xdut\.xfront\.xbuf\.xq[pn]\d")),
    ("buf_cascode", re.compile(r"^q\.xdut\.xfront\.xbuf\.xqc[pn]\d")),
    ("input_pairs", re.compile(r"^q\.xdut\.xfront\.xcore\.")),
    ("quads",       re.compile(r"^q\.xdut\.xback\.xvm[ab]\.xq[iq]")),
    ("combiners",   re.compile(r"^q\.xdut\.xback\.xvm[ab]\.xqc")),
    ("dac_diodes",  re.compile(r"^q\.xdut\.xback\.xd[ab][iq]\.xdiode")),
)


def family_of(path, name):
    found = [family for family, pattern in FAMILIES if pattern.search(name)]
    if len(found) != 1:
        what = "no family" if not found else f"families {', '.join(found)}"
        raise metrics.DataError(path, f"npn13G2 {name} falls in {what}")
    return found[0]


def _trace(path, nodes, node, name):
    if node in headroom_post.GROUNDS:
        return None
    if node not in nodes:
        raise metrics.DataError(path, f"no voltage of node {node} ({name})")
    return nodes[node]


def _indices(path, time, start, end, what):
    points = [index for index, moment in enumerate(time)
              if start - TIME_EPS <= moment <= end + TIME_EPS]
    if len(points) < 2:
        raise metrics.DataError(path, f"the {what} window {start * 1e9:.3f} to {end * 1e9:.3f} ns holds fewer than two points")
    return points


def judge(devices, time, nodes, currents, listing_path, raw_path, start, end, op_start, op_end):
    """Figures of the run between start and end (seconds).

    Returns (conducting, families): conducting is (Vce, device, time, Ic) of the
    worst device with Vbe above VBE_ON; families maps each family to a dict
    with, for each share, (Vce, device, time, Ic, Iop) or None, and 'over'
    as (seconds, device).
    """
    points = _indices(raw_path, time, start, end, "judged")
    op_points = _indices(raw_path, time, op_start, op_end, "operating-current")

    conducting = None
    families = {family: {"count": 0, "over": (0.0, None),
                         **{label: None for _, label in SHARES}}
                for family, _ in FAMILIES}
    for name, (collector, base, emitter) in devices["npn"]:
        family = family_of(listing_path, name)
        key = f"@{name}[ic]"
        if key not in currents:
            raise metrics.DataError(raw_path, f"no collector current of {name} (save {key})")
        ic = currents[key]
        vc = _trace(raw_path, nodes, collector, name)
        vb = _trace(raw_path, nodes, base, name)
        ve = _trace(raw_path, nodes, emitter, name)

        def level(trace, index):
            return 0.0 if trace is None else trace[index]

        # time-weighted, because the simulator's steps are uneven
        span = time[op_points[-1]] - time[op_points[0]]
        i_op = sum((ic[a] + ic[b]) * (time[b] - time[a])
                   for a, b in zip(op_points, op_points[1:])) / (2.0 * span)
        if not i_op > 0.0:
            raise metrics.DataError(raw_path, f"{name} carries {i_op:.4g} A in the operating-current window")
        entry = families[family]
        entry["count"] += 1

        over = 0.0
        previous = None
        for index in points:
            vce = level(vc, index) - level(ve, index)
            vbe = level(vb, index) - level(ve, index)
            current = ic[index]
            if vbe > VBE_ON and (conducting is None or vce > conducting[0]):
                conducting = (vce, name, time[index], current)
            for share, label in SHARES:
                if current > share * i_op:
                    best = entry[label]
                    if best is None or vce > best[0]:
                        entry[label] = (vce, name, time[index], current, i_op)
            stressed = current > SHARES[0][0] * i_op and vce > VCE_LIMIT
            if previous is not None:
                span = time[index] - previous[0]
                over += span * (previous[1] + stressed) / 2.0
            previous = (time[index], stressed)
        if over > entry["over"][0]:
            entry["over"] = (over, name)

    if conducting is None:
        raise metrics.DataError(raw_path, f"no npn13G2 conducts at any point (Vbe above {VBE_ON} V)")
    for family, entry in families.items():
        if entry["count"] == 0:
            raise metrics.DataError(listing_path, f"no npn13G2 of family {family} in the listing")
    if all(entry[SHARES[0][1]] is None for entry in families.values()):
        raise metrics.DataError(raw_path, f"no npn13G2 carries more than {100 * SHARES[0][0]:g} % of its operating "
                                          f"current from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return conducting, families


def report(conducting, families, prefix):
    lead = f"{prefix}_" if prefix else ""
    lines = []
    vce, device, moment, current = conducting
    lines.append(metrics.figure_line(f"{lead}startup_vce_max_v", vce))
    lines.append(f"worst {lead}startup vce: {device} {vce:.4f} V at {moment * 1e9:.4f} ns, ic {current * 1e6:.4g} uA")
    worst_share = None
    for family, entry in families.items():
        lines.append(f"{lead}{family}_count = {entry['count']}")
        for _, label in SHARES:
            best = entry[label]
            if best is None:
                lines.append(f"{lead}{family}: never above {label} of its current")
                continue
            vce, device, moment, current, i_op = best
            lines.append(metrics.figure_line(f"{lead}{family}_vce_{label}_v", vce))
            lines.append(f"worst {lead}{family} {label}: {device} {vce:.4f} V at {moment * 1e9:.4f} ns, "
                         f"ic {current * 1e6:.4g} uA of {i_op * 1e6:.4g} uA ({100 * current / i_op:.1f} %)")
            if label == SHARES[0][1] and (worst_share is None or vce > worst_share):
                worst_share = vce
        seconds, device = entry["over"]
        lines.append(metrics.figure_line(f"{lead}{family}_over_1p5_ns", seconds * 1e9))
        if device is not None:
            lines.append(f"longest {lead}{family} above {VCE_LIMIT} V: {device} {seconds * 1e9:.4f} ns")
    lines.append(metrics.figure_line(f"{lead}vce_1pct_max_v", worst_share))
    return lines


def parse(arguments):
    parser = argparse.ArgumentParser(prog="power_post.py", add_help=False)
    parser.add_argument("--window", nargs=3, action="append", default=[])
    parser.add_argument("--op", nargs=2, type=float, default=None)
    parser.add_argument("folder", nargs="*")
    try:
        options = parser.parse_args(arguments)
    except SystemExit:
        raise metrics.DataError("power_post.py", f"cannot read the arguments '{' '.join(arguments)}'") from None
    windows = []
    for name, start, end in options.window:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise metrics.DataError("power_post.py", f"window name '{name}' is not a lower-case name")
        if name in (taken for taken, _, _ in windows):
            raise metrics.DataError("power_post.py", f"window '{name}' given twice")
        try:
            windows.append((name, float(start) * 1e-9, float(end) * 1e-9))
        except ValueError:
            raise metrics.DataError("power_post.py", f"window '{name}' bounds '{start}' '{end}' are not numbers") from None
    options.windows = windows
    return options


def main(arguments):
    try:
        options = parse(arguments)
        listing_path = metrics.run_file(LISTING, options.folder, os.environ)
        raw_path = metrics.run_file(RAW, options.folder, os.environ)
        devices = headroom_post.read_listing(listing_path)
        time, nodes, currents = headroom_post.read_raw(raw_path, currents=True)
        if options.op is None:
            op_start, op_end = time[-1] - OP_SPAN_S, time[-1]
        else:
            op_start, op_end = (value * 1e-9 for value in options.op)
        windows = options.windows or [("", time[0], time[-1])]
        results = []
        for name, start, end in windows + [("op", op_start, op_end)]:
            if not start < end:
                raise metrics.DataError(raw_path, f"window {name or 'of the run'} ends before it starts")
        for name, start, end in windows:
            results.append((name, judge(devices, time, nodes, currents, listing_path, raw_path,
                                        start, end, op_start, op_end)))
    except metrics.DataError as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1

    print(f"npn_count = {len(devices['npn'])}")
    for name, (conducting, families) in results:
        for line in report(conducting, families, name):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
