#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loopgain.py    phase margin of every bias loop in the channel
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_bench  # noqa: E402
import metrics  # noqa: E402
from command_bench import RunError, read_columns  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CHANNEL  = ROOT / "benches" / "loop_channel.inc"
SWEEP    = "ac dec 20 1k 100G"

# loop: (forward node, return node), as named in loop_channel.inc
LOOPS = {
    "help": ("iref_s", "iref"),
    "reg":  ("pass_g", "ea_out"),
    "rep":  ("fol_g",  "rep_c"),
}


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
    # The header comes after the fixture, so that the corner's supplies
    # override the fixture's default .param values: ngspice keeps the last.
    return "\n".join([
        f"* {loop} loop, {injection} injection",
        f".include {netlist}",
        channel,
        f".include {header}",
        ".control",
        "set noaskquit",
        f"alter @{injection}{loop}[acmag] = 1",
        SWEEP,
        f"wrdata {loop}_{injection}.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, header, netlist, loop, injection):
    name = f"{loop}_{injection}"
    command_bench.run_ngspice(folder, name, deck(header, netlist, loop, injection))
    return read_columns(folder / f"{name}.txt")


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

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
    margins = {}
    try:
        folder, header, netlist = command_bench.signoff_environment()
        command_bench.write_spiceinit(folder)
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
