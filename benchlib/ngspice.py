"""Run ngspice decks in a folder of their own, and read corners from the limits file."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
LIMITS = ROOT / "signoff" / "nelqa.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/models/osdi/bsimcmg.osdi
"""

# lines that void a run even when ngspice exits 0
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|^Undefined parameter", re.M)


class SimulationFailed(RuntimeError):
    pass


def corners():
    """{name: corner table} from the locked limits file."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner="tt", **changes):
    """Models, temperature and parameters of a corner, as signoff's header gives them."""
    entry = corners()[corner]
    params = dict(entry.get("params", {})) | changes
    temp = params.pop("temp", entry["temp"])
    vdd = params.pop("vdd", entry["vdd"])
    lines = [f".include {KIT}/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def bench_deck(path, header, **params):
    """A bench deck under a corner's header, with the blocks' full paths and the given .param values."""
    lines = Path(path).read_text().split("\n")
    corner = re.compile(r"\.include\s+\S*/models/|\.temp\b|\.param\s+vdd=")
    lines = [lines[0], header.rstrip()] + [line for line in lines[1:] if not corner.match(line)]
    text = "\n".join(lines).replace("../spice/", f"{ROOT / 'spice'}/")
    for key, value in params.items():
        text, count = re.subn(rf"^(\.param\b.*\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{Path(path).name} has no single .param {key}")
    return text


def signoff_header():
    """The header signoff wrote for this run, or None when run by hand."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else None


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT.format(kit=KIT))
    return folder


def run(deck, folder, name="run"):
    """Run one deck in folder and return its log. Any ngspice error raises SimulationFailed."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if done.returncode or fatal:
        reason = fatal[0].strip() if fatal else f"exit code {done.returncode}"
        raise SimulationFailed(f"ngspice failed on {path}: {reason}; see {log}")
    return text


def measures(text):
    """{name: value} of the lines 'name = number' in a log; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^Error: measure\s+(\S+)", text)
    if failed:
        names = [one or two for one, two in failed]
        raise SimulationFailed(f"measure failed: {', '.join(names)}")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found
