#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cross_map.py    beam A error over every pair of states
# ---------------------------------------------------------------------------
import plotting
import metrics

SOURCE  = "signoff sim signoff/halquad.toml model --corner tt"
NETLIST = "model"
COLUMNS = ("a_state", "b_state", "phase_error_deg", "gain_error_db")


def state(path, number, value, column):
    if value != round(value) or not 0 <= value < metrics.STATES:
        raise metrics.DataError(path, f"{column} {value:g} is not a state", number)
    return int(value)


def read_map(path):
    """{quantity: 32 x 32 grid indexed [b_state][a_state]}, every pair once."""
    grids = {column: [[None] * metrics.STATES for _ in range(metrics.STATES)] for column in COLUMNS[2:]}
    seen = {}
    for number, row in plotting.read_table(path, COLUMNS):
        a_state = state(path, number, row["a_state"], "a_state")
        b_state = state(path, number, row["b_state"], "b_state")
        if (a_state, b_state) in seen:
            raise metrics.DataError(path, f"duplicate of line {seen[(a_state, b_state)]}", number)
        seen[(a_state, b_state)] = number
        for column in grids:
            grids[column][b_state][a_state] = row[column]
    if len(seen) != metrics.STATES ** 2:
        missing = next((a, b) for a in range(metrics.STATES) for b in range(metrics.STATES) if (a, b) not in seen)
        raise metrics.DataError(path, f"{metrics.STATES ** 2 - len(seen)} state pairs missing, "
                                      f"the first a_state {missing[0]}, b_state {missing[1]}")
    return grids


def draw():
    options = plotting.arguments("Cross-state map of beam A from the model.",
                                 [("run", "run folder of the model bench, holding map_28.csv and map_39.csv")])
    files = {band: plotting.input_file(options.run, f"map_{band}.csv") for band in metrics.BANDS}
    maps = {band: read_map(path) for band, path in files.items()}
    page, axes = plotting.figure(2, 2, 7.0)
    scales = {"phase_error_deg": ("phase error (deg)", "RdBu_r"), "gain_error_db": ("gain error (dB)", "PuOr_r")}

    for column, (quantity, (label, colours)) in enumerate(scales.items()):
        reach = max(abs(value) for band in metrics.BANDS for line in maps[band][quantity] for value in line) or 1
        for row, band in enumerate(metrics.BANDS):
            axis = axes[row][column]
            image = axis.imshow(maps[band][quantity], origin="lower", cmap=colours,
                                vmin=-reach, vmax=reach, aspect="equal")
            page.colorbar(image, ax=axis, shrink=0.85, label=label)
            axis.set_title(f"beam A {label.split(' (')[0]}, {band} GHz", fontsize=9)
            axis.set_xlabel("beam A state")
            axis.set_ylabel("beam B state")
            axis.set_xticks(range(0, metrics.STATES, 8))
            axis.set_yticks(range(0, metrics.STATES, 8))
    page.suptitle("Cross-state map, tt", fontsize=10)
    page.tight_layout(rect=(0, 0.06, 1, 1))
    plotting.caption(page, __file__, SOURCE, files[28], NETLIST)
    plotting.save(page, options.output)


if __name__ == "__main__":
    plotting.main(__file__, draw)
