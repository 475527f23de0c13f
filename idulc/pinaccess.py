# ----------------------------------------------------------------------------
# pinaccess.py  Signal pins on tracks with two access points
# ----------------------------------------------------------------------------
"""The pin access check of the architecture, section 6.1.

Every signal pin in the LEF files given must lie on Metal1 or Metal2, have
each RECT centred on a track of its layer, and hold MIN_ACCESS_POINTS grid
points where a Via1 with its enclosure fits inside the pin. Power and ground
pins are not judged. A file without a MACRO is accepted only when it defines
a SITE, and adds no pins. A run that judges no signal pin fails, and so does
a file that holds a MACRO but no signal pin.

    python3 -m idulc.pinaccess FILE.lef [FILE.lef ...]

Exit 0 when signal pins were judged and all passed. Exit 1 on any finding or
when no signal pin was judged. Exit 2 on an unreadable input or no file.
"""

import sys
from collections import namedtuple
from dataclasses import dataclass, field
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal, InvalidOperation
from pathlib import Path

from idulc.invariants import (HORIZONTAL_OFFSET, HORIZONTAL_PITCH, MIN_ACCESS_POINTS,
                              SIGNAL_PIN_LAYERS, VERTICAL_OFFSET, VERTICAL_PITCH,
                              on_horizontal_track, on_vertical_track)
from idulc.rules import rule


class PinAccessError(Exception):
    """A LEF file that is missing or that the reader cannot read."""


# ----------------------------------------------------------------------------
# Kit values and LEF words
# ----------------------------------------------------------------------------

VIA_WIDTH    = rule("V1.a")
SUPPLY_USES  = ("POWER", "GROUND")
PIN_KEYWORDS = ("DIRECTION", "USE", "SHAPE", "NETEXPR", "PROPERTY", "TAPERRULE",
                "MUSTJOIN", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY")

# Via1 enclosure as side and endcap
ENCLOSURE = {"Metal1": (rule("V1.c"), rule("V1.c1")),
             "Metal2": (rule("M2.c"), rule("M2.c1"))}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

Rect = namedtuple("Rect", "layer x1 y1 x2 y2 line")


@dataclass
class Pin:
    name: str
    line: int
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)
    polygons: list = field(default_factory=list)


@dataclass(frozen=True)
class Finding:
    file: str
    macro: str
    pin: str
    reason: str

    def __str__(self):
        return " ".join(part for part in (f"{self.file}:", self.macro, self.pin, self.reason) if part)


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

def read_lef(path):
    """MACROs of the LEF at PATH as a list of (name, pins)."""
    file = Path(path)
    if not file.is_file():
        raise PinAccessError(f"{file}: LEF not found")
    try:
        text = file.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"{file}: LEF unreadable ({error})") from None
    lines = [(number, line.split("#", 1)[0].replace(";", " ; ").split())
             for number, line in enumerate(text.splitlines(), 1)]
    rows = [(number, words) for number, words in lines if words]
    if not rows:
        raise PinAccessError(f"{file}: empty file")

    macros, site, number, rows = [], False, rows[-1][0], iter(rows)
    for number, words in rows:
        site = site or words[0] == "SITE"
        if words[0] == "PROPERTYDEFINITIONS":
            skip(rows, ["END", "PROPERTYDEFINITIONS"])
        if words[0] != "MACRO":
            continue
        name, pins = block_name(file, number, words), []
        for number, words in rows:
            if words == ["END", name]:
                break
            if words[0] == "PIN":
                pins.append(read_pin(file, number, words, rows))
            elif words[0] == "OBS":
                skip(rows, ["END"])
        else:
            raise PinAccessError(f"{file}:{number}: MACRO {name} has no END {name}")
        macros.append((name, pins))

    if not macros and not site:
        raise PinAccessError(f"{file}:{number}: no MACRO and no SITE in the file")
    return macros


def skip(rows, end):
    for _, words in rows:
        if words == end:
            return


def block_name(file, number, words):
    if len(words) != 2:
        raise PinAccessError(f"{file}:{number}: {words[0]} needs exactly one name")
    return words[1]


def read_pin(file, number, words, rows):
    pin, layer, port = Pin(block_name(file, number, words), number), None, False
    for number, words in rows:
        keyword, ended = words[0], words[-1] == ";"
        if port and words == ["END"]:
            port = False
        elif port and keyword == "LAYER" and ended and len(words) >= 3:
            layer = words[1]
        elif port and keyword == "RECT":
            pin.rects.append(read_rect(file, number, words, layer))
        elif port and keyword == "POLYGON":
            pin.polygons.append(number)
            while words[-1] != ";":
                number, words = next(rows, (number, [";"]))
        elif port and keyword == "CLASS" and ended:
            pass
        elif port:
            raise PinAccessError(f"{file}:{number}: unknown {keyword} line in PORT of PIN {pin.name}")
        elif words == ["END", pin.name]:
            break
        elif words == ["PORT"]:
            port, layer = True, None
        elif (keyword in PIN_KEYWORDS or keyword.startswith("ANTENNA")) and ended and len(words) >= 3:
            pin.use = words[1] if keyword == "USE" else pin.use
        else:
            raise PinAccessError(f"{file}:{number}: unknown {keyword} line in PIN {pin.name}")
    else:
        raise PinAccessError(f"{file}:{number}: PIN {pin.name} has no END {pin.name}")

    if not pin.rects and not pin.polygons:
        raise PinAccessError(f"{file}:{pin.line}: PIN {pin.name} has no shape")
    if pin.polygons and pin.use not in SUPPLY_USES:
        raise PinAccessError(f"{file}:{pin.polygons[0]}: POLYGON in signal PIN {pin.name} is not read")
    return pin


def read_rect(file, number, words, layer):
    numbers = words[3:-1] if words[1:2] == ["MASK"] else words[1:-1]
    if layer is None:
        raise PinAccessError(f"{file}:{number}: RECT before any LAYER")
    if words[-1] != ";" or len(numbers) != 4:
        raise PinAccessError(f"{file}:{number}: RECT needs four numbers and a closing ;")
    try:
        x1, y1, x2, y2 = values = [Decimal(word) for word in numbers]
    except InvalidOperation:
        values = [Decimal("NaN")]
    if not all(value.is_finite() for value in values):
        raise PinAccessError(f"{file}:{number}: RECT has an unreadable number")
    return Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), number)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def grid(low, high, pitch, offset):
    """Grid values from LOW to HIGH and one spare each side.

    Division by the pitch may round, so a spare index keeps a point at the
    edge. The cover test rejects spares that lie outside the pin.
    """
    first = ((low - offset) / pitch).to_integral_value(ROUND_CEILING)
    last  = ((high - offset) / pitch).to_integral_value(ROUND_FLOOR)
    return [offset + pitch * index for index in range(int(first) - 1, int(last) + 2)]


def covered(x1, y1, x2, y2, rects):
    """True when the box lies wholly inside the union of RECTS."""
    xs = sorted({x1, x2} | {x for rect in rects for x in (rect.x1, rect.x2) if x1 < x < x2})
    ys = sorted({y1, y2} | {y for rect in rects for y in (rect.y1, rect.y2) if y1 < y < y2})
    for left, right in zip(xs, xs[1:]):
        for low, high in zip(ys, ys[1:]):
            x, y = (left + right) / 2, (low + high) / 2
            if not any(rect.x1 < x < rect.x2 and rect.y1 < y < rect.y2 for rect in rects):
                return False
    return True


def access_points(layer, rects):
    """Grid points where a Via1 with the enclosure of LAYER fits inside RECTS."""
    side, endcap, half = *ENCLOSURE[layer], VIA_WIDTH / 2
    left, right = min(rect.x1 for rect in rects), max(rect.x2 for rect in rects)
    low, high   = min(rect.y1 for rect in rects), max(rect.y2 for rect in rects)
    points = set()
    for x in grid(left, right, VERTICAL_PITCH, VERTICAL_OFFSET):
        for y in grid(low, high, HORIZONTAL_PITCH, HORIZONTAL_OFFSET):
            for across, along in ((side, endcap), (endcap, side)):
                box = (x - half - across, y - half - along, x + half + across, y + half + along)
                if covered(*box, rects):
                    points.add((x, y))
    return points


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

def judge_pin(file, macro, pin):
    reasons, points = [], set()
    for layer in sorted({rect.layer for rect in pin.rects}):
        rects = [rect for rect in pin.rects if rect.layer == layer]
        if layer not in SIGNAL_PIN_LAYERS:
            reasons.append(f"has a shape on {layer}, not on Metal1 or Metal2")
            continue
        for rect in rects:
            if layer == "Metal1":
                axis, centre, on_track = "y", (rect.y1 + rect.y2) / 2, on_horizontal_track
            else:
                axis, centre, on_track = "x", (rect.x1 + rect.x2) / 2, on_vertical_track
            if not on_track(centre):
                reasons.append(f"{layer} RECT on line {rect.line} is off the tracks at {axis} {centre}")
        points |= access_points(layer, rects)
    if len(points) < MIN_ACCESS_POINTS:
        reasons.append(f"has too few access points, {len(points)} of {MIN_ACCESS_POINTS}")
    return [Finding(str(file), macro, pin.name, reason) for reason in reasons]


def judge(paths):
    """Findings for the LEF files at PATHS, signal pins judged, and site-only files."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise PinAccessError("no LEF file given")
    findings, judged, sites = [], 0, 0
    for path in paths:
        macros = read_lef(path)
        signal = [(name, pin) for name, pins in macros for pin in pins if pin.use not in SUPPLY_USES]
        if not macros:
            sites += 1
        elif not signal:
            findings.append(Finding(str(path), "", "", "holds a MACRO but no signal pin"))
        for name, pin in signal:
            findings += judge_pin(path, name, pin)
        judged += len(signal)
    return findings, judged, sites


def check(paths):
    """Findings for the LEF files at PATHS. Unreadable files raise PinAccessError."""
    return judge(paths)[0]


def main(arguments):
    if not arguments:
        print("usage: python3 -m idulc.pinaccess FILE.lef [FILE.lef ...]", file=sys.stderr)
        return 2
    try:
        findings, judged, sites = judge(arguments)
    except PinAccessError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(finding)
    print(f"pinaccess: signal pins judged {judged}, LEF files {len(arguments)},"
          f" site only {sites}, findings {len(findings)}")
    if not judged:
        print("pinaccess: no signal pin judged, the check fails")
    return 0 if judged and not findings else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
