# ---------------------------------------------------------------------------
# rules.py   Netlist rules on channel length and multipliers
# ---------------------------------------------------------------------------

"""Static checks of SPICE netlists against the design rules of the specification."""

import ast
import math
import operator
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


# ---------------------------------------------------------------------------
# Limits and patterns
# ---------------------------------------------------------------------------

# Slack absorbs rounding in lengths computed from {expressions}
MAX_CHANNEL_LENGTH = 10e-6
LENGTH_SLACK       = 1e-9

KIT_MOS     = re.compile(r"^sg13_(?:lv|hv)_[np]mos\w*$", re.IGNORECASE)
NUMBER      = re.compile(r"^([+-]?(?:\d+(?:\.\d*)?|\.\d+))(?:[eE]([+-]?\d+))?([a-zA-Z]*)$")
EXPR_NUMBER = re.compile(r"(?<![\w.])((?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]+)?")
NETLIST_SUFFIXES = (".sp", ".spi", ".spice", ".cir", ".net")
NETLIST_FOLDERS  = ("spice", "benches")

SCALE_EXPONENTS = {
    "t": 12, "g": 9, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18,
}

OPERATORS = {
    ast.Add:  operator.add,
    ast.Sub:  operator.sub,
    ast.Mult: operator.mul,
    ast.Div:  operator.truediv,
    ast.Pow:  operator.pow,
    ast.UAdd: operator.pos,
    ast.USub: operator.neg,
}


@dataclass(frozen=True)
class Violation:
    source:  str
    line:    int
    rule:    str
    message: str

    def __str__(self):
        return f"{self.source}:{self.line}: {self.rule}: {self.message}"


class Unparsed(ValueError):
    """Value that cannot be evaluated without running the simulator."""


# ---------------------------------------------------------------------------
# Numbers and expressions
# ---------------------------------------------------------------------------

def parse_spice_number(text):
    """Value of a SPICE number such as 10u, 1e-5, 1meg or 4.5mil."""
    match = NUMBER.match(text.strip())
    if not match:
        raise Unparsed(f"not a number: {text!r}")
    mantissa, exponent, suffix = match.groups()
    exponent = int(exponent or 0)
    suffix   = suffix.lower()

    # Scaling by exponent, not by product, keeps 10u equal to 1e-5 exactly
    if suffix.startswith("mil"):
        return float(f"{mantissa}e{exponent}") * 25.4e-6
    if suffix.startswith("meg"):
        return float(f"{mantissa}e{exponent + 6}")
    if not suffix:
        return float(f"{mantissa}e{exponent}")
    if suffix[0] in SCALE_EXPONENTS:
        return float(f"{mantissa}e{exponent + SCALE_EXPONENTS[suffix[0]]}")
    raise Unparsed(f"unknown scale in {text!r}")


def evaluate(text, scope):
    """Value of a number, {expression}, 'expression' or bare expression."""
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        return _evaluate_expression(text[1:-1], scope)
    try:
        return parse_spice_number(text)
    except Unparsed:
        return _evaluate_expression(text, scope)


def _evaluate_expression(text, scope):
    def literal(match):
        return repr(parse_spice_number(match.group(0)))

    try:
        tree = ast.parse(EXPR_NUMBER.sub(literal, text), mode="eval")
    except SyntaxError as error:
        raise Unparsed(f"bad expression {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            value = scope.get(node.id.lower())
            if value is None:
                raise Unparsed(f"parameter {node.id!r} has no fixed value")
            return value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise Unparsed(f"unsupported expression {text!r}")

    try:
        value = walk(tree)
    except (ArithmeticError, TypeError) as error:
        raise Unparsed(f"cannot evaluate {text!r}: {error}") from error
    if not (isinstance(value, float) and math.isfinite(value)):
        raise Unparsed(f"{text!r} has no finite real value")
    return value


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def _load(text_or_path):
    """(source name, text); a string without line breaks naming a file is a path."""
    if isinstance(text_or_path, Path):
        return str(text_or_path), text_or_path.read_text()
    text = str(text_or_path)
    if "\n" not in text and (text.lower().endswith(NETLIST_SUFFIXES) or Path(text).is_file()):
        return text, Path(text).read_text()
    return "<text>", text


def _strip_comment(line):
    for marker in (";", "//", " $", "\t$"):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line


def logical_lines(text):
    """(first line number, joined text) for each statement, comments removed."""
    # The first line is read as a statement, not a title: project netlists
    # open with a comment banner, and included files carry no title line.
    statements = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue

        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue

        if line.startswith("+"):
            if not statements:
                raise Unparsed(f"line {number}: continuation with nothing to continue")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            statements.append((number, line))
    return statements


def tokenize(statement):
    """Whitespace-separated fields, with {..}, '..' and (..) groups kept whole."""
    statement = re.sub(r"\s*=\s*", "=", statement)
    tokens  = []
    current = []
    depth   = 0
    quoted  = False
    for char in statement:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth <= 0 and not quoted:
            if current:
                tokens.append("".join(current))
                current = []
            continue
        current.append(char)
    if current:
        tokens.append("".join(current))
    return tokens


def _split_fields(tokens):
    positional = []
    parameters = {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        if "=" in token and not token.startswith(("{", "'")):
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(token)
    return positional, parameters


def subckt_names(text_or_path):
    """Lower-case names of every subcircuit the netlist defines."""
    _, text = _load(text_or_path)
    names = set()
    for _, statement in logical_lines(text):
        tokens = tokenize(statement)
        if tokens[0].lower() == ".subckt" and len(tokens) > 1:
            names.add(tokens[1].lower())
    return names


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def check_netlist(text_or_path, project_subckts=frozenset()):
    """Violations of the channel-length and subcircuit-multiplier rules."""
    source, text = _load(text_or_path)
    project    = {name.lower() for name in project_subckts} | subckt_names(text)
    violations = []

    def report(line, rule, message):
        violations.append(Violation(source, line, rule, message))

    # Global .param values are visible inside subcircuits; header parameters
    # of a subcircuit depend on the instance and so have no fixed value.
    scopes = [{}]
    for line, statement in logical_lines(text):
        tokens  = tokenize(statement)
        keyword = tokens[0].lower()
        scope   = scopes[-1]

        if keyword == ".subckt":
            _, header = _split_fields(tokens[2:])
            local = dict(scope)
            for name in header:
                local[name] = None
            scopes.append(local)
            continue
        if keyword == ".ends":
            if len(scopes) == 1:
                raise Unparsed(f"{source}:{line}: .ends without .subckt")
            scopes.pop()
            continue
        if keyword == ".param":
            _, assignments = _split_fields(tokens[1:])
            for name, value in assignments.items():
                try:
                    scope[name] = evaluate(value, scope)
                except Unparsed:
                    scope[name] = None
            continue

        kind = keyword[0]
        if kind not in "xm":
            continue
        positional, parameters = _split_fields(tokens)
        if len(positional) < 2:
            report(line, "unparsed", f"instance without a model: {statement!r}")
            continue
        model = positional[-1]

        if kind == "m" or KIT_MOS.match(model):
            _check_length(line, tokens[0], parameters, scope, report)

        if kind == "x" and model.lower() in project and "m" in parameters:
            report(line, "subckt-multiplier",
                   f"{tokens[0]}: m={parameters['m']} on project subcircuit {model}")
    return violations


def _check_length(line, instance, parameters, scope, report):
    if "l" not in parameters:
        return
    text = parameters["l"]
    try:
        length = evaluate(text, scope)
    except Unparsed as error:
        report(line, "unparsed", f"{instance}: l={text} cannot be evaluated: {error}")
        return
    if length > MAX_CHANNEL_LENGTH * (1 + LENGTH_SLACK):
        report(line, "long-channel",
               f"{instance}: l={text} is {length * 1e6:.6g} um, above the "
               f"{MAX_CHANNEL_LENGTH * 1e6:.6g} um limit")


# ---------------------------------------------------------------------------
# Project netlists
# ---------------------------------------------------------------------------

def project_netlists(root, folders=NETLIST_FOLDERS):
    """Netlists *.sp directly under the given folders, tracked or new."""
    root  = Path(root)
    found = None
    if shutil.which("git") and (root / ".git").exists():
        result = subprocess.run(
            ["git", "ls-files", "--cached", "--others", "--exclude-standard", "--",
             *(f"{folder}/*.sp" for folder in folders)],
            cwd=root, capture_output=True, text=True,
        )
        if result.returncode == 0:
            found = [root / name for name in result.stdout.splitlines()]
    if found is None:
        found = [path for folder in folders for path in (root / folder).glob("*.sp")]

    # git pathspecs match across folders, so deeper files are dropped here
    return sorted(
        path for path in found
        if path.is_file() and path.parent.relative_to(root).as_posix() in folders
    )


def check_project(root):
    """Violations over every project netlist, subcircuit names taken from spice/."""
    root     = Path(root)
    circuits = project_netlists(root, folders=("spice",))
    if not circuits:
        raise FileNotFoundError(f"no netlists in {root / 'spice'}; the rules have nothing to check")

    project = set()
    for path in circuits:
        project |= subckt_names(path)

    violations = []
    for path in project_netlists(root):
        violations += check_netlist(path, project)
    return violations
