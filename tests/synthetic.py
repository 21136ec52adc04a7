# ---------------------------------------------------------------------------
# synthetic.py   Small ascii raw files for the post scripts' tests
# ---------------------------------------------------------------------------

"""Writer of ngspice ascii raw files from known traces."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kind(name):
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") else "voltage"


def write_raw(path, time, vectors, plotname="Transient Analysis"):
    """An ascii raw file with time first and each vector in mapping order."""
    names = ["time"] + list(vectors)
    columns = [time] + [vectors[name] for name in vectors]
    lines = [
        "Title: synthetic test trace",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{kind(name)}" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder, **environment):
    """Run a bench's post script on `folder` as signoff does, from the root.

    An environment value of None leaves that variable unset.
    """
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    env.update({key: str(value) for key, value in environment.items() if value is not None})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)],
                            cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return result, figures
