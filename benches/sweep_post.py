#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep_post.py    state sweep figures from sweep.csv
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import metrics  # noqa: E402


def figures(sweep, noise=True):
    beam_figures = []
    band_figures = []
    step_errors = []
    for band in metrics.BANDS:
        phase_rms = {}
        gain_rms = {}
        gain_mean = {}
        noise_by_beam = {}
        for beam in metrics.BEAMS:
            gains, noise_figures = sweep[(beam, band)]
            phase_rms[beam] = metrics.phase_rms_deg(gains)
            gain_rms[beam] = metrics.gain_rms_db(gains)
            gain_mean[beam] = metrics.gain_mean_db(gains)
            step_errors.append(metrics.step_error_max_deg(gains))

            suffix = f"{band}_{beam.lower()}"
            beam_figures += [
                (f"phase_rms_{suffix}_deg", phase_rms[beam]),
                (f"gain_rms_{suffix}_db",   gain_rms[beam]),
                (f"gain_mean_{suffix}_db",  gain_mean[beam]),
            ]
            if noise:
                noise_by_beam[beam] = metrics.worst(noise_figures)
                beam_figures.append((f"nf_{suffix}_db", noise_by_beam[beam]))

        # worse beam
        band_figures += [
            (f"phase_rms_{band}_deg", metrics.worst(phase_rms.values())),
            (f"gain_rms_{band}_db",   metrics.worst(gain_rms.values())),
            (f"gain_mean_{band}_db",  metrics.least(gain_mean.values())),
        ]
        if noise:
            band_figures.append((f"nf_{band}_db", metrics.worst(noise_by_beam.values())))

    return band_figures + [("step_error_max_deg", metrics.worst(step_errors))] + beam_figures


def main(arguments):
    # --no-noise: a sweep without .noise, as the mismatch samples run it
    noise = "--no-noise" not in arguments
    arguments = [argument for argument in arguments if argument != "--no-noise"]
    return metrics.post("sweep_post", "sweep.csv",
                        lambda path: metrics.read_sweep(path, noise),
                        lambda sweep: figures(sweep, noise), arguments, os.environ)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
