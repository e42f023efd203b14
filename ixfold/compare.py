"""Our clock gate against the kit composite it replaces, both driven through a kit buffer."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .benches import edges
from .library import RELEASE

CONFIG = "signoff/central.toml"
DRIVER = "sg13g2_buf_2"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# the smallest kit cell of the same function, then the kit buffer of the same drive
COMPOSITES = {
    "ixf_icg_8": ("sg13g2_lgcp_1", "sg13g2_buf_8"),
}


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    key: str
    heading: str
    digits: int
    below: bool = False
    per_corner: bool = True


# Every figure is lower-is-better. Delays must be strictly below the kit's, the rest no higher.
FIGURES = (
    Figure("area_um2", "area (um²)", 2, per_corner=False),
    Figure("cpin_ff", "CLK pin (fF)", 2),
    Figure("rise_ps", "rise (ps)", 1, below=True),
    Figure("fall_ps", "fall (ps)", 1, below=True),
    Figure("skew_ps", "skew (ps)", 1),
    Figure("energy_fj", "energy (fJ)", 1),
)


def is_miss(figure, ours, kit):
    return ours >= kit if figure.below else ours > kit


def misses(ours, kit, corners):
    """Figures where our cell is worse, as (figure, corner or None, ours, kit)."""
    found = []
    for figure in FIGURES:
        for corner in corners if figure.per_corner else corners[:1]:
            mine, theirs = ours[corner][figure.key], kit[corner][figure.key]
            if is_miss(figure, mine, theirs):
                found.append((figure, corner if figure.per_corner else None, mine, theirs))
    return found


# areas

def lef_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"LEF {path} is missing")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not match:
                raise CompareError(f"{path}: cannot read {cell}'s size from {line.strip()!r}")
            try:
                return float(match.group(1)) * float(match.group(2))
            except ValueError:
                raise CompareError(f"{path}: cannot read {cell}'s size from {line.strip()!r}")
    raise CompareError(f"{path} gives no SIZE for {cell}")


# extraction

def extract(cells, folder, log_folder):
    try:
        spice.extract(CONFIG, cells, log_folder, folder)
    except spice.SpiceError as error:
        raise CompareError(str(error))


# bench

def _chain(cells, ports):
    """Clock gate then buffers, from net clk to net out, all on the device's own supply vdut."""
    lines = []
    previous = "clk"
    for index, cell in enumerate(cells):
        output = "out" if index == len(cells) - 1 else f"stage{index}"
        nets = {"VDD": "vdut", "VSS": "0"}
        if index == 0:
            nets.update(CLK=previous, GATE="vdut", GCLK=output)
        else:
            nets.update(A=previous, X=output)
        lines.append(edges.instance(f"X{index}", ports[cell], cell, nets))
        previous = output
    return lines


def deck(cells, ports, vdd, header, extracted, load, corner_name):
    start, stop = edges.window()
    middle = start + edges.PERIOD / 2
    level = f"{vdd * spice.DELAY_THRESHOLD:.6g}"
    used = [DRIVER, *dict.fromkeys(cells)]
    lines = [f"compare {' + '.join(cells)} at {corner_name}", f".include {header}"]
    lines += [f".include {Path(extracted).resolve() / cell}.spice" for cell in used]

    # driver and its own supply
    lines += [
        "Vdrv vdrv 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        edges.clock_source("Vin", "in"),
        edges.instance("Xdrv", ports[DRIVER], DRIVER, {"A": "in", "X": "clkb", "VDD": "vdrv", "VSS": "0"}),
        "Vpin clkb clk 0",
    ]
    lines += _chain(cells, ports)
    lines.append(f"Cload out 0 {load:.6g}")

    # one settled cycle
    lines += [
        ".control",
        f"tran {edges.MAX_STEP:.6g} {stop:.6g} 0 {edges.MAX_STEP:.6g}",
        f"meas tran rise trig v(in) val={level} td={start:.6g} rise=1 targ v(out) val={level} td={start:.6g} rise=1",
        f"meas tran fall trig v(in) val={level} td={middle:.6g} fall=1 targ v(out) val={level} td={middle:.6g} fall=1",
        f"meas tran qrise integ i(Vpin) from={start:.6g} to={middle:.6g}",
        f"meas tran qfall integ i(Vpin) from={middle:.6g} to={stop:.6g}",
        f"meas tran qdut integ i(Vdut) from={start:.6g} to={stop:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(cells, corner, extracted, folder, load):
    """Delays, clock pin capacitance and energy per cycle of one device at one corner."""
    ports = {cell: spice.subckt_ports(Path(extracted) / f"{cell}.spice", cell) for cell in [DRIVER, *cells]}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    text = deck(cells, ports, corner.vdd, header.resolve(), extracted, load, corner.name)
    result = spice.run(text, folder, expect=("rise", "fall", "qrise", "qfall", "qdut"), name="compare")

    # The supply source's current is negative while it delivers charge.
    rise, fall = result["rise"] * 1e12, result["fall"] * 1e12
    return {
        "rise_ps": rise,
        "fall_ps": fall,
        "skew_ps": edges.skew(rise, fall),
        "cpin_ff": (result["qrise"] - result["qfall"]) / 2 / corner.vdd * 1e15,
        "energy_fj": -result["qdut"] * corner.vdd * 1e15,
    }


# report

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise CompareError(f"cannot read the git commit: {error}")
    return head.stdout.strip() + (" (dirty)" if status.stdout.strip() else "")


def _format(value, digits):
    return f"{value:.{digits}f}"


def report(command, revision, cell, composite, corners, ours, kit, load):
    """The markdown text of the comparison."""
    kit_name = " + ".join(composite)
    lines = [
        f"# {cell} against {kit_name}",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        f"Both devices were extracted by `signoff extract` and simulated in ngspice with {load * 1e15:.0f} fF "
        f"on the output. Each clock input is driven through the kit's {DRIVER} on a supply of its own, "
        f"from a straight ramp of {edges.SLEW * 1e12:.0f} ps (20-80%) at {1e-6 / edges.PERIOD:.0f} MHz, "
        "with GATE held high.",
        "",
        f"Rise and fall are the delays from the {DRIVER} input at 50% to the output at 50%, "
        "for the rising and the falling output, and skew is their difference in size. "
        "The CLK pin capacitance is the charge into the clock pin over the swing, averaged over both edges. "
        "Energy is the charge drawn from the device's own VDD in one settled cycle times VDD, "
        "so it includes charging the load. "
        "Our area is from the built LEF and the composite's is the sum of its cells in the kit's LEF. "
        "Output-node capacitance, fmax and leakage are not measured here.",
        "",
        "| device | corner | " + " | ".join(figure.heading for figure in FIGURES) + " |",
        "|---|---|" + "---|" * len(FIGURES),
    ]
    for name, values in ((cell, ours), (kit_name, kit)):
        for corner in corners:
            cells = [_format(values[corner][figure.key], figure.digits) for figure in FIGURES]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")

    found = misses(ours, kit, corners)
    lines += ["", "## Misses", ""]
    if found:
        lines.append(f"Each figure where {cell} is worse than {kit_name}, ours first. "
                     "Rise and fall count as worse when they are not below the composite's.")
        lines.append("")
        for figure, corner, mine, theirs in found:
            where = f" at {corner}" if corner else ""
            lines.append(f"- {figure.heading}{where}: {_format(mine, figure.digits)} against "
                         f"{_format(theirs, figure.digits)}")
    else:
        lines.append(f"None. {cell} is no worse than {kit_name} in any figure.")
    return "\n".join(lines) + "\n"


def run(cell, corners, out, build, command, jobs=2, progress=print):
    """Extract, simulate both devices at every corner and write the report; returns the misses."""
    if cell not in COMPOSITES:
        raise CompareError(f"no kit composite is named for {cell}; known: {', '.join(COMPOSITES)}")
    composite = COMPOSITES[cell]
    chosen = [spice.corner(name) for name in corners]
    _, drive, _ = RELEASE[cell]
    load = drive * edges.LOAD_PER_DRIVE
    build = Path(build)
    revision = commit()
    kit_lef = spice.kit_root() / KIT_LEF
    areas = {
        cell: lef_area(Path("build/lef") / f"{cell}.lef", cell),
        "kit": sum(lef_area(kit_lef, name) for name in composite),
    }

    extracted = build / "extracted"
    progress(f"extracting {cell}, {', '.join(composite)} and {DRIVER}")
    extract([cell, *composite, DRIVER], extracted, build / "signoff")

    runs = [(key, cells, corner) for key, cells in ((cell, [cell]), ("kit", list(composite))) for corner in chosen]
    results = {cell: {}, "kit": {}}

    def simulate(job):
        key, cells, corner = job
        progress(f"simulating {' + '.join(cells)} at {corner.name}")
        folder = build / corner.name / "_".join(cells)
        return key, corner.name, measure(cells, corner, extracted, folder, load)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for key, corner_name, values in pool.map(simulate, runs):
            results[key][corner_name] = {"area_um2": areas[key], **values}

    text = report(command, revision, cell, composite, [corner.name for corner in chosen],
                  results[cell], results["kit"], load)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return misses(results[cell], results["kit"], [corner.name for corner in chosen])
