"""Our own ngspice runs: corners, model header, run folders and the log reader."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODELS = f"{KIT}/libs.tech/ngspice/models"
OSDI = f"{KIT}/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SEED = 1

# figures the kit's Liberty uses, as shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
ERROR_LINES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!?\s*$"),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"^\s*warning from checkvalid", re.IGNORECASE),
)
TRANSIENT_LINE = re.compile(r"^\s*Initial Transient Solution\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25),
    "slow": Corner("slow", "ss", 1.08, 125),
}


def corner(name):
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise SpiceError(f"no {KIT} kit under PDK_ROOT ({root})")
    return path


def model_header(corner):
    """Model and corner lines, the same set that signoff writes for its own runs."""
    models = kit_root() / MODELS
    process = corner.process
    lines = [
        f"* models at {corner.name}: {process}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={SEED}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_FILES:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"kit OSDI file {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


class Budget:
    """Counts transient analyses against a fixed limit."""

    def __init__(self, limit):
        self.limit = limit
        self.used = 0

    @property
    def remaining(self):
        return self.limit - self.used

    def spend(self, count):
        if self.used + count > self.limit:
            raise SpiceError(f"{self.used + count} transient analyses would pass the limit of {self.limit}")
        self.used += count


@dataclass
class Result:
    values: dict
    transients: int
    log: Path

    def __getitem__(self, name):
        if name not in self.values:
            raise SpiceError(f"{self.log}: no value printed for {name}")
        printed = set(self.values[name])
        if len(printed) > 1:
            raise SpiceError(f"{self.log}: {name} printed with different values {sorted(printed)}")
        return self.values[name][-1]


def _number(text):
    token = text.split()[0] if text.split() else ""
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_log(text, expect=(), source="log"):
    """Every "name = number" line of a log, as lists in order printed.

    Raises SpiceError on an ngspice error line, a value that is not a finite
    number, or an expected name that was never printed.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        for pattern in ERROR_LINES:
            if pattern.search(line):
                raise SpiceError(f"{source}:{number}: ngspice reports: {line.strip()}")
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = _number(rest)
        if value is None:
            raise SpiceError(f"{source}:{number}: {name} is not a number: {rest.strip()!r}")
        values.setdefault(name, []).append(value)
    missing = [name for name in expect if name not in values]
    if missing:
        raise SpiceError(f"{source}: no value printed for {', '.join(missing)}")
    return values


def subckt_ports(netlist, cell):
    """Port order of cell's .subckt line in a netlist file."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"netlist {path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise SpiceError(f"netlist {path} has no subcircuit {cell}")


def count_transients(text):
    return sum(1 for line in text.splitlines() if TRANSIENT_LINE.match(line))


def run(deck, folder, expect=(), name="run", budget=None):
    """Write deck into folder, run ngspice there in batch mode and read its log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # stdout and stderr go to one file so that errors stay next to the values they void
    with open(log_path, "w") as log:
        process = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}\n{tail}")

    values = parse_log(text, expect, source=str(log_path))
    transients = count_transients(text)
    if budget is not None:
        budget.spend(transients)
    return Result(values, transients, log_path)
