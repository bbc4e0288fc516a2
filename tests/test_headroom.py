# ---------------------------------------------------------------------------
# test_headroom.py    headroom and start-up post scripts on made-up runs
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Known answers of headroom_known.lst with headroom_known.raw, worked out by
# hand in tests/cases/make_headroom.py.
KNOWN = {
    "npn_count": 2,
    "lv_count":  2,
    "hv_count":  2,
    "vce_max_v": 1.30,
    "vcb_min_v": -0.25,
    "lv_max_v":  1.30,
    "hv_max_v":  3.20,
}
KNOWN_WORST = {
    "vce": ("q.xb.qnpn13g2", 1.30, 0.9),
    "vcb": ("q.xa.qnpn13g2", -0.25, 0.7),
    "lv":  ("n.xm2.nsg13_lv_pmos", 1.30, 0.8),
    "hv":  ("n.xm3.nsg13_hv_nmos", 3.20, 0.9),
}


def run(folder=None, argument=None, script="headroom_post.py"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, f"benches/{script}"] + ([str(argument)] if argument else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def run_folder(tmp_path, listing="known", raw="known", bench="headroom"):
    if listing is not None:
        shutil.copy(CASES / f"headroom_{listing}.lst", tmp_path / f"{bench}.lst")
    if raw is not None:
        shutil.copy(CASES / f"headroom_{raw}.raw", tmp_path / f"{bench}.raw")
    return tmp_path


def parse(result):
    assert result.returncode == 0, result.stderr
    values = {}
    worst = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values
            values[name] = float(value)
        else:
            label, key, device, value, unit, at, moment, ns = line.split()
            assert (label, unit, at, ns) == ("worst", "V", "at", "ns")
            worst[key.rstrip(":")] = (device, float(value), float(moment))
    return values, worst


def check(result, expected=KNOWN, expected_worst=KNOWN_WORST):
    values, worst = parse(result)
    assert set(values) == set(KNOWN)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    assert set(worst) == set(KNOWN_WORST)
    for key, (device, value, moment) in expected_worst.items():
        assert worst[key][0] == device, key
        assert worst[key][1] == pytest.approx(value, abs=1e-4), key
        assert worst[key][2] == pytest.approx(moment, abs=1e-4), key


def test_known(tmp_path):
    result = run(run_folder(tmp_path))
    check(result)
    assert "worst vce: q.xb.qnpn13g2 1.3000 V at 0.9000 ns" in result.stdout
    assert "worst vcb: q.xa.qnpn13g2 -0.2500 V at 0.7000 ns" in result.stdout
    assert "worst lv: n.xm2.nsg13_lv_pmos 1.3000 V at 0.8000 ns" in result.stdout
    assert "worst hv: n.xm3.nsg13_hv_nmos 3.2000 V at 0.9000 ns" in result.stdout


def test_reversed_order(tmp_path):
    # every worst device swaps between first and later in the listing
    check(run(run_folder(tmp_path, listing="reversed")))


def test_binary_raw(tmp_path):
    check(run(run_folder(tmp_path, raw="binary")))


def test_three_node_npn(tmp_path):
    check(run(run_folder(tmp_path, listing="three")))


def test_swapped_collector(tmp_path):
    # xa wired with collector and emitter exchanged: its Vcb becomes
    # Ve - Vb = 0.2 - 1.25, and its Vce goes negative so xb stays worst
    expected = dict(KNOWN, vcb_min_v=-1.05)
    expected_worst = dict(KNOWN_WORST, vcb=("q.xa.qnpn13g2", -1.05, 0.7))
    check(run(run_folder(tmp_path, listing="swapped")), expected, expected_worst)


def test_folder_argument(tmp_path):
    check(run(argument=run_folder(tmp_path)))


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

BAD_LISTINGS = ["no_npn", "no_hv", "mos_nodes", "cut"]
BAD_RAWS = ["short", "no_node", "word", "truncated", "complex", "backwards", "binary_cut"]


@pytest.mark.parametrize("listing", BAD_LISTINGS)
def test_bad_listing(tmp_path, listing):
    result = run(run_folder(tmp_path, listing=listing))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "headroom.lst" in result.stderr


@pytest.mark.parametrize("raw", BAD_RAWS)
def test_bad_raw(tmp_path, raw):
    result = run(run_folder(tmp_path, raw=raw))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "headroom.raw" in result.stderr


def test_empty_files(tmp_path):
    folder = run_folder(tmp_path, listing=None, raw=None)
    (folder / "headroom.lst").write_text("")
    (folder / "headroom.raw").write_text("")
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "headroom.lst" in result.stderr


def test_empty_raw(tmp_path):
    folder = run_folder(tmp_path, raw=None)
    (folder / "headroom.raw").write_text("")
    result = run(folder)
    assert result.returncode != 0
    assert "headroom.raw" in result.stderr


@pytest.mark.parametrize("listing, raw, missing", [
    (None, "known", "headroom.lst"),
    ("known", None, "headroom.raw"),
])
def test_missing_file(tmp_path, listing, raw, missing):
    result = run(run_folder(tmp_path, listing=listing, raw=raw))
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr and "cannot read" in result.stderr


def test_no_run_folder():
    result = run()
    assert result.returncode != 0
    assert "no run folder" in result.stderr

# ---------------------------------------------------------------------------
# Start-up Vce of the power bench
# ---------------------------------------------------------------------------
# benches/power_post.py reads the same listing and raw format over the whole
# run, and counts a device only while its Vbe is above 0.65 V.

def run_power(folder=None):
    return run(folder, script="power_post.py")


def power_folder(tmp_path, listing="known", raw="known"):
    return run_folder(tmp_path, listing, raw, bench="power")


def parse_startup(result):
    assert result.returncode == 0, result.stderr
    values = {}
    worst = None
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
        else:
            label, kind, figure, device, value, unit, at, moment, ns = line.split()
            assert (label, kind, figure, unit, at, ns) == ("worst", "startup", "vce:", "V", "at", "ns")
            worst = (device, float(value), float(moment))
    return values, worst


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
# tests/cases/make_headroom.py gives the node voltages. Over the whole run xa
# conducts throughout and peaks at Vce 2.80 V at 0.5 ns, outside the
# headroom bench's window; xb peaks at 1.30 V.

@pytest.mark.parametrize("listing", ["known", "reversed"])
def test_whole_run_worst(tmp_path, listing):
    values, worst = parse_startup(run_power(power_folder(tmp_path, listing=listing)))
    assert values["npn_count"] == 2
    assert values["startup_vce_max_v"] == pytest.approx(2.80, abs=1e-4)
    assert worst == ("q.xa.qnpn13g2", pytest.approx(2.80, abs=1e-4), pytest.approx(0.5, abs=1e-4))


@pytest.mark.parametrize("listing", ["known", "reversed"])
def test_device_that_does_not_conduct_is_left_out(tmp_path, listing):
    # xa is cut off at its 2.80 V point and xb at its 1.30 V point
    values, worst = parse_startup(run_power(power_folder(tmp_path, listing=listing, raw="startup")))
    assert values["startup_vce_max_v"] == pytest.approx(1.20, abs=1e-4)
    assert worst == ("q.xa.qnpn13g2", pytest.approx(1.20, abs=1e-4), pytest.approx(0.8, abs=1e-4))


def test_power_swapped_collector(tmp_path):
    # xa with collector and emitter exchanged has Vbe = 1.25 - Vc, never above
    # 0.65 V, so xb's 1.30 V is the worst
    values, worst = parse_startup(run_power(power_folder(tmp_path, listing="swapped")))
    assert values["startup_vce_max_v"] == pytest.approx(1.30, abs=1e-4)
    assert worst[0] == "q.xb.qnpn13g2"


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_nothing_conducts(tmp_path):
    result = run_power(power_folder(tmp_path, raw="off"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no npn13G2 conducts" in result.stderr


@pytest.mark.parametrize("listing", ["no_npn", "cut"])
def test_power_bad_listing(tmp_path, listing):
    result = run_power(power_folder(tmp_path, listing=listing))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "power.lst" in result.stderr


@pytest.mark.parametrize("raw", ["no_collector", "word", "truncated", "backwards", "binary_cut"])
def test_power_bad_raw(tmp_path, raw):
    result = run_power(power_folder(tmp_path, raw=raw))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "power.raw" in result.stderr


@pytest.mark.parametrize("listing, raw, missing", [
    (None, "known", "power.lst"),
    ("known", None, "power.raw"),
])
def test_power_missing_file(tmp_path, listing, raw, missing):
    result = run_power(power_folder(tmp_path, listing=listing, raw=raw))
    assert result.returncode != 0
    assert missing in result.stderr and "cannot read" in result.stderr


def test_power_no_run_folder():
    result = run_power()
    assert result.returncode != 0
    assert "no run folder" in result.stderr
