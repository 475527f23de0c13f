# ----------------------------------------------------------------------------
# oxide.py  Oxide rule check on cell netlists
# ----------------------------------------------------------------------------
"""The oxide rule check of the architecture, section 6.2.

For the subckt of each cell of the cell table in a CDL or extracted SPICE
netlist, the check bounds the highest voltage that each net can reach at the
fast corner. Supplies and input ports are fixed, every other net starts at
0 V and rises to a fixed point. A PMOS channel passes the other terminal's
bound, an NMOS channel at most its gate's bound less the lowest threshold of
its oxide, a resistor passes, a capacitor passes nothing. An sg13_lv device
with a terminal pair above VDDL fails.

    python -m idulc.oxide FILE [FILE ...]

Exit 0 and a last line oxide: PASS when every file passes. Exit 1 and
oxide: FAIL when a device fails. Exit 2 and oxide: ERROR when any file can't
be judged, which wins over both.
"""

import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from idulc import spice
from idulc.cells import CELLS, SUPPLIES, CellError, corners


class OxideError(Exception):
    """A netlist, corner or simulation that the check cannot judge."""


# ----------------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------------

# model: kind, oxide, terminals
MODELS = {
    "sg13_lv_nmos": ("nmos",      "lv", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("pmos",      "lv", ("d", "g", "s", "b")),
    "sg13_hv_nmos": ("nmos",      "hv", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("pmos",      "hv", ("d", "g", "s", "b")),
    "rsil":         ("resistor",  "",   ("1", "2", "bn")),
    "rppd":         ("resistor",  "",   ("1", "2", "bn")),
    "rhigh":        ("resistor",  "",   ("1", "2", "bn")),
    "cap_cmim":     ("capacitor", "",   ("PLUS", "MINUS")),
    "cap_rfcmim":   ("capacitor", "",   ("PLUS", "MINUS", "bn")),
}

# The terminals between which each kind passes a bound
CHANNELS = {"nmos": ("d", "s"), "pmos": ("d", "s"), "resistor": ("1", "2"), "capacitor": ()}

# Lowest NMOS threshold of each oxide in V. Both are constant-current thresholds
# at 100 nA x W/L with W = L = 10 um, zero body bias and the drain at the
# oxide's own supply, lowest at mos_ff and 125 C over mos_tt, ss, ff, sf, fs
# and -40, 25 and 125 C. measure_threshold repeats the figure.
THRESHOLDS = {
    # -0.012 V at mos_ff, 125 C and Vds 1.32 V, taken down to -0.05 V
    "sg13_lv_nmos": -0.05,
    # 0.385 V at mos_ff, 125 C and Vds 3.60 V, taken down to 0.35 V
    "sg13_hv_nmos":  0.35,
}

# A bound may equal VDDL through a sum of floats. Allow 1 uV so that rounding
# never fails a net held at VDDL.
SLACK = 1e-6

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    oxide: str
    nets: dict              # terminal: net, nets in upper case
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    line: int


@dataclass(frozen=True)
class Finding:
    file: str
    device: Device
    pairs: tuple            # (terminal pair, bound), worst first
    limit: float

    def __str__(self):
        device = self.device
        pairs = ", ".join(f"{first}-{second} {volts(bound)} V" for (first, second), bound in self.pairs)
        nets = " ".join(f"{terminal}={net}" for terminal, net in device.nets.items())
        return (f"oxide: {self.file}:{device.line}: {device.name} {device.model} ({nets})"
                f" reaches {pairs}, above VDDL {volts(self.limit)} V")


@dataclass
class Result:
    file: str
    devices: int            # MOS devices judged
    highest: float          # highest lv bound, or None without an lv device
    findings: list


def volts(value):
    """VALUE in V with two decimals, or three where the third is not zero."""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def logical_lines(text, source):
    """(line number, words) of each statement, continuations joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise OxideError(f"{source}:{number}: continuation before any statement")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def read_device(words, source, number):
    """The Device of one element line inside a cell subckt."""
    where = f"{source}:{number}"
    name, letter = words[0], words[0][0].upper()
    words = [word for word in words[1:] if word != "/"]
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, params = words[:split], words[split:]
    if any("=" not in word for word in params):
        raise OxideError(f"{where}: {name} has a word without = among its parameters")

    if letter in "MX":
        if len(positional) < 2:
            raise OxideError(f"{where}: {name} names no nets and model")
        model, nets = positional[-1].lower(), positional[:-1]
        if model not in MODELS:
            raise OxideError(f"{where}: {name} uses model {positional[-1]}, which the check does not know")
        kind, oxide, terminals = MODELS[model]
        if letter == "M" and kind not in ("nmos", "pmos"):
            raise OxideError(f"{where}: {name} is an M line of {model}, which is not a MOS model")
    elif letter in "RC":
        if len(positional) not in (2, 3):
            raise OxideError(f"{where}: {name} needs two nets and at most a value")
        if len(positional) == 3 and not NUMBER.match(positional[2]):
            raise OxideError(f"{where}: {name} has value {positional[2]}, which is not a number")
        model, nets = letter, positional[:2]
        kind, oxide, terminals = ("resistor" if letter == "R" else "capacitor"), "", ("1", "2")
    else:
        raise OxideError(f"{where}: {name} is an element the check does not know")

    if len(nets) != len(terminals):
        raise OxideError(f"{where}: {name} of {model} needs {len(terminals)} nets, not {len(nets)}")
    return Device(name, model, kind, oxide, dict(zip(terminals, (net.upper() for net in nets))), number)


def parse(text, source="<netlist>"):
    """The subckts of TEXT that are cells of the cell table."""
    subckts, current = [], None
    for number, words in logical_lines(text, source):
        where, keyword = f"{source}:{number}", words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise OxideError(f"{where}: .subckt inside cell {current.name}")
            if len(words) < 2:
                raise OxideError(f"{where}: .subckt without a name")
            if words[1] in CELLS:
                ports = words[2:]
                if any("=" in port for port in ports):
                    raise OxideError(f"{where}: parameters on the cell's .subckt line are not read")
                current = Subckt(words[1], ports, [], number)
            continue
        if current is None:
            continue
        if keyword == ".ends":
            subckts.append(current)
            current = None
        elif keyword.startswith("."):
            raise OxideError(f"{where}: {words[0]} inside cell {current.name} is not read")
        else:
            current.devices.append(read_device(words, source, number))
    if current is not None:
        raise OxideError(f"{source}:{current.line}: cell {current.name} has no .ends")
    return subckts


def read_netlist(path):
    """The cell subckts of the netlist at PATH. A file without one is an error."""
    file = Path(path)
    if not file.is_file():
        raise OxideError(f"{file}: netlist not found")
    try:
        text = file.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OxideError(f"{file}: netlist unreadable ({error})") from None
    subckts = parse(text, str(file))
    if not subckts:
        raise OxideError(f"{file}: no subckt of a cell in the cell table")
    return subckts


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def fast_corner(path=None):
    """The one corner with process ff."""
    try:
        found = [corner for corner in (corners(path) if path else corners()) if corner.process == "ff"]
    except CellError as error:
        raise OxideError(str(error)) from None
    if len(found) != 1:
        raise OxideError(f"{len(found)} corners with process ff, the check needs exactly one")
    return found[0]


def fixed_voltages(subckt, corner):
    """{net: V} of the supplies and the input ports of SUBCKT at CORNER."""
    cell = CELLS[subckt.name]
    ports = [port.upper() for port in subckt.ports]
    table = [pin.name.upper() for pin in cell.pins] + list(SUPPLIES)
    if len(set(ports)) != len(ports):
        raise OxideError(f"{subckt.name} names a port twice")
    extra, missing = sorted(set(ports) - set(table)), sorted(set(table) - set(ports))
    if extra:
        raise OxideError(f"{subckt.name} has ports {' '.join(extra)}, which the cell table does not hold")
    if missing:
        raise OxideError(f"{subckt.name} lacks ports {' '.join(missing)} of the cell table")

    fixed = {supply: corner.volts(supply) for supply in SUPPLIES}
    for pin in cell.pins:
        if pin.direction not in ("input", "output"):
            raise OxideError(f"{cell.name} pin {pin.name} has direction {pin.direction}")
        if pin.direction == "input":
            if pin.domain not in SUPPLIES:
                raise OxideError(f"{cell.name} input {pin.name} has domain {pin.domain!r}, not one supply")
            fixed[pin.name.upper()] = corner.volts(pin.domain)
    return fixed


def bounds(devices, fixed, thresholds=THRESHOLDS, passes=None):
    """{net: highest V} of every net of DEVICES, FIXED nets held.

    The bounds only rise, so a pass that changes nothing ends the iteration.
    More passes than nets plus one mean a fault of the check itself.
    """
    nets = {net for device in devices for net in device.nets.values()} | set(fixed)
    bound = {net: fixed.get(net, 0.0) for net in nets}
    passes = len(nets) + 1 if passes is None else passes
    for _ in range(passes):
        changed = False
        for device in devices:
            for this, other in directions(CHANNELS[device.kind]):
                net = device.nets[this]
                if net in fixed:
                    continue
                value = bound[device.nets[other]]
                if device.kind == "nmos":
                    if device.model not in thresholds:
                        raise OxideError(f"no threshold for {device.model}")
                    value = min(value, bound[device.nets["g"]] - thresholds[device.model])
                if value > bound[net]:
                    bound[net], changed = value, True
        if not changed:
            return bound
    raise OxideError(f"bounds still rising after {passes} passes")


def directions(pair):
    """Each ordered pair of two channel terminals."""
    return [(first, second) for first in pair for second in pair if first != second]


def findings(devices, bound, limit, file=""):
    """A Finding for each lv device with a terminal pair above LIMIT."""
    found = []
    for device in devices:
        if device.oxide != "lv":
            continue
        pairs = [((first, second), max(bound[device.nets[first]], bound[device.nets[second]]))
                 for first, second in combinations(device.nets, 2)]
        over = sorted((pair for pair in pairs if pair[1] > limit + SLACK), key=lambda pair: -pair[1])
        if over:
            found.append(Finding(file, device, tuple(over), limit))
    return found


# ----------------------------------------------------------------------------
# Threshold measurement
# ----------------------------------------------------------------------------

DEVICE_UM = 10              # W and L, the longest L the kit's models cover
CURRENT   = 100e-9          # criterion, 100 nA x W/L with W = L


def measure_threshold(model, process, temp, folder):
    """Constant-current threshold of nmos MODEL in V, simulated in FOLDER.

    The source current is measured, so that drain junction leakage does not
    count as channel current. The drain sits at the oxide's supply of the
    fast corner.
    """
    if MODELS.get(model, ("",))[0] != "nmos":
        raise OxideError(f"{model} is not an NMOS model")
    oxide = MODELS[model][1]
    corner = fast_corner()
    drain = corner.vddl if oxide == "lv" else corner.vddh
    deck = "\n".join([
        f"* threshold of {model}",
        *spice.models(process),
        f".temp {temp:g}",
        f"vd d 0 {drain:g}",
        "vg g 0 0",
        "vs s 0 0",
        f"X1 d g s 0 {model} w={DEVICE_UM}u l={DEVICE_UM}u",
        ".control",
        "dc vg -0.5 2 0.001",
        f"meas dc threshold when i(vs)={CURRENT:g} rise=1",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    try:
        return spice.figures(spice.run(deck, folder), ["threshold"])["threshold"]
    except spice.SpiceError as error:
        raise OxideError(f"no threshold of {model}: {error}") from None


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

def judge(path, corner):
    """The Result of the netlist at PATH at CORNER."""
    result = Result(str(path), 0, None, [])
    for subckt in read_netlist(path):
        try:
            fixed = fixed_voltages(subckt, corner)
            bound = bounds(subckt.devices, fixed)
        except OxideError as error:
            raise OxideError(f"{path}: {error}") from None
        lv = [device for device in subckt.devices if device.oxide == "lv"]
        result.devices += sum(device.kind in ("nmos", "pmos") for device in subckt.devices)
        for device in lv:
            highest = max(bound[net] for net in device.nets.values())
            result.highest = highest if result.highest is None else max(result.highest, highest)
        result.findings += findings(subckt.devices, bound, corner.vddl, str(path))
    return result


def main(arguments):
    if not arguments or arguments[0].startswith("-"):
        print("usage: python -m idulc.oxide FILE [FILE ...]", file=sys.stderr)
        print("oxide: ERROR")
        return 2
    try:
        corner = fast_corner()
    except OxideError as error:
        print(f"oxide: error: {error}")
        print("oxide: ERROR")
        return 2

    errors, failures = 0, 0
    for path in arguments:
        try:
            result = judge(path, corner)
        except OxideError as error:
            errors += 1
            print(f"oxide: error {error}")
            continue
        for finding in result.findings:
            print(finding)
        highest = "no lv device" if result.highest is None else f"highest lv bound {volts(result.highest)} V"
        verdict = "fail" if result.findings else "pass"
        failures += bool(result.findings)
        print(f"oxide: {verdict} {path} ({result.devices} MOS devices, {highest})")

    if errors:
        print("oxide: ERROR")
        return 2
    print("oxide: FAIL" if failures else "oxide: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
