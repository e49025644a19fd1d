# ----------------------------------------------------------------------------
# spice.py  ngspice decks and netlist lines for command testbenches
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

_FAILED = re.compile(r"^\s*(Error|Fatal)|simulation\(s\) aborted|Timestep too small", re.M | re.I)


def run_deck(folder, name, text):
    """Write name.sp in folder, run it in batch mode and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, check=False)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    if _FAILED.search(log):
        raise RuntimeError(f"ngspice reported an error on {name}.sp, see {name}.log")
    return log


def joined_lines(text):
    """Netlist lines without blanks and comments, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
