# ---------------------------------------------------------------------------
# test_loop_margin.py   Loop bench's Tian formula on a known two-pole loop
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
LOOP_SEED  = REPO / "benches" / "loop_seed.sh"

# Hang guard only; a run that hits it fails the test
NGSPICE_TIMEOUT = 120

# Two transconductance stages, each with an RC pole; the first inverts, so
# the loop through the probe at pg is a negative feedback.
LOOP = """\
* two-pole loop of known margin
Vbrk   pg   pgo  dc 0 ac 0
Ibrk   0    pg   dc 0 ac 0
G1     x    0    pg  0  {gm1}
R1     x    0    {r1}
C1     x    0    {c1}
G2     0    pgo  x   0  {gm2}
R2     pgo  0    {r2}
C2     pgo  0    {c2}
"""


def tian_lines():
    """The probe runs and margin measures of the normal mode, as the loop
    bench's seeded decks have them (benches/loop_seed.sh writes them)."""
    text = LOOP_SEED.read_text()
    start = text.find("alter vbrk ac=1")
    stop = text.find("let pm_now", start)
    if start < 0 or stop < 0:
        pytest.fail("loop_seed.sh: no probe block before 'let pm_now'")

    # the here-document's mode argument and escaped dollars
    block = text[start:stop].replace("$1", "normal").replace("\\$", "$")
    for needed in ("{$tian_first}.i(vbrk)", "meas ac ugf_normal", "meas ac phase_normal"):
        if needed not in block:
            pytest.fail(f"loop_seed.sh: probe block lacks {needed!r}")
    return block


def margin_by_bench(tmp_path, gm1, r1, c1, gm2, r2, c2):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH; the loop margin test needs it")
    deck = LOOP.format(gm1=gm1, r1=r1, c1=c1, gm2=gm2, r2=r2, c2=c2)
    deck += ".control\nset num_threads=1\nop\n" + tian_lines()
    deck += "let pm_now = 180 + phase_normal\necho \"pm_deg = $&pm_now\"\n"
    deck += "echo \"ugf_hz = $&ugf_normal\"\n.endc\n.end\n"
    (tmp_path / "loop.sp").write_text(deck)
    environment = dict(os.environ)
    result = subprocess.run([ngspice, "-b", "loop.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    figures = dict(re.findall(r"^(pm_deg|ugf_hz) = (\S+)$", result.stdout, re.MULTILINE))
    if len(figures) != 2:
        pytest.fail(f"no margin printed:\n{result.stdout}")
    return float(figures["pm_deg"]), float(figures["ugf_hz"])


def margin_by_hand(gain, f1, f2):
    """Unity-gain frequency and phase margin of gain / ((1 + jf/f1)(1 + jf/f2))."""
    frequencies = np.logspace(3, 8, 200001)
    magnitude = gain / np.sqrt((1 + (frequencies / f1) ** 2) * (1 + (frequencies / f2) ** 2))
    unity = float(np.interp(0.0, -np.log(magnitude), frequencies))
    return 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2)), unity


@pytest.mark.parametrize("f2", [2e6, 0.5e6])
def test_two_pole_margin(tmp_path, f2):
    # dc gain 100, first pole at 20 kHz, so about 2 MHz of gain-bandwidth
    gm1, r1, gm2, r2 = 1e-4, 1e5, 1e-3, 1e4
    f1 = 20e3
    c1 = 1 / (2 * math.pi * f1 * r1)
    c2 = 1 / (2 * math.pi * f2 * r2)
    gain = gm1 * r1 * gm2 * r2
    assert gain == pytest.approx(100)
    expected_pm, expected_ugf = margin_by_hand(gain, f1, f2)
    pm, ugf = margin_by_bench(tmp_path, gm1, r1, c1, gm2, r2, c2)
    assert pm == pytest.approx(expected_pm, abs=1.0)
    assert ugf == pytest.approx(expected_ugf, rel=0.02)


def test_margins_differ_with_second_pole(tmp_path):
    # the two cases above lie near 52 and 27 degrees; a swapped sign or a
    # lost factor of two in the formula moves both far off
    wide = margin_by_hand(100, 20e3, 2e6)[0]
    narrow = margin_by_hand(100, 20e3, 0.5e6)[0]
    assert 45 < wide < 60 and 20 < narrow < 35
