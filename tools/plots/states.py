#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# states.py    gain and phase error against state, both beams
# ---------------------------------------------------------------------------
import plotting
import metrics

SOURCE  = "signoff sim signoff/halquad.toml sweep_phase --corner tt"
NETLIST = "schematic blocks, extracted core"


def draw():
    options = plotting.arguments("Gain and phase error of every state.",
                                 [("run", "run folder of the sweep_phase bench, holding sweep.csv")])
    data = plotting.input_file(options.run, "sweep.csv")
    sweep = metrics.read_sweep(data, noise=False)
    page, axes = plotting.figure(2, 2, 6.2)
    states = range(metrics.STATES)

    for column, band in enumerate(metrics.BANDS):
        phase_axis, gain_axis = axes[0][column], axes[1][column]
        for beam in metrics.BEAMS:
            gains, _ = sweep[(beam, band)]
            levels = [metrics.gain_db(gain) for gain in gains]
            centre = metrics.mean(levels)
            style = dict(color=plotting.BEAM_COLOR[beam], marker="o" if beam == "A" else "x",
                         markersize=3, linewidth=1 if beam == "A" else 0)
            phase_axis.plot(states, metrics.phase_errors_deg(gains), **style,
                            label=f"beam {beam}, {metrics.phase_rms_deg(gains):.2f} deg rms")
            gain_axis.plot(states, [level - centre for level in levels], **style,
                           label=f"beam {beam}, {metrics.gain_rms_db(gains):.2f} dB rms, mean {centre:+.2f} dB")

        phase_axis.set_title(f"Phase error, {band} GHz", fontsize=9)
        gain_axis.set_title(f"Gain about the mean of 32 states, {band} GHz", fontsize=9)
        phase_axis.set_ylabel("deg")
        gain_axis.set_ylabel("dB")
        gain_axis.set_xlabel("state")

    for axis in (axis for line in axes for axis in line):
        axis.set_xticks(range(0, metrics.STATES + 1, 4))
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7, loc="upper left", frameon=False)
        low, high = axis.get_ylim()
        axis.set_ylim(low, high + 0.4 * (high - low))
    page.suptitle("Phase and gain error against state, tt", fontsize=10)
    page.tight_layout(rect=(0, 0.05, 1, 1))
    plotting.caption(page, __file__, SOURCE, data, NETLIST)
    plotting.save(page, options.output)


if __name__ == "__main__":
    plotting.main(__file__, draw)
