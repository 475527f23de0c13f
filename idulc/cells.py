# ----------------------------------------------------------------------------
# cells.py  Cell table: pins, domains, functions and corners
# ----------------------------------------------------------------------------
"""The cell table of the architecture, section 3, and the sign-off corners.

Every view writer and check that needs a pin's direction, its supply domain
or a cell's function reads it here. The corners are read from the locked
specification file signoff/idulc.corners.toml, so that no corner value is
typed twice.
"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
CORNERS_FILE = ROOT / "signoff" / "idulc.corners.toml"
SUPPLIES     = ("VDDL", "VDDH", "VSS", "VBB")


class CellError(Exception):
    """An unknown cell, or a corners file that can't be read."""


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input or output
    domain: str             # the supply whose swing the pin carries


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    function: dict          # output pin: Liberty function
    shifter: str = ""       # LH, HL, HL_LH or HH for a level shifter, else empty
    three_state: dict = field(default_factory=dict)    # output pin: Liberty three_state

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise CellError(f"{self.name} has no pin {name}")


CELLS = {
    "idulc_levelup_1": Cell(
        name     = "idulc_levelup_1",
        pins     = (Pin("A", "input", "VDDL"), Pin("Y", "output", "VDDH")),
        function = {"Y": "A"},
        shifter  = "LH",
    ),
    "idulc_leveldown_1": Cell(
        name     = "idulc_leveldown_1",
        pins     = (Pin("A", "input", "VDDH"), Pin("Y", "output", "VDDL")),
        function = {"Y": "A"},
        shifter  = "HL",
    ),
    "idulc_universal_1": Cell(
        name        = "idulc_universal_1",
        pins        = (Pin("AL", "input", "VDDL"), Pin("AH", "input", "VDDH"),
                       Pin("S0", "input", "VDDL"), Pin("S1", "input", "VDDL"),
                       Pin("YH", "output", "VDDH"), Pin("YL", "output", "VDDL")),
        function    = {"YH": "AL", "YL": "(AH & S0 & !S1)"},
        shifter     = "HL_LH",
        three_state = {"YH": "!(S1 & !S0)"},
    ),
}


def cell(name):
    if name not in CELLS:
        raise CellError(f"{name} is not in the cell table")
    return CELLS[name]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str            # tt, ss or ff
    temp: float
    vddl: float
    vddh: float
    vbb: float

    def volts(self, supply):
        """Voltage of SUPPLY at this corner."""
        return {"VDDL": self.vddl, "VDDH": self.vddh, "VSS": 0.0, "VBB": self.vbb}[supply]


def corners(path=CORNERS_FILE):
    """The sign-off corners, in the order of the corners file."""
    file = Path(path)
    if not file.is_file():
        raise CellError(f"corners file not found: {file}")
    try:
        entries = tomllib.loads(file.read_text())["corner"]
        return [Corner(name    = entry["name"],
                       process = entry["process"],
                       temp    = float(entry["temp"]),
                       vddl    = float(entry["vdd"]),
                       vddh    = float(entry["params"]["vddh"]),
                       vbb     = float(entry["params"]["vbb"]))
                for entry in entries]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CellError(f"{file}: no readable corners ({error!r})") from None


def corner(name, path=CORNERS_FILE):
    for one in corners(path):
        if one.name == name:
            return one
    raise CellError(f"no corner {name} in {path}")
