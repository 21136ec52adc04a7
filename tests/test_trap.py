# ---------------------------------------------------------------------------
# test_trap.py   Trap source insertion and the trap-state benches
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "rtn"
sys.path.insert(0, str(REPO / "scripts"))

import baseline                                  # noqa: E402
import trapstates                                # noqa: E402
from ibmeasure import trap                       # noqa: E402

HEADER = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param dvdd=1.2
.options method=gear reltol=1e-4
"""

PROBE = re.compile(r"^probe (\d+)$")

# The bench tolerances with reltol 1e5 times looser
LOOSE = "reltol=1e-2 abstol=1e-15 vntol=1e-9"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Numbers and states
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("4U", 4e-6), ("0.5um", 0.5e-6), ("1meg", 1e6),
    ("1e-6", 1e-6), ("3.3k", 3.3e3), ("10", 10.0), ("2.5e3m", 2.5),
    ("1mil", 25.4e-6), ("-1.5n", -1.5e-9), (".25p", 0.25e-12),
])
def test_parse_number(text, value):
    assert trap.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{w}", "'2*l'", "u2", "", "2x3"])
def test_parse_number_refuses(text):
    with pytest.raises(trap.NetlistError):
        trap.parse_number(text)


def test_states():
    states = trap.states(5)
    assert len(states) == 32
    assert len(set(states)) == 32
    assert states[0] == (0, 0, 0, 0, 0)
    assert all(len(s) == 5 and set(s) <= {0, 1} for s in states)


# ---------------------------------------------------------------------------
# Threshold shift
# ---------------------------------------------------------------------------

def test_kit_oxide():
    assert trap.oxide_thickness("nmos") == pytest.approx(2.2404e-9, rel=1e-6)
    assert trap.oxide_thickness("pmos") == pytest.approx(1.9704e-9, rel=1e-6)
    assert trap.oxide_thickness("nmos", "mos_ss") == pytest.approx(
        1.04 * 2.2404e-9, rel=1e-6)


def test_shift_per_area():
    assert trap.threshold_shift("nmos", 1e-6, 1e-6) == pytest.approx(10.4e-6, rel=0.01)
    assert trap.threshold_shift("pmos", 1e-6, 1e-6) == pytest.approx(9.14e-6, rel=0.01)
    assert trap.threshold_shift("nmos", 2e-6, 4e-6) == pytest.approx(1.30e-6, rel=0.01)


def test_shift_one_finger():
    assert trap.threshold_shift("nmos", 4e-6, 4e-6, 2) == pytest.approx(
        trap.threshold_shift("nmos", 2e-6, 4e-6, 1), rel=1e-12)


# ---------------------------------------------------------------------------
# Finding the transistors
# ---------------------------------------------------------------------------

def test_five_groups():
    groups = trap.find_devices(case("core_small.sp"), "ib_core")
    assert [len(g.instances) for g in groups] == [1, 4, 1, 1, 2]
    assert [g.kind for g in groups] == ["nmos", "nmos", "pmos", "pmos", "pmos"]
    assert groups[1].instances == ["XMN2a", "XMN2b", "XMN2c", "XMN2d"]
    assert groups[3].instances == ["XMP2"]
    assert (groups[1].drain, groups[1].gate, groups[1].source) == ("nb", "na", "nr")
    assert all((g.w, g.l, g.ng) == (2e-6, 4e-6, 1) for g in groups)
    assert trap.roles(groups) == ["mn1", "mn2", "mp1", "mp2", "mp3"]


def test_product_core_groups():
    groups = trap.find_devices((REPO / "spice" / "ib_core.sp").read_text(), "ib_core")
    assert trap.roles(groups) == ["mn1", "mn2", "mp1", "mp2", "mp3"]


def test_drawn_dummies_skipped():
    text = case("core_small.sp").replace(
        ".ends",
        "XD1    vss vss vss vss  sg13_lv_nmos w=2u l=4u ng=1\n"
        "XD2    vdd vdd vdd vdd  sg13_lv_pmos w=2u l=4u ng=1\n.ends")
    groups = trap.find_devices(text, "ib_core")
    assert trap.roles(groups) == ["mn1", "mn2", "mp1", "mp2", "mp3"]


def test_half_shorted_device_kept():
    text = case("core_small.sp").replace(
        ".ends", "XD1    vss vss nr vss  sg13_lv_nmos w=2u l=4u ng=1\n.ends")
    with pytest.raises(trap.NetlistError, match="expected 5"):
        trap.find_devices(text, "ib_core")


@pytest.mark.parametrize("name", ["core_four.sp", "core_six.sp"])
def test_wrong_count_refused(name):
    with pytest.raises(trap.NetlistError, match="expected 5"):
        trap.find_devices(case(name), "ib_core")


def test_missing_subckt_refused():
    with pytest.raises(trap.NetlistError, match="0 definitions"):
        trap.find_devices(case("core_small.sp"), "nokit_core")


def test_unparsed_size_refused():
    text = case("core_small.sp").replace("XMN1   na  na  vss vss  sg13_lv_nmos w=2u",
                                         "XMN1   na  na  vss vss  sg13_lv_nmos w={wn}")
    with pytest.raises(trap.NetlistError, match="unparsed w"):
        trap.find_devices(text, "ib_core")


# ---------------------------------------------------------------------------
# Rewriting
# ---------------------------------------------------------------------------

def rewrite(name):
    text   = case(name)
    groups = trap.find_devices(text, "ib_core")
    return text, groups, trap.insert_gate_sources(text, "ib_core", groups)


def test_sources_and_signs():
    _, _, rewritten = rewrite("core_small.sp")
    sources = [line for line in rewritten.splitlines() if line.startswith("Vtrap")]
    # NMOS: V(gate) - V(trap node) = shift; PMOS: V(trap node) - V(gate) = shift
    assert sources == [
        "Vtrap1 na trap_g1 dc 0",
        "Vtrap2 na trap_g2 dc 0",
        "Vtrap3 trap_g3 pg dc 0",
        "Vtrap4 trap_g4 PG dc 0",
        "Vtrap5 trap_g5 pg dc 0",
    ]


def test_first_unit_only():
    _, _, rewritten = rewrite("core_small.sp")
    lines = rewritten.splitlines()
    assert "XMN2a  nb  trap_g2  nr  vss  sg13_lv_nmos w=2u l=4u ng=1" in lines
    assert "XMN2b  nb  na  nr  vss" in lines
    assert ("XMP3a  iref trap_g5 vdd vdd  sg13_lv_pmos w=2u l=4u ng=1 "
            "; first output unit") in lines
    assert "XMP3b  iref pg vdd vdd  sg13_lv_pmos w=2u l=4u ng=1" in lines


def test_nothing_else_changed():
    text, _, rewritten = rewrite("core_small.sp")
    kept = [line for line in rewritten.splitlines() if not line.startswith("Vtrap")]
    restored = []
    for line in kept:
        match = re.search(r"\btrap_g(\d)\b", line)
        if match:
            gate = {"1": "na", "2": "na", "3": "pg", "4": "PG", "5": "pg"}[match.group(1)]
            line = line.replace(match.group(0), gate)
        restored.append(line)
    assert restored == text.splitlines()


def test_existing_source_name_refused():
    text = case("core_small.sp").replace("XR9    r8  vss vss",
                                         "Vtrap3 r9 vss dc 0\nXR9    r8  vss vss")
    groups = trap.find_devices(text, "ib_core")
    with pytest.raises(trap.NetlistError, match="vtrap3 already in use"):
        trap.insert_gate_sources(text, "ib_core", groups)


def test_split_multiplier_and_fingers():
    _, groups, rewritten = rewrite("core_split.sp")
    lines = rewritten.splitlines()
    assert "XMN1   na  na  vss vss  sg13_lv_nmos w=2u l=4u ng=1 m=1" in lines
    assert "XMN1_trap   na  trap_g1  vss vss  sg13_lv_nmos w=2u l=4u ng=1 m=1" in lines
    assert "XMP3a  iref pg vdd vdd  sg13_lv_pmos w=2e-06 l=4u ng=1" in lines
    assert "XMP3a_trap  iref trap_g5 vdd vdd  sg13_lv_pmos w=2e-06 l=4u ng=1" in lines
    assert "XMP3b  iref pg vdd vdd  sg13_lv_pmos w=4u l=4u ng=2" in lines
    assert trap.trapped_instance(groups[0]) == "XMN1_trap"
    assert trap.trapped_instance(groups[1]) == "XMN2a"

    # Same fingers and width in total, so the rewritten groups keep their size
    again = trap.find_devices(rewritten.replace("trap_g1", "na").replace("trap_g5", "pg"),
                              "ib_core")
    assert [len(g.instances) for g in again] == [2, 1, 1, 1, 3]


def test_instance_paths():
    text = case("core_small.sp")
    assert trap.instance_paths([text], ["Xtop vdd 0 out beta_small"], "ib_core") == [
        "xtop.xcore"]
    assert trap.instance_paths([text], ["Xa vdd 0 o1 beta_small",
                                        "Xb vdd 0 o2 beta_small"], "ib_core") == [
        "xa.xcore", "xb.xcore"]


# ---------------------------------------------------------------------------
# Printed output
# ---------------------------------------------------------------------------

OUTPUTS = {"isnk0": "visnk0", "isrc0": "visrc0"}


def printed(blocks):
    lines = []
    for block, count in blocks:
        for index in range(count):
            lines += [f"ibtrap {block} {index}",
                      "i(visnk0) = 1.000000000000000e-06",
                      "i(visrc0) = 1.000010000000000e-06"]
    return lines


def test_parse_states():
    states = trap.states(2)
    trapped, null = trapstates.parse_states(
        "\n".join(printed([("trap", 4), ("null", 4)])), states, OUTPUTS)
    assert len(trapped) == 4 and len(null) == 4
    assert trapped[3] == {"isnk0": 1e-6, "isrc0": 1.00001e-6}


def test_parse_states_missing_value():
    lines = printed([("trap", 4), ("null", 4)])
    del lines[5]
    with pytest.raises(trapstates.BenchError, match="expected i\\(visrc0\\)"):
        trapstates.parse_states("\n".join(lines), trap.states(2), OUTPUTS)


def test_parse_states_missing_state():
    lines = printed([("trap", 4), ("null", 3)])
    with pytest.raises(trapstates.BenchError, match="null: 3 of 4"):
        trapstates.parse_states("\n".join(lines), trap.states(2), OUTPUTS)


def test_parse_states_unparsed_line():
    lines = printed([("trap", 4), ("null", 4)]) + ["ibtrap null four"]
    with pytest.raises(trapstates.BenchError, match="unparsed"):
        trapstates.parse_states("\n".join(lines), trap.states(2), OUTPUTS)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def make_corner(tmp_path, netlist):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    return trapstates.Corner(header, netlist, tmp_path, 1.2, "tt_27")


def probe(corner, netlist, fixture, nodeset, blocks):
    """Values of `vectors` after each block's alter lines and an op."""
    control = ["set numdgt=15"]
    for index, (alters, vectors) in enumerate(blocks):
        control += alters + ["op", f"echo probe {index}",
                             "print " + " ".join(vectors), "destroy all"]
    deck   = trapstates.write_deck(corner.work / "probe.sp", corner, netlist,
                                   fixture, fixture.lines, nodeset, control)
    lines  = trapstates.run_ngspice(deck, corner.work).splitlines()
    values = []
    for row, line in enumerate(lines):
        match = PROBE.match(line.strip())
        if match:
            count  = len(blocks[int(match.group(1))][1])
            parsed = [trapstates.VALUE.match(text.strip())
                      for text in lines[row + 1:row + 1 + count]]
            assert all(parsed), lines[row:row + 1 + count]
            values.append([float(p.group(2)) for p in parsed])
    assert len(values) == len(blocks)
    return values


def one_millivolt(corner, text, fixture, nodeset, output):
    """Relative output change at 1 mV on MP3's trapped unit, and gm/ID's."""
    groups    = trap.find_devices(text, "ib_core")
    rewritten = trap.insert_gate_sources(text, "ib_core", groups)
    netlist   = corner.work / "netlist.sp"
    netlist.write_text(rewritten)
    if nodeset is None:
        nodeset = trapstates.started_point(corner, netlist, fixture)

    k      = trap.roles(groups).index("mp3") + 1
    group  = groups[k - 1]
    path   = trap.instance_paths([rewritten] + [p.read_text() for p in fixture.includes],
                                 fixture.lines, "ib_core")[0]
    source = f"v.{path}.{trap.source_name(k)}"
    names  = [trap.trapped_instance(group)] + group.instances[1:]
    device = [f"@n.{path}.{name.lower()}.nsg13_lv_pmos" for name in names]
    meter  = f"i({fixture.outputs[output]})"

    (before, gm, *ids), (after,) = probe(corner, netlist, fixture, nodeset, [
        ([], [meter, f"{device[0]}[gm]"] + [f"{d}[ids]" for d in device]),
        ([f"alter {source} dc = 1e-3"], [meter]),
    ])
    assert before > 0.3e-6, "circuit not started"

    # The trapped unit carries its share of MP3's current
    expected = gm * 1e-3 / sum(ids)
    measured = (before - after) / before
    return measured, expected


def small_fixture():
    return trapstates.Fixture(
        "small", "ib_core", [],
        ["Vvdd vdd 0 dc 1.2", "Xtop vdd 0 iref beta_small",
         "Vout iref nload dc 0", "XL nload nload 0 0 sg13_lv_nmos w=2u l=2u ng=1"],
        {"iref": "vout"}, (0.5e-6, 4e-6),
        nodeset={"xtop.na": 0.35, "xtop.nb": 0.6, "xtop.xcore.nr": 0.09})


def test_one_millivolt_small(tmp_path):
    text    = case("core_small.sp")
    corner  = make_corner(tmp_path, CASES / "core_small.sp")
    fixture = small_fixture()
    measured, expected = one_millivolt(corner, text, fixture, fixture.nodeset, "iref")
    assert measured == pytest.approx(expected, rel=0.10)


def product_netlist():
    """Every cell of spice/ but the top, as the signoff netlist holds them."""
    files = sorted(p for p in (REPO / "spice").glob("*.sp") if p.name != "ingotbias.sp")
    if not files:
        raise AssertionError("no cells in spice/")
    return "".join(p.read_text() for p in files)


def test_one_millivolt_product(tmp_path):
    top = REPO / trapstates.TOP_FILE
    assert top.is_file(), f"no {top}"
    text    = product_netlist()
    corner  = make_corner(tmp_path, tmp_path / "cells.sp")
    corner.netlist.write_text(text)
    fixture = trapstates.design_fixture(corner, top)
    measured, expected = one_millivolt(corner, text, fixture, None, "isnk0")
    assert measured == pytest.approx(expected, rel=0.10)


def test_wake_start_product(tmp_path):
    corner  = make_corner(tmp_path, tmp_path / "cells.sp")
    text    = product_netlist()
    corner.netlist.write_text(text)
    groups  = trap.find_devices(text, "ib_core")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(trap.insert_gate_sources(text, "ib_core", groups))
    fixture = trapstates.design_fixture(corner, REPO / trapstates.TOP_FILE)
    direct  = trapstates.started_point(corner, netlist, fixture)

    # A band that no op meets forces the wake from a sleep
    fixture.band = (1.0, 1.0)
    woken = trapstates.started_point(corner, netlist, fixture)
    assert (tmp_path / "design_start_wake.raw").is_file()
    for node in ("xdut.xopen.na", "xdut.xopen.nb", "xdut.pg", "xdut.xopen.ngate",
                 "xdut.xopen.psrc"):
        assert woken[node] == pytest.approx(direct[node], abs=2e-3), node


def test_ngspice_error_refused(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n"
                    "print i(vnothing)\n.endc\n.end\n")
    with pytest.raises(trapstates.BenchError):
        trapstates.run_ngspice(deck, tmp_path)


# ---------------------------------------------------------------------------
# Null floor
# ---------------------------------------------------------------------------

def test_null_starts():
    fixture = small_fixture()
    nodeset = {"vdd": 1.2, "iref": 0.55, "nload": 0.55, "xtop.na": 0.35,
               "xtop.nb": 0.6, "xtop.xcore.nr": 0.09}
    starts  = trapstates.null_starts(nodeset, fixture, 32)

    assert trapstates.held_nodes(fixture) == {"vdd"}
    assert starts == trapstates.null_starts(nodeset, fixture, 32)
    assert starts[0] == nodeset
    assert len({tuple(sorted(s.items())) for s in starts}) == 32
    for start in starts[1:]:
        assert start["vdd"] == 1.2
        for node in set(nodeset) - {"vdd"}:
            offset = start[node] - nodeset[node]
            assert min(abs(offset - o) for o in trapstates.START_OFFSETS) < 1e-12


def small_enumeration(work, precision):
    work.mkdir()
    corner = make_corner(work, CASES / "core_small.sp")
    return trapstates.enumerate_traps(corner, small_fixture(), precision=precision)


def test_null_floor_small(tmp_path):
    tight = small_enumeration(tmp_path / "tight", trapstates.PRECISION)
    loose = small_enumeration(tmp_path / "loose", LOOSE)
    assert len(tight.null) == 32

    values = trapstates.figures(tight)
    floor  = values["floor_pct"]
    assert floor == trapstates.null_floor(tight)
    assert math.isfinite(floor) and 0 < floor < trapstates.FLOOR_LIMIT
    assert floor < values["step_pct"] * 1e-2

    # The floor follows the solver's tolerance, so it measures solver error
    assert trapstates.null_floor(loose) > 100 * floor
    with pytest.raises(trapstates.BenchError, match="not below 0.001 %"):
        trapstates.figures(loose)


def test_identical_null_states_refused():
    state = {"iref": 1e-6}
    enumeration = trapstates.Enumeration(small_fixture(), None, [], [], [], [],
                                         [state], [dict(state) for _ in range(32)])
    with pytest.raises(trapstates.BenchError, match="identical"):
        trapstates.null_floor(enumeration)


# ---------------------------------------------------------------------------
# Baseline enumeration
# ---------------------------------------------------------------------------

def baseline_corner(tmp_path):
    return make_corner(tmp_path, REPO / baseline.BASELINE_FILE)


def test_baseline_enumeration(tmp_path):
    corner      = baseline_corner(tmp_path)
    enumeration = trapstates.enumerate_traps(corner, baseline.baseline_fixture(corner))
    values      = trapstates.figures(enumeration)

    assert enumeration.labels == ["mn1", "mn2", "mp1", "mp2", "mp3"]
    assert len(enumeration.currents) == 32 and len(enumeration.null) == 32
    assert 0.1 < values["step_pct"] < 20
    assert 0 < values["floor_pct"] < values["step_pct"] * 1e-3
    singles = [values[f"step_{label}_pct"] for label in enumeration.labels]
    assert max(singles) <= values["step_pct"]
    assert min(singles) > 0


def test_baseline_band_refused(tmp_path):
    corner  = baseline_corner(tmp_path)
    fixture = baseline.baseline_fixture(corner)
    fixture.band = (5e-6, 10e-6)
    enumeration = trapstates.enumerate_traps(corner, fixture)
    with pytest.raises(trapstates.BenchError, match="outside 5 to 10 uA"):
        trapstates.figures(enumeration)
