#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_post.py    npn13G2 Vce over the whole power-up transient
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))
import headroom_post  # noqa: E402
import metrics  # noqa: E402

LISTING = "power.lst"
RAW     = "power.raw"
VBE_ON  = 0.65


def main(arguments):
    try:
        listing_path = metrics.run_file(LISTING, arguments, os.environ)
        raw_path = metrics.run_file(RAW, arguments, os.environ)
        devices = headroom_post.read_listing(listing_path)
        time, nodes = headroom_post.read_raw(raw_path)
        value, device, moment = headroom_post.conducting_vce(devices, time, nodes, raw_path, VBE_ON)
    except metrics.DataError as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1

    print(f"npn_count = {len(devices['npn'])}")
    print(metrics.figure_line("startup_vce_max_v", value))
    print(f"worst startup vce: {device} {value:.4f} V at {moment * 1e9:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
