# ----------------------------------------------------------------------
# metboost/spice.py
# ngspice runs of the model's own decks
# ----------------------------------------------------------------------
"""Decks that a command bench writes and runs itself.

signoff hands a command bench the corner's models ($SIGNOFF_HEADER) and
the cells it names ($SIGNOFF_NETLIST). A deck here is a body file from
benches/model/ placed under those two includes and run in batch mode in
the bench's own folder. Any error line of ngspice, a missing log or a
figure that was never printed stops the bench.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from metboost.measure import MeasureError

# ngspice lines that make a run worthless
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted"
    r"|interrupted due to error|Timestep too small|no such command"
    r"|is not a valid .* line, ignored|^Undefined parameter"
    r"|Unable to open input file|^Too (few|many) parameters for subcircuit")
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class Corner:
    """The corner that signoff set for this run."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from error
        except ValueError as error:
            raise MeasureError(f"a corner value is no number: {error}") \
                from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")


def deck_text(corner, body, params=None, title="model deck"):
    """A whole deck: title, models, cells, parameters and the body."""
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    lines.append(body.rstrip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _write_init(folder, root):
    """Start-up file for runs outside signoff, with the same settings."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        "set numdgt=10\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{root}' )\n")


def run(corner, name, body, params=None, minutes=20):
    """Run one deck in the bench folder and return its log text."""
    text = deck_text(corner, body, params, title=f"{name} deck")
    return run_text(corner.folder, name, text, minutes)


def run_text(folder, name, text, minutes=20):
    """Run a whole deck as folder/NAME.sp and return its log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    root = Path.cwd()
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        _write_init(folder, root)
        env["SPICE_USERINIT_DIR"] = str(folder)
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, env=env,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{name}: ngspice ran past {minutes} minutes") \
            from error
    log.write_text(result.stdout)
    bad = [line.strip() for line in result.stdout.splitlines()
           if _ERROR.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({detail}), see {log}")
    return result.stdout


def values(text, names):
    """The figures printed as `name = number` in a log, all of them.

    A figure's first line decides: a word after its `=` that is no number
    is an error, and so is a figure that never appears.
    """
    found = {}
    wanted = {name.lower(): name for name in names}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = match.group(1).lower()
        if key in found:
            continue
        try:
            found[key] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"unparsed value line: {line.strip()}") \
                from error
        if not math.isfinite(found[key]):
            raise MeasureError(f"{match.group(1)} is not finite")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"the log prints no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
