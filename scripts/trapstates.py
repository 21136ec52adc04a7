# ---------------------------------------------------------------------------
# trapstates.py   Single-trap state enumeration in ngspice
# ---------------------------------------------------------------------------

"""Operating points of a circuit over every trap state of one cell."""

import math
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ibmeasure import trap                      # noqa: E402
from ibmeasure.rawfile import read_raw          # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

NGSPICE   = os.environ.get("NGSPICE", "ngspice")
TOP_FILE  = Path("spice") / "ingotbias.sp"
PRECISION = "reltol=1e-7 abstol=1e-15 vntol=1e-9"

# Wake transient, used only when the plain operating point is not started
SLEEP_TIME = 2e-6
WAKE_TIME  = 30e-6
WAKE_STEP  = 50e-9

# Output of the control script
MARK      = "ibtrap"
MARK_LINE = re.compile(rf"^{MARK} (trap|null) (\d+)$")
VALUE     = re.compile(r"^(\S+) = ([-+]?\d\.\d+e[-+]\d+)$")
# A failed gmin or source step is only a warning while a later one converges
TROUBLE   = re.compile(
    r"error|aborted|timestep too small|could not be simulated|iteration limit|"
    r"is not available",
    re.IGNORECASE,
)

# The product's band, from the specification's iout_low and iout_high rows
DESIGN_BAND = (0.525e-6, 1.9e-6)

# Null states all solve the untrapped circuit, each from its own start: the
# started point with every free node moved by one of these offsets, drawn
# from a seeded generator. Null state 0 starts where the trap states start.
START_SEED    = 1
START_OFFSETS = (-2e-3, -1.5e-3, -1e-3, -0.5e-3, 0.5e-3, 1e-3, 1.5e-3, 2e-3)
START_PARAM   = "ibstart"

# Null floor limit, percent
FLOOR_LIMIT = 1e-3

SINKS   = [f"isnk{n}" for n in range(4)]
SOURCES = [f"isrc{n}" for n in range(4)]


class BenchError(RuntimeError):
    """Bench that could not produce its figures."""


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    header:  Path
    netlist: Path
    work:    Path
    vdd:     float
    name:    str

    @property
    def section(self):
        """The header's cornerMOSlv.lib section, e.g. mos_ss."""
        found = re.findall(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)",
                           self.header.read_text(), re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise BenchError(
                f"{self.header}: {len(found)} cornerMOSlv.lib lines, expected one"
            )
        return found[0].lower()


def corner_from_environment():
    names  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
              "SIGNOFF_VDD", "SIGNOFF_CORNER")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")

    header  = Path(values["SIGNOFF_HEADER"]).resolve()
    netlist = Path(values["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    try:
        vdd = trap.parse_number(values["SIGNOFF_VDD"])
    except trap.NetlistError as error:
        raise BenchError(f"SIGNOFF_VDD: {error}") from error

    work = Path(values["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return Corner(header, netlist, work, vdd, values["SIGNOFF_CORNER"])


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@dataclass
class Fixture:
    """Deck around the cell under test, with its outputs' ammeters."""

    name:     str
    subckt:   str
    includes: list
    lines:    list
    outputs:  dict
    band:     tuple
    nodeset:  dict = field(default_factory=dict)
    wake:     dict = field(default_factory=dict)


def design_fixture(corner, top_file=TOP_FILE):
    """The product top, pd and fc held low, eight diode loads.

    ready is held high, the state in which the outputs are in use, with
    the OTA's tail at half. Before ready the ramp's gate node full sits on
    a few nA, and the state ops fell back to ngspice's transient op, which
    left it short of its level at ss_85.
    """
    top_file = Path(top_file).resolve()
    if not top_file.is_file():
        raise BenchError(f"no top subcircuit file {top_file}")

    vdd   = trap.format_number(corner.vdd)
    pins  = " ".join(SINKS + SOURCES)
    lines = [
        f"Vvdd  vdd   0 dc {vdd}",
        f"Vload vload 0 dc {vdd}",
        "Vvss  vss   0 dc 0",
        "Vpd   pd    0 dc 0",
        "Vfc   fc    0 dc 0",
        f"Vrdy  ready 0 dc {vdd}",
        f"Xdut  vdd vss pd fc ready {pins} ingotbias",
    ]
    outputs = {}
    for pin in SINKS:
        lines += [f"V{pin}  p{pin} {pin} dc 0",
                  f"XL{pin} p{pin} p{pin} vload vload sg13_lv_pmos w=2u l=2u ng=1"]
        outputs[pin] = f"v{pin}"
    for pin in SOURCES:
        lines += [f"V{pin}  {pin} n{pin} dc 0",
                  f"XL{pin} n{pin} n{pin} vss vss sg13_lv_nmos w=2u l=2u ng=1"]
        outputs[pin] = f"v{pin}"

    # The start-up kick arms only during a sleep, so the wake starts in one
    wake = {"vpd": f"Vpd   pd    0 pwl(0 {vdd} {SLEEP_TIME:g} {vdd} "
                   f"{SLEEP_TIME + 0.1e-6:g} 0)"}
    return Fixture("design", "ib_core", [top_file], lines, outputs,
                   DESIGN_BAND, wake=wake)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def kit_init():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    init = Path(root) / trap.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"no {init}")
    return init


def run_ngspice(deck, work):
    """Run a deck in batch mode; its stdout, refused on any sign of trouble."""
    if shutil.which(NGSPICE) is None:
        raise BenchError(f"no {NGSPICE} on PATH")
    shutil.copy(kit_init(), work / ".spiceinit")
    environment = dict(os.environ, PDK=trap.KIT, OMP_NUM_THREADS="1")

    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=work, env=environment,
                            capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if TROUBLE.search(line):
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return result.stdout


def write_deck(path, corner, netlist, fixture, lines, nodeset, control,
               precision=PRECISION):
    body = [f"* {fixture.name} trap states, corner {corner.name}",
            f".include {corner.header}",
            f".include {netlist}"]
    body += [f".include {path_}" for path_ in fixture.includes]
    body += lines
    if nodeset:
        body += [f".nodeset v({node})={trap.format_number(value)}"
                 for node, value in sorted(nodeset.items())]
    if precision:
        body.append(f".options {precision}")
    body += [".control", "set num_threads=1"]
    body += control
    body += [".endc", ".end"]
    path.write_text("\n".join(body) + "\n")
    return path


# ---------------------------------------------------------------------------
# Started operating point
# ---------------------------------------------------------------------------

def _point(raw, fixture):
    """Node voltages and output currents at the last point of a raw file."""
    plot     = read_raw(raw)
    voltages = {}
    for name, kind in zip(plot.variables, plot.kinds):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            voltages[match.group(1)] = float(plot.data(name)[-1])
    currents = {pin: float(plot.data(f"i({ammeter})")[-1])
                for pin, ammeter in fixture.outputs.items()}
    return voltages, currents


def _in_band(currents, band):
    return all(band[0] <= value <= band[1] for value in currents.values())


def started_point(corner, netlist, fixture):
    """Node voltages of the started circuit, from an op or else a wake.

    Both run at the default tolerances: they only place the state ops.
    """
    deck = write_deck(corner.work / f"{fixture.name}_start_op.sp", corner, netlist,
                      fixture, fixture.lines, fixture.nodeset,
                      ["op", f"write {fixture.name}_start_op.raw"], precision=None)
    try:
        run_ngspice(deck, corner.work)
    except BenchError as error:
        if not fixture.wake:
            raise
        print(f"note: {error}; starting with a wake instead", file=sys.stderr)
    else:
        voltages, currents = _point(corner.work / f"{fixture.name}_start_op.raw",
                                    fixture)
        if _in_band(currents, fixture.band) or not fixture.wake:
            return voltages

    lines = [fixture.wake.get(line.split()[0].lower(), line) for line in fixture.lines]
    deck  = write_deck(corner.work / f"{fixture.name}_start_wake.sp", corner, netlist,
                       fixture, lines, fixture.nodeset,
                       [f"tran {WAKE_STEP:g} {WAKE_TIME:g} {WAKE_TIME - 1e-6:g} "
                        f"{WAKE_STEP:g}",
                        f"write {fixture.name}_start_wake.raw"], precision=None)
    run_ngspice(deck, corner.work)
    voltages, _ = _point(corner.work / f"{fixture.name}_start_wake.raw", fixture)
    return voltages


# ---------------------------------------------------------------------------
# Enumeration
# ---------------------------------------------------------------------------

@dataclass
class Enumeration:
    fixture:  Fixture
    corner:   Corner
    groups:   list
    labels:   list
    shifts:   list
    states:   list
    currents: list
    null:     list


def _labels(groups):
    named = trap.roles(groups)
    if named is not None:
        return named
    print("note: transistors not in beta-multiplier form, named by first unit",
          file=sys.stderr)
    return [g.instances[0].lower().lstrip("x") for g in groups]


def _printout(block, index, outputs):
    vectors = " ".join(f"i({ammeter})" for ammeter in outputs.values())
    return ["op", f"echo {MARK} {block} {index}", f"print {vectors}", "destroy all"]


def _trap_control(sources, shifts, states, outputs):
    control = ["set numdgt=15"]
    for index, state in enumerate(states):
        for source, shift, bit in zip(sources, shifts, state):
            control.append(f"alter {source} dc = {shift * bit:.9e}")
        control += _printout("trap", index, outputs)
    return control


def held_nodes(fixture):
    """Nodes that a fixture voltage source holds against ground."""
    held = set()
    for line in fixture.lines:
        tokens = line.split()
        if len(tokens) > 2 and tokens[0][0] in "vV" and tokens[2] == "0":
            held.add(tokens[1].lower())
    return held


def null_starts(nodeset, fixture, count):
    """Starting node voltages of each null state, the first the nodeset."""
    generator = random.Random(START_SEED)
    held      = held_nodes(fixture)
    starts    = [dict(nodeset)]
    for _ in range(1, count):
        starts.append({node: value if node.lower() in held
                       else value + generator.choice(START_OFFSETS)
                       for node, value in sorted(nodeset.items())})
    return starts


def write_null_deck(path, corner, netlist, fixture, starts, precision=PRECISION):
    """Untrapped circuit once per start; nodesets follow parameters.

    A nodeset cannot be altered, but reset rebuilds the circuit from the
    loaded deck with the parameters that alterparam changed, without
    reading the model files again.
    """
    nodes  = sorted(starts[0])
    params = {node: f"{START_PARAM}{n}" for n, node in enumerate(nodes)}
    lines  = list(fixture.lines)
    lines += [f".param {params[node]}={trap.format_number(starts[0][node])}"
              for node in nodes]
    lines += [f".nodeset v({node})={{{params[node]}}}" for node in nodes]

    control = ["set numdgt=15"]
    for index, start in enumerate(starts):
        if index:
            control += [f"alterparam {params[node]}={trap.format_number(start[node])}"
                        for node in nodes if start[node] != starts[0][node]]
            control.append("reset")
        control += _printout("null", index, fixture.outputs)
    return write_deck(path, corner, netlist, fixture, lines, None, control, precision)


def parse_states(stdout, states, outputs):
    """Currents per state, trap and null blocks, from the printed lines."""
    expected = [f"i({ammeter})" for ammeter in outputs.values()]
    blocks   = {"trap": {}, "null": {}}
    lines    = stdout.splitlines()

    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line.startswith(MARK):
            continue
        match = MARK_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line {line!r}")
        block, state = match.group(1), int(match.group(2))
        if state in blocks[block]:
            raise BenchError(f"state {state} of {block} printed twice")

        values = []
        for vector in expected:
            found = VALUE.match(lines[index].strip()) if index < len(lines) else None
            if not found or found.group(1) != vector:
                shown = lines[index].strip() if index < len(lines) else "end of output"
                raise BenchError(f"{block} state {state}: expected {vector}, "
                                 f"found {shown!r}")
            values.append(float(found.group(2)))
            index += 1
        blocks[block][state] = dict(zip(outputs, values))

    for block, found in blocks.items():
        if sorted(found) != list(range(len(states))):
            raise BenchError(f"{block}: {len(found)} of {len(states)} states printed")
    return ([blocks["trap"][i] for i in range(len(states))],
            [blocks["null"][i] for i in range(len(states))])


def enumerate_traps(corner, fixture, netlist_text=None, precision=PRECISION):
    """Every trap state, and as many null states, as operating points."""
    if netlist_text is None:
        netlist_text = corner.netlist.read_text()
    groups  = trap.find_devices(netlist_text, fixture.subckt)
    labels  = _labels(groups)
    section = corner.section
    shifts  = [trap.threshold_shift(g.kind, g.w, g.l, g.ng,
                                    tox=trap.oxide_thickness(g.kind, section))
               for g in groups]

    rewritten = trap.insert_gate_sources(netlist_text, fixture.subckt, groups)
    netlist   = corner.work / f"{fixture.name}_netlist.sp"
    netlist.write_text(rewritten)

    texts = [rewritten] + [Path(p).read_text() for p in fixture.includes]
    paths = trap.instance_paths(texts, fixture.lines, fixture.subckt)
    if len(paths) != 1:
        raise BenchError(f"{len(paths)} instances of {fixture.subckt} "
                         f"({', '.join(paths)}), expected one")
    sources = [f"v.{paths[0]}.{trap.source_name(k)}"
               for k in range(1, len(groups) + 1)]

    nodeset = started_point(corner, netlist, fixture)
    states  = trap.states(len(groups))
    deck = write_deck(corner.work / f"{fixture.name}_states.sp", corner, netlist,
                      fixture, fixture.lines, nodeset,
                      _trap_control(sources, shifts, states, fixture.outputs),
                      precision)
    stdout = run_ngspice(deck, corner.work)

    starts = null_starts(nodeset, fixture, len(states))
    deck   = write_null_deck(corner.work / f"{fixture.name}_null.sp", corner, netlist,
                             fixture, starts, precision)
    stdout += "\n" + run_ngspice(deck, corner.work)
    currents, null = parse_states(stdout, states, fixture.outputs)
    write_states(corner.work / f"{fixture.name}_trap_states.csv", states, currents)
    return Enumeration(fixture, corner, groups, labels, shifts, states,
                       currents, null)


def write_states(path, states, currents):
    """Each trap state's output currents, for the datasheet's plot."""
    rows = ["state,traps,output,current_a"]
    for index, (state, values) in enumerate(zip(states, currents)):
        traps = "".join(str(bit) for bit in state)
        rows += [f"{index},{traps},{pin},{value:.9e}" for pin, value in values.items()]
    path.write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def check_band(enumeration):
    """Refuse an all-empty state with any output outside the band."""
    low, high = enumeration.fixture.band
    for pin, value in enumeration.currents[0].items():
        if not low <= value <= high:
            raise BenchError(
                f"{enumeration.fixture.name}: {pin} = {value * 1e6:.4g} uA with "
                f"traps empty, outside {low * 1e6:g} to {high * 1e6:g} uA"
            )


def _step(currents, reference):
    return max(abs(currents[pin] - reference[pin]) / reference[pin] * 100
               for pin in reference)


def null_floor(enumeration):
    """Widest spread of the null states about the first, in percent."""
    floor = max(_step(c, enumeration.null[0]) for c in enumeration.null)

    # Solutions equal to the last bit mean the starts never reached the solver
    if floor == 0:
        raise BenchError(f"{enumeration.fixture.name}: all {len(enumeration.null)} "
                         f"null states identical, no floor measured")
    return floor


def figures(enumeration):
    """Worst step, null floor and single-trap steps, in percent."""
    check_band(enumeration)
    reference = enumeration.currents[0]
    first     = next(iter(reference))

    # step_pct is the worst of all outputs, so never below the first output's
    result = {
        "step_pct":          max(_step(c, reference) for c in enumeration.currents),
        f"step_{first}_pct": max(abs(c[first] - reference[first]) / reference[first]
                                 for c in enumeration.currents) * 100,
        "floor_pct":         null_floor(enumeration),
    }
    for k, label in enumerate(enumeration.labels):
        single = tuple(int(i == k) for i in range(len(enumeration.groups)))
        index  = enumeration.states.index(single)
        result[f"step_{label}_pct"] = _step(enumeration.currents[index], reference)

    for name, value in result.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    if result["floor_pct"] >= FLOOR_LIMIT:
        raise BenchError(f"{enumeration.fixture.name}: null floor "
                         f"{result['floor_pct']:.3g} %, not below {FLOOR_LIMIT:g} %")
    return result


def describe(enumeration):
    """Transistors, units and shifts, for the log."""
    rows = []
    for label, group, shift in zip(enumeration.labels, enumeration.groups,
                                   enumeration.shifts):
        rows.append(f"{enumeration.fixture.name} {label:4s} {group.kind} "
                    f"x{len(group.instances)}  "
                    f"w={group.w * 1e6:g}u l={group.l * 1e6:g}u ng={group.ng}  "
                    f"shift {shift * 1e6:.4g} uV")
    return rows


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    """Run `bench`, a function printing figures; exit 1 on any failure."""
    try:
        bench()
    except (BenchError, trap.NetlistError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
