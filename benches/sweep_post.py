#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep_post.py    state sweep figures from sweep.csv
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import metrics  # noqa: E402

QUAD_STATES = HERE / "quad_states.inc"


def quadrature_figures(quadrature, committed):
    """Worst quadrature error over all states, the ends of the signed range,
    and how far the worst lies above the quad bench's committed states."""
    lines = []
    for band in metrics.BANDS:
        errors = quadrature[band]
        worst, worst_state = metrics.worst_magnitude(errors)
        held, held_state = metrics.worst_magnitude(errors, committed[band])
        (high, high_state), (low, low_state) = metrics.signed_range(errors)
        lines += [
            (f"quad_worst_{band}_deg",   worst),
            (f"quad_worst_{band}_state", worst_state),
            (f"quad_gap_{band}_deg",     worst - held),
            (f"quad_held_{band}_state",  held_state),
            (f"quad_high_{band}_deg",    high),
            (f"quad_high_{band}_state",  high_state),
            (f"quad_low_{band}_deg",     low),
            (f"quad_low_{band}_state",   low_state),
        ]
    return lines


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
    # --no-noise: a sweep without .noise, as the mismatch samples run it;
    # --states FILE: the quad bench's committed states, for the tests
    noise = "--no-noise" not in arguments
    arguments = [argument for argument in arguments if argument != "--no-noise"]
    states_path = QUAD_STATES
    if "--states" in arguments:
        at = arguments.index("--states")
        if at + 1 >= len(arguments):
            print("sweep_post: --states needs a file", file=sys.stderr)
            return 2
        states_path = Path(arguments[at + 1])
        del arguments[at:at + 2]

    def read(path):
        committed = metrics.read_quad_states(states_path)
        return metrics.read_sweep(path, noise), metrics.read_quadrature(path), committed

    def reduce(data):
        sweep, quadrature, committed = data
        return figures(sweep, noise) + quadrature_figures(quadrature, committed)

    return metrics.post("sweep_post", "sweep.csv", read, reduce, arguments, os.environ)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
