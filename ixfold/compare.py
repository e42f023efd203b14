"""Our cells against the kit composites they replace, each input driven through a kit buffer."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .benches import edges
from .cell import Cell, CellError
from .library import RELEASE
from .template import Template, TemplateError

CONFIG = "signoff/cell.toml"
TEMPLATE = "sg13g2_dh"
DRIVER = "sg13g2_buf_2"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# an input that toggles at half the driven pin's rate instead of being held
TOGGLED = "toggled"


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One simulation: pin driven through the kit buffer, every other input held at a rail or toggled."""
    key: str
    pin: str
    label: str
    held: dict = field(default_factory=dict)
    delays: bool = True
    opening: bool = False
    energy: bool = False


@dataclass(frozen=True)
class Study:
    output: str
    area_kit: tuple
    delay_kit: tuple
    runs: tuple
    about: str


# Each area composite is the smallest kit cell of the same function, then the kit buffer of the same drive.
STUDIES = {
    "ixf_icg_8": Study(
        "GCLK", ("sg13g2_lgcp_1", "sg13g2_buf_8"), ("sg13g2_lgcp_1", "sg13g2_buf_8"),
        (Run("clk", "CLK", "", {"GATE": 1}, energy=True),),
        "CLK is driven with GATE held high.",
    ),
    "ixf_dlh_4": Study(
        "Q", ("sg13g2_dlhq_1", "sg13g2_buf_4"), ("sg13g2_dlhq_1", "sg13g2_buf_4"),
        (Run("d", "D", "D to Q", {"GATE": 1}),
         Run("gate", "GATE", "GATE to Q", {"D": TOGGLED}, opening=True)),
        "D to Q is measured with GATE held high. GATE to Q is measured at rising GATE edges, with D toggling "
        "at half the GATE rate a quarter period before each of them, so Q rises at one and falls at the next.",
    ),
    "ixf_ckmux2_8": Study(
        "X", ("sg13g2_mux2_1", "sg13g2_buf_8"), ("sg13g2_mux2_2", "sg13g2_buf_8"),
        (Run("a0", "A0", "A0 to X", {"S": 0, "A1": 0}),
         Run("a1", "A1", "A1 to X", {"S": 1, "A0": 0}),
         Run("s", "S", "S", {"A0": 0, "A1": 1}, delays=False)),
        "A0 to X is measured with S and A1 low, A1 to X with S high and A0 low, and the S pin with A0 low and "
        "A1 high. The kit's area is that of sg13g2_mux2_1 + sg13g2_buf_8, the smallest kit mux, and its "
        "delays are those of sg13g2_mux2_2 + sg13g2_buf_8.",
    ),
}


@dataclass(frozen=True)
class Figure:
    key: str
    heading: str
    digits: int
    below: bool = False
    per_corner: bool = True


def figures(study):
    """Table columns of a study: area, each driven pin, then each path's delays. All are lower-is-better."""
    found = [Figure("area_um2", "area (um²)", 2, per_corner=False)]
    found += [Figure(f"{run.key}_pin_ff", f"{run.pin} pin (fF)", 2) for run in study.runs]
    for run in study.runs:
        prefix = f"{run.label} " if run.label else ""
        if run.delays:
            # delays must be strictly below the kit's, the rest no higher
            found += [
                Figure(f"{run.key}_rise_ps", f"{prefix}rise (ps)", 1, below=True),
                Figure(f"{run.key}_fall_ps", f"{prefix}fall (ps)", 1, below=True),
                Figure(f"{run.key}_skew_ps", f"{prefix}skew (ps)", 1),
            ]
        if run.energy:
            found.append(Figure(f"{run.key}_energy_fj", f"{prefix}energy (fJ)", 1))
    return tuple(found)


def is_miss(figure, ours, kit):
    return ours >= kit if figure.below else ours > kit


def _value(values, corner, figure):
    try:
        return values[corner][figure.key]
    except KeyError:
        raise CompareError(f"no {figure.heading} at {corner}")


def misses(study, ours, kit, corners):
    """Figures where our cell is worse, as (figure, corner or None, ours, kit)."""
    found = []
    for figure in figures(study):
        for corner in corners if figure.per_corner else corners[:1]:
            mine, theirs = _value(ours, corner, figure), _value(kit, corner, figure)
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


# views and extraction

def build_views(cells, folder):
    """GDS, CDL and LEF of our cells under folder, drawn by the current generator."""
    try:
        template = Template.load(TEMPLATE)
        for cell in cells:
            family, drive, style = RELEASE[cell]
            Cell(template, family, drive, style, name=cell).write_views(folder, verilog=False)
    except (TemplateError, CellError, ValueError) as error:
        raise CompareError(str(error))


def extract(cell, kit_cells, views, folder, log_folder):
    """Our cell from views and the kit cells into folder/CELL.spice."""
    try:
        spice.extract(CONFIG, [cell, *kit_cells], log_folder, folder, variables=[("cell", cell), ("views", views)])
    except spice.SpiceError as error:
        raise CompareError(str(error))


# bench

def _chain(cells, ports, run, output):
    """The device, then buffers, from net pin to net out, all on the device's own supply vdut."""
    lines = []
    previous = "pin"
    for index, cell in enumerate(cells):
        node = "out" if index == len(cells) - 1 else f"stage{index}"
        nets = {"VDD": "vdut", "VSS": "0"}
        if index == 0:
            nets.update({pin: "toggle" if level == TOGGLED else "vdut" if level else "0"
                         for pin, level in run.held.items()})
            nets.update({run.pin: previous, output: node})
        else:
            nets.update(A=previous, X=node)
        lines.append(edges.instance(f"X{index}", ports[cell], cell, nets))
        previous = node
    return lines


def deck(run, output, cells, ports, vdd, header, extracted, load, corner_name):
    period = edges.PERIOD
    start, stop = edges.window()
    middle = start + period / 2
    fall_edge, fall_after = ("rise", start + period) if run.opening else ("fall", middle)
    if run.opening:
        stop += period
    level = f"{vdd * spice.DELAY_THRESHOLD:.6g}"
    used = [DRIVER, *dict.fromkeys(cells)]
    lines = [f"compare {' + '.join(cells)} at {corner_name}, {run.pin} driven", f".include {header}"]
    lines += [f".include {Path(extracted).resolve() / cell}.spice" for cell in used]

    # driver and its own supply
    lines += [
        "Vdrv vdrv 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        edges.clock_source("Vin", "in"),
        edges.instance("Xdrv", ports[DRIVER], DRIVER, {"A": "in", "X": "pinb", "VDD": "vdrv", "VSS": "0"}),
        "Vpin pinb pin 0",
    ]
    if TOGGLED in run.held.values():
        # each toggle lies a quarter period before a rising input edge, so it is settled when that edge comes
        high = period - edges.RAMP
        lines.append(f"Vtoggle toggle 0 pulse(0 {{vdd}} {edges.edge_start(0) - period / 4:.6g} {edges.RAMP:.6g} "
                     f"{edges.RAMP:.6g} {high:.6g} {2 * period:.6g})")
    lines += _chain(cells, ports, run, output)
    lines.append(f"Cload out 0 {load:.6g}")

    # one settled cycle of the output
    lines += [".control", f"tran {edges.MAX_STEP:.6g} {stop:.6g} 0 {edges.MAX_STEP:.6g}"]
    if run.delays:
        lines += [
            f"meas tran rise trig v(in) val={level} td={start:.6g} rise=1 "
            f"targ v(out) val={level} td={start:.6g} rise=1",
            f"meas tran fall trig v(in) val={level} td={fall_after:.6g} {fall_edge}=1 "
            f"targ v(out) val={level} td={fall_after:.6g} fall=1",
        ]
    lines += [
        f"meas tran qrise integ i(Vpin) from={start:.6g} to={middle:.6g}",
        f"meas tran qfall integ i(Vpin) from={middle:.6g} to={start + period:.6g}",
    ]
    if run.energy:
        lines.append(f"meas tran qdut integ i(Vdut) from={start:.6g} to={stop:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected(run):
    names = ["qrise", "qfall"]
    if run.delays:
        names += ["rise", "fall"]
    if run.energy:
        names.append("qdut")
    return names


def measure(run, output, cells, corner, extracted, folder, load):
    """One run's figures for one device at one corner, keyed by the run."""
    ports = {cell: spice.subckt_ports(Path(extracted) / f"{cell}.spice", cell) for cell in [DRIVER, *cells]}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    text = deck(run, output, cells, ports, corner.vdd, header.resolve(), extracted, load, corner.name)
    result = spice.run(text, folder, expect=expected(run), name="compare")

    values = {f"{run.key}_pin_ff": (result["qrise"] - result["qfall"]) / 2 / corner.vdd * 1e15}
    if run.delays:
        rise, fall = result["rise"] * 1e12, result["fall"] * 1e12
        values.update({f"{run.key}_rise_ps": rise, f"{run.key}_fall_ps": fall,
                       f"{run.key}_skew_ps": edges.skew(rise, fall)})

    # The supply source's current is negative while it delivers charge.
    if run.energy:
        values[f"{run.key}_energy_fj"] = -result["qdut"] * corner.vdd * 1e15
    return values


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


def section(cell, corners, ours, kit, load):
    """The markdown of one cell: what was held, its table and its misses."""
    study = STUDIES[cell]
    kit_name = " + ".join(study.delay_kit)
    columns = figures(study)
    lines = [
        f"## {cell} against {kit_name}",
        "",
        f"{study.about} The output carries {load * 1e15:.0f} fF.",
        "",
        "| device | corner | " + " | ".join(figure.heading for figure in columns) + " |",
        "|---|---|" + "---|" * len(columns),
    ]
    for name, values in ((cell, ours), (kit_name, kit)):
        for corner in corners:
            cells = [_format(_value(values, corner, figure), figure.digits) for figure in columns]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")

    found = misses(study, ours, kit, corners)
    lines.append("")
    if not found:
        lines.append(f"Misses: none. {cell} is no worse than {kit_name} in any figure.")
        return lines
    grouped = {}
    for figure, corner, mine, theirs in found:
        where = f" at {corner}" if corner else ""
        grouped.setdefault(figure, []).append(
            f"{_format(mine, figure.digits)} against {_format(theirs, figure.digits)}{where}")
    lines += ["Misses, ours first:", ""]
    lines += [f"- {figure.heading}: {', '.join(listed)}" for figure, listed in grouped.items()]
    return lines


def report(command, revision, corners, results):
    """The markdown text of the comparison; results maps each cell to its (ours, kit, load)."""
    lines = [
        "# Ixfold cells against the kit",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        "Every device was extracted by `signoff extract` and simulated in ngspice with N x 20 fF on the output. "
        f"The driven input goes through the kit's {DRIVER} on a supply of its own, from a straight ramp of "
        f"{edges.SLEW * 1e12:.0f} ps (20-80%) at {1e-6 / edges.PERIOD:.0f} MHz. "
        f"Rise and fall are the delays from the {DRIVER} input at 50% to the output at 50%, "
        "for the rising and the falling output, and skew is their difference in size. "
        "A pin's capacitance is the charge into it over the swing, averaged over both edges. "
        "Energy is the charge drawn from the device's own VDD in one settled cycle times VDD, "
        "so it includes charging the load. "
        "Our area is from the LEF that the command draws and the composite's is the sum of its cells in the "
        "kit's LEF. We count rise and fall as misses when they are not below the composite's, and every other "
        "figure when it is above. Output-node capacitance, fmax and leakage are not measured here.",
    ]
    for cell, (ours, kit, load) in results.items():
        lines += [""] + section(cell, corners, ours, kit, load)
    return "\n".join(lines) + "\n"


def run(cells, corners, out, build, command, jobs=2, progress=print):
    """Draw, extract and simulate every cell and its composite at every corner, then write the report.

    Returns each cell's misses.
    """
    unknown = [cell for cell in cells if cell not in STUDIES]
    if unknown or not cells:
        raise CompareError(f"no kit composite is named for {', '.join(unknown) or 'an empty list'}; "
                           f"known: {', '.join(STUDIES)}")
    chosen = [spice.corner(name) for name in corners]
    build = Path(build)
    revision = commit()
    kit_lef = spice.kit_root() / KIT_LEF
    views = build / "views"
    extracted = build / "extracted"

    progress(f"drawing {', '.join(cells)}")
    build_views(cells, views)
    for cell in cells:
        study = STUDIES[cell]
        kit_cells = list(dict.fromkeys([*study.delay_kit, DRIVER]))
        progress(f"extracting {cell} and {', '.join(kit_cells)}")
        extract(cell, kit_cells, views, extracted, build / "signoff" / cell)

    work = []
    results = {}
    for cell in cells:
        study = STUDIES[cell]
        area = {"ours": lef_area(views / "lef" / f"{cell}.lef", cell),
                "kit": sum(lef_area(kit_lef, name) for name in study.area_kit)}
        results[cell] = {key: {corner.name: {"area_um2": area[key]} for corner in chosen} for key in area}
        for key, devices in (("ours", [cell]), ("kit", list(study.delay_kit))):
            for corner in chosen:
                for each in study.runs:
                    work.append((cell, key, devices, corner, each))

    def simulate(job):
        cell, key, devices, corner, each = job
        progress(f"simulating {' + '.join(devices)} at {corner.name}, {each.pin} driven")
        folder = build / corner.name / "_".join(devices) / each.key
        _, drive, _ = RELEASE[cell]
        load = drive * edges.LOAD_PER_DRIVE
        return job, measure(each, STUDIES[cell].output, devices, corner, extracted, folder, load)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (cell, key, _, corner, _), values in pool.map(simulate, work):
            results[cell][key][corner.name].update(values)

    names = [corner.name for corner in chosen]
    tables = {cell: (results[cell]["ours"], results[cell]["kit"], RELEASE[cell][1] * edges.LOAD_PER_DRIVE)
              for cell in cells}
    text = report(command, revision, names, tables)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return {cell: misses(STUDIES[cell], results[cell]["ours"], results[cell]["kit"], names) for cell in cells}
