#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# band.py    gain, noise figure and core quadrature, 24 to 40 GHz
# ---------------------------------------------------------------------------
import plotting
import metrics

SOURCE    = "signoff sim benches/plots.toml band --corner tt"
NETLIST   = "schematic blocks, extracted core"
NF_MAX    = 15
QUAD_MAX  = 4


def frequencies(path, rows, reference=None):
    values = plotting.rising(path, rows, "freq_ghz")
    if reference is not None and values != reference:
        raise metrics.DataError(path, "frequencies differ from those of the gain file")
    return values


def draw():
    options = plotting.arguments("Gain, noise figure and quadrature error over the band.",
                                 [("run", "run folder of the band bench, holding band_*.csv")])
    gain_file  = plotting.input_file(options.run, "band_gain.csv")
    noise_file = plotting.input_file(options.run, "band_noise.csv")
    quad_file  = plotting.input_file(options.run, "band_quad.csv")
    gain_rows  = plotting.read_table(gain_file, ("freq_ghz", "gain_a_re", "gain_a_im", "gain_b_re", "gain_b_im"))
    noise_rows = plotting.read_table(noise_file, ("freq_ghz", "nf_db"))
    quad_rows  = plotting.read_table(quad_file, ("freq_ghz", "quad_a_deg", "quad_b_deg"))
    band = frequencies(gain_file, gain_rows)
    frequencies(noise_file, noise_rows, band)
    frequencies(quad_file, quad_rows, band)

    page, axes = plotting.figure(1, 3, 3.6, 9.0)
    gain_axis, noise_axis, quad_axis = axes[0]

    # gain
    for beam in metrics.BEAMS:
        key = beam.lower()
        levels = [metrics.gain_db(complex(row[f"gain_{key}_re"], row[f"gain_{key}_im"])) for _, row in gain_rows]
        gain_axis.plot(band, levels, color=plotting.BEAM_COLOR[beam], marker="o", markersize=2.5,
                       linewidth=1, label=f"beam {beam}")
    gain_axis.set_ylabel("gain at state 0 (dB)")
    gain_axis.set_title("Voltage gain", fontsize=9)

    # noise figure
    noise_axis.plot(band, [row["nf_db"] for _, row in noise_rows], color=plotting.BEAM_COLOR["A"],
                    marker="o", markersize=2.5, linewidth=1, label="beam A")
    noise_axis.axhline(NF_MAX, color="tab:red", linewidth=0.8, linestyle=":", label="limit")
    noise_axis.set_ylabel("noise figure at state 0 (dB)")
    noise_axis.set_title("Noise figure", fontsize=9)

    # quadrature
    for beam in metrics.BEAMS:
        quad_axis.plot(band, [row[f"quad_{beam.lower()}_deg"] for _, row in quad_rows],
                       color=plotting.BEAM_COLOR[beam], marker="o", markersize=2.5, linewidth=1,
                       label=f"beam {beam} pairs")
    for limit in (-QUAD_MAX, QUAD_MAX):
        quad_axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle=":")
    quad_axis.set_ylabel("phase(Q) - phase(I) - 90 (deg)")
    quad_axis.set_title("Core quadrature, codes at 0", fontsize=9)

    for axis in axes[0]:
        axis.set_xlabel("frequency (GHz)")
        for marker in metrics.BANDS:
            axis.axvline(marker, color="0.6", linewidth=0.5)
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)
    page.suptitle("Channel over the band, tt", fontsize=10)
    page.tight_layout(rect=(0, 0.06, 1, 1))
    plotting.caption(page, __file__, SOURCE, gain_file, NETLIST)
    plotting.save(page, options.output)


if __name__ == "__main__":
    plotting.main(__file__, draw)
