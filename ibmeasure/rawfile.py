# ---------------------------------------------------------------------------
# rawfile.py   Strict reader for ngspice raw files
# ---------------------------------------------------------------------------

"""Reader for ngspice raw files, binary and ascii, that refuses damaged ones."""

import re
from pathlib import Path

import numpy as np


# ---------------------------------------------------------------------------
# Format
# ---------------------------------------------------------------------------

HEADER_LINE   = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
VARIABLE_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)(?:\s+(.*))?$")

HEADER_KEYS = {
    "title", "date", "command", "option", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "variables",
}
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS   = {"real", "complex", "forward", "log", "double"}
DATA_MARKERS  = {"Binary:": "binary", "Values:": "ascii"}

# ngspice writes host byte order; this reader assumes a little-endian host
BINARY_DTYPE = np.dtype("<f8")


class RawFileError(ValueError):
    """Raw file that is empty, truncated, garbled, or lacks a vector."""


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

class RawPlot:
    """One plot of a raw file: its vectors by lower-case name."""

    def __init__(self, source, title, plotname, flags, variables, kinds, values):
        self.source     = source
        self.title      = title
        self.plotname   = plotname
        self.flags      = flags
        self.variables  = variables
        self.kinds      = kinds
        self.is_complex = "complex" in flags
        self._values    = values
        self._index     = {name: i for i, name in enumerate(variables)}

    @property
    def points(self):
        return self._values.shape[0]

    def data(self, name):
        key = name.lower()
        if key not in self._index:
            raise RawFileError(
                f"{self.source}: no vector {name!r} in plot {self.plotname!r}; "
                f"vectors are {', '.join(self.variables)}"
            )
        return self._values[:, self._index[key]].copy()

    def _scale(self, kind):
        if self.kinds[0] != kind:
            raise RawFileError(
                f"{self.source}: plot {self.plotname!r} has scale "
                f"{self.variables[0]!r} of kind {self.kinds[0]!r}, not {kind!r}"
            )
        return np.real(self._values[:, 0]).copy()

    @property
    def time(self):
        return self._scale("time")

    @property
    def frequency(self):
        return self._scale("frequency")

    def __repr__(self):
        return (f"RawPlot({self.plotname!r}, {self.points} points, "
                f"{len(self.variables)} vectors)")


# ---------------------------------------------------------------------------
# Public readers
# ---------------------------------------------------------------------------

def read_raw_plots(path):
    """Every plot in the file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error}") from error
    return _parse_file(blob, str(path))


def read_raw(path, plot=None):
    """The one plot of a raw file, or the one whose name contains `plot`."""
    plots = read_raw_plots(path)
    names = ", ".join(repr(p.plotname) for p in plots)

    if plot is None:
        if len(plots) != 1:
            raise RawFileError(
                f"{path}: {len(plots)} plots ({names}); name the one to read"
            )
        return plots[0]

    chosen = [p for p in plots if plot.lower() in p.plotname.lower()]
    if len(chosen) != 1:
        raise RawFileError(
            f"{path}: {len(chosen)} plots match {plot!r} among {names}"
        )
    return chosen[0]


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def _line_number(blob, offset):
    return blob.count(b"\n", 0, offset) + 1


def _parse_file(blob, source):
    if not blob.strip():
        raise RawFileError(f"{source}: empty file")

    plots  = []
    offset = 0
    while offset < len(blob):
        header, encoding, offset = _read_header(blob, offset, source)
        count = header["points"] * len(header["variables"])
        if encoding == "binary":
            values, offset = _read_binary(blob, offset, header, count, source)
        else:
            values, offset = _read_ascii(blob, offset, header, source)

        # Anything after a plot must be the next plot
        if offset < len(blob) and not blob.startswith(b"Title:", offset):
            raise RawFileError(
                f"{source}: unexpected data at byte {offset}, after "
                f"{header['points']} points of plot {header['plotname']!r}"
            )

        _check_finite(values, header, source)
        plots.append(RawPlot(source, header["title"], header["plotname"],
                             header["flags"], header["variables"],
                             header["kinds"], values))
    return plots


def _read_header(blob, offset, source):
    fields    = {}
    variables = []
    kinds     = []
    in_list   = False

    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawFileError(
                f"{source}:{_line_number(blob, offset)}: header ends without "
                f"a Binary: or Values: line"
            )
        where = f"{source}:{_line_number(blob, offset)}"
        try:
            line = blob[offset:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError as error:
            raise RawFileError(f"{where}: header line is not text") from error
        offset = end + 1

        if line.strip() in DATA_MARKERS:
            encoding = DATA_MARKERS[line.strip()]
            break

        if in_list:
            match = VARIABLE_LINE.match(line)
            if not match:
                raise RawFileError(f"{where}: bad variable line {line!r}")
            if int(match.group(1)) != len(variables):
                raise RawFileError(
                    f"{where}: variable index {match.group(1)}, "
                    f"expected {len(variables)}"
                )
            variables.append(match.group(2).lower())
            kinds.append(match.group(3).lower())
            in_list = len(variables) < fields["no. variables"]
            continue

        match = HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{where}: bad header line {line!r}")
        key   = match.group(1).strip().lower()
        value = match.group(2).strip()
        if key not in HEADER_KEYS:
            raise RawFileError(f"{where}: unknown header line {line!r}")
        if key in fields:
            raise RawFileError(f"{where}: repeated header line {line!r}")
        if not fields and key != "title":
            raise RawFileError(f"{where}: plot does not open with Title:")

        if key in ("no. variables", "no. points"):
            try:
                value = int(value)
            except ValueError as error:
                raise RawFileError(f"{where}: bad count in {line!r}") from error
            if value < 1:
                raise RawFileError(f"{where}: no data announced in {line!r}")

        if key == "variables":
            if value:
                raise RawFileError(f"{where}: text after Variables: {line!r}")
            if "no. variables" not in fields:
                raise RawFileError(f"{where}: Variables: before No. Variables:")
            in_list = True

        fields[key] = value

    where = f"{source}:{_line_number(blob, offset - 1)}"
    for key in REQUIRED_KEYS + ("variables",):
        if key not in fields:
            raise RawFileError(f"{where}: header lacks {key!r}")
    if len(variables) != fields["no. variables"]:
        raise RawFileError(
            f"{where}: {len(variables)} variables listed, header announces "
            f"{fields['no. variables']}"
        )
    if len(set(variables)) != len(variables):
        raise RawFileError(f"{where}: repeated variable name")

    flags = set(fields["flags"].lower().split())
    if not flags <= KNOWN_FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"{where}: bad flags {fields['flags']!r}")

    header = {
        "title":     fields.get("title", ""),
        "plotname":  fields["plotname"],
        "flags":     flags,
        "points":    fields["no. points"],
        "variables": variables,
        "kinds":     kinds,
    }
    return header, encoding, offset


def _read_binary(blob, offset, header, count, source):
    is_complex = "complex" in header["flags"]
    words      = count * (2 if is_complex else 1)
    size       = words * BINARY_DTYPE.itemsize

    available = len(blob) - offset
    if available < size:
        raise RawFileError(
            f"{source}: plot {header['plotname']!r} truncated: "
            f"{header['points']} points need {size} bytes, file holds {available}"
        )

    flat = np.frombuffer(blob, dtype=BINARY_DTYPE, count=words, offset=offset)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    values = flat.reshape(header["points"], len(header["variables"])).copy()
    return values, offset + size


def _read_ascii(blob, offset, header, source):
    is_complex = "complex" in header["flags"]
    points     = header["points"]
    width      = len(header["variables"])
    values     = np.empty((points, width), dtype=complex if is_complex else float)

    def next_line(position):
        while position < len(blob):
            end = blob.find(b"\n", position)
            end = len(blob) if end < 0 else end
            line = blob[position:end]
            if line.strip():
                return line, position, end + 1
            position = end + 1
        raise RawFileError(
            f"{source}: plot {header['plotname']!r} truncated: "
            f"header announces {points} points"
        )

    def fail(start, problem):
        raise RawFileError(f"{source}:{_line_number(blob, start)}: {problem}")

    for point in range(points):
        for column in range(width):
            line, start, offset = next_line(offset)
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point).encode():
                    fail(start, f"expected point {point}, found {line!r}")
                token = fields[1]
            else:
                if len(fields) != 1:
                    fail(start, f"bad value line {line!r}")
                token = fields[0]

            try:
                if is_complex:
                    real, imag = token.split(b",")
                    values[point, column] = complex(float(real), float(imag))
                else:
                    values[point, column] = float(token)
            except ValueError:
                fail(start, f"bad value {token.decode('ascii', 'replace')!r}")

    # Blank lines may separate this plot from the next
    while offset < len(blob) and not blob[offset:offset + 1].strip():
        offset += 1
    return values, offset


def _check_finite(values, header, source):
    bad = ~np.isfinite(values)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawFileError(
            f"{source}: plot {header['plotname']!r} vector "
            f"{header['variables'][column]!r} is not finite at point {point}"
        )
