"""Clock figures of routed blocks, side by side: python3 -m ixfold.blocks NAME=FOLDER ... --out FILE."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .library import RevisionError, commit

SCRIPT = Path(__file__).with_name("blocks.tcl")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VIEWS_LIB = Path(__file__).resolve().parent.parent / "views" / "lib" / "typ"
TIMEOUT = 600


class BlockError(RuntimeError):
    pass


@dataclass
class Gate:
    name: str
    master: str
    buffers: int
    sinks: int
    cells: list


@dataclass
class Figures:
    cells: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    latency: dict = field(default_factory=lambda: {"gated": [], "ungated": []})
    slack: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)

    @property
    def skew(self):
        """Largest difference of clock latency between any two registers, in ns."""
        every = self.latency["gated"] + self.latency["ungated"]
        return max(every) - min(every)

    @property
    def gated_skew(self):
        """Largest latency difference between a gated and an ungated register, in ns."""
        gated, ungated = self.latency["gated"], self.latency["ungated"]
        if not gated or not ungated:
            raise BlockError("the block has no gated or no ungated register, so no skew between them")
        return max(max(gated) - min(ungated), max(ungated) - min(gated))


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise BlockError(f"cannot read a number from {line!r}") from None


def parse(text):
    """Figures from the lines that blocks.tcl prints; anything unread, missing or cut short fails."""
    figures = Figures()
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("cell", "gate", "latency", "slack", "power", "done"):
            continue
        kind = words[0]
        if kind == "done":
            done = True
        elif kind == "cell" and len(words) == 3:
            figures.cells[words[1]] = int(_number(words[2], line))
        elif kind == "gate" and len(words) >= 5:
            figures.gates.append(Gate(words[1], words[2], int(_number(words[3], line)),
                                      int(_number(words[4], line)), words[5:]))
        elif kind == "latency" and len(words) == 4 and words[1] in figures.latency:
            figures.latency[words[1]].append(_number(words[2], line))
        elif kind in ("slack", "power") and len(words) == 3:
            getattr(figures, kind)[words[1]] = _number(words[2], line)
        else:
            raise BlockError(f"cannot read {line!r}")
    if not done:
        raise BlockError("the figures stop before their last line")
    missing = [name for name, found in (("slack setup", "setup" in figures.slack), ("slack hold", "hold" in figures.slack),
                                        ("power total", "total" in figures.power),
                                        ("power clock", "clock" in figures.power),
                                        ("clock gate", figures.gates),
                                        ("register latency", figures.latency["gated"] + figures.latency["ungated"]))
               if not found]
    if missing:
        raise BlockError(f"no {', '.join(missing)} in the figures")
    return figures


def _libs():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_LIB).is_file():
        raise BlockError(f"the kit's typical Liberty is not under PDK_ROOT ({root})")
    return [str(Path(root) / KIT_LIB), *sorted(str(path) for path in VIEWS_LIB.glob("ixf_*.lib"))]


def measure(folder, design):
    """Run blocks.tcl on the final database of the ORFS run in folder."""
    results = Path(folder).resolve() / "results" / "ihp-sg13g2" / design / "base"
    files = {name: results / f"6_final.{name}" for name in ("odb", "sdc", "spef")}
    for path in files.values():
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    openroad = shutil.which("openroad")
    if not openroad:
        raise BlockError("openroad is not on PATH")
    env = dict(os.environ, IXFOLD_BLOCK_LIBS=" ".join(_libs()), IXFOLD_BLOCK_ODB=str(files["odb"]),
               IXFOLD_BLOCK_SDC=str(files["sdc"]), IXFOLD_BLOCK_SPEF=str(files["spef"]))
    with tempfile.TemporaryDirectory() as work:
        try:
            result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env, cwd=work,
                                    capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BlockError(f"openroad took over {TIMEOUT} s on {files['odb']}") from None
    if result.returncode != 0:
        raise BlockError(f"openroad failed on {files['odb']}: {result.stderr.strip() or result.stdout[-500:]}")
    return parse(result.stdout)


# report

ROWS = (
    ("our clock gates", lambda f: sum(n for m, n in f.cells.items() if m.startswith("ixf_icg")), "{:d}", None),
    ("kit clock gates", lambda f: sum(n for m, n in f.cells.items() if "lgcp" in m), "{:d}", None),
    ("buffers under gated nets", lambda f: sum(gate.buffers for gate in f.gates), "{:d}", "lower"),
    ("worst setup slack (ns)", lambda f: f.slack["setup"], "{:.3f}", "higher"),
    ("worst hold slack (ns)", lambda f: f.slack["hold"], "{:.3f}", "higher"),
    ("clock skew (ps)", lambda f: f.skew * 1e3, "{:.1f}", "lower"),
    ("skew, gated against ungated (ps)", lambda f: f.gated_skew * 1e3, "{:.1f}", "lower"),
    ("total power (uW)", lambda f: f.power["total"] * 1e6, "{:.1f}", "lower"),
    ("clock power (uW)", lambda f: f.power["clock"] * 1e6, "{:.1f}", "lower"),
)


def misses(ours, reference):
    """Rows where ours is worse than the reference, as (row, ours, reference)."""
    found = []
    for heading, value, _, better in ROWS:
        if better is None:
            continue
        mine, theirs = value(ours), value(reference)
        if (mine > theirs) if better == "lower" else (mine < theirs):
            found.append((heading, mine, theirs))
    return found


def report(blocks, command, revision):
    names = list(blocks)
    lines = ["# Routed blocks", "", f"Made by `{command}` at commit {revision}.", "",
             "Each block was read from its final database, SDC and SPEF by OpenROAD with the kit's typical Liberty "
             "and ours, with propagated clocks. A gated net's buffers are the kit buffers, inverters and delay cells "
             "between a clock gate's output and the registers it reaches. Clock skew is the largest difference of "
             "clock arrival between two registers, and the gated-against-ungated skew the largest between a register "
             "behind a clock gate and one that is not. Power is OpenSTA's at its default activity, the clock row "
             "being its clock network group. A figure where the first block is worse than the last is a miss.", "",
             "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for heading, value, form, _ in ROWS:
        lines.append(f"| {heading} | " + " | ".join(form.format(value(blocks[name])) for name in names) + " |")
    lines += ["", "## Clock gates", "", "| block | instance | cell | buffers | registers | buffer cells |",
              "|---|---|---|---|---|---|"]
    for name in names:
        for gate in blocks[name].gates:
            lines.append(f"| {name} | {gate.name} | {gate.master} | {gate.buffers} | {gate.sinks} | "
                         f"{', '.join(gate.cells) or 'none'} |")
    if len(names) > 1:
        found = misses(blocks[names[0]], blocks[names[-1]])
        lines += ["", f"## Misses of {names[0]} against {names[-1]}", ""]
        lines += [f"- {heading}: {mine:.4g} against {theirs:.4g}" for heading, mine, theirs in found] or ["- none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixfold.blocks")
    parser.add_argument("blocks", nargs="+", help="NAME=FOLDER[:DESIGN], the ORFS work folder of each block")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        blocks = {}
        for entry in args.blocks:
            match = re.fullmatch(r"([\w.-]+)=([^:]+)(?::(\w+))?", entry)
            if not match:
                raise BlockError(f"cannot read block {entry!r}; give NAME=FOLDER[:DESIGN]")
            name, folder, design = match.groups()
            blocks[name] = measure(folder, design or name)
        text = report(blocks, "python3 -m ixfold.blocks " + " ".join(argv if argv is not None else sys.argv[1:]),
                      commit())
    except (BlockError, RevisionError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
