# ---------------------------------------------------------------------------
# command_bench.py    run folder and ngspice for command benches
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The channel's [spice] init lines of signoff/halquad.toml, which a command
# bench's own ngspice does not get from signoff
INIT = ["set num_threads=1", "set ng_nomodcheck", "set strict_errorhandling", "optran 0 1 0 100p 200n 20n"]


class RunError(Exception):
    pass


def signoff_environment():
    """Run folder, corner header and cell netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set") from None


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = INIT + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    """Write NAME.sp, run it in folder, log to NAME.log; RunError on any failure.

    signoff's own bench time-out bounds the run.
    """
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exit {result.returncode}, see {name}.log")


def read_columns(path):
    """wrdata of complex vectors: rows of (frequency, real, imaginary) per vector."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path.name}: cannot read ({error.strerror})") from None
    frequencies, vectors = [], None
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise RunError(f"{path.name}: line {number} is not numbers") from None
        if len(fields) % 3 or not fields:
            raise RunError(f"{path.name}: line {number} has {len(fields)} fields, not triples")
        count = len(fields) // 3
        if vectors is None:
            vectors = [[] for _ in range(count)]
        if count != len(vectors):
            raise RunError(f"{path.name}: line {number} has {count} vectors, not {len(vectors)}")
        frequencies.append(fields[0])
        for index in range(count):
            vectors[index].append(complex(fields[3 * index + 1], fields[3 * index + 2]))
    if vectors is None:
        raise RunError(f"{path.name}: no data")
    return frequencies, vectors
