#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# codes.py    state-to-code table chooser for both bands
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import metrics  # noqa: E402

# ---------------------------------------------------------------------------
# Search settings
# ---------------------------------------------------------------------------
# Radius is a fraction of the full-scale gain of the weaker cell, taken over
# both beams. Offset is the angle of state 0 from each beam's own I axis. A
# weight trades gain error (dB) against phase error (degrees) when the pair
# of one state is picked.

GAIN_RMS_MAX_DB      = 0.75
PHASE_TOLERANCE_DEG  = 0.1
WINDOW_DEG           = 6

COARSE_RADII         = [0.50 + 0.05 * index for index in range(19)]
COARSE_OFFSETS_DEG   = [1.25 * index for index in range(9)]
FINE_RADIUS_STEP     = 0.01
FINE_OFFSET_STEP_DEG = 0.25
FINE_SPAN            = 4
WEIGHTS              = (0.25, 1.0, 4.0)

PAIRS = [(i_code, q_code) for i_code in metrics.CODES for q_code in metrics.CODES]


class ChoiceError(ValueError):
    """No usable table can be made from the characterisation."""


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

class Beam:
    """Predicted gain of every (I, Q) pair of one beam in one band."""

    def __init__(self, sweeps):
        i_gains = dict(zip(metrics.CODES, sweeps["I"]))
        q_gains = dict(zip(metrics.CODES, sweeps["Q"]))

        # The (0, 0) point appears in both sweeps, so take their mean.
        origin = (i_gains[0] + q_gains[0]) / 2
        self.gains = [i_gains[i_code] + q_gains[q_code] - origin for i_code, q_code in PAIRS]

        self.i_full = (i_gains[15] - i_gains[-15]) / 2
        self.q_full = (q_gains[15] - q_gains[-15]) / 2
        if abs(self.i_full) == 0 or abs(self.q_full) == 0:
            raise ChoiceError("a cell has no gain at full scale")

        normalised = [gain / self.i_full for gain in self.gains]
        self.angles = [metrics.phase_deg(gain) % 360.0 for gain in normalised]
        self.levels = [metrics.gain_db(gain) for gain in normalised]
        self.reach = min(1.0, abs(self.q_full) / abs(self.i_full))


class Band:
    def __init__(self, band, characterisation):
        self.band = band
        self.beams = [Beam(characterisation[(beam, band)]) for beam in metrics.BEAMS]
        self.reach = min(beam.reach for beam in self.beams)

        # candidate pairs by whole degree of beam A
        self.bins = [[] for _ in range(360)]
        for index, angle in enumerate(self.beams[0].angles):
            self.bins[int(angle) % 360].append(index)

    def candidates(self, angle):
        centre = int(angle)
        found = []
        for degree in range(centre - WINDOW_DEG, centre + WINDOW_DEG + 1):
            found += self.bins[degree % 360]
        return found or range(len(PAIRS))

    def pick(self, radius, offset, weight):
        level = metrics.gain_db(radius * self.reach)
        picks = []
        for state in range(metrics.STATES):
            angle = (offset + state * metrics.STEP_DEG) % 360.0
            best_cost = math.inf
            best_index = None
            for index in self.candidates(angle):
                cost = max(metrics.wrap_deg(beam.angles[index] - angle) ** 2
                           + weight * (beam.levels[index] - level) ** 2
                           for beam in self.beams)
                if cost < best_cost:
                    best_cost = cost
                    best_index = index
            picks.append(best_index)
        return picks


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

class Choice:
    def __init__(self, band, radius, offset, weight):
        self.radius = radius
        self.offset = offset
        self.weight = weight
        self.picks = band.pick(radius, offset, weight)
        self.gains = [[beam.gains[index] for index in self.picks] for beam in band.beams]
        self.phase_rms = [metrics.phase_rms_deg(gains) for gains in self.gains]
        self.gain_rms = [metrics.gain_rms_db(gains) for gains in self.gains]
        self.gain_mean = [metrics.gain_mean_db(gains) for gains in self.gains]
        self.step_error = metrics.worst(metrics.step_error_max_deg(gains) for gains in self.gains)
        self.worst_phase = metrics.worst(self.phase_rms)
        self.feasible = (metrics.worst(self.gain_rms) < GAIN_RMS_MAX_DB
                         and self.step_error < metrics.STEP_DEG)

    def pairs(self):
        return [PAIRS[index] for index in self.picks]


def select(choices):
    """Least worse-beam phase error, and between near-equal ones the largest radius."""
    feasible = [choice for choice in choices if choice.feasible]
    if not feasible:
        return None
    best = min(choice.worst_phase for choice in feasible)
    near = [choice for choice in feasible if choice.worst_phase <= best + PHASE_TOLERANCE_DEG]
    return min(near, key=lambda choice: (-round(choice.radius, 6), choice.worst_phase))


def search(band):
    coarse = [Choice(band, radius, offset, weight)
              for radius in COARSE_RADII
              for offset in COARSE_OFFSETS_DEG
              for weight in WEIGHTS]
    centre = select(coarse)
    if centre is None:
        raise ChoiceError(f"no table at {band.band} GHz holds the rms gain error "
                          f"under {GAIN_RMS_MAX_DB} dB with the states in order")

    fine = []
    for radius_step in range(-FINE_SPAN, FINE_SPAN + 1):
        radius = centre.radius + radius_step * FINE_RADIUS_STEP
        if radius <= 0:
            continue
        for offset_step in range(-FINE_SPAN, FINE_SPAN + 1):
            offset = (centre.offset + offset_step * FINE_OFFSET_STEP_DEG) % metrics.STEP_DEG
            fine.append(Choice(band, radius, offset, centre.weight))
    return select(coarse + fine)


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def relative_phases(gains):
    start = metrics.phase_deg(gains[0])
    return [(metrics.phase_deg(gain) - start) % 360.0 for gain in gains]


def table_text(choice, source):
    lines = [f"# generated by tools/codes.py from {source}; do not edit",
             "# phase_deg is measured from state 0 of the same beam",
             "state,i_code,q_code,gain_db,phase_deg,gain_b_db,phase_b_deg"]
    gains_a, gains_b = choice.gains
    phases_a = relative_phases(gains_a)
    phases_b = relative_phases(gains_b)
    for state, (i_code, q_code) in enumerate(choice.pairs()):
        lines.append(f"{state},{i_code},{q_code},"
                     f"{metrics.gain_db(gains_a[state]):.3f},{phases_a[state]:.2f},"
                     f"{metrics.gain_db(gains_b[state]):.3f},{phases_b[state]:.2f}")
    return "\n".join(lines) + "\n"


def code_bits(code):
    """Sign-magnitude bits 4..0 of a code: sign (1 = negative), then magnitude."""
    magnitude = abs(code)
    if magnitude > 15:
        raise ValueError(f"code {code} out of range")
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def include_text(choice, band, source):
    lines = [f"* generated by tools/codes.py from {source}; do not edit"]
    pairs = choice.pairs()
    for cell, column in (("i", 0), ("q", 1)):
        bits = [code_bits(pair[column]) for pair in pairs]
        for position, bit in enumerate((4, 3, 2, 1, 0)):
            values = " ".join(str(state_bits[position]) for state_bits in bits)
            lines.append(f"compose t{band}_{cell}{bit} values {values}")
    return "\n".join(lines) + "\n"


def figure_lines(choice, band):
    lines = []
    for index, beam in enumerate(metrics.BEAMS):
        suffix = f"{band}_{beam.lower()}"
        lines += [
            metrics.figure_line(f"phase_rms_{suffix}_deg", choice.phase_rms[index]),
            metrics.figure_line(f"gain_rms_{suffix}_db",   choice.gain_rms[index]),
            metrics.figure_line(f"gain_mean_{suffix}_db",  choice.gain_mean[index]),
        ]
    lines += [
        metrics.figure_line(f"step_error_max_{band}_deg", choice.step_error),
        metrics.figure_line(f"radius_{band}",             choice.radius),
        metrics.figure_line(f"offset_{band}_deg",         choice.offset),
    ]
    return lines


def write_all(folder, texts):
    """Write every file under a temporary name first, then rename them all."""
    folder.mkdir(parents=True, exist_ok=True)
    temporary = {name: folder / f".{name}.tmp" for name in texts}
    try:
        for name, text in texts.items():
            temporary[name].write_text(text)
        for name in texts:
            os.replace(temporary[name], folder / name)
    finally:
        for path in temporary.values():
            if path.exists():
                path.unlink()


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="codes.py",
                                     description="choose the state-to-code tables")
    parser.add_argument("characterisation", type=Path)
    parser.add_argument("--out", type=Path, default=Path("codes"))
    options = parser.parse_args(arguments)

    source = options.characterisation.name
    try:
        characterisation = metrics.read_characterisation(options.characterisation)
        texts = {}
        report = []
        for band in metrics.BANDS:
            choice = search(Band(band, characterisation))
            texts[f"table_{band}.csv"] = table_text(choice, source)
            texts[f"table_{band}.inc"] = include_text(choice, band, source)
            report += figure_lines(choice, band)
    except (metrics.DataError, ChoiceError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    write_all(options.out, texts)
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
