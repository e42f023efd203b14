"""Our own ngspice runs: corners, model header, run folders and the log reader; and signoff extract."""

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
MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib",
               "cornerDIO.lib", "sg13g2_bondpad.lib")
SEED = 1

# kit files that extraction and our runs read, below the kit's folder
KIT_FILES = (
    *(f"libs.tech/ngspice/models/{name}" for name in MODEL_FILES),
    *(f"libs.tech/ngspice/osdi/{name}" for name in OSDI_FILES),
    "libs.tech/magic/ihp-sg13g2.tech",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
)

# serves signoff extract for a drawn cell that no sign-off configuration lists, and for kit cells
ONE_CELL = Path(__file__).resolve().parent / "signoff" / "cell.toml"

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


def check_kit():
    """The kit's folder, once every file that extraction and our runs read is there."""
    kit = kit_root() / KIT
    missing = [name for name in KIT_FILES if not (kit / name).is_file()]
    if missing:
        more = f" and {len(missing) - 1} more of its files" if len(missing) > 1 else ""
        raise SpiceError(f"the kit under PDK_ROOT ({kit}) has no {missing[0]}{more}")
    return kit


def check_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            raise SpiceError(f"{name} is not on PATH")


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
    """Counts transient analyses against a fixed limit.

    Given a multiprocessing Value as counter, worker processes share one count.
    """

    def __init__(self, limit, counter=None):
        self.limit = limit
        self._counter = counter
        self._used = 0

    @property
    def used(self):
        return self._counter.value if self._counter is not None else self._used

    @property
    def remaining(self):
        return self.limit - self.used

    def spend(self, count):
        if self._counter is None:
            self._used = self._check(self._used, count)
            return
        with self._counter.get_lock():
            self._counter.value = self._check(self._counter.value, count)

    def _check(self, used, count):
        if used + count > self.limit:
            raise SpiceError(f"{used + count} transient analyses would pass the limit of {self.limit}")
        return used + count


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


def count_tran_commands(commands):
    return sum(1 for line in commands.splitlines() if line.split()[:1] == ["tran"])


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


class Session:
    """One ngspice process in pipe mode that loads a circuit once and then runs command blocks.

    Searches choose each run from the last result, so they cannot be written as one batch deck.
    Every block is written to the session's log with what ngspice answered.
    """

    def __init__(self, deck, folder, name="session", budget=None):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SpiceError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.log = self.folder / f"{name}.log"
        self.budget = budget
        self.transients = 0
        self._blocks = 0
        self._transcript = open(self.log, "w")
        self._process = subprocess.Popen([ngspice, "-p", deck_path.name], cwd=self.folder, text=True, bufsize=1,
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send("")

    def send(self, commands, expect=()):
        """Run a block of commands; returns its printed values, raising on any error or missing value."""
        planned = count_tran_commands(commands)
        if self.budget is not None:
            self.budget.spend(planned)
        self._blocks += 1
        marker = f"@@block{self._blocks}"
        source = f"{self.log} block {self._blocks}"
        try:
            self._process.stdin.write(f"{commands}\necho {marker}\n")
            self._process.stdin.flush()
        except BrokenPipeError:
            # ngspice may stop before it reads the block, so keep what it printed before it stopped
            said = self._process.stdout.read()
            self._transcript.write(said)
            self._transcript.flush()
            tail = "".join(said.splitlines(keepends=True)[-5:])
            raise SpiceError(f"{source}: ngspice has stopped\n{tail}")

        lines = []
        for line in self._process.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self._transcript.write("".join(lines))
            self._transcript.flush()
            tail = "".join(lines[-5:])
            raise SpiceError(f"{source}: ngspice ended before the block did\n{tail}")
        text = "".join(lines)
        self._transcript.write(f"* block {self._blocks}\n{commands}\n* answer\n{text}")
        self._transcript.flush()

        values = parse_log(text, expect, source=source)
        transients = count_transients(text)
        if transients != planned:
            raise SpiceError(f"{source}: {planned} transient analyses asked for, {transients} ran")
        self.transients += transients
        return Result(values, transients, self.log)

    def close(self):
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.close()
            except BrokenPipeError:
                pass
            self._process.wait()
        self._transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def extract(config, cells, logs, folder, jobs=2, variables=()):
    """signoff extract of cells into folder/CELL.spice, its logs in logs; returns the netlists."""
    check_tools("signoff")
    command = ["signoff", "extract", str(config), *cells, "-j", str(jobs), "--out", str(logs), "--to", str(folder)]
    for name, value in variables:
        command += ["-D", f"{name}={value}"]
    process = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    said = (process.stdout + process.stderr).strip().splitlines()
    kept = f"logs in {Path(logs).absolute()}"
    if process.returncode != 0:
        raise SpiceError(f"signoff extract failed: {said[-1] if said else 'no output'} ({kept})")
    netlists = {cell: Path(folder) / f"{cell}.spice" for cell in cells}
    for cell, netlist in netlists.items():
        if not netlist.is_file():
            raise SpiceError(f"signoff extract wrote no netlist for {cell} ({kept})")
    return netlists


def extract_cell(cell, views, folder, logs, jobs=2, kit_cells=()):
    """Our cell as drawn under views/gds and views/cdl, and any kit cells, by signoff extract of ONE_CELL."""
    variables = [("cell", cell), ("views", Path(views).absolute())]
    return extract(ONE_CELL, [cell, *kit_cells], logs, folder, jobs, variables)
