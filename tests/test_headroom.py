# ---------------------------------------------------------------------------
# test_headroom.py    headroom and power post scripts on made-up runs
# ---------------------------------------------------------------------------
import os
import re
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


def run(folder=None, argument=None, script="headroom_post.py", options=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, f"benches/{script}", *options] + ([str(argument)] if argument else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def run_folder(tmp_path, listing="known", raw="known"):
    if listing is not None:
        shutil.copy(CASES / f"headroom_{listing}.lst", tmp_path / "headroom.lst")
    if raw is not None:
        shutil.copy(CASES / f"headroom_{raw}.raw", tmp_path / "headroom.raw")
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
# Vce of the power bench by family
# ---------------------------------------------------------------------------
# benches/power_post.py reads the listing and the raw file with the collector
# currents. Known answers are worked out by hand in
# tests/cases/make_headroom.py.

BIAS        = "q.xdut.xbias.xqref.qnpn13g2"
BUF_PAIR    = "q.xdut.xfront.xbuf.xqp1.qnpn13g2"
BUF_CASCODE = "q.xdut.xfront.xbuf.xqcp1.qnpn13g2"
INPUT_PAIR  = "q.xdut.xfront.xcore.x48.qnpn13g2"
QUAD_A      = "q.xdut.xback.xvma.xqia1.qnpn13g2"
QUAD_B      = "q.xdut.xback.xvmb.xqqc1.qnpn13g2"
COMBINER    = "q.xdut.xback.xvmb.xqcp1.qnpn13g2"
DAC_DIODE   = "q.xdut.xback.xdai.xdiode_p1.qnpn13g2"

FIGURE  = re.compile(r"(\w+) = (\S+)")
WORST   = re.compile(r"worst (\w+) (\w+): (\S+) (\S+) V at (\S+) ns, ic (\S+) uA"
                     r"(?: of (\S+) uA \((\S+) %\))?")
LONGEST = re.compile(r"longest (\w+) above 1\.5 V: (\S+) (\S+) ns")
NEVER   = re.compile(r"(\w+): never above (\w+) of its current")

# Each family holds its count, the worst points above 1 % and above 10 % as
# (device, Vce, ns, ic uA, operating uA) or None, and the longest time above
# 1.5 V as (device, ns) or None.
WHOLE_RUN = {
    "bias":        (1, (BIAS,        1.25, 3, 90,   100),  (BIAS,        1.25, 3, 90,   100),  None),
    "buf_pair":    (1, (BUF_PAIR,    1.35, 3, 600,  800),  (BUF_PAIR,    1.35, 3, 600,  800),  None),
    "buf_cascode": (1, (BUF_CASCODE, 1.65, 3, 600,  800),  (BUF_CASCODE, 1.65, 3, 600,  800),  (BUF_CASCODE, 3.0)),
    "input_pairs": (1, (INPUT_PAIR,  1.25, 2, 300,  700),  (INPUT_PAIR,  1.25, 2, 300,  700),  None),
    "quads":       (2, (QUAD_A,      1.70, 3, 10,   200),  (QUAD_B,      1.65, 3, 40,   200),  (QUAD_A, 2.0)),
    "combiners":   (1, (COMBINER,    1.25, 7, 1600, 1600), (COMBINER,    1.25, 7, 1600, 1600), None),
    "dac_diodes":  (1, (DAC_DIODE,   0.85, 3, 400,  250),  (DAC_DIODE,   0.85, 3, 400,  250),  None),
}
WHOLE_STARTUP = (BUF_CASCODE, 2.10, 2, 0.4)

RAMP = {
    "bias":        (1, (BIAS,        1.00, 2, 20,  100),  (BIAS,        1.00, 2, 20,  100), None),
    "buf_pair":    (1, None,                              None,                             None),
    "buf_cascode": (1, None,                              None,                             None),
    "input_pairs": (1, (INPUT_PAIR,  1.25, 2, 300, 700),  (INPUT_PAIR,  1.25, 2, 300, 700), None),
    "quads":       (2, None,                              None,                             None),
    "combiners":   (1, (COMBINER,    0.50, 2, 50,  1600), None,                             None),
    "dac_diodes":  (1, (DAC_DIODE,   0.82, 2, 150, 250),  (DAC_DIODE,   0.82, 2, 150, 250), None),
}

SETTLE = {
    "bias":        (1, (BIAS,        0.90, 5, 100,  100),  (BIAS,        0.90, 5, 100,  100),  None),
    "buf_pair":    (1, (BUF_PAIR,    1.25, 5, 840,  800),  (BUF_PAIR,    1.25, 5, 840,  800),  None),
    "buf_cascode": (1, (BUF_CASCODE, 1.62, 6, 820,  800),  (BUF_CASCODE, 1.62, 6, 820,  800),  (BUF_CASCODE, 1.0)),
    "input_pairs": (1, (INPUT_PAIR,  1.10, 6, 690,  700),  (INPUT_PAIR,  1.10, 6, 690,  700),  None),
    "quads":       (2, (QUAD_A,      1.45, 6, 180,  200),  (QUAD_A,      1.45, 6, 180,  200),  None),
    "combiners":   (1, (COMBINER,    1.25, 7, 1600, 1600), (COMBINER,    1.25, 7, 1600, 1600), None),
    "dac_diodes":  (1, (DAC_DIODE,   0.80, 5, 250,  250),  (DAC_DIODE,   0.80, 5, 250,  250),  None),
}
SETTLE_STARTUP = (BUF_CASCODE, 1.62, 6, 820)

# Operating currents from 2 to 3 ns
EARLY_OP = {
    "bias":        (1, (BIAS,        1.25, 3, 90,   55),    (BIAS,        1.25, 3, 90,   55),    None),
    "buf_pair":    (1, (BUF_PAIR,    1.35, 3, 600,  300.2), (BUF_PAIR,    1.35, 3, 600,  300.2), None),
    "buf_cascode": (1, (BUF_CASCODE, 1.65, 3, 600,  300.2), (BUF_CASCODE, 1.65, 3, 600,  300.2), (BUF_CASCODE, 3.0)),
    "input_pairs": (1, (INPUT_PAIR,  1.25, 2, 300,  500),   (INPUT_PAIR,  1.25, 2, 300,  500),   None),
    "quads":       (2, (QUAD_B,      2.50, 1, 0.5,  20.75), (QUAD_A,      1.70, 3, 10,   5.5),   (QUAD_B, 3.0)),
    "combiners":   (1, (COMBINER,    1.25, 7, 1600, 425),   (COMBINER,    1.25, 7, 1600, 425),   None),
    "dac_diodes":  (1, (DAC_DIODE,   0.85, 3, 400,  275),   (DAC_DIODE,   0.85, 3, 400,  275),   None),
}


def run_power(folder=None, options=(), argument=None):
    return run(folder, argument, "power_post.py", options)


def power_folder(tmp_path, listing="power_known", raw="power_known"):
    for case, suffix in ((listing, "lst"), (raw, "raw")):
        if case is not None:
            shutil.copy(CASES / f"{case}.{suffix}", tmp_path / f"power.{suffix}")
    return tmp_path


def parse_power(result):
    assert result.returncode == 0, result.stderr
    values, worst, longest, never = {}, {}, {}, set()
    for line in result.stdout.splitlines():
        if found := FIGURE.fullmatch(line):
            name, value = found.groups()
            assert name not in values
            values[name] = float(value)
        elif found := WORST.fullmatch(line):
            what, share, device, vce, moment, current, operating, percent = found.groups()
            if operating is not None:
                assert float(percent) == pytest.approx(100 * float(current) / float(operating), abs=0.05)
                operating = float(operating)
            worst[f"{what} {share}"] = (device, float(vce), float(moment), float(current), operating)
        elif found := LONGEST.fullmatch(line):
            family, device, seconds = found.groups()
            longest[family] = (device, float(seconds))
        elif found := NEVER.fullmatch(line):
            never.add(" ".join(found.groups()))
        else:
            pytest.fail(f"unexpected line '{line}'")
    return values, worst, longest, never


def expected(families, startup, vce_1pct, prefix=""):
    lead = f"{prefix}_" if prefix else ""
    values = {f"{lead}startup_vce_max_v": startup[1], f"{lead}vce_1pct_max_v": vce_1pct}
    worst = {f"{lead}startup vce": (*startup, None)}
    longest = {}
    never = set()
    for family, (count, one, ten, over) in families.items():
        values[f"{lead}{family}_count"] = count
        for share, point in (("1pct", one), ("10pct", ten)):
            if point is None:
                never.add(f"{lead}{family} {share}")
                continue
            values[f"{lead}{family}_vce_{share}_v"] = point[1]
            worst[f"{lead}{family} {share}"] = point
        values[f"{lead}{family}_over_1p5_ns"] = 0.0 if over is None else over[1]
        if over is not None:
            longest[f"{lead}{family}"] = over
    return values, worst, longest, never


def check_power(result, *windows):
    values, worst, longest, never = parse_power(result)
    wanted = [{"npn_count": 8}, {}, {}, set()]
    for window in windows:
        for total, part in zip(wanted, expected(*window)):
            total.update(part)
    assert set(values) == set(wanted[0])
    for name, value in wanted[0].items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    assert set(worst) == set(wanted[1])
    for key, (device, vce, moment, current, operating) in wanted[1].items():
        assert worst[key][0] == device, key
        assert worst[key][1] == pytest.approx(vce, abs=1e-4), key
        assert worst[key][2] == pytest.approx(moment, abs=1e-4), key
        assert worst[key][3] == pytest.approx(current, rel=1e-3), key
        assert worst[key][4] == (None if operating is None else pytest.approx(operating, rel=1e-3)), key
    assert set(longest) == set(wanted[2])
    for key, (device, seconds) in wanted[2].items():
        assert longest[key][0] == device, key
        assert longest[key][1] == pytest.approx(seconds, abs=1e-4), key
    assert never == wanted[3]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

LISTINGS = ["power_known", "power_reversed"]


@pytest.mark.parametrize("listing", LISTINGS)
def test_power_whole_run(tmp_path, listing):
    result = run_power(power_folder(tmp_path, listing=listing))
    check_power(result, (WHOLE_RUN, WHOLE_STARTUP, 1.70))
    assert (f"worst startup vce: {BUF_CASCODE} 2.1000 V at 2.0000 ns, ic 0.4 uA"
            in result.stdout.splitlines())
    assert (f"worst quads 1pct: {QUAD_A} 1.7000 V at 3.0000 ns, ic 10 uA of 200 uA (5.0 %)"
            in result.stdout.splitlines())


@pytest.mark.parametrize("listing", LISTINGS)
def test_power_binary_raw(tmp_path, listing):
    result = run_power(power_folder(tmp_path, listing=listing, raw="power_binary"))
    check_power(result, (WHOLE_RUN, WHOLE_STARTUP, 1.70))


@pytest.mark.parametrize("listing", LISTINGS)
def test_power_windows(tmp_path, listing):
    options = ["--window", "ramp", "0", "2.5", "--window", "settle", "4.5", "12"]
    result = run_power(power_folder(tmp_path, listing=listing), options)
    check_power(result, (RAMP, WHOLE_STARTUP, 1.25, "ramp"), (SETTLE, SETTLE_STARTUP, 1.62, "settle"))


@pytest.mark.parametrize("listing", LISTINGS)
def test_power_one_window(tmp_path, listing):
    result = run_power(power_folder(tmp_path, listing=listing), ["--window", "settle", "4.5", "12"])
    check_power(result, (SETTLE, SETTLE_STARTUP, 1.62, "settle"))


@pytest.mark.parametrize("listing", LISTINGS)
def test_power_operating_window(tmp_path, listing):
    result = run_power(power_folder(tmp_path, listing=listing), ["--op", "2", "3"])
    check_power(result, (EARLY_OP, WHOLE_STARTUP, 2.50))


def test_power_default_operating_window(tmp_path):
    # the last 5 ns of the run are 7 to 12 ns
    folder = power_folder(tmp_path)
    given = run_power(folder, ["--op", "7", "12"])
    assert given.returncode == 0, given.stderr
    assert given.stdout == run_power(folder).stdout


def test_power_folder_argument(tmp_path):
    result = run_power(options=["--window", "settle", "4.5", "12"], argument=power_folder(tmp_path))
    check_power(result, (SETTLE, SETTLE_STARTUP, 1.62, "settle"))


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def assert_rejected(result, file_name, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert file_name in result.stderr
    assert reason in result.stderr


@pytest.mark.parametrize("listing, reason", [
    ("power_stray",        "q.xdut.xfront.xbuf.xqd1.qnpn13g2 falls in no family"),
    ("headroom_known",     "q.xa.qnpn13g2 falls in no family"),
    ("power_no_combiners", "no npn13G2 of family combiners"),
    ("power_no_npn",       "no npn13G2 devices"),
    ("power_no_hv",        "no sg13_hv MOS devices"),
    ("power_mos_nodes",    "nodes before its model"),
    ("power_cut",          "cut short"),
])
def test_power_bad_listing(tmp_path, listing, reason):
    assert_rejected(run_power(power_folder(tmp_path, listing=listing)), "power.lst", reason)


@pytest.mark.parametrize("raw, reason", [
    ("power_no_ic",       f"no collector current of {QUAD_B}"),
    ("power_no_currents", "no collector current of"),
    ("headroom_known",    "no collector current of"),
    ("power_negative",    f"{BIAS} carries -0.0001 A"),
    ("power_no_node",     "no voltage of node xdut.xback.xvma.ep"),
    ("power_word",        "not a number"),
    ("power_truncated",   "values where"),
    ("power_complex",     "complex data"),
    ("power_backwards",   "time runs backwards"),
    ("power_binary_cut",  "data bytes"),
])
def test_power_bad_raw(tmp_path, raw, reason):
    assert_rejected(run_power(power_folder(tmp_path, raw=raw)), "power.raw", reason)


@pytest.mark.parametrize("options, reason", [
    (["--window", "Ramp", "0", "2.5"],                                "'Ramp' is not a lower-case name"),
    (["--window", "2ramp", "0", "2.5"],                               "'2ramp' is not a lower-case name"),
    (["--window", "ramp", "0", "2.5", "--window", "ramp", "4.5", "12"], "window 'ramp' given twice"),
    (["--window", "ramp", "0", "2.5n"],                               "are not numbers"),
    (["--window", "ramp", "start", "2.5"],                            "are not numbers"),
    (["--window", "ramp", "0"],                                       "cannot read the arguments"),
    (["--op", "7", "end"],                                            "cannot read the arguments"),
    (["--operating", "7", "12"],                                      "cannot read the arguments"),
])
def test_power_bad_arguments(tmp_path, options, reason):
    assert_rejected(run_power(power_folder(tmp_path), options), "power_post.py", reason)


@pytest.mark.parametrize("options, reason", [
    (["--window", "ramp", "2.5", "0"],  "window ramp ends before it starts"),
    (["--window", "ramp", "3", "3"],    "window ramp ends before it starts"),
    (["--window", "ramp", "2.2", "2.8"], "fewer than two points"),
    (["--window", "ramp", "2", "2.5"],  "fewer than two points"),
    (["--window", "late", "20", "30"],  "fewer than two points"),
    (["--window", "dead", "0", "1"],    "no npn13G2 conducts"),
    (["--op", "6", "5"],                "window op ends before it starts"),
    (["--op", "12", "12.5"],            "fewer than two points"),
    (["--op", "0", "1"],                "carries 0 A in the operating-current window"),
])
def test_power_bad_window(tmp_path, options, reason):
    assert_rejected(run_power(power_folder(tmp_path), options), "power.raw", reason)


def test_power_window_without_current(tmp_path):
    result = run_power(power_folder(tmp_path, raw="power_leak"), ["--window", "ramp", "0", "2.5"])
    assert_rejected(result, "power.raw", "no npn13G2 carries more than 1 % of its operating current")


def test_power_empty_files(tmp_path):
    folder = power_folder(tmp_path, listing=None, raw=None)
    (folder / "power.lst").write_text("")
    (folder / "power.raw").write_text("")
    assert_rejected(run_power(folder), "power.lst", "not an expanded listing")


def test_power_empty_raw(tmp_path):
    folder = power_folder(tmp_path, raw=None)
    (folder / "power.raw").write_text("")
    assert_rejected(run_power(folder), "power.raw", "not a raw file")


@pytest.mark.parametrize("listing, raw, missing", [
    (None, "power_known", "power.lst"),
    ("power_known", None, "power.raw"),
])
def test_power_missing_file(tmp_path, listing, raw, missing):
    assert_rejected(run_power(power_folder(tmp_path, listing=listing, raw=raw)), missing, "cannot read")


def test_power_no_run_folder():
    result = run_power()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no run folder" in result.stderr
