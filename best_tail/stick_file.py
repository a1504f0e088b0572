import re
from dataclasses import dataclass, field
from pathlib import Path

SITE_UM = 0.48
HEIGHT_UM = 5.04
GRID_UM = 0.005
BIAS_RAILS = {"VRFN": 1.26, "VRFP": 3.78}
SUPPLY = {"VSS": 0.0, "VDD": HEIGHT_UM}
SUPPLY_HEADS = {"VSS": "minus", "VDD": "plus"}
# Every cell shares this NWell edge, so abutted wells never leave a notch
WELL_BOTTOM_UM = 3.24
RAIL_HALF_UM = 0.22
TAP_HALF_UM = 0.15
DEVICE_KINDS = ("nmos", "pmos")
RESISTOR_KINDS = ("rppd",)


class StickError(Exception):
    def __init__(self, path, line, reason):
        self.path, self.line, self.reason = path, line, reason
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {reason}")


# STICK FILE MODEL

@dataclass
class Device:
    name: str
    kind: str
    size: str
    gate: str
    line: int
    w_um: float = 0.0
    l_um: float = 0.0
    ng: int = 0
    plus: str = ""  # resistor heads, top and bottom
    minus: str = ""

    @property
    def resistor(self):
        return self.kind in RESISTOR_KINDS


@dataclass
class Row:
    name: str
    kind: str
    bottom: float
    top: float
    pads: str
    line: int
    tokens: list = field(default_factory=list)
    tokens_line: int = 0


@dataclass
class Strap:
    layer: str
    net: str
    ends: tuple
    y: float
    line: int


@dataclass
class Stick:
    path: Path
    cell: str = ""
    sites: int = 0
    devices: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    bars: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    taps: list = field(default_factory=list)
    fold: int = 1

    def error(self, line, reason):
        raise StickError(self.path, line, reason)


NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
POINT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\.(\d+)$")


def _number(stick, line, text, what):
    try:
        return float(text)
    except ValueError:
        stick.error(line, f"{what} '{text}' is not a number")


def _point(stick, line, text):
    match = POINT.match(text)
    if not match:
        stick.error(line, f"'{text}' is not ROW.COLUMN")
    row = match.group(1)
    if row not in stick.rows:
        stick.error(line, f"unknown row '{row}'")
    return row, int(match.group(2))


def read_stick(path):
    """Reads a stick file, leaving the checks against itself to parse."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(path, 0, f"cannot read: {error.strerror}") from None
    stick = Stick(path)
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, args = words[0], words[1:]
        if keyword == "cell":
            if len(args) not in (1, 3) or (len(args) == 3 and args[1] != "sites"):
                stick.error(number, "expected 'cell NAME' or 'cell NAME sites N'")
            if stick.cell:
                stick.error(number, "second cell line")
            stick.cell = args[0]
            if len(args) == 3:
                if not args[2].isdigit() or int(args[2]) < 1:
                    stick.error(number, f"sites '{args[2]}' is not a whole number of sites")
                stick.sites = int(args[2])
        elif keyword == "device" and len(args) > 1 and args[1] in RESISTOR_KINDS:
            if len(args) != 5 or not args[3].startswith("plus=") or not args[4].startswith("minus="):
                stick.error(number, f"expected 'device NAME {args[1]} SIZE plus=NET minus=NET'")
            name, kind, size, plus, minus = args[0], args[1], args[2], args[3][5:], args[4][6:]
            if name in stick.devices:
                stick.error(number, f"device {name} is declared twice")
            if not all(NAME.match(text) for text in (name, plus, minus)):
                stick.error(number, "device and head net names must be plain names")
            if plus == minus:
                stick.error(number, f"resistor {name} has both heads on {plus}")
            stick.devices[name] = Device(name, kind, size, "", number, plus=plus, minus=minus)
        elif keyword == "device":
            if len(args) != 4 or not args[3].startswith("gate="):
                stick.error(number, "expected 'device NAME nmos|pmos SIZE gate=NET'")
            name, kind, size, gate = args[0], args[1], args[2], args[3][5:]
            if kind not in DEVICE_KINDS:
                stick.error(number, f"device kind '{kind}' is not nmos, pmos or rppd")
            if name in stick.devices:
                stick.error(number, f"device {name} is declared twice")
            if not NAME.match(name) or not NAME.match(gate):
                stick.error(number, "device and gate net names must be plain names")
            stick.devices[name] = Device(name, kind, size, gate, number)
        elif keyword == "row":
            resistor = len(args) > 1 and args[1] in RESISTOR_KINDS
            if resistor and len(args) != 4:
                stick.error(number, f"expected 'row NAME {args[1]} BOTTOM TOP'")
            if not resistor and (len(args) != 5 or args[4] not in ("pads=above", "pads=below")):
                stick.error(number, "expected 'row NAME nmos|pmos BOTTOM TOP pads=above|below'")
            name, kind = args[0], args[1]
            if kind not in DEVICE_KINDS + RESISTOR_KINDS:
                stick.error(number, f"row kind '{kind}' is not nmos, pmos or rppd")
            if name in stick.rows:
                stick.error(number, f"row {name} is declared twice")
            bottom = _number(stick, number, args[2], "row bottom")
            top = _number(stick, number, args[3], "row top")
            if not 0 < bottom < top < HEIGHT_UM:
                stick.error(number, f"row band {bottom} to {top} um is not inside the cell")
            stick.rows[name] = Row(name, kind, bottom, top, "" if resistor else args[4][5:], number)
        elif keyword == "cols":
            if not args or args[0] not in stick.rows:
                stick.error(number, f"cols for an unknown row '{args[0] if args else ''}'")
            row = stick.rows[args[0]]
            if row.tokens:
                stick.error(number, f"second cols line for row {row.name}")
            row.tokens, row.tokens_line = args[1:], number
        elif keyword == "bar":
            if len(args) not in (2, 3) or (len(args) == 3 and not args[2].startswith("tie=")):
                stick.error(number, "expected 'bar ROW NET [tie=COLUMN]'")
            if args[0] not in stick.rows:
                stick.error(number, f"bar on an unknown row '{args[0]}'")
            tie = None
            if len(args) == 3:
                if not args[2][4:].isdigit():
                    stick.error(number, f"tie column '{args[2][4:]}' is not a column number")
                tie = int(args[2][4:])
            if (args[0], args[1]) in stick.bars:
                stick.error(number, f"second bar for {args[1]} on row {args[0]}")
            stick.bars[(args[0], args[1])] = (tie, number)
        elif keyword == "strap":
            if len(args) not in (4, 5) or args[0] not in ("m1", "m2", "m3"):
                stick.error(number, "expected 'strap m1|m2|m3 NET ROW.COL ROW.COL [y=UM]'")
            ends = (_point(stick, number, args[2]), _point(stick, number, args[3]))
            y = None
            if len(args) == 5:
                if not args[4].startswith("y="):
                    stick.error(number, f"'{args[4]}' is not y=UM")
                y = _number(stick, number, args[4][2:], "strap y")
                # The spacing checks read y as written, so it must be the y that is drawn
                if abs(y / GRID_UM - round(y / GRID_UM)) > 1e-6:
                    stick.error(number, f"strap y={y:g} is off the {GRID_UM} um grid")
            stick.straps.append(Strap(args[0], args[1], ends, y, number))
        elif keyword == "pin":
            if len(args) != 2:
                stick.error(number, "expected 'pin NET ROW.COL'")
            if args[0] in stick.pins:
                stick.error(number, f"pin {args[0]} is placed twice")
            stick.pins[args[0]] = (_point(stick, number, args[1]), number)
        elif keyword == "tap":
            if len(args) != 2:
                stick.error(number, "expected 'tap VRFN|VRFP|VDD|VSS ROW.COL'")
            if args[0] not in BIAS_RAILS and args[0] not in SUPPLY:
                stick.error(number, f"tap {args[0]} is not a rail; only VRFN, VRFP, VDD and VSS can be tapped")
            stick.taps.append((args[0], _point(stick, number, args[1]), number))
        else:
            stick.error(number, f"unknown keyword '{keyword}'")
    if not stick.cell:
        stick.error(0, "no cell line")
    return stick
