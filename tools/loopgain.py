#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loopgain.py    phase margin of every bias loop in the channel
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import metrics  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CHANNEL  = ROOT / "benches" / "loop_channel.inc"
SWEEP    = "ac dec 20 1k 100G"
MINUTES  = 10

# loop: (forward node, return node), as named in loop_channel.inc
LOOPS = {
    "help": ("iref_s", "iref"),
    "reg":  ("pass_g", "ea_out"),
    "rep":  ("fol_g",  "rep_c"),
}


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# Each injection runs in a fresh ngspice of its own: a second operating
# point in the same deck, after an ac sweep and an alter, failed to
# converge where the first had converged.

def deck(header, netlist, loop, injection):
    forward, back = LOOPS[loop]
    channel = CHANNEL.read_text()
    if injection == "v":
        saved = f"v({back}) v({forward})"
    else:
        saved = f"i(v{loop})"
    return "\n".join([
        f"* {loop} loop, {injection} injection",
        f".include {header}",
        f".include {netlist}",
        channel,
        ".control",
        "set noaskquit",
        f"alter @{injection}{loop}[acmag] = 1",
        SWEEP,
        f"wrdata {loop}_{injection}.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set strict_errorhandling"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, header, netlist, loop, injection):
    name = f"{loop}_{injection}"
    (folder / f"{name}.sp").write_text(deck(header, netlist, loop, injection))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    with open(folder / f"{name}.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            raise RunError(f"{name}: ngspice ran over {MINUTES} minutes") from None
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
    return read_columns(folder / f"{name}.txt")


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

def read_columns(path):
    """wrdata of complex vectors: rows of (frequency, real, imaginary) per vector."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path.name}: cannot read ({error.strerror})") from None
    frequencies, vectors = [], None
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise RunError(f"{path.name}: line {number} is not numbers") from None
        if len(fields) % 3 or not fields:
            raise RunError(f"{path.name}: line {number} has {len(fields)} fields, not triples")
        count = len(fields) // 3
        if vectors is None:
            vectors = [[] for _ in range(count)]
        if count != len(vectors):
            raise RunError(f"{path.name}: line {number} has {count} vectors, not {len(vectors)}")
        frequencies.append(fields[0])
        for index in range(count):
            vectors[index].append(complex(fields[3 * index + 1], fields[3 * index + 2]))
    if vectors is None:
        raise RunError(f"{path.name}: no data")
    return frequencies, vectors


def margin(voltage_run, current_run):
    (frequencies, (back, forward)), (current_frequencies, (current,)) = voltage_run, current_run
    if frequencies != current_frequencies:
        raise RunError("the two injections ran at different frequencies")
    ratios = [metrics.return_ratio(v, f, i) for v, f, i in zip(back, forward, current)]
    try:
        unity, phase_margin = metrics.unity_margin(frequencies, ratios)
    except ValueError as error:
        raise RunError(str(error)) from None
    return abs(ratios[0]), unity, phase_margin


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"loopgain: {error.args[0]} is not set", file=sys.stderr)
        return 1

    spiceinit(folder)
    margins = {}
    try:
        for loop in LOOPS:
            runs = [simulate(folder, header, netlist, loop, injection) for injection in ("v", "i")]
            gain, unity, phase_margin = margin(*runs)
            margins[loop] = phase_margin
            print(f"{loop}_gain_dc = {gain:.4g}")
            print(f"{loop}_unity_hz = {unity:.4g}")
            print(metrics.figure_line(f"{loop}_margin_deg", phase_margin))
    except RunError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    print(metrics.figure_line("phase_margin_deg", margins["help"]))
    print(metrics.figure_line("margin_min_deg", metrics.least(margins.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
