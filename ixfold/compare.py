"""Our cells against the kit composites they replace, each input driven through a kit buffer."""

import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .benches import edges, fmax
from .cell import Cell, CellError
from .lef import lef_area
from .library import RELEASE, commit
from .template import Template, TemplateError

TEMPLATE = "sg13g2_dh"
DRIVER = "sg13g2_buf_2"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# an input that toggles at half the driven pin's rate instead of being held
TOGGLED = "toggled"

# Leakage holds each state this long, because a floating node inside an off stack drains through
# subthreshold current and takes microseconds to settle.
HOLD = 50e-6
SETTLED = 0.05

# averaging windows as shares of the hold
LATE = (0.8, 1.0)
EARLY = (0.3, 0.5)


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One simulation: pin driven through the kit buffer, every other input held at a rail or toggled.

    The run marked for leakage gives the states in which leakage is measured: its pin held high, then low.
    """
    key: str
    pin: str
    label: str
    held: dict = field(default_factory=dict)
    delays: bool = True
    opening: bool = False
    energy: bool = False
    leakage: bool = False


@dataclass(frozen=True)
class Study:
    """kit is the composite that bounds our area and judges every figure; references are shown only."""
    output: str
    kit: tuple
    runs: tuple
    about: str
    references: tuple = ()


# Each composite is the smallest kit cell of the same function, then the kit buffer of the same drive.
STUDIES = {
    "ixf_icg_8": Study(
        "GCLK", ("sg13g2_lgcp_1", "sg13g2_buf_8"),
        (Run("clk", "CLK", "", {"GATE": 1}, energy=True, leakage=True),),
        "CLK is driven with GATE held high. For fmax, CLK runs at the trial frequency with GATE held high. "
        "Leakage is taken with GATE high and CLK held high, then low.",
    ),
    "ixf_dlh_4": Study(
        "Q", ("sg13g2_dlhq_1", "sg13g2_buf_4"),
        (Run("d", "D", "D to Q", {"GATE": 1}, leakage=True),
         Run("gate", "GATE", "GATE to Q", {"D": TOGGLED}, opening=True)),
        "D to Q is measured with GATE held high. GATE to Q is measured at rising GATE edges, with D toggling "
        "at half the GATE rate a quarter period before each of them, so Q rises at one and falls at the next. "
        "For fmax, GATE runs at the trial frequency and D at half of it, each D edge in the middle of GATE's "
        "closed phase, and Q is judged over its own period. "
        "Leakage is taken with GATE high and D held high, then low.",
    ),
    "ixf_ckmux2_8": Study(
        "X", ("sg13g2_mux2_1", "sg13g2_buf_8"),
        (Run("a0", "A0", "A0 to X", {"S": 0, "A1": 0}, leakage=True),
         Run("a1", "A1", "A1 to X", {"S": 1, "A0": 0}),
         Run("s", "S", "S", {"A0": 0, "A1": 1}, delays=False)),
        "A0 to X is measured with S and A1 low, A1 to X with S high and A0 low, and the S pin with A0 low and "
        "A1 high. For fmax, A0 runs at the trial frequency with S and A1 low, and A1 with S high and A0 low, "
        "both in the same trial, so fmax is the lower of the two paths' limits. "
        "Leakage is taken with S and A1 low and A0 held high, then low. "
        "sg13g2_mux2_2 + sg13g2_buf_8, a larger kit composite, is shown for reference only, "
        "and no miss is judged against it.",
        references=(("sg13g2_mux2_2", "sg13g2_buf_8"),),
    ),
}


@dataclass(frozen=True)
class Figure:
    key: str
    heading: str
    digits: int
    below: bool = False
    per_corner: bool = True
    higher: bool = False


def figures(study):
    """Table columns of a study: area, each driven pin, each path's delays, fmax and leakage.

    fmax is the one figure where higher is better.
    """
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
    found.append(Figure("fmax_mhz", "fmax (MHz)", 0, higher=True))
    if any(run.leakage for run in study.runs):
        found.append(Figure("leakage_pw", "leakage (pW)", 1))
    return tuple(found)


def is_miss(figure, ours, kit):
    if figure.higher:
        return ours < kit
    return ours >= kit if figure.below else ours > kit


def _value(values, corner, figure):
    try:
        return values[corner][figure.key]
    except KeyError:
        raise CompareError(f"no {figure.heading} at {corner}")


def misses(study, ours, kit, corners):
    """Figures where our cell is worse than the study's kit composite, as (figure, corner or None, ours, kit)."""
    found = []
    for figure in figures(study):
        for corner in corners if figure.per_corner else corners[:1]:
            mine, theirs = _value(ours, corner, figure), _value(kit, corner, figure)
            if is_miss(figure, mine, theirs):
                found.append((figure, corner if figure.per_corner else None, mine, theirs))
    return found


# views

def build_views(cells, folder):
    """GDS, CDL and LEF of our cells under folder, drawn by the current generator."""
    try:
        template = Template.load(TEMPLATE)
        for cell in cells:
            family, drive, style = RELEASE[cell]
            Cell(template, family, drive, style, name=cell).write_views(folder, verilog=False)
    except (TemplateError, CellError, ValueError) as error:
        raise CompareError(str(error))


# bench

DEVICE_SUPPLIES = {"VDD": "vdut", "VSS": "0"}


def _driven(run):
    """Nets of the run's inputs: the driven pin on net pin, the rest on a rail or the toggle."""
    nets = {pin: "toggle" if level == TOGGLED else "vdut" if level else "0" for pin, level in run.held.items()}
    nets[run.pin] = "pin"
    return nets


def _chain(cells, ports, inputs, output, end, supplies=DEVICE_SUPPLIES):
    """The device, then buffers, from the first cell's input nets to net end, all on one supply."""
    lines = []
    previous = None
    for index, cell in enumerate(cells):
        node = end if index == len(cells) - 1 else f"stage{index}"
        nets = dict(supplies)
        if index == 0:
            nets.update(inputs)
            nets[output] = node
        else:
            nets.update(A=previous, X=node)
        lines.append(edges.instance(f"X{index}", ports[cell], cell, nets))
        previous = node
    return lines


def _header(folder, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    return header.resolve()


def _ports(cells, extracted):
    return {cell: spice.subckt_ports(Path(extracted) / f"{cell}.spice", cell) for cell in cells}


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
    lines += _chain(cells, ports, _driven(run), output, "out")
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
    ports = _ports([DRIVER, *cells], extracted)
    header = _header(folder, corner)
    text = deck(run, output, cells, ports, corner.vdd, header, extracted, load, corner.name)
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


# fmax

def composite(cells, ports, output, extracted):
    """The kit cell followed by the kit buffers as one subcircuit with the kit cell's ports; (name, text)."""
    name = "_".join(cells)
    first = ports[cells[0]]
    inputs = {port: port for port in first if port not in (output, "VDD", "VSS")}
    lines = [f"* {' followed by '.join(cells)}"]
    lines += [f".include {Path(extracted).resolve() / cell}.spice" for cell in dict.fromkeys(cells)]
    lines.append(f".subckt {name} {' '.join(first)}")
    lines += _chain(cells, ports, inputs, output, output, supplies={"VDD": "VDD", "VSS": "VSS"})
    lines.append(f".ends {name}")
    return name, "\n".join(lines) + "\n"


def measure_fmax(cell, output, cells, corner, extracted, folder):
    """fmax of one device at one corner, by the fmax bench of cell's family and drive."""
    header = _header(folder, corner)
    if len(cells) == 1:
        device, netlist = cells[0], Path(extracted) / f"{cells[0]}.spice"
    else:
        device, text = composite(cells, _ports(cells, extracted), output, extracted)
        netlist = Path(folder) / "composite.spice"
        netlist.write_text(text)
    values = fmax.measure(cell, corner.vdd, header, netlist, folder, corner.name, device=device)
    return {"fmax_mhz": values["fmax_mhz"]}


# leakage

def leakage_windows():
    """Averaging windows per held state: the measured one at the hold's end, and an earlier one to compare."""
    rise = edges.PERIOD / 2
    windows = {}
    for state, start in (("high", rise), ("low", rise + HOLD)):
        windows[state] = tuple(start + share * HOLD for share in LATE)
        windows[f"{state}_early"] = tuple(start + share * HOLD for share in EARLY)
    return windows


def leakage_deck(run, output, cells, ports, header, extracted, load, corner_name):
    if TOGGLED in run.held.values():
        raise CompareError(f"leakage needs every input but {run.pin} held at a rail")
    rise = edges.PERIOD / 2
    lines = [f"leakage of {' + '.join(cells)} at {corner_name}, {run.pin} held high, then low",
             f".include {header}"]
    lines += [f".include {Path(extracted).resolve() / cell}.spice" for cell in dict.fromkeys(cells)]

    # one rising edge sets the high state and one falling edge the low state
    lines += [
        "Vdut vdut 0 {vdd}",
        f"Vin pin 0 pulse(0 {{vdd}} {rise:.10g} {edges.RAMP:.10g} {edges.RAMP:.10g} {HOLD - edges.RAMP:.10g} "
        f"{2 * HOLD:.10g})",
    ]
    lines += _chain(cells, ports, _driven(run), output, "out")
    lines.append(f"Cload out 0 {load:.6g}")

    # The step limit keeps 200 steps in every window, because an average over a window shorter than one
    # step prints 0.
    lines += [".control", f"tran {edges.MAX_STEP:.6g} {rise + 2 * HOLD:.6g} 0 {HOLD / 1000:.6g}"]
    lines += [f"meas tran {name} avg i(Vdut) from={start:.6g} to={stop:.6g}"
              for name, (start, stop) in leakage_windows().items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(result, vdd, source):
    """Mean power in pW drawn from VDD over the held states, each settled and drawn, never delivered."""
    powers = []
    for state in ("high", "low"):
        # The supply source's current is negative while it delivers charge. ngspice prints 0 for an
        # average over a window that holds no time step or lies past the end of the run, so a power that
        # is not above 0 is an error.
        late, early = (-result[name] * vdd * 1e12 for name in (state, f"{state}_early"))
        if late <= 0:
            raise CompareError(f"{source}: {late:.4g} pW drawn from VDD with the input held {state}")
        if abs(early - late) > SETTLED * late:
            raise CompareError(f"{source}: the supply current with the input held {state} has not settled, "
                               f"{early:.4g} pW and then {late:.4g} pW")
        powers.append(late)
    return sum(powers) / len(powers)


def measure_leakage(run, output, cells, corner, extracted, folder, load):
    """Leakage of one device at one corner, over the run's pin held high and held low."""
    ports = _ports(cells, extracted)
    header = _header(folder, corner)
    text = leakage_deck(run, output, cells, ports, header, extracted, load, corner.name)
    result = spice.run(text, folder, expect=list(leakage_windows()), name="leakage")
    return {"leakage_pw": leakage(result, corner.vdd, result.log)}


# report

def _format(value, digits):
    return f"{value:.{digits}f}"


def _named(cells):
    return " + ".join(cells)


def section(cell, corners, ours, kit, references, load):
    """The markdown of one cell: what was held, its table and its misses against the kit composite."""
    study = STUDIES[cell]
    if len(references) != len(study.references):
        raise CompareError(f"{cell} has {len(study.references)} reference composites, "
                           f"but {len(references)} were measured")
    kit_name = _named(study.kit)
    columns = figures(study)
    lines = [
        f"## {cell} against {kit_name}",
        "",
        f"{study.about} The output carries {load * 1e15:.0f} fF.",
        "",
        "| device | corner | " + " | ".join(figure.heading for figure in columns) + " |",
        "|---|---|" + "---|" * len(columns),
    ]
    rows = [(cell, ours), (kit_name, kit)]
    rows += [(f"{_named(cells)} (reference only)", values) for cells, values in zip(study.references, references)]
    for name, values in rows:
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
    """The markdown text of the comparison; results maps each cell to its (ours, kit, references, load)."""
    rise = edges.PERIOD / 2
    lines = [
        "# Ixfold cells against the kit",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        "Every device was extracted by `signoff extract` and simulated in ngspice with N x 20 fF on the output. "
        "A kit composite is the kit cell followed by the kit buffer, both on the device's own supply. "
        "Each cell is judged against the composite whose area bounds it, the smallest kit cell of the same "
        "function followed by the kit buffer of the same drive. A row marked for reference only is shown "
        "beside it and never judged.",
        "",
        f"For pins, delays and energy, the driven input goes through the kit's {DRIVER} on a supply of its own, "
        f"from a straight ramp of {edges.SLEW * 1e12:.0f} ps (20-80%) at {1e-6 / edges.PERIOD:.0f} MHz. "
        f"Rise and fall are the delays from the {DRIVER} input at 50% to the output at 50%, "
        "for the rising and the falling output, and skew is their difference in size. "
        "A pin's capacitance is the charge into it over the swing, averaged over both edges. "
        "Energy is the charge drawn from the device's own VDD in one settled cycle times VDD, "
        "so it includes charging the load.",
        "",
        "fmax is the highest frequency that the search of the fmax bench (ixfold/benches/fmax.py) finds "
        f"passing between {fmax.LOWEST / 1e6:g} MHz and {fmax.HIGHEST / 1e9:g} GHz, with that bench's "
        f"stimulus, load and judge. Its inputs come from ideal sources, not through {DRIVER}, so an input pin's "
        f"capacitance does not slow them. Their edges are straight ramps of {edges.SLEW * 1e12:.0f} ps (20-80%), "
        f"shortened to half a period above {1 / (2 * edges.RAMP) / 1e9:g} GHz. A frequency passes when, after "
        f"{fmax.SETTLE_CYCLES} output cycles of settling, each of the next {fmax.CYCLES} crosses "
        f"{fmax.LOW * 100:.0f}% and {fmax.HIGH * 100:.0f}% of VDD with a duty cycle from "
        f"{fmax.DUTY_MIN * 100:.0f}% to {fmax.DUTY_MAX * 100:.0f}%.",
        "",
        "Leakage is the static power in pW drawn from the device's own VDD, the mean of two states. "
        f"The input named in each section rises {rise * 1e9:.0f} ns into the run and is held high for "
        f"{HOLD * 1e6:.0f} us, then falls and is held low for {HOLD * 1e6:.0f} us. The other inputs are held as "
        "stated there, and the output carries its load. Each state is thus set by a transient and never by a DC "
        "operating point, at which a latch can sit on its metastable point. Each state's current is averaged "
        f"over the last {(LATE[1] - LATE[0]) * HOLD * 1e6:.0f} us of its hold, and the command stops if that "
        f"differs by more than {SETTLED * 100:.0f}% from its average {EARLY[0] * HOLD * 1e6:.0f} to "
        f"{EARLY[1] * HOLD * 1e6:.0f} us into the hold.",
        "",
        "Our area is from the LEF that the command draws and the composite's is the sum of its cells in the "
        "kit's LEF. We count rise and fall as misses when they are not below the composite's, fmax when it is "
        "below, and every other figure when it is above. Output-node capacitance is not measured here, nor "
        "leakage in any input state other than the two named.",
    ]
    for cell, (ours, kit, references, load) in results.items():
        lines += [""] + section(cell, corners, ours, kit, references, load)
    return "\n".join(lines) + "\n"


def _devices(cell):
    """Our cell, its kit composite and its reference composites, each as a tuple of cell names."""
    study = STUDIES[cell]
    return [(cell,), study.kit, *study.references]


def run(cells, corners, out, build, command, jobs=2, progress=print):
    """Draw, extract and simulate every cell and its composites at every corner, then write the report.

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
        kit_cells = list(dict.fromkeys([name for devices in _devices(cell)[1:] for name in devices] + [DRIVER]))
        progress(f"extracting {cell} and {', '.join(kit_cells)}")
        spice.extract_cell(cell, views, extracted, build / "signoff" / cell, kit_cells=kit_cells)

    # the fmax searches go first, as each is a chain of trials
    searches, others = [], []
    results = {}
    for cell in cells:
        study = STUDIES[cell]
        results[cell] = {}
        for devices in _devices(cell):
            if devices == (cell,):
                area = lef_area(views / "lef" / f"{cell}.lef", cell)
            else:
                area = sum(lef_area(kit_lef, name) for name in devices)
            results[cell][devices] = {corner.name: {"area_um2": area} for corner in chosen}
            for corner in chosen:
                searches.append((cell, devices, corner, "fmax", None))
                others += [(cell, devices, corner, "leakage", each) for each in study.runs if each.leakage]
                others += [(cell, devices, corner, "run", each) for each in study.runs]

    # Once a job has failed, the jobs not yet started are skipped, so the error comes without waiting for
    # every fmax search.
    failed = threading.Event()

    def simulate(job):
        if failed.is_set():
            return job, {}
        try:
            return job, simulate_one(job)
        except BaseException:
            failed.set()
            raise

    def simulate_one(job):
        cell, devices, corner, kind, each = job
        what = f"{each.pin} driven" if kind == "run" else kind
        progress(f"simulating {' + '.join(devices)} at {corner.name}, {what}")
        folder = build / corner.name / "_".join(devices) / (each.key if kind == "run" else kind)
        output = STUDIES[cell].output
        _, drive, _ = RELEASE[cell]
        load = drive * edges.LOAD_PER_DRIVE
        if kind == "fmax":
            return measure_fmax(cell, output, devices, corner, extracted, folder)
        if kind == "leakage":
            return measure_leakage(each, output, devices, corner, extracted, folder, load)
        return measure(each, output, devices, corner, extracted, folder, load)

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(simulate, job) for job in searches + others]
        for future in as_completed(futures):
            (cell, devices, corner, _, _), values = future.result()
            results[cell][devices][corner.name].update(values)
    finally:
        pool.shutdown(cancel_futures=True)

    names = [corner.name for corner in chosen]
    tables = {}
    for cell in cells:
        study = STUDIES[cell]
        values = results[cell]
        tables[cell] = (values[(cell,)], values[study.kit], tuple(values[each] for each in study.references),
                        RELEASE[cell][1] * edges.LOAD_PER_DRIVE)
    text = report(command, revision, names, tables)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return {cell: misses(STUDIES[cell], tables[cell][0], tables[cell][1], names) for cell in cells}
