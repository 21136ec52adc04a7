# ---------------------------------------------------------------------------
# test_netlist_rules.py   Channel-length and multiplier rules on netlists
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from ibmeasure.rules import (Unparsed, check_netlist, check_project,
                             parse_spice_number, project_netlists, subckt_names)


ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlists"


def line_of(path, start):
    """Number of the first line of `path` that starts with `start`."""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip().startswith(start):
            return number
    raise AssertionError(f"{start!r} not in {path.name}")


def rules_of(violations):
    return sorted(v.rule for v in violations)


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("10u",     10e-6),
    ("1e-5",    10e-6),
    ("9.5u",    9.5e-6),
    ("10.5u",   10.5e-6),
    ("10um",    10e-6),
    ("0.13U",   0.13e-6),
    (".5u",     0.5e-6),
    ("1.05e-5", 10.5e-6),
    ("2n",      2e-9),
    ("1meg",    1e6),
    ("1m",      1e-3),
    ("2mil",    50.8e-6),
    ("3k",      3e3),
    ("12",      12.0),
])
def test_spice_numbers(text, value):
    assert parse_spice_number(text) == pytest.approx(value, rel=1e-12)


def test_ten_micron_is_exact():
    assert parse_spice_number("10u") == parse_spice_number("1e-5") == 10e-6


@pytest.mark.parametrize("text", ["abc", "10x", "1.2.3u", "", "u10"])
def test_bad_numbers_raise(text):
    with pytest.raises(Unparsed):
        parse_spice_number(text)


# ---------------------------------------------------------------------------
# Single lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line, rules", [
    ("XM1 d g s b sg13_lv_nmos w=1u l=10u ng=1",      []),
    ("XM1 d g s b sg13_lv_nmos w=1u l=1e-5 ng=1",     []),
    ("XM1 d g s b sg13_lv_nmos w=1u l=9.5u ng=1",     []),
    ("XM1 d g s b sg13_lv_nmos w=1u l=10.5u ng=1",    ["long-channel"]),
    ("XM1 d g s b sg13_lv_nmos w=1u l=1.05e-5 ng=1",  ["long-channel"]),
    ("XM1 d g s b sg13_lv_pmos w=1u L = 12U ng=1",    ["long-channel"]),
    ("XM1 d g s b sg13_hv_nmos w=1u l=20u ng=1",      ["long-channel"]),
    ("XM1 d g s b sg13_hv_pmos w=1u l=20u ng=1",      ["long-channel"]),
    ("M1 d g s b nmos_model w=1u l=20u",              ["long-channel"]),
    ("M1 d g s b nmos_model w=1u l=2u",               []),
    ("XM1 d g s b sg13_lv_nmos w=1u l={11u} ng=1",    ["long-channel"]),
    ("XM1 d g s b sg13_lv_nmos w=1u l={2*5u} ng=1",   []),
    ("XM1 d g s b sg13_lv_nmos w=1u l={lnone} ng=1",  ["unparsed"]),
    ("XM1 d g s b sg13_lv_nmos w=1u l=4u m=8",        []),
    ("XR1 a b bn rppd w=0.5u l=40u b=0",              []),
    ("XM1 d g s b sg13_lv_nmos w=1u ng=1",            []),
])
def test_single_line(line, rules):
    assert rules_of(check_netlist(line + "\n")) == rules


@pytest.mark.parametrize("line, rules", [
    ("Xbias out in vss ingot_core m=2",    ["subckt-multiplier"]),
    ("Xbias out in vss INGOT_CORE M=2",    ["subckt-multiplier"]),
    ("Xbias out in vss ingot_core m=1",    ["subckt-multiplier"]),
    ("Xbias out in vss ingot_core",        []),
    ("Xbias out in vss other_cell m=2",    []),
])
def test_project_multiplier(line, rules):
    assert rules_of(check_netlist(line + "\n", {"ingot_core"})) == rules


def test_parameters_resolve():
    text = ".param lbase=4u\n.param lmain={3*lbase}\nXM1 d g s b sg13_lv_nmos l={lmain}\n"
    assert rules_of(check_netlist(text)) == ["long-channel"]


def test_control_block_is_skipped():
    text = ".control\nM1 d g s b nmos l=20u\n.endc\n"
    assert check_netlist(text) == []


def test_stray_continuation_raises():
    with pytest.raises(Unparsed, match="continuation"):
        check_netlist("+ l=20u\n")


# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

def test_long_channel_case():
    path = CASES / "long_channel.sp"
    violations = check_netlist(path)
    assert rules_of(violations) == ["long-channel"]
    assert violations[0].line == line_of(path, "XM1 ")
    assert "12 um" in violations[0].message


def test_subckt_multiplier_case():
    path = CASES / "subckt_multiplier.sp"
    assert subckt_names(path) == {"unit_cell", "array"}

    # unit_cell is defined in the file, ingot_core only in the project
    local = check_netlist(path)
    assert rules_of(local) == ["subckt-multiplier"]
    assert local[0].line == line_of(path, "Xcells ")

    project = check_netlist(path, {"ingot_core"})
    assert rules_of(project) == ["subckt-multiplier", "subckt-multiplier"]
    assert [v.line for v in project] == [line_of(path, "Xcells "), line_of(path, "Xcore ")]


def test_continuation_case():
    path = CASES / "continuation.sp"
    violations = check_netlist(path)
    assert rules_of(violations) == ["long-channel"]
    assert violations[0].line == line_of(path, "XM1 ")


def test_unparsed_case():
    path = CASES / "unparsed.sp"
    violations = check_netlist(path)
    assert rules_of(violations) == ["unparsed"] * 4
    assert [v.line for v in violations] == [
        line_of(path, name) for name in ("XM1 ", "XM2 ", "XM3 ", "XM4 ")]


def test_good_case():
    assert check_netlist(CASES / "good.sp") == []


def test_path_given_as_text():
    assert rules_of(check_netlist(str(CASES / "long_channel.sp"))) == ["long-channel"]


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_netlist(str(tmp_path / "absent.sp"))


# ---------------------------------------------------------------------------
# Netlist discovery
# ---------------------------------------------------------------------------

def lay_out(root):
    for name in ("spice/core.sp", "spice/deeper/cell.sp", "benches/tb.sp",
                 "benches/notes.txt", "other/stray.sp", "spice/ignored.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* netlist\n")


def test_discovery_by_glob(tmp_path):
    lay_out(tmp_path)
    found = [p.relative_to(tmp_path).as_posix() for p in project_netlists(tmp_path)]
    assert found == ["benches/tb.sp", "spice/core.sp", "spice/ignored.sp"]


def test_discovery_by_git(tmp_path):
    git = shutil.which("git")
    if git is None:
        pytest.fail("git not found on PATH")
    subprocess.run([git, "init", "-q"], cwd=tmp_path, check=True)
    lay_out(tmp_path)
    (tmp_path / ".gitignore").write_text("spice/ignored.sp\n")

    found = [p.relative_to(tmp_path).as_posix() for p in project_netlists(tmp_path)]
    assert found == ["benches/tb.sp", "spice/core.sp"]


# ---------------------------------------------------------------------------
# Project netlists
# ---------------------------------------------------------------------------

def test_project_without_netlists_raises(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tb.sp").write_text("* bench\n")
    with pytest.raises(FileNotFoundError, match="no netlists"):
        check_project(tmp_path)


def test_project_violations_are_found(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / "good.sp", tmp_path / "spice" / "good.sp")
    (tmp_path / "spice" / "cell.sp").write_text(".subckt cell a b\n.ends cell\n")
    (tmp_path / "benches" / "tb.sp").write_text("Xc a b cell m=2\n")
    violations = check_project(tmp_path)
    assert [(Path(v.source).name, v.rule) for v in violations] == [("tb.sp", "subckt-multiplier")]


def test_project_netlists_meet_rules():
    violations = check_project(ROOT)
    assert not violations, "\n".join(str(v) for v in violations)
