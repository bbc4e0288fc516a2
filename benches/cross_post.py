#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cross_post.py    cross-beam figures from cross.csv
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import metrics  # noqa: E402


def figures(cross):
    hold_figures = []
    band_figures = []
    for band in metrics.BANDS:
        phase_pp = []
        gain_pp = []
        for hold in metrics.HOLDS:
            gains = cross[(hold, band)]
            phase_pp.append(metrics.phase_pp_deg(metrics.phase_deg(gain) for gain in gains))
            gain_pp.append(metrics.gain_pp_db(gains))
            hold_figures += [
                (f"phase_pp_{band}_a{hold}_deg", phase_pp[-1]),
                (f"gain_pp_{band}_a{hold}_db",   gain_pp[-1]),
            ]

        # worse hold
        band_figures += [
            (f"phase_pp_{band}_deg", metrics.worst(phase_pp)),
            (f"gain_pp_{band}_db",   metrics.worst(gain_pp)),
        ]

    return band_figures + hold_figures


def main(arguments):
    return metrics.post("cross_post", "cross.csv", metrics.read_cross, figures, arguments, os.environ)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
