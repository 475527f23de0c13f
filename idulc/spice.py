# ----------------------------------------------------------------------------
# spice.py  ngspice runs at the sign-off corners
# ----------------------------------------------------------------------------
"""Composes a deck at a corner and runs ngspice in a run folder of its own.

A deck is composed as signoff composes a bench: the kit's MOS models of the
corner, the temperature, the cell netlists, the deck's own lines, and last
the parameters vdd (VDDL), vddh and vbb, so that a deck may hold defaults of
its own. Every run has one thread, set in the run folder's .spiceinit.
"""

import math
import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such vector|Unable to open|Undefined parameter|"
                    r"is not a valid .* line, ignored|no such command|Too (few|many) parameters|too (few|many) args", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!)|^(\w+)\s*=\s*failed\s*$",
                    re.I | re.M)
# ngspice only warns of these, and then computes on with a wrong value.
WARNINGS = re.compile(r"(?m)^Warning(?: from checkvalid:|: (?:upper|lower) limit| : IC on non-existent node).*$")
VALUE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|at\b|from\b|with\b|targ\b|trig\b)", re.M)


class SpiceError(Exception):
    """An ngspice run that failed, or a figure that it did not give."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def models(process):
    """The .lib lines of the kit's lv and hv MOS models of PROCESS (tt, ss, ff)."""
    if process not in ("tt", "ss", "ff"):
        raise SpiceError(f"no MOS models for process {process!r}")
    folder = NGSPICE / "models"
    return [f".lib {folder / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {folder / 'cornerMOShv.lib'} mos_{process}"]


def body(text):
    """A deck's lines less its title and .end."""
    lines = text.strip().split("\n")
    if lines and not lines[0].lstrip().startswith("."):
        lines = lines[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def compose(corner, deck, netlists=(), temp=None, vddl=None, vddh=None, vbb=None, title="idulc run"):
    """The whole deck of DECK's lines at CORNER, with any condition changed."""
    temp = corner.temp if temp is None else temp
    params = {"vdd":  corner.vddl if vddl is None else vddl,
              "vddh": corner.vddh if vddh is None else vddh,
              "vbb":  corner.vbb if vbb is None else vbb}
    lines  = [f"* {title} at {corner.name}", *models(corner.process), f".temp {temp:g}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines += [body(deck)]
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    lines += [".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def spiceinit():
    osdi = sorted((NGSPICE / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no OSDI models in {NGSPICE / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi '{path}'" for path in osdi)]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Run the whole DECK in FOLDER, one thread. Returns ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    if found := ERRORS.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise SpiceError(f"ngspice: {line[:200]}; see {folder / 'run.log'}")
    return text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def failed(text):
    """Names of the measures that failed."""
    return sorted({(match[1] or match[2] or match[3]).lower() for match in FAILED.finditer(text)})


def values(text):
    """{name in lower case: [every value printed under it]}."""
    found = {}
    for name, number in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(number))
    return found


def figures(text, names, temp=None):
    """{name: value} of NAMES in ngspice's output TEXT.

    A failed measure, an error or warning line, no analysis, an analysis at
    another temperature than TEMP (where given), and a figure that is
    missing, garbled, printed twice or not finite each raise.
    """
    if lost := failed(text):
        raise SpiceError(f"the measures {', '.join(lost)} failed")
    for line in text.split("\n"):
        if ERRORS.search(line) or WARNINGS.search(line):
            raise SpiceError(f"ngspice: {line.strip()[:200]}")

    temperatures = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
    if not temperatures:
        raise SpiceError("ngspice ran no analysis")
    if temp is not None and any(abs(value - temp) > 0.01 for value in temperatures):
        raise SpiceError(f"the deck ran at {', '.join(f'{value:g}' for value in sorted(temperatures))} C, not {temp:g} C")

    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=(.*)$", text)
        if not lines:
            raise SpiceError(f"ngspice printed no figure {name}")
        if len(lines) > 1:
            raise SpiceError(f"ngspice printed the figure {name} {len(lines)} times")
        value = re.fullmatch(rf"\s*({NUMBER})\s*(?:(?:at|from|with|targ|trig)\s*=.*)?", lines[0])
        if not value:
            raise SpiceError(f"the figure {name} is garbled: {lines[0].strip()[:80]!r}")
        number = float(value[1])
        if not math.isfinite(number):
            raise SpiceError(f"the figure {name} is {number}")
        found[name] = number
    return found
