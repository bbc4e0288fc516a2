#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# headroom_post.py    device terminal voltages from the headroom run
# ---------------------------------------------------------------------------
import math
import operator
import os
import re
import sys
from array import array
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import metrics  # noqa: E402

LISTING   = "headroom.lst"
RAW       = "headroom.raw"
WINDOW_S  = 0.3e-9
TIME_EPS  = 1e-15
GROUNDS   = ("0", "gnd")

# Model cards of the kit devices, as ngspice names them after expansion
# (a model local to a subcircuit gets the instance path and a colon).
NPN_MODEL = re.compile(r"(?:^|:)npn13g2_nx_vbic$")
MOS_MODEL = re.compile(r"(?:^|:)sg13g2_(lv|hv)_[np]mos_psp$")

# ngspice cuts a listing line near 4 kB. Model cards hit that, device cards
# never should, and a cut device card is taken as garbled.
LINE_LIMIT = 4000

CARD = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


# ---------------------------------------------------------------------------
# Expanded listing
# ---------------------------------------------------------------------------

def _model_index(tokens, pattern):
    for index in range(1, len(tokens)):
        if "=" in tokens[index]:
            break
        found = pattern.search(tokens[index])
        if found:
            return index, found
    return None, None


def read_listing(path):
    """Kit devices by kind (npn, lv, hv), each as (name, terminal nodes)."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise metrics.DataError(path, f"cannot read ({error.strerror})") from None

    devices = {"npn": [], "lv": [], "hv": []}
    names = set()
    cards = 0
    for number, line in enumerate(text.splitlines(), start=1):
        card = CARD.match(line)
        if not card:
            continue
        cards += 1
        tokens = card.group(1).lower().split()
        name = tokens[0]

        if name.startswith("q"):
            index, _ = _model_index(tokens, NPN_MODEL)
            if index is None:
                continue
            kind, nodes, allowed = "npn", tuple(tokens[1:4]), (4, 5, 6)
        elif name.startswith(("n", "m")):
            index, found = _model_index(tokens, MOS_MODEL)
            if index is None:
                continue
            kind, nodes, allowed = found.group(1), tuple(tokens[1:5]), (5,)
        else:
            continue

        if len(line) >= LINE_LIMIT:
            raise metrics.DataError(path, f"device card of {name} is cut short", number)
        if index not in allowed:
            raise metrics.DataError(path, f"{name} has {index - 1} nodes before its model", number)
        if name in names:
            raise metrics.DataError(path, f"device {name} listed twice", number)
        names.add(name)
        devices[kind].append((name, nodes))

    if cards == 0:
        raise metrics.DataError(path, "no netlist cards, not an expanded listing")
    for kind, label in (("npn", "npn13G2"), ("lv", "sg13_lv MOS"), ("hv", "sg13_hv MOS")):
        if not devices[kind]:
            raise metrics.DataError(path, f"no {label} devices found")
    return devices


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def _header_number(path, header, key):
    text = header.get(key)
    if text is None:
        raise metrics.DataError(path, f"header has no '{key}' line")
    try:
        value = int(text)
    except ValueError:
        raise metrics.DataError(path, f"'{key}' is not a count: '{text}'") from None
    if value <= 0:
        raise metrics.DataError(path, f"'{key}' is {value}")
    return value


def read_raw(path, currents=False):
    """Node voltages of a transient raw file, binary or ASCII: (time, {node: values}).

    With currents, also the saved currents, by the name inside i(...):
    (time, {node: values}, {current: values}).
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise metrics.DataError(path, f"cannot read ({error.strerror})") from None

    # header
    header = {}
    names = []
    position = 0
    body = None
    in_variables = False
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            body = stripped[:-1]
            break
        if in_variables and line[:1] in ("\t", " "):
            fields = stripped.split()
            if len(fields) < 3:
                raise metrics.DataError(path, f"garbled variable line '{stripped}'")
            names.append((fields[1].lower(), fields[2].lower()))
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            raise metrics.DataError(path, f"garbled header line '{stripped[:60]}'")
        header[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if body is None:
        raise metrics.DataError(path, "no Binary: or Values: section, not a raw file")

    if "complex" in header.get("Flags", "").lower():
        raise metrics.DataError(path, "complex data, a transient raw file is real")
    variables = _header_number(path, header, "No. Variables")
    points = _header_number(path, header, "No. Points")
    if len(names) != variables:
        raise metrics.DataError(path, f"{len(names)} variables listed where the header says {variables}")
    if names[0][0] != "time":
        raise metrics.DataError(path, f"first variable is '{names[0][0]}', not time")

    # values, point by point
    if body == "Binary":
        values = array("d")
        size = variables * points * values.itemsize
        if len(data) - position != size:
            raise metrics.DataError(path, f"{len(data) - position} data bytes where {points} points need {size}")
        values.frombytes(data[position:])
        if sys.byteorder != "little":
            values.byteswap()
    else:
        tokens = data[position:].decode("latin-1").split()
        if len(tokens) != points * (variables + 1):
            raise metrics.DataError(path, f"{len(tokens)} values where {points} points need {points * (variables + 1)}")
        values = array("d")
        for point in range(points):
            group = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
            if group[0] != str(point):
                raise metrics.DataError(path, f"point {point} is numbered '{group[0]}'")
            for token in group[1:]:
                try:
                    values.append(float(token))
                except ValueError:
                    raise metrics.DataError(path, f"value of point {point} is not a number: '{token}'") from None

    if not all(math.isfinite(value) for value in values):
        raise metrics.DataError(path, "values are not all finite")
    time = values[0::variables]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise metrics.DataError(path, "time runs backwards")

    nodes = {}
    branches = {}
    for index, (name, kind) in enumerate(names):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            nodes[match.group(1) if match else name] = values[index::variables]
        elif kind == "current" and currents:
            match = re.fullmatch(r"i\((.+)\)", name)
            branches[match.group(1) if match else name] = values[index::variables]
    if not nodes:
        raise metrics.DataError(path, "no node voltages")
    if currents:
        return time, nodes, branches
    return time, nodes


# ---------------------------------------------------------------------------
# Reductions
# ---------------------------------------------------------------------------

def window(path, time):
    """Indices of the points in the last WINDOW_S of the run."""
    start = time[-1] - WINDOW_S
    if time[0] > start + TIME_EPS:
        span = (time[-1] - time[0]) * 1e9
        raise metrics.DataError(path, f"run covers {span:.3f} ns, the window needs {WINDOW_S * 1e9:.3f} ns")
    return [index for index, value in enumerate(time) if value >= start - TIME_EPS]


def _voltages(path, nodes, name, node, points):
    if node in GROUNDS:
        return [0.0] * len(points)
    if node not in nodes:
        raise metrics.DataError(path, f"no voltage of node {node} ({name})")
    trace = nodes[node]
    return [trace[index] for index in points]


def headroom(devices, time, nodes, raw_path):
    """Worst (value, device, time) of Vce max, Vcb min and the lv and hv MOS terminal spread."""
    points = window(raw_path, time)
    results = {}

    vce = []
    vcb = []
    for name, (collector, base, emitter) in devices["npn"]:
        vc = _voltages(raw_path, nodes, name, collector, points)
        vb = _voltages(raw_path, nodes, name, base, points)
        ve = _voltages(raw_path, nodes, name, emitter, points)
        vce += [(c - e, name, time[index]) for c, e, index in zip(vc, ve, points)]
        vcb += [(c - b, name, time[index]) for c, b, index in zip(vc, vb, points)]
    results["vce"] = _pick(vce, operator.gt)
    results["vcb"] = _pick(vcb, operator.lt)

    for kind in ("lv", "hv"):
        spread = []
        for name, terminals in devices[kind]:
            traces = [_voltages(raw_path, nodes, name, node, points) for node in terminals]
            spread += [(max(levels) - min(levels), name, time[index])
                       for levels, index in zip(zip(*traces), points)]
        results[kind] = _pick(spread, operator.gt)
    return results


def conducting_vce(devices, time, nodes, raw_path, vbe_on):
    """Worst (Vce, device, time) over every point where the npn13G2 conducts (Vbe above vbe_on)."""
    points = range(len(time))
    vce = []
    for name, (collector, base, emitter) in devices["npn"]:
        vc = _voltages(raw_path, nodes, name, collector, points)
        vb = _voltages(raw_path, nodes, name, base, points)
        ve = _voltages(raw_path, nodes, name, emitter, points)
        vce += [(c - e, name, time[index]) for c, b, e, index in zip(vc, vb, ve, points) if b - e > vbe_on]
    if not vce:
        raise metrics.DataError(raw_path, f"no npn13G2 conducts at any point (Vbe above {vbe_on} V)")
    return _pick(vce, operator.gt)


def _pick(entries, choose):
    # Ties go to the first device in listing order.
    best = entries[0]
    for entry in entries[1:]:
        if choose(entry[0], best[0]):
            best = entry
    return best


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

FIGURES = (
    ("vce", "vce_max_v"),
    ("vcb", "vcb_min_v"),
    ("lv",  "lv_max_v"),
    ("hv",  "hv_max_v"),
)


def main(arguments):
    try:
        listing_path = metrics.run_file(LISTING, arguments, os.environ)
        raw_path = metrics.run_file(RAW, arguments, os.environ)
        devices = read_listing(listing_path)
        time, nodes = read_raw(raw_path)
        results = headroom(devices, time, nodes, raw_path)
    except metrics.DataError as error:
        print(f"headroom_post: {error}", file=sys.stderr)
        return 1

    print(f"npn_count = {len(devices['npn'])}")
    print(f"lv_count = {len(devices['lv'])}")
    print(f"hv_count = {len(devices['hv'])}")
    for key, name in FIGURES:
        print(metrics.figure_line(name, results[key][0]))
    for key, _ in FIGURES:
        value, device, moment = results[key]
        print(f"worst {key}: {device} {value:.4f} V at {moment * 1e9:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
