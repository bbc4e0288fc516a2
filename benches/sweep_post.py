#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep_post.py    state sweep figures from sweep.csv
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import metrics  # noqa: E402


def figures(sweep):
    beam_figures = []
    band_figures = []
    step_errors = []
    for band in metrics.BANDS:
        phase_rms = {}
        gain_rms = {}
        gain_mean = {}
        noise = {}
        for beam in metrics.BEAMS:
            gains, noise_figures = sweep[(beam, band)]
            phase_rms[beam] = metrics.phase_rms_deg(gains)
            gain_rms[beam] = metrics.gain_rms_db(gains)
            gain_mean[beam] = metrics.gain_mean_db(gains)
            noise[beam] = metrics.worst(noise_figures)
            step_errors.append(metrics.step_error_max_deg(gains))

            suffix = f"{band}_{beam.lower()}"
            beam_figures += [
                (f"phase_rms_{suffix}_deg", phase_rms[beam]),
                (f"gain_rms_{suffix}_db",   gain_rms[beam]),
                (f"gain_mean_{suffix}_db",  gain_mean[beam]),
                (f"nf_{suffix}_db",         noise[beam]),
            ]

        # worse beam
        band_figures += [
            (f"phase_rms_{band}_deg", metrics.worst(phase_rms.values())),
            (f"gain_rms_{band}_db",   metrics.worst(gain_rms.values())),
            (f"gain_mean_{band}_db",  metrics.least(gain_mean.values())),
            (f"nf_{band}_db",         metrics.worst(noise.values())),
        ]

    return band_figures + [("step_error_max_deg", metrics.worst(step_errors))] + beam_figures


def main(arguments):
    return metrics.post("sweep_post", "sweep.csv", metrics.read_sweep, figures, arguments, os.environ)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
