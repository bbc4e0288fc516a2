#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# constellation.py    complex gain of beam A's 32 states
# ---------------------------------------------------------------------------
import math

import plotting
import metrics

SOURCE  = "signoff sim signoff/halquad.toml sweep_phase --corner tt"
NETLIST = "schematic blocks, extracted core"
BEAM    = "A"


def draw():
    options = plotting.arguments("Constellation of beam A at 28 and 39 GHz.",
                                 [("run", "run folder of the sweep_phase bench, holding sweep.csv")])
    data = plotting.input_file(options.run, "sweep.csv")
    sweep = metrics.read_sweep(data, noise=False)
    page, axes = plotting.figure(1, 2, 4.4)
    reach = max(abs(gain) for band in metrics.BANDS for gain in sweep[(BEAM, band)][0]) * 1.15

    for axis, band in zip(axes[0], metrics.BANDS):
        gains, _ = sweep[(BEAM, band)]
        radius = 10 ** (metrics.gain_mean_db(gains) / 20)
        circle = [complex(math.cos(angle), math.sin(angle)) * radius
                  for angle in (2 * math.pi * step / 360 for step in range(361))]
        axis.plot([point.real for point in circle], [point.imag for point in circle],
                  color="0.7", linewidth=0.8, label="mean gain")
        axis.plot([gain.real for gain in gains], [gain.imag for gain in gains], "o",
                  color=plotting.BEAM_COLOR[BEAM], markersize=3.5, label="state")
        for state in range(0, metrics.STATES, 4):
            gain = gains[state]
            axis.annotate(str(state), (gain.real, gain.imag), fontsize=7,
                          xytext=(4, 3), textcoords="offset points")

        axis.set_title(f"beam {BEAM}, {band} GHz", fontsize=9)
        axis.set_xlim(-reach, reach)
        axis.set_ylim(-reach, reach)
        axis.set_aspect("equal")
        axis.axhline(0, color="0.5", linewidth=0.4)
        axis.axvline(0, color="0.5", linewidth=0.4)
        axis.set_xlabel("Re V(out)/V(in)")
        axis.set_ylabel("Im V(out)/V(in)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    page.suptitle("Complex voltage gain of the 32 states, tt", fontsize=10)
    page.tight_layout(rect=(0, 0.06, 1, 1))
    plotting.caption(page, __file__, SOURCE, data, NETLIST)
    plotting.save(page, options.output)


if __name__ == "__main__":
    plotting.main(__file__, draw)
