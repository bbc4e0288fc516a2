#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# array.py    four-element array pattern with both beams
# ---------------------------------------------------------------------------
import plotting
import metrics

SOURCE   = "signoff sim signoff/halquad.toml model --corner tt"
NETLIST  = "model"
COLUMNS  = ("angle_deg", "beam_a_db", "beam_b_db")
POINTING = {"A": -30, "B": 30}
FLOOR_DB = -40


def read_pattern(path):
    rows = plotting.read_table(path, COLUMNS)
    angles = plotting.rising(path, rows, "angle_deg")
    if angles[0] > -90 + 1e-6 or angles[-1] < 90 - 1e-6:
        raise metrics.DataError(path, f"angles run from {angles[0]:g} to {angles[-1]:g} deg, not -90 to 90")
    return angles, {beam: [row[f"beam_{beam.lower()}_db"] for _, row in rows] for beam in metrics.BEAMS}


def draw():
    options = plotting.arguments("Array pattern of both beams from the model.",
                                 [("run", "run folder of the model bench, holding array_28.csv and array_39.csv")])
    files = {band: plotting.input_file(options.run, f"array_{band}.csv") for band in metrics.BANDS}
    patterns = {band: read_pattern(path) for band, path in files.items()}
    page, axes = plotting.figure(1, 2, 4.2)

    for axis, band in zip(axes[0], metrics.BANDS):
        angles, levels = patterns[band]
        for beam in metrics.BEAMS:
            axis.plot(angles, [max(level, FLOOR_DB) for level in levels[beam]],
                      color=plotting.BEAM_COLOR[beam], linewidth=1, label=f"beam {beam}")
            axis.axvline(POINTING[beam], color=plotting.BEAM_COLOR[beam], linewidth=0.6, linestyle=":")
        axis.set_title(f"{band} GHz", fontsize=9)
        axis.set_xlim(-90, 90)
        axis.set_xticks(range(-90, 91, 30))
        axis.set_ylim(FLOOR_DB, 3)
        axis.set_xlabel("angle (deg)")
        axis.set_ylabel("normalised array gain (dB)")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7, loc="lower center")
    page.suptitle("Four-element half-wavelength array, beams at -30 and +30 deg, tt", fontsize=10)
    page.tight_layout(rect=(0, 0.06, 1, 1))
    plotting.caption(page, __file__, SOURCE, files[28], NETLIST)
    plotting.save(page, options.output)


if __name__ == "__main__":
    plotting.main(__file__, draw)
