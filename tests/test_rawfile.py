# ---------------------------------------------------------------------------
# test_rawfile.py   Raw file reader on ngspice output and damaged copies
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from ibmeasure.rawfile import RawFileError, read_raw, read_raw_plots


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

RC_RESISTANCE  = 1e3
RC_CAPACITANCE = 1e-9
RC_TAU         = RC_RESISTANCE * RC_CAPACITANCE
STEP_TIME      = 1e-6
STOP_TIME      = 5e-6

RC_CIRCUIT = f"""\
V1 in 0 pulse(0 1 {STEP_TIME} 1n 1n 10u 20u) ac 1
R1 in out {RC_RESISTANCE}
C1 out 0 {RC_CAPACITANCE}
"""

WRITE_DECK = f"""\
* rc transient and ac written both ways
{RC_CIRCUIT}
.control
set num_threads=1
tran 10n {STOP_TIME}
set filetype=binary
write tran_binary.raw
set filetype=ascii
write tran_ascii.raw
ac dec 5 1k 1meg
set filetype=binary
write ac_binary.raw
set filetype=ascii
write ac_ascii.raw
.endc
.end
"""

# Batch mode writes every analysis into the one file named by -r
BATCH_DECK = f"""\
* rc op, transient and ac in batch mode
{RC_CIRCUIT}
.op
.tran 10n 2u
.ac dec 5 1k 1meg
.end
"""

# Hang guard only; a run that hits it fails the test
NGSPICE_TIMEOUT = 300

TRAN_VECTORS = ["time", "v(in)", "v(out)", "i(v1)"]


def run_ngspice(folder, deck_name, deck, *options):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH; raw file tests need it")
    (folder / deck_name).write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ)
    environment.pop("SPICE_ASCIIRAWFILE", None)
    result = subprocess.run(
        [ngspice, "-b", *options, deck_name], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=NGSPICE_TIMEOUT,
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck_name}:\n{result.stdout}\n{result.stderr}")


@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_ngspice(folder, "write.sp", WRITE_DECK)
    run_ngspice(folder, "batch.sp", BATCH_DECK, "-r", "batch.raw")
    for name in ("tran_binary.raw", "tran_ascii.raw", "ac_binary.raw",
                 "ac_ascii.raw", "batch.raw"):
        if not (folder / name).is_file():
            pytest.fail(f"ngspice did not write {name}")
    return folder


def header_points(path):
    match = re.search(rb"No\. Points:\s*(\d+)", path.read_bytes())
    return int(match.group(1))


def damaged_copy(source, target, old, new):
    blob = source.read_bytes()
    assert old in blob, f"{old!r} not in {source.name}"
    target.write_bytes(blob.replace(old, new, 1))
    return target


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_transient_vectors(raw_folder, name):
    raw = read_raw(raw_folder / name)

    assert raw.variables == TRAN_VECTORS
    assert raw.points == header_points(raw_folder / name)
    assert len(raw.time) == raw.points
    assert np.all(np.diff(raw.time) > 0)
    assert raw.time[-1] == pytest.approx(STOP_TIME)

    expected = 1 - math.exp(-(STOP_TIME - STEP_TIME) / RC_TAU)
    assert raw.data("v(out)")[-1] == pytest.approx(expected, rel=5e-3)


def test_binary_matches_ascii(raw_folder):
    binary = read_raw(raw_folder / "tran_binary.raw")
    ascii_ = read_raw(raw_folder / "tran_ascii.raw")
    for name in TRAN_VECTORS:
        np.testing.assert_allclose(binary.data(name), ascii_.data(name),
                                   rtol=1e-13, atol=1e-300)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_is_complex(raw_folder, name):
    raw = read_raw(raw_folder / name)
    assert raw.is_complex
    assert raw.points == header_points(raw_folder / name)

    frequency = raw.frequency
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e6)

    response = raw.data("v(out)") / raw.data("v(in)")
    expected = 1 / (1 + 2j * math.pi * frequency * RC_TAU)
    np.testing.assert_allclose(response, expected, rtol=1e-6)


def test_names_are_case_blind(raw_folder):
    raw = read_raw(raw_folder / "tran_binary.raw")
    np.testing.assert_array_equal(raw.data("V(OUT)"), raw.data("v(out)"))


def test_time_refused_on_ac(raw_folder):
    with pytest.raises(RawFileError, match="not 'time'"):
        read_raw(raw_folder / "ac_binary.raw").time


def test_batch_file_holds_three_plots(raw_folder):
    plots = read_raw_plots(raw_folder / "batch.raw")
    assert sorted(p.plotname for p in plots) == [
        "AC Analysis", "Operating Point", "Transient Analysis"]

    with pytest.raises(RawFileError, match="3 plots"):
        read_raw(raw_folder / "batch.raw")

    tran = read_raw(raw_folder / "batch.raw", plot="transient")
    assert tran.time[-1] == pytest.approx(2e-6)
    assert read_raw(raw_folder / "batch.raw", plot="ac").is_complex


def test_missing_vector_raises(raw_folder):
    raw = read_raw(raw_folder / "tran_binary.raw")
    with pytest.raises(RawFileError, match="no vector 'v\\(nowhere\\)'"):
        raw.data("v(nowhere)")


def test_error_is_value_error():
    assert issubclass(RawFileError, ValueError)


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw",
                                  "ac_binary.raw", "ac_ascii.raw", "batch.raw"])
def test_truncated_raises(raw_folder, tmp_path, name):
    truncated = tmp_path / name
    truncated.write_bytes((raw_folder / name).read_bytes()[:-100])
    with pytest.raises(RawFileError):
        read_raw_plots(truncated)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_unparsed_point_count_raises(raw_folder, tmp_path, name):
    points  = header_points(raw_folder / name)
    garbled = damaged_copy(raw_folder / name, tmp_path / name,
                           f"No. Points: {points}".encode(), b"No. Points: abc")
    with pytest.raises(RawFileError, match="bad count"):
        read_raw(garbled)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
@pytest.mark.parametrize("offset", [-1, 1])
def test_wrong_point_count_raises(raw_folder, tmp_path, name, offset):
    points  = header_points(raw_folder / name)
    wrong   = f"No. Points: {points + offset}".ljust(len(f"No. Points: {points}"))
    garbled = damaged_copy(raw_folder / name, tmp_path / name,
                           f"No. Points: {points}".encode(), wrong.encode())
    with pytest.raises(RawFileError):
        read_raw(garbled)


@pytest.mark.parametrize("name, marker", [("tran_binary.raw", b"Binary:\n"),
                                          ("tran_ascii.raw", b"Values:\n")])
def test_missing_data_marker_raises(raw_folder, tmp_path, name, marker):
    garbled = damaged_copy(raw_folder / name, tmp_path / name, marker, b"")
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_garbled_variable_line_raises(raw_folder, tmp_path):
    garbled = damaged_copy(raw_folder / "tran_binary.raw", tmp_path / "bad.raw",
                           b"\t2\tv(out)\tvoltage", b"\tx\tv(out)\tvoltage")
    with pytest.raises(RawFileError, match="bad variable line"):
        read_raw(garbled)


def test_garbled_ascii_value_raises(raw_folder, tmp_path):
    garbled = damaged_copy(raw_folder / "tran_ascii.raw", tmp_path / "bad.raw",
                           b"\t1.000000000000000e+00", b"\t1.0000000000000x0e+00")
    with pytest.raises(RawFileError, match="bad value"):
        read_raw(garbled)


@pytest.mark.parametrize("content", [b"", b"\n \n"])
def test_empty_raises(tmp_path, content):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_nan_in_binary_raises(raw_folder, tmp_path):
    source = raw_folder / "tran_binary.raw"
    blob   = bytearray(source.read_bytes())
    start  = blob.index(b"Binary:\n") + len(b"Binary:\n")

    # v(out) is the third vector of the tenth point
    position = start + (10 * len(TRAN_VECTORS) + 2) * 8
    blob[position:position + 8] = np.array([np.nan], dtype="<f8").tobytes()
    damaged = tmp_path / "nan.raw"
    damaged.write_bytes(bytes(blob))

    with pytest.raises(RawFileError, match="'v\\(out\\)' is not finite at point 10"):
        read_raw(damaged)


def test_nan_in_ascii_raises(raw_folder, tmp_path):
    source = raw_folder / "tran_ascii.raw"
    lines  = source.read_text().splitlines(keepends=True)
    start  = lines.index("Values:\n") + 1
    value  = next(i for i in range(start, len(lines)) if lines[i].startswith(" 5\t"))

    # v(in) sits on the line after the time of point 5
    lines[value + 1] = "\tnan\n"
    damaged = tmp_path / "nan.raw"
    damaged.write_text("".join(lines))

    with pytest.raises(RawFileError, match="'v\\(in\\)' is not finite at point 5"):
        read_raw(damaged)
