# ----------------------------------------------------------------------------
# stick.py  Stick diagrams compiled to SG13G2 layout
# ----------------------------------------------------------------------------
"""The stick format and compiler of the architecture, section 5.1.

A stick file describes one cell on the invariant grid, one statement a line.
Every x is a vertical track (Metal2 direction) and every y a horizontal track
(Metal1 direction), both in um. A strip's width is in um on twice the kit's
manufacturing grid, so that a strip centred on its track has both edges on
the grid.

    cell   NAME
    strip  KIND BODY X Y W TOKEN ...   diffusion strip, first column at X, centred on Y
    tie    KIND NET X0 X1 Y            substrate or well tie, one contact a column
    poly   NET Y X0 X1                 poly bar joining the gates of NET
    m1     NET Y X0 X1                 Metal1 strap on a horizontal track
    m2     NET X Y0 Y1                 Metal2 strap on a vertical track
    via1   NET X Y                     Via1 with its landing pads
    rail   NET X                       Via2 from Metal2 up to the supply track of NET
    pin    NET X Y0 Y1                 Metal2 strap that is the pin of NET

Strip kinds are lv_nmos, lv_pmos, hv_nmos and hv_pmos; tie kinds are ptap,
ntap, hv_ptap and hv_ntap. A strip's tokens alternate between diffusion
columns and gate columns, one column (0.50 um) apart, starting and ending on
diffusion. A diffusion token is NET, NET>Y (its Metal1 reaches the track at Y)
or ~ (no contact). A gate token is NET or NET@Y (a poly contact at Y).

Every net must be named by a device column, a tie or a pin, and no two
strips or ties may overlap or touch. Each error names the file and the line
of a statement that drew the offending shape.
"""

import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from idulc import invariants
from idulc.layers import LABEL, PIN, number
from idulc.rules import grid, rule


class StickError(Exception):
    """A stick file that cannot be compiled; the message names file and line."""


# ----------------------------------------------------------------------------
# Format
# ----------------------------------------------------------------------------

NET_NAME    = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
STRIP_KINDS = {"lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos"}
TIE_KINDS   = {"ptap", "ntap", "hv_ptap", "hv_ntap"}
GRID        = grid()
WIDTH_STEP  = 2 * GRID
DBU         = Decimal("0.001")

STATEMENTS = {
    "cell":  ["name"],
    "strip": ["kind", "body", "x", "y", "w", "tokens"],
    "tie":   ["kind", "net", "x0", "x1", "y"],
    "poly":  ["net", "y", "x0", "x1"],
    "m1":    ["net", "y", "x0", "x1"],
    "m2":    ["net", "x", "y0", "y1"],
    "via1":  ["net", "x", "y"],
    "rail":  ["net", "x"],
    "pin":   ["net", "x", "y0", "y1"],
}


@dataclass
class Statement:
    keyword: str
    line: int
    fields: dict


@dataclass
class Stick:
    name: str
    source: str
    statements: list = field(default_factory=list)

    def of(self, keyword):
        return [statement for statement in self.statements if statement.keyword == keyword]


def _number(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise StickError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise StickError(f"{where}: {text!r} is not a number")
    return value


GRIDS = {
    "x": ("vertical", invariants.VERTICAL_PITCH, invariants.VERTICAL_OFFSET, "pitch"),
    "y": ("horizontal", invariants.HORIZONTAL_PITCH, invariants.HORIZONTAL_OFFSET, "height"),
}


def _position(axis, text, where, table):
    """X or y in TEXT, on its grid and inside the cell."""
    value = _number(text, where)
    name, pitch, offset, extent = GRIDS[axis]
    if not invariants.on_grid(value, pitch, offset):
        raise StickError(f"{where}: {axis} {text} is off the {name} grid ({pitch} um from {offset})")
    if not 0 < value < getattr(table, extent):
        raise StickError(f"{where}: {axis} {text} is outside the cell")
    return value


def _net(text, where):
    if not NET_NAME.match(text):
        raise StickError(f"{where}: {text!r} is not a net name")
    return text


def _token(text, where, table, gate):
    if text == "~":
        if gate:
            raise StickError(f"{where}: a gate column needs a net, not ~")
        return {"net": None, "to": None}
    mark = "@" if gate else ">"
    other = ">" if gate else "@"
    if other in text:
        raise StickError(f"{where}: {text!r} uses {other} in a {'gate' if gate else 'diffusion'} column")
    net, marked, reach = text.partition(mark)
    if marked and not reach:
        raise StickError(f"{where}: {text!r} has no y after {mark}")
    return {"net": _net(net, where), "to": _position("y", reach, where, table) if marked else None}


def parse(text, source="<stick>", table=invariants.TABLE):
    """Read a stick file's TEXT into a Stick, or raise StickError naming the line."""
    stick = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        where = f"{source}:{line_number}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, values = words[0], words[1:]
        if keyword not in STATEMENTS:
            raise StickError(f"{where}: unknown statement {keyword!r}")
        names = STATEMENTS[keyword]
        fixed = [name for name in names if name != "tokens"]
        if ("tokens" in names and len(values) < len(fixed) + 3) or ("tokens" not in names and len(values) != len(fixed)):
            raise StickError(f"{where}: {keyword} takes {' '.join(names)}")
        fields = dict(zip(fixed, values))
        if keyword == "cell":
            if stick is not None:
                raise StickError(f"{where}: a second cell statement")
            stick = Stick(_net(fields["name"], where), source)
            continue
        if stick is None:
            raise StickError(f"{where}: {keyword} before the cell statement")
        stick.statements.append(Statement(keyword, line_number, _fields(keyword, fields, values[len(fixed):], where, table)))
    if stick is None:
        raise StickError(f"{source}: no cell statement")
    _check_nets(stick)
    return stick


def _fields(keyword, fields, tokens, where, table):
    parsed = {}
    for name, value in fields.items():
        if name in ("x", "x0", "x1"):
            parsed[name] = _position("x", value, where, table)
        elif name in ("y", "y0", "y1"):
            parsed[name] = _position("y", value, where, table)
        elif name in ("net", "body"):
            parsed[name] = _net(value, where)
        elif name == "w":
            width = _number(value, where)
            if width <= 0 or width % WIDTH_STEP:
                raise StickError(f"{where}: width {value} is not a positive multiple of {WIDTH_STEP} um")
            parsed[name] = width
        else:
            parsed[name] = value
    if keyword == "strip":
        if parsed["kind"] not in STRIP_KINDS:
            raise StickError(f"{where}: unknown strip kind {parsed['kind']!r}")
        if len(tokens) % 2 == 0:
            raise StickError(f"{where}: a strip starts and ends on diffusion, so it has an odd number of columns")
        parsed["tokens"] = [_token(token, where, table, index % 2 == 1) for index, token in enumerate(tokens)]
        if parsed["tokens"][0]["net"] is None or parsed["tokens"][-1]["net"] is None:
            raise StickError(f"{where}: a strip's end columns need a contact")
    if keyword == "tie" and parsed["kind"] not in TIE_KINDS:
        raise StickError(f"{where}: unknown tie kind {parsed['kind']!r}")
    for low, high in (("x0", "x1"), ("y0", "y1")):
        if low in parsed and parsed[low] >= parsed[high]:
            raise StickError(f"{where}: {low} must be below {high}")
    if keyword == "rail" and parsed["net"] not in invariants.SUPPLY_TRACKS:
        raise StickError(f"{where}: {parsed['net']} has no supply track")
    return parsed


def _check_nets(stick):
    """Refuse a net that no device column, tie or pin names, at its first line."""
    named = set()
    for statement in stick.statements:
        if statement.keyword == "strip":
            named.update(token["net"] for token in statement.fields["tokens"] if token["net"])
        elif statement.keyword in ("tie", "pin"):
            named.add(statement.fields["net"])
    for statement in stick.statements:
        for name in ("body", "net"):
            net = statement.fields.get(name)
            if net is not None and net not in named:
                raise StickError(f"{stick.source}:{statement.line}: net {net} is named by no device column, tie or pin")


# ----------------------------------------------------------------------------
# Rule-derived dimensions
# ----------------------------------------------------------------------------

class Dimensions:
    """Every size the compiler draws, each from the kit rule that sets it."""

    def __init__(self):
        self.contact        = rule("Cnt.a")
        self.contact_space  = rule("Cnt.b")
        self.contact_pitch  = self.contact + self.contact_space
        self.active_contact = rule("Cnt.c")
        self.poly_contact   = rule("Cnt.d")
        self.contact_to_active = rule("Cnt.e")
        self.endcap         = rule("Gat.c")
        self.gate = {"lv_nmos": rule("Gat.a1"), "lv_pmos": rule("Gat.a2"),
                     "hv_nmos": rule("Gat.a3"), "hv_pmos": rule("Gat.a4")}
        self.metal1_endcap  = rule("M1.c1")
        self.via1           = rule("V1.a")
        self.via1_metal1    = rule("V1.c")
        self.via1_endcap1   = rule("V1.c1")
        self.via1_metal2    = rule("M2.c")
        self.via1_endcap2   = rule("M2.c1")
        self.via2           = rule("V2.a")
        self.via2_metal2    = rule("V2.c")
        self.via2_endcap2   = rule("V2.c1")
        self.metal2_area    = rule("M2.d")
        self.metal1_min     = rule("M1.d")
        self.metal1_space   = rule("M1.b")
        self.metal2_space   = rule("M2.b")
        self.select_space   = rule("pSD.b")
        self.well_p   = {"lv": rule("NW.c"), "hv": rule("NW.c1")}
        self.well_tie = {"lv": rule("NW.e"), "hv": rule("NW.e1")}
        self.well_space     = rule("NW.b1")
        self.select_p = {"lv": max(rule("pSD.c"), rule("pSD.i")), "hv": max(rule("pSD.c"), rule("pSD.i1"))}
        self.select_tie     = rule("pSD.c1")
        self.thick_oxide    = max(rule("TGO.a"), rule("TGO.c"))

        self.strap1         = self.via1 + 2 * self.via1_metal1
        self.strap1_end     = self.via1 / 2 + self.via1_endcap1
        self.strap2         = self.via1 + 2 * self.via1_metal2
        self.strap2_end     = self.via1 / 2 + self.via1_endcap2
        self.contact_reach  = self.contact / 2 + self.active_contact
        self.pad_half       = self.contact / 2 + self.poly_contact
        stack = max(self.via2 / 2 + self.via2_endcap2, self.metal2_area / (2 * self.strap2))
        self.stack_half     = (stack / GRID).to_integral_value(rounding="ROUND_CEILING") * GRID


# ----------------------------------------------------------------------------
# Compiler
# ----------------------------------------------------------------------------

def _box(x0, y0, x1, y1):
    return db.Box(int(x0 / DBU), int(y0 / DBU), int(x1 / DBU), int(y1 / DBU))


def _centred(x, y, half_x, half_y):
    return _box(x - half_x, y - half_y, x + half_x, y + half_y)


def _region(shape):
    """A new Region holding SHAPE, a Box or a Region."""
    region = db.Region()
    region.insert(shape)
    return region


def _gap(one, two):
    """Squared distance between boxes ONE and TWO in database units, 0 where they touch."""
    dx = max(0, two.left - one.right, one.left - two.right)
    dy = max(0, two.bottom - one.top, one.bottom - two.top)
    return dx * dx + dy * dy


@dataclass
class Drawn:
    """One shape and the line of the statement that drew it, None for a whole-cell shape."""
    layer: str
    net: str
    line: int
    region: db.Region

    def order(self):
        """Sort key by line, whole-cell shapes last."""
        return (self.line is None, self.line or 0)


@dataclass
class Active:
    """The active area of one strip or tie."""
    keyword: str
    oxide: str
    line: int
    box: db.Box


# Passes over the statements: poly bars join the gates that strips drew.
PASSES = (("strip",), ("tie",), ("poly",), ("m1", "m2", "pin", "via1", "rail"))


class Compiler:
    """Turns one Stick into one klayout.db cell."""

    def __init__(self, stick, table=invariants.TABLE):
        self.stick, self.table, self.size = stick, table, Dimensions()
        self.nets = {}
        self.plain = {}
        self.drawn = []
        self.actives = []
        # Every shape takes the line of the statement being compiled, so that
        # a check on the whole cell can name the line that drew its shape.
        self.line = None
        self.gates = db.Region()
        self.wells = {}
        self.gate_columns = {}

    # Shape stores
    def net(self, layer, net, shape):
        self.nets.setdefault(layer, {}).setdefault(net, db.Region()).insert(shape)
        self.drawn.append(Drawn(layer, net, self.line, _region(shape)))

    def put(self, layer, shape):
        self.plain.setdefault(layer, db.Region()).insert(shape)
        self.drawn.append(Drawn(layer, None, self.line, _region(shape)))

    def active(self, keyword, oxide, box):
        for other in self.actives:
            if box.touches(other.box):
                raise StickError(f"{self.at(self.line)}: the {keyword} overlaps the {other.keyword} "
                                 f"of line {other.line}")
        self.actives.append(Active(keyword, oxide, self.line, box))
        self.put("Activ", box)

    # Error locations
    def at(self, line):
        return self.stick.source if line is None else f"{self.stick.source}:{line}"

    def where(self, statement):
        return self.at(statement.line)

    def shapes(self, layer, net=None):
        """Shapes drawn on LAYER, of NET if given, in the order of their lines."""
        found = [drawn for drawn in self.drawn if drawn.layer == layer and (net is None or drawn.net == net)]
        return sorted(found, key=Drawn.order)

    def first(self, layer, test, net=None):
        """Line of the first statement that drew a shape on LAYER for which TEST holds."""
        return next((drawn.line for drawn in self.shapes(layer, net) if test(drawn.region)), None)

    def nearest(self, layer, net, box):
        """Line of the statement whose shape on LAYER of NET comes nearest to BOX."""
        return min(self.shapes(layer, net), key=lambda drawn: _gap(drawn.region.bbox(), box)).line

    def touch(self, layer, first, second):
        """The first shapes of nets FIRST and SECOND on LAYER that touch."""
        for one in self.shapes(layer, first):
            for two in self.shapes(layer, second):
                if not one.region.interacting(two.region).is_empty():
                    return one, two
        raise AssertionError(f"{first} and {second} touch on {layer} but no two shapes do")

    # Statements
    def strip(self, statement):
        fields, size = statement.fields, self.size
        kind, tokens = fields["kind"], fields["tokens"]
        oxide, polarity = kind.split("_")
        half = fields["w"] / 2
        bottom, top = fields["y"] - half, fields["y"] + half
        if fields["w"] < size.contact + 2 * size.active_contact:
            raise StickError(f"{self.where(statement)}: width {fields['w']} holds no contact")
        xs = [fields["x"] + invariants.VERTICAL_PITCH * index for index in range(len(tokens))]
        if xs[-1] >= self.table.pitch:
            raise StickError(f"{self.where(statement)}: the strip runs past the cell's right edge")
        active = _box(xs[0] - size.contact_reach, bottom, xs[-1] + size.contact_reach, top)
        self.active("strip", oxide, active)
        if polarity == "pmos":
            self.put("pSD", db.Region(active).sized(int(size.select_p[oxide] / DBU)))
            self.well(fields["body"], db.Region(active).sized(int(size.well_p[oxide] / DBU)))
        elif fields["body"] != "VSS":
            raise StickError(f"{self.where(statement)}: an NMOS body is the substrate, VSS")

        count = int((fields["w"] - 2 * size.active_contact + size.contact_space) // size.contact_pitch)
        span = (count - 1) * size.contact_pitch
        for index, (x, token) in enumerate(zip(xs, tokens)):
            if index % 2:
                self.gate(statement, kind, x, bottom, top, token)
                continue
            if token["net"] is None:
                continue
            for step in range(count):
                y = fields["y"] - span / 2 + step * size.contact_pitch
                self.put("Cont", _centred(x, y, size.contact / 2, size.contact / 2))
            low = fields["y"] - span / 2 - size.contact / 2 - size.metal1_endcap
            high = fields["y"] + span / 2 + size.contact / 2 + size.metal1_endcap
            self.net("Metal1", token["net"], _box(x - size.contact / 2, low, x + size.contact / 2, high))
            if token["to"] is not None:
                reach = token["to"]
                self.net("Metal1", token["net"], _box(x - size.contact / 2, min(reach - size.strap1 / 2, low),
                                                      x + size.contact / 2, max(reach + size.strap1 / 2, high)))

    def gate(self, statement, kind, x, bottom, top, token):
        size = self.size
        half = size.gate[kind] / 2
        self.gates.insert(_box(x - half, bottom, x + half, top))
        low, high = bottom - size.endcap, top + size.endcap
        if token["to"] is not None:
            pad_y = token["to"]
            if bottom - size.contact_to_active - size.contact / 2 < pad_y < top + size.contact_to_active + size.contact / 2:
                raise StickError(f"{self.where(statement)}: the poly contact at y {pad_y} is within Cnt.e of the strip")
            pad_x = max(half, size.pad_half)
            self.net("GatPoly", token["net"], _centred(x, pad_y, pad_x, size.pad_half))
            self.put("Cont", _centred(x, pad_y, size.contact / 2, size.contact / 2))
            self.net("Metal1", token["net"], _centred(x, pad_y, size.contact / 2 + size.metal1_endcap, size.strap1 / 2))
            low, high = min(low, pad_y - size.pad_half), max(high, pad_y + size.pad_half)
        self.net("GatPoly", token["net"], _box(x - half, low, x + half, high))
        self.gate_columns.setdefault((token["net"], x), []).append((half, low, high))

    def tie(self, statement):
        fields, size = statement.fields, self.size
        kind, y = fields["kind"], fields["y"]
        oxide = "hv" if kind.startswith("hv_") else "lv"
        active = _box(fields["x0"] - size.contact_reach, y - size.contact_reach,
                      fields["x1"] + size.contact_reach, y + size.contact_reach)
        self.active("tie", oxide, active)
        x = fields["x0"]
        while x <= fields["x1"]:
            self.put("Cont", _centred(x, y, size.contact / 2, size.contact / 2))
            x += invariants.VERTICAL_PITCH
        self.strap("Metal1", fields["net"], fields["x0"], y, fields["x1"], y)
        if kind.endswith("ptap"):
            self.put("pSD", db.Region(active).sized(int(size.select_tie / DBU)))
        else:
            self.well(fields["net"], db.Region(active).sized(int(size.well_tie[oxide] / DBU)))

    def poly(self, statement):
        fields = statement.fields
        ends = [self.gate_columns.get((fields["net"], x)) for x in (fields["x0"], fields["x1"])]
        if not all(ends):
            raise StickError(f"{self.where(statement)}: the poly bar of {fields['net']} does not end on its gates")
        half_x = max(half for half, _, _ in ends[0] + ends[1])
        self.net("GatPoly", fields["net"], _box(fields["x0"] - half_x, fields["y"] - self.size.pad_half,
                                                 fields["x1"] + half_x, fields["y"] + self.size.pad_half))
        for (net, x), spans in self.gate_columns.items():
            if net == fields["net"] and fields["x0"] <= x <= fields["x1"]:
                for half, low, high in spans:
                    self.net("GatPoly", net, _box(x - half, min(low, fields["y"]), x + half, max(high, fields["y"])))

    def strap(self, layer, net, x0, y0, x1, y1):
        size = self.size
        if layer == "Metal1":
            self.net(layer, net, _box(x0 - size.strap1_end, y0 - size.strap1 / 2, x1 + size.strap1_end, y1 + size.strap1 / 2))
        else:
            self.net(layer, net, _box(x0 - size.strap2 / 2, y0 - size.strap2_end, x1 + size.strap2 / 2, y1 + size.strap2_end))

    def via1(self, net, x, y):
        size = self.size
        self.put("Via1", _centred(x, y, size.via1 / 2, size.via1 / 2))
        self.net("Metal1", net, _centred(x, y, size.strap1_end, size.strap1 / 2))
        self.net("Metal2", net, _centred(x, y, size.strap2 / 2, size.strap2_end))

    def rail(self, net, x):
        size = self.size
        y = self.table.supply_y(net)
        self.put("Via2", _centred(x, y, size.via2 / 2, size.via2 / 2))
        self.net("Metal2", net, _centred(x, y, size.via2 / 2 + size.via2_metal2, size.stack_half))

    def well(self, net, region):
        self.wells.setdefault(net, db.Region()).insert(region)
        self.drawn.append(Drawn("NWell", net, self.line, _region(region)))

    # Whole cell
    def run(self):
        for keywords in PASSES:
            for statement in self.stick.statements:
                if statement.keyword in keywords:
                    self.line = statement.line
                    self.compile(statement)
        self.line = None
        self.grow("Metal1", self.size.metal1_min, self.size.metal1_space, horizontal=True)
        self.grow("Metal2", self.size.metal2_area, self.size.metal2_space, horizontal=False)
        self.derived()
        self.validate()
        return self.draw()

    # Minimum area
    @staticmethod
    def room(box, need, gap, others, horizontal):
        """BOX lengthened to the area NEED along one axis, keeping GAP from OTHERS, or None."""
        across = box.height() if horizontal else box.width()
        along = box.width() if horizontal else box.height()
        step = 2 * int(GRID / DBU)
        length = -(-need // across)
        length = -(-length // step) * step
        extra = max(0, length - along)
        for low, high in ((extra // 2, extra - extra // 2), (extra, 0), (0, extra)):
            grown = (db.Box(box.left - low, box.bottom, box.right + high, box.top) if horizontal
                     else db.Box(box.left, box.bottom - low, box.right, box.top + high))
            if db.Region(grown.enlarged(gap - 1, gap - 1)).interacting(others).is_empty():
                return grown
        return None

    def grow(self, layer, area, space, horizontal):
        """Lengthen each piece of LAYER under AREA along its routing direction.

        A lone via landing or poly contact is smaller than the kit's minimum
        area. Each such piece grows to the area along its layer's direction,
        on both sides, then on one side alone, then the same across, and
        takes the first shape that keeps SPACE from every other net. A piece
        with no such room fails.
        """
        need = int((area / DBU / DBU).to_integral_value(rounding="ROUND_CEILING"))
        gap = int(space / DBU)
        for net, region in sorted(self.nets.get(layer, {}).items()):
            others = db.Region()
            for other, shapes in self.nets[layer].items():
                if other != net:
                    others += shapes
            pieces = list(region.merged().each())
            for piece in pieces:
                if piece.area() >= need:
                    continue
                box = piece.bbox()
                # The net's other pieces count as obstacles too, because a
                # piece grown to within the space of its own net is a notch.
                near = others + db.Region([other for other in pieces if other != piece])
                grown = self.room(box, need, gap, near, horizontal) or self.room(box, need, gap, near, not horizontal)
                line = self.first(layer, lambda shape: not (shape & db.Region(box)).is_empty(), net)
                if grown is None:
                    raise StickError(f"{self.at(line)}: {layer} of {net} near ({box.center().x * DBU}, "
                                     f"{box.center().y * DBU}) is under its minimum area and has no room to grow")
                region.insert(grown)
                self.drawn.append(Drawn(layer, net, line, _region(grown)))

    def compile(self, statement):
        fields = statement.fields
        if statement.keyword == "strip":
            self.strip(statement)
        elif statement.keyword == "tie":
            self.tie(statement)
        elif statement.keyword == "poly":
            self.poly(statement)
        elif statement.keyword == "m1":
            self.strap("Metal1", fields["net"], fields["x0"], fields["y"], fields["x1"], fields["y"])
        elif statement.keyword in ("m2", "pin"):
            self.strap("Metal2", fields["net"], fields["x"], fields["y0"], fields["x"], fields["y1"])
        elif statement.keyword == "via1":
            self.via1(fields["net"], fields["x"], fields["y"])
        elif statement.keyword == "rail":
            self.rail(fields["net"], fields["x"])

    def derived(self):
        size, table = self.size, self.table
        margin = int(invariants.NWELL_MARGIN / DBU)
        inner = _box(0, 0, table.pitch, table.height).enlarged(-margin, -margin)
        boxes = {net: region.bbox() for net, region in self.wells.items()}
        for net, box in boxes.items():
            if not (inner.contains(box.p1) and inner.contains(box.p2)):
                line = self.first("NWell", lambda region: not (region - db.Region(inner)).is_empty(), net)
                raise StickError(f"{self.at(line)}: the n-well of {net} comes within "
                                 f"{invariants.NWELL_MARGIN:.2f} um of the cell edge")
            self.put("NWell", box)

        space = int(size.well_space / DBU)
        nets = sorted(boxes)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                one, two = boxes[first], boxes[second]
                if _gap(one, two) < space * space:
                    line, other = self.nearest("NWell", first, two), self.nearest("NWell", second, one)
                    raise StickError(f"{self.at(line)}: the n-wells of {first} and {second} are closer than NW.b1, "
                                     f"the n-well of {second} drawn at line {other}")

        thick = [active for active in self.actives if active.oxide == "hv"]
        if thick:
            grow = int(size.thick_oxide / DBU)
            hv = db.Region()
            for active in thick:
                hv.insert(active.box)
            oxide = hv.bbox().enlarged(grow, grow)
            covered = [active for active in self.actives if active.oxide == "lv" and active.box.touches(oxide)]
            if covered:
                lv = min(covered, key=lambda active: active.line)
                near = min(thick, key=lambda active: (_gap(active.box, lv.box), active.line))
                raise StickError(f"{self.at(lv.line)}: the thick oxide around the hv devices covers an lv device, "
                                 f"the nearest hv device drawn at line {near.line}")
            self.put("ThickGateOx", oxide)
            for active in thick:
                self.drawn.append(Drawn("ThickGateOx", None, active.line, db.Region(active.box.enlarged(grow, grow))))
        for net in invariants.SUPPLY_TRACKS:
            y = table.supply_y(net)
            self.net(invariants.SUPPLY_LAYER, net, _box(0, y - invariants.SUPPLY_WIDTH / 2, table.pitch, y + invariants.SUPPLY_WIDTH / 2))

    def validate(self):
        for layer, nets in self.nets.items():
            names = sorted(nets)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    if nets[first].merged().interacting(nets[second].merged()).is_empty():
                        continue
                    one, two = self.touch(layer, first, second)
                    centre = (one.region.bbox() & two.region.bbox()).center()
                    raise StickError(f"{self.at(one.line)}: {first} and {second} touch on {layer} near "
                                     f"({centre.x * DBU}, {centre.y * DBU}), {second} drawn at line {two.line}")

        poly = db.Region()
        for region in self.nets.get("GatPoly", {}).values():
            poly += region
        stray = (poly & self.plain.get("Activ", db.Region())) - self.gates
        if not stray.is_empty():
            centre = stray.bbox().center()
            line = self.first("GatPoly", lambda region: not (region & stray).is_empty())
            raise StickError(f"{self.at(line)}: poly crosses diffusion outside a gate near "
                             f"({centre.x * DBU}, {centre.y * DBU})")

        outline = db.Region(_box(0, 0, self.table.pitch, self.table.height))
        for layer, region in list(self.plain.items()) + [(layer, region) for layer, nets in self.nets.items()
                                                           for region in nets.values()]:
            if not (region - outline).is_empty():
                line = self.first(layer, lambda shape: not (shape - outline).is_empty())
                raise StickError(f"{self.at(line)}: {layer} reaches outside the cell")

    def draw(self):
        layout = db.Layout()
        layout.dbu = float(DBU)
        cell = layout.create_cell(self.stick.name)

        def layer(name, purpose=0):
            return layout.layer(*number(name, purpose))

        for name, region in self.plain.items():
            if name == "pSD":
                # Close gaps and notches under pSD.b, as between two PMOS
                # strips one column apart, so that their implants merge.
                close = int((self.size.select_space / 2 / GRID).to_integral_value(rounding="ROUND_CEILING") * GRID / DBU)
                region = region.merged().sized(close).sized(-close)
            cell.shapes(layer(name)).insert(region.merged())
        for name, nets in self.nets.items():
            for region in nets.values():
                cell.shapes(layer(name)).insert(region.merged())
        for statement in self.stick.of("pin"):
            fields = statement.fields
            shape = _box(fields["x"] - self.size.strap2 / 2, fields["y0"] - self.size.strap2_end,
                         fields["x"] + self.size.strap2 / 2, fields["y1"] + self.size.strap2_end)
            cell.shapes(layer("Metal2", PIN)).insert(shape)
            cell.shapes(layer("Metal2", LABEL)).insert(db.Text(fields["net"], db.Trans(shape.center().x, shape.center().y)))
        for net in invariants.SUPPLY_TRACKS:
            shape = self.nets[invariants.SUPPLY_LAYER][net].bbox()
            cell.shapes(layer(invariants.SUPPLY_LAYER, PIN)).insert(shape)
            cell.shapes(layer(invariants.SUPPLY_LAYER, LABEL)).insert(db.Text(net, db.Trans(shape.center().x, shape.center().y)))
        cell.shapes(layer("prBoundary")).insert(_box(0, 0, self.table.pitch, self.table.height))
        return layout


def compile_file(path, table=invariants.TABLE):
    """klayout.db.Layout of the stick file at PATH."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick file")
    return Compiler(parse(path.read_text(), str(path), table), table).run()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m idulc.stick CELL.stick OUT.gds", file=sys.stderr)
        return 2
    try:
        layout = compile_file(arguments[0])
    except StickError as error:
        print(f"stick: {error}", file=sys.stderr)
        return 1
    Path(arguments[1]).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
