import os
import re
import subprocess
from pathlib import Path

# lines by which ngspice reports a failed deck, which it still ends with exit status 0. A singular
# matrix (a floating node) is among them, because ngspice goes on and prints figures of a deck that
# does not describe the circuit meant.
ERRORS = re.compile(r"^ *((Error|ERROR|Fatal|FATAL)\b|error:)|aborted|interrupted due to error|Undefined parameter"
                    r"|Unable to open|Too (few|many) parameters|singular matrix", re.M)
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) *= +(-?[0-9]+(?:\.[0-9]*)?e[-+][0-9]+)\s*$")

# a run that has not ended by then has hung, and a hung run is a failed run
TIMEOUT = 900


class SpiceError(RuntimeError):
    """an ngspice run that failed, reported an error or lacks a figure"""


def models():
    """the kit's combined model library, which loads several times faster than libs.tech/ngspice"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def parse(text, names=()):
    """figures printed as 'name = value'; an error line or a missing or repeated figure fails"""
    error = ERRORS.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].splitlines()[0]
        raise SpiceError(f"ngspice reported an error: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1).lower()
            if name in figures:
                raise SpiceError(f"figure {name} is printed twice")
            figures[name] = float(match.group(2))
    missing = [name for name in names if name.lower() not in figures]
    if missing:
        raise SpiceError(f"figures missing from the ngspice output: {', '.join(missing[:8])}"
                         + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return figures


def run(deck, folder, names=(), timeout=TIMEOUT):
    """write deck.sp into folder, run ngspice on one thread there and return its figures"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode:
        raise SpiceError(f"ngspice exited with status {result.returncode}, see {folder / 'run.out'}")
    try:
        return parse(output, names)
    except SpiceError as error:
        raise SpiceError(f"{error} (in {folder / 'run.out'})") from None
