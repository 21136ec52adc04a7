# ---------------------------------------------------------------------------
# trap.py   Single-trap threshold sources in a cell's transistors
# ---------------------------------------------------------------------------

"""Single-trap (random telegraph) states of the transistors of one cell.

The kit's w is the total width of an instance: its model passes nf = ng to
PSP, which splits w into ng fingers of w/ng. A trap sits in one finger, so
the shift uses the area (w/ng) l of one finger, and a trapped instance with
more than one finger (or with m above 1) is split so that the gate source
drives that one finger alone.
"""

import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ELEMENTARY_CHARGE = 1.602176634e-19
EPSILON_OXIDE     = 3.9 * 8.8541878128e-12

KIT        = "ihp-sg13g2"
KIT_MODELS = Path("libs.tech") / "ngspice" / "models"
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

SOURCE_PREFIX = "Vtrap"
NODE_PREFIX   = "trap_g"

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$"
)

# key=value with an optional braced or quoted value, else a plain token
TOKEN = re.compile(
    r"[^\s=]+\s*=\s*(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)|\{[^}]*\}|[^\s=]+"
)


class NetlistError(ValueError):
    """Netlist that the trap enumeration cannot read or rewrite."""


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

def parse_number(text):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def format_number(value):
    return format(value, ".12g")


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

@dataclass
class Statement:
    """One logical line: its physical lines and their tokens."""

    first:  int
    last:   int
    tokens: list = field(default_factory=list)

    @property
    def words(self):
        return [text for text, _, _, _ in self.tokens]

    @property
    def keyword(self):
        return self.words[0].lower() if self.tokens else ""


def _code_span(line):
    """End of the code part of a physical line, before any inline comment."""
    for marker in (";", " $ ", "\t$ "):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return len(line)


def _statements(lines):
    """Logical lines, each joined from its `+` continuation lines."""
    statements = []
    current    = None
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue

        start = len(line) - len(stripped)
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"line {index + 1}: continuation without a line")
            start += 1
        else:
            current = Statement(index, index)
            statements.append(current)

        end = _code_span(line)
        for match in TOKEN.finditer(line, start, max(start, end)):
            text = re.sub(r"\s*=\s*", "=", match.group(0), count=1)
            current.tokens.append((text, index, match.start(), match.end()))
        current.last = index
    return [s for s in statements if s.tokens]


def _split_instance(words):
    """Nodes, model and parameters of an X instance."""
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{words[0]}: node {word!r} after parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{words[0]}: no nodes and model")
    return [n.lower() for n in positional[:-1]], positional[-1].lower(), parameters


def _subckt_body(statements, subckt):
    """Statements strictly inside the one definition of `subckt`."""
    name   = subckt.lower()
    starts = [i for i, s in enumerate(statements)
              if s.keyword == ".subckt" and len(s.words) > 1
              and s.words[1].lower() == name]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subckt {subckt!r}")

    body = []
    for statement in statements[starts[0] + 1:]:
        if statement.keyword == ".subckt":
            raise NetlistError(f"subckt nested inside {subckt!r}")
        if statement.keyword == ".ends":
            return statements[starts[0]], body
        body.append(statement)
    raise NetlistError(f"subckt {subckt!r} has no .ends")


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

@dataclass
class DeviceGroup:
    """Unit instances of one transistor, joined by their connections."""

    kind:      str
    drain:     str
    gate:      str
    source:    str
    instances: list
    w:         float
    l:         float
    ng:        int
    m:         int = 1


def _size(name, parameters, key, default=None):
    if key not in parameters:
        if default is None:
            raise NetlistError(f"{name}: no {key}=")
        return default
    try:
        return parse_number(parameters[key])
    except NetlistError as error:
        raise NetlistError(f"{name}: unparsed {key}={parameters[key]}") from error


def _count(name, parameters, key):
    value = _size(name, parameters, key, 1.0)
    if value < 1 or value != int(value):
        raise NetlistError(f"{name}: {key}={parameters[key]} is not a count")
    return int(value)


def _mos_instances(body, subckt):
    instances = []
    for statement in body:
        keyword = statement.keyword
        if keyword.startswith("m"):
            raise NetlistError(
                f"{subckt}: {statement.words[0]} is an M element; the kit's "
                f"transistors are X instances"
            )
        if not keyword.startswith("x"):
            continue
        nodes, model, parameters = _split_instance(statement.words)
        if model not in MOS_MODELS:
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{statement.words[0]}: {len(nodes)} nodes, not 4")
        instances.append((statement, nodes, MOS_MODELS[model], parameters))
    return instances


def find_devices(netlist_text, subckt, expected=5):
    """MOS groups of `subckt` that share type, gate and drain-source pair."""
    statements = _statements(netlist_text.splitlines())
    _, body    = _subckt_body(statements, subckt)

    groups = {}
    for statement, nodes, kind, parameters in _mos_instances(body, subckt):
        name = statement.words[0]
        drain, gate, source, _ = nodes

        # A drawn dummy has every terminal on one net and carries no current
        if drain == gate == source:
            continue

        # A device is symmetric: extraction may name either end the drain
        key = (kind, gate, frozenset((drain, source)))
        if key not in groups:
            groups[key] = DeviceGroup(
                kind, drain, gate, source, [],
                _size(name, parameters, "w"),
                _size(name, parameters, "l"),
                _count(name, parameters, "ng"),
                _count(name, parameters, "m"),
            )
        groups[key].instances.append(name)

    found = list(groups.values())
    if len(found) != expected:
        listing = "; ".join(
            f"{g.kind} d={g.drain} g={g.gate} s={g.source} x{len(g.instances)}"
            for g in found
        )
        raise NetlistError(
            f"{subckt}: {len(found)} transistors, expected {expected}: {listing}"
        )
    return found


def roles(groups):
    """Beta-multiplier names mn1 mn2 mp1 mp2 mp3 by connection, else None."""
    nmos = [g for g in groups if g.kind == "nmos"]
    pmos = [g for g in groups if g.kind == "pmos"]
    if len(nmos) != 2 or len(pmos) != 3:
        return None

    diodes = [g for g in nmos if g.gate in (g.drain, g.source)]
    if len(diodes) != 1:
        return None
    mn1 = diodes[0]
    mn2 = nmos[1] if nmos[0] is mn1 else nmos[0]
    if mn2.gate != mn1.gate:
        return None

    def drains_into(group, target):
        return bool({group.drain, group.source} & {target.drain, target.source}
                    - {mn1.source})

    mp1 = [g for g in pmos if drains_into(g, mn1) and not drains_into(g, mn2)]
    mp2 = [g for g in pmos if drains_into(g, mn2) and not drains_into(g, mn1)]
    if len(mp1) != 1 or len(mp2) != 1:
        return None
    names = {id(mn1): "mn1", id(mn2): "mn2", id(mp1[0]): "mp1", id(mp2[0]): "mp2"}
    return [names.get(id(g), "mp3") for g in groups]


# ---------------------------------------------------------------------------
# Threshold shift
# ---------------------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set; the oxide thickness comes from the kit")
    folder = Path(root) / KIT / KIT_MODELS
    if not folder.is_dir():
        raise NetlistError(f"no kit model folder {folder}")
    return folder


def _assignment(text, name):
    match = re.search(rf"\b{name}\s*=\s*('[^']*'|\S+)", text, re.IGNORECASE)
    return match.group(1).strip("'") if match else None


def oxide_thickness(kind, section="mos_tt"):
    """Oxide thickness of the kit's low-voltage device at a corner section."""
    folder = kit_models()
    device = f"sg13g2_lv_{kind}"

    parameters = (folder / "sg13g2_moslv_parm.lib").read_text()
    model = re.search(rf"^\.model\s+{device}_psp\s.*?(?=^\.model|\Z)",
                      parameters, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not model:
        raise NetlistError(f"kit: no model {device}_psp")
    value = _assignment(model.group(0), "toxo")
    parts = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*(?:\*\s*({device}_toxo))?\s*",
                         value or "")
    if not parts:
        raise NetlistError(f"kit: unparsed toxo of {device}_psp: {value!r}")
    thickness = float(parts.group(1))
    if not parts.group(2):
        return thickness

    corners = (folder / "cornerMOSlv.lib").read_text()
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl",
                      corners, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise NetlistError(f"kit: no section {section} in cornerMOSlv.lib")
    factor = _assignment(block.group(1), f"{device}_toxo")
    if factor is None:
        raise NetlistError(f"kit: section {section} does not set {device}_toxo")
    return thickness * parse_number(factor)


def threshold_shift(kind, w, l, ng=1, tox=None):
    """Threshold shift in volts of one trapped charge in one finger."""
    if tox is None:
        tox = oxide_thickness(kind)
    capacitance = EPSILON_OXIDE / tox
    return ELEMENTARY_CHARGE / (capacitance * (w / ng) * l)


# ---------------------------------------------------------------------------
# Rewriting
# ---------------------------------------------------------------------------

def source_name(k):
    """Lower-case name of group k's source, as ngspice reports it."""
    return f"{SOURCE_PREFIX}{k}".lower()


def trapped_instance(group):
    """Name of the instance whose gate the group's source drives."""
    unit = group.instances[0]
    return f"{unit}_trap" if group.ng > 1 or group.m > 1 else unit


def _with_parameters(lines, statement, changes, rename=None, gate=None):
    """Physical lines of `statement` with tokens replaced or appended."""
    edits = {}
    for position, (text, index, start, end) in enumerate(statement.tokens):
        key = text.split("=", 1)[0].lower() if "=" in text else None
        if position == 0 and rename:
            edits[(index, start)] = (end, rename)
        elif position == 2 and gate:
            edits[(index, start)] = (end, gate)
        elif key in changes:
            edits[(index, start)] = (end, f"{text.split('=', 1)[0]}={changes.pop(key)}")

    rewritten = []
    for index in range(statement.first, statement.last + 1):
        line = lines[index]
        for (row, start), (end, text) in sorted(edits.items(), reverse=True):
            if row == index:
                line = line[:start] + text + line[end:]
        rewritten.append(line)

    if changes:
        last  = rewritten[-1]
        code  = _code_span(last)
        extra = " ".join(f"{key}={value}" for key, value in changes.items())
        rewritten[-1] = last[:code].rstrip() + " " + extra + last[code:]
    return rewritten


def insert_gate_sources(netlist_text, subckt, groups):
    """Netlist with a series gate source Vtrap<k> on one unit of each group.

    The source holds dc 0 (trap empty); a control script sets it to the shift
    with `alter`. NMOS: gate - shift; PMOS: gate + shift; both weaken.
    """
    lines      = netlist_text.splitlines(keepends=True)
    statements = _statements([line.rstrip("\r\n") for line in lines])
    _, body    = _subckt_body(statements, subckt)

    taken = set()
    for statement in body:
        taken.add(statement.words[0].lower())
        taken.update(w.lower() for w in statement.words[1:] if "=" not in w)
    by_name = {s.words[0].lower(): s for s in body}

    raw          = [line.rstrip("\r\n") for line in lines]
    replacements = {}
    for k, group in enumerate(groups, start=1):
        source = source_name(k)
        node   = f"{NODE_PREFIX}{k}"
        for name in (source, node):
            if name in taken:
                raise NetlistError(f"{subckt}: {name} already in use")

        unit = group.instances[0]
        statement = by_name.get(unit.lower())
        if statement is None:
            raise NetlistError(f"{subckt}: no instance {unit}")
        _, _, parameters = _split_instance(statement.words)
        w  = _size(unit, parameters, "w")
        ng = _count(unit, parameters, "ng")
        m  = _count(unit, parameters, "m")

        ending = lines[statement.last][len(raw[statement.last]):] or "\n"
        block  = []

        # The trapped finger becomes its own instance; the rest keep the name
        single = {"m": "1"} if "m" in parameters else {}
        finger = {"w": format_number(w / ng), "ng": "1"} if ng > 1 else {}
        if m > 1:
            block += _with_parameters(raw, statement, {"m": str(m - 1)})
        if ng > 1:
            block += _with_parameters(
                raw, statement,
                {"w": format_number(w * (ng - 1) / ng), "ng": str(ng - 1), **single},
                rename=f"{statement.words[0]}_rest" if m > 1 else None,
            )
        if m > 1 or ng > 1:
            block += _with_parameters(
                raw, statement, {**finger, **single},
                rename=f"{statement.words[0]}_trap", gate=node,
            )
        else:
            block += _with_parameters(raw, statement, {}, gate=node)

        gate = statement.words[2]
        if group.kind == "nmos":
            block.append(f"{SOURCE_PREFIX}{k} {gate} {node} dc 0")
        else:
            block.append(f"{SOURCE_PREFIX}{k} {node} {gate} dc 0")
        replacements[statement.first] = (statement.last, [b + ending for b in block])

    output = []
    index  = 0
    while index < len(lines):
        if index in replacements:
            last, block = replacements[index]
            output += block
            index = last + 1
        else:
            output.append(lines[index])
            index += 1
    return "".join(output)


# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------

def instance_paths(texts, top_lines, subckt):
    """Flattened ngspice paths (x1.x2...) of every instance of `subckt`."""
    definitions = {}
    for text in texts:
        statements = _statements(text.splitlines())
        for statement in statements:
            if statement.keyword == ".subckt" and len(statement.words) > 1:
                name = statement.words[1].lower()
                if name in definitions:
                    raise NetlistError(f"subckt {name!r} defined twice")
                _, body = _subckt_body(statements, name)
                definitions[name] = body

    def children(statements):
        found = []
        for statement in statements:
            if statement.keyword.startswith("x"):
                _, model, _ = _split_instance(statement.words)
                if model in definitions:
                    found.append((statement.keyword, model))
        return found

    paths = []
    stack = [("", name, model) for name, model in
             children(_statements(list(top_lines)))]
    while stack:
        prefix, name, model = stack.pop()
        path = f"{prefix}.{name}" if prefix else name
        if model == subckt.lower():
            paths.append(path)
            continue
        stack += [(path, child, grandchild)
                  for child, grandchild in children(definitions[model])]
    return sorted(paths)


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------

def states(n):
    """Every trap state of n transistors, the all-empty state first."""
    return list(itertools.product((0, 1), repeat=n))
