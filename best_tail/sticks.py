import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from best_tail.rules import read_layers, read_rules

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


def parse(path):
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
    _check(stick)
    return stick


# CONSISTENCY

def _element(stick, row, column):
    tokens = stick.rows[row].tokens
    if column >= len(tokens):
        return "."
    return tokens[column]


def _kind_of(stick, token):
    if token == ".":
        return "gap"
    if token == "tie":
        return "tie"
    if token in stick.devices:
        return "resistor" if stick.devices[token].resistor else "gate"
    return "contact"


def _net_of(stick, row, column):
    token = _element(stick, row, column)
    kind = _kind_of(stick, token)
    if kind == "gate":
        return stick.devices[token].gate
    if kind == "contact":
        return token
    if kind == "tie":
        return next((net for (bar_row, net), (tie, _) in stick.bars.items() if bar_row == row and tie == column), None)
    return None


def _nets_of(stick, row, column):
    token = _element(stick, row, column)
    if _kind_of(stick, token) == "resistor":
        return [stick.devices[token].plus, stick.devices[token].minus]
    net = _net_of(stick, row, column)
    return [net] if net else []


def _head(stick, row, column, net):
    """The head of a resistor column that carries net, else None."""
    token = _element(stick, row, column)
    if _kind_of(stick, token) != "resistor":
        return None
    device = stick.devices[token]
    return "plus" if net == device.plus else "minus" if net == device.minus else None


def _node(stick, row, column, net):
    head = _head(stick, row, column, net)
    return (row, column, head) if head else (row, column)


def _where(stick, row, column):
    nets = _nets_of(stick, row, column)
    if len(nets) == 2:
        return f"{row}.{column}, whose heads are {nets[0]} and {nets[1]}"
    return f"{row}.{column}, which is {nets[0] if nets else 'empty'}"


def _check(stick):
    if stick.devices and not stick.rows:
        stick.error(0, "devices are declared but no row holds them")
    used = {}
    widths = {len(row.tokens) for row in stick.rows.values()}
    if len(widths) > 1:
        row = max(stick.rows.values(), key=lambda r: r.tokens_line)
        stick.error(row.tokens_line, "rows have different numbers of columns")
    for row in stick.rows.values():
        if not row.tokens:
            stick.error(row.line, f"row {row.name} has no cols line")
        kinds = [_kind_of(stick, token) for token in row.tokens]
        for column, (token, kind) in enumerate(zip(row.tokens, kinds)):
            if kind == "contact" and not NAME.match(token):
                stick.error(row.tokens_line, f"column {column}: '{token}' is not a net name")
            if kind in ("gate", "resistor"):
                device = stick.devices[token]
                if device.kind != row.kind:
                    stick.error(row.tokens_line, f"column {column}: {device.kind} device {token} in {row.kind} row {row.name}")
                if used.setdefault(token, row.name) != row.name:
                    stick.error(row.tokens_line, f"device {token} is in rows {used[token]} and {row.name}")
            if row.kind in RESISTOR_KINDS:
                if kind in ("contact", "tie"):
                    stick.error(row.tokens_line, f"column {column}: {row.kind} row {row.name} takes resistor names and '.', not '{token}'")
                if kind == "resistor" and row.tokens.count(token) > 1:
                    stick.error(row.tokens_line, f"resistor {token} is in {row.tokens.count(token)} columns; each segment is its own device")
                if kind == "resistor":
                    for other in stick.rows.values():
                        if other is not row and _element(stick, other.name, column) != ".":
                            stick.error(row.tokens_line, f"column {column}: resistor {token} shares its column with {other.name}.{column}")
                continue
            if kind == "gate":
                left = kinds[column - 1] if column > 0 else "gap"
                right = kinds[column + 1] if column + 1 < len(kinds) else "gap"
                if left != "contact" or right != "contact":
                    stick.error(row.tokens_line, f"column {column}: gate of {token} needs a diffusion contact on each side")
            if kind == "contact" and column + 1 < len(kinds) and kinds[column + 1] == "contact":
                stick.error(row.tokens_line, f"columns {column} and {column + 1}: two contacts with no gate between")
    for name, device in stick.devices.items():
        if name not in used:
            stick.error(device.line, f"device {name} is drawn in no row")
    for (row_name, net), (tie, line) in stick.bars.items():
        gates = [c for c, t in enumerate(stick.rows[row_name].tokens) if _kind_of(stick, t) == "gate" and stick.devices[t].gate == net]
        if not gates:
            stick.error(line, f"bar {net} joins no gate on row {row_name}")
        if tie is not None and _element(stick, row_name, tie) != "tie":
            stick.error(line, f"tie column {tie} of row {row_name} holds no 'tie'")
        if net in BIAS_RAILS and tie is None:
            stick.error(line, f"bar {net} needs a tie column to reach its Metal3 rail")
        _check_bar_reach(stick, row_name, net, tie, line)
    for row in stick.rows.values():
        for column, token in enumerate(row.tokens):
            if token == "tie" and not any(r == row.name and t == column for (r, _), (t, _) in stick.bars.items()):
                stick.error(row.tokens_line, f"column {column}: tie with no bar")
    for strap in stick.straps:
        (row_a, col_a), (row_b, col_b) = strap.ends
        on_resistor = any(stick.rows[row].kind in RESISTOR_KINDS for row in (row_a, row_b))
        if (row_a, col_a) == (row_b, col_b):
            stick.error(strap.line, "strap has both ends on one column")
        if row_a != row_b and col_a != col_b and not on_resistor and strap.layer == "m1":
            stick.error(strap.line, "a Metal1 strap must stay in one column or one row, unless it ends on a resistor head")
        if strap.layer == "m3" and col_a == col_b:
            stick.error(strap.line, "a Metal3 strap runs along a row at y=UM, not in one column")
        for row, column in strap.ends:
            if strap.net not in _nets_of(stick, row, column):
                stick.error(strap.line, f"strap {strap.net} ends on {_where(stick, row, column)}")
        # Two heads on one side of a strip share a height, so that strap may leave y out
        heads = {_head(stick, row, column, strap.net) for row, column in strap.ends}
        if row_a == row_b and strap.y is None and (None in heads or len(heads) > 1):
            stick.error(strap.line, "a strap along a row needs y=UM, unless it joins two heads on one side")
        if row_a != row_b and col_a != col_b and strap.y is None:
            stick.error(strap.line, "a strap between two rows and two columns needs y=UM")
    for net, (row, column), line in stick.taps:
        if net not in _nets_of(stick, row, column):
            stick.error(line, f"tap {net} is placed on {_where(stick, row, column)}")
        if _kind_of(stick, _element(stick, row, column)) == "tie":
            stick.error(line, f"tap {net} on {row}.{column}: a tie column reaches its rail already")
    for net, ((row, column), line) in stick.pins.items():
        if net not in _nets_of(stick, row, column):
            stick.error(line, f"pin {net} is placed on {_where(stick, row, column)}")
        if net in SUPPLY or net in BIAS_RAILS:
            stick.error(line, f"{net} is a rail and takes no pin line")


def _check_bar_reach(stick, row_name, net, tie, line):
    gates = [c for c, t in enumerate(stick.rows[row_name].tokens) if _kind_of(stick, t) == "gate" and stick.devices[t].gate == net]
    reach = gates + ([tie] if tie is not None else [])
    folded = f" after folding by {stick.fold}" if stick.fold > 1 else ""
    for column in range(min(reach), max(reach) + 1):
        token = _element(stick, row_name, column)
        if _kind_of(stick, token) == "gate" and stick.devices[token].gate != net:
            stick.error(line, f"bar {net} crosses the gate of {token} at column {column}{folded}")
        for other in stick.rows.values():
            if other.kind in RESISTOR_KINDS and _element(stick, other.name, column) != ".":
                stick.error(line, f"bar {net} crosses resistor {_element(stick, other.name, column)} at column {column}")


# SIZES AND FOLDING

def _read_toml(path, stick):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        stick.error(0, f"cannot read sizing file {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        stick.error(0, f"garbled sizing file {path}: {error}")


def _size(stick, tables, key, device):
    for path, table in tables:
        entry = table.get(key)
        if isinstance(entry, dict):
            try:
                w, l = float(entry["w_um"]), float(entry["l_um"])
            except (KeyError, TypeError, ValueError):
                stick.error(device.line, f"size {key} in {path} needs numbers w_um and l_um")
            if w <= 0 or l <= 0:
                stick.error(device.line, f"size {key} in {path} is not positive")
            return w, l, path
    stick.error(device.line, f"size {key} of device {device.name} is in no sizing file")


def apply_sizes(stick, unit_path, sizing_path=None, rules=None):
    unit = _read_toml(unit_path, stick)
    sizing = _read_toml(sizing_path, stick) if sizing_path else {}
    drive = sizing.get("drive", 1)
    if not isinstance(drive, int) or drive < 1:
        stick.error(0, f"drive in {sizing_path} is not a whole number of units")
    tables = [(sizing_path, sizing), (unit_path, unit)]
    for device in stick.devices.values():
        w, l, source = _size(stick, tables, device.size, device)
        # Drive widens transistors only, because a wider resistor would change its value
        device.w_um = w * drive if source == unit_path and not device.resistor else w
        device.l_um = l
    # Fold when a finger would not fit its row band
    fold = 1
    for device in stick.devices.values():
        if device.resistor:
            continue
        row = stick.rows[_row_of(stick, device.name)]
        columns = sum(1 for t in row.tokens if t == device.name)
        fold = max(fold, math.ceil(device.w_um / columns / (row.top - row.bottom) - 1e-9))
    stick.fold = fold
    if fold > 1:
        rows = stick.rows.values()
        tie_at_end = all(row.tokens[-1] in ("tie", ".") for row in rows)
        if any("tie" in (row.tokens[:-1] if tie_at_end else row.tokens) for row in rows):
            stick.error(0, f"needs folding by {fold}, but a tie column would land inside the row; narrow the fingers or widen the band")
        if stick.taps:
            stick.error(stick.taps[0][2], f"needs folding by {fold}, but a tap would be copied onto every fold; narrow the fingers or widen the band")
        resistor_rows = [row.name for row in stick.rows.values() if row.kind in RESISTOR_KINDS]
        if resistor_rows:
            stick.error(0, f"needs folding by {fold}, but resistor row {resistor_rows[0]} cannot fold; narrow the fingers or widen the band")
        _fold(stick, fold)
        # A mirrored copy can put another net's gates between a bar's own
        for (row_name, net), (tie, line) in stick.bars.items():
            _check_bar_reach(stick, row_name, net, tie, line)
    if any(device.resistor for device in stick.devices.values()):
        _check_resistors(stick, Geometry(rules or read_rules()))
    geometry = None
    for device in stick.devices.values():
        row = stick.rows[_row_of(stick, device.name)]
        device.ng = sum(1 for t in row.tokens if t == device.name)
        if device.resistor:
            continue
        # A finger off the drawing grid would be snapped, and the drawn W would then differ from the netlist's
        finger = device.w_um / device.ng
        if abs(finger / GRID_UM - round(finger / GRID_UM)) > 1e-6:
            stick.error(device.line, f"device {device.name} has {device.ng} fingers of {finger:.6g} um, off the {GRID_UM} um grid")
        # Contacts sit in the finger's own Activ, so a finger must hold one with its enclosure
        geometry = geometry or Geometry(rules or read_rules())
        least = geometry.cont + 2 * geometry.cont_in_active
        if finger < least - 1e-9:
            stick.error(device.line, f"device {device.name} has {device.ng} fingers of {finger:.6g} um, narrower than the {least:.6g} um that a contact and its Activ enclosure need")
    _check_connected(stick)
    return stick


def _check_resistors(stick, geometry):
    low, high = geometry.resistor_band()
    for device in stick.devices.values():
        if not device.resistor:
            continue
        if device.w_um < geometry.res_min_width - 1e-9:
            stick.error(device.line, f"resistor {device.name} is {device.w_um} um wide, under the {geometry.res_min_width} um of Rppd_a")
        if device.l_um < geometry.res_min_length - 1e-9:
            stick.error(device.line, f"resistor {device.name} is {device.l_um} um long, under the {geometry.res_min_length} um of Rppd_e")
    for row in stick.rows.values():
        if row.kind not in RESISTOR_KINDS:
            continue
        if row.bottom < low - 1e-9 or row.top > high + 1e-9:
            stick.error(row.line, f"{row.kind} row band {row.bottom:g} to {row.top:g} um must lie within {round(low, 4):g} to {round(high, 4):g} um, clear of the taps and rails")
        for start, end in _strips(row.tokens):
            lengths = {round(stick.devices[t].l_um, 6) for t in row.tokens[start:end + 1]}
            if len(lengths) > 1:
                stick.error(row.tokens_line, f"strip at columns {start} to {end} mixes segment lengths {sorted(lengths)}")
        for token in row.tokens:
            if token == ".":
                continue
            device = stick.devices[token]
            need = device.l_um + 2 * geometry.head_length
            if need > row.top - row.bottom + 1e-9:
                stick.error(row.line, f"segment {token} needs {round(need, 4):g} um for its body and heads, row {row.name} is {round(row.top - row.bottom, 4):g} um")


def _row_of(stick, device):
    for row in stick.rows.values():
        if device in row.tokens:
            return row.name
    return None


def _fold(stick, fold):
    """Repeats every row, mirrored on each odd copy, sharing the end column. A tie column at the end stays there, once."""
    rows = stick.rows.values()
    width = len(next(iter(rows)).tokens)
    tie = width - 1 if any(row.tokens[-1] == "tie" for row in rows) else None
    span = width - 1 if tie is not None else width

    def image(copy, column):
        if column == tie:
            return fold * (span - 1) + 1
        return copy * (span - 1) + (column if copy % 2 == 0 else span - 1 - column)

    source = {image(copy, column): column for copy in range(fold) for column in range(width)}
    for row in rows:
        row.tokens = [row.tokens[source[c]] for c in sorted(source)]
    stick.bars = {key: ((image(0, column) if column is not None else None), line) for key, (column, line) in stick.bars.items()}

    # Each copy keeps every strap, and one in the shared column is drawn once
    straps, seen = [], set()
    for strap in stick.straps:
        (row_a, col_a), (row_b, col_b) = strap.ends
        for copy in range(fold):
            ends = ((row_a, image(copy, col_a)), (row_b, image(copy, col_b)))
            if (strap.layer, strap.net, ends, strap.y) not in seen:
                seen.add((strap.layer, strap.net, ends, strap.y))
                straps.append(Strap(strap.layer, strap.net, ends, strap.y, strap.line))
    stick.straps = straps
    stick.pins = {net: ((row, image(0, column)), line) for net, ((row, column), line) in stick.pins.items()}


def _check_connected(stick):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    nets = {}
    for row in stick.rows.values():
        for column, token in enumerate(row.tokens):
            kind = _kind_of(stick, token)
            for net in _nets_of(stick, row.name, column):
                node = _node(stick, row.name, column, net)
                find(node)
                nets.setdefault(net, []).append(node)
                if net in SUPPLY and kind == "contact":
                    join(node, ("rail", net))
                # A head runs to a rail only on its own side of the segment
                if kind == "resistor" and node[2] == SUPPLY_HEADS.get(net):
                    join(node, ("rail", net))
    # A rail net is whole only when every piece reaches its rail
    for net in nets:
        if net in SUPPLY or net in BIAS_RAILS:
            nets[net].append(("rail", net))
    for (row_name, net), (tie, _) in stick.bars.items():
        gates = [(row_name, c) for c, t in enumerate(stick.rows[row_name].tokens) if _net_of(stick, row_name, c) == net and _kind_of(stick, t) == "gate"]
        for node in gates[1:]:
            join(node, gates[0])
        if tie is not None:
            join((row_name, tie), gates[0])
        if tie is not None and net in BIAS_RAILS:
            join(gates[0], ("rail", net))
    for net, (row, column), _ in stick.taps:
        join(_node(stick, row, column, net), ("rail", net))
    for strap in stick.straps:
        join(*(_node(stick, row, column, strap.net) for row, column in strap.ends))
    for net, nodes in nets.items():
        groups = {find(node) for node in nodes}
        if len(groups) > 1:
            where = ", ".join("rail" if node[0] == "rail" else ".".join(str(part) for part in node[:2]) + (f" {node[2]}" if len(node) > 2 else "")
                              for node in sorted(nodes, key=lambda node: (node[0] == "rail", node)))
            folded = f" after folding by {stick.fold}" if stick.fold > 1 else ""
            stick.error(0, f"net {net} is in {len(groups)} pieces{folded} ({where}); add a strap or a bar")


def load(root, cell):
    root = Path(root)
    stick = parse(root / "cells" / cell / f"{cell}.stick")
    if stick.cell != cell:
        stick.error(0, f"cell line names {stick.cell}, file is for {cell}")
    sizing = root / "cells" / cell / "sizing.toml"
    return apply_sizes(stick, root / "cells" / "unit.toml", sizing if sizing.exists() else None)


# GEOMETRY

def _snap(value):
    return round(value / GRID_UM) * GRID_UM


def _snap_up(value):
    return math.ceil(value / GRID_UM - 1e-6) * GRID_UM


def _snap_down(value):
    return math.floor(value / GRID_UM + 1e-6) * GRID_UM


class Geometry:
    """Derived widths, all from the kit's rule table."""

    def __init__(self, rules):
        r = rules
        self.cont = r["Cnt_a"]
        self.cont_space = r["Cnt_b"]
        self.cont_in_active = r["Cnt_c"]
        self.poly_over_cont = r["Cnt_d"]
        self.cont_poly_to_active = r["Cnt_e"]
        self.cont_to_gate = r["Cnt_f"]
        self.active_space = r["Act_b"]
        self.poly_space = r["Gat_b"]
        self.poly_endcap = r["Gat_c"]
        self.poly_to_active = r["Gat_d"]
        self.m1_width = r["M1_a"]
        self.m1_space = r["M1_b"]
        self.m1_endcap = r["M1_c1"]
        self.m1_area = r["M1_d"]
        self.via = r["V1_a"]
        self.via_m1 = r["V1_c"]
        self.via_m1_endcap = r["V1_c1"]
        self.m2_width = r["Mn_a"]
        self.m2_space = r["Mn_b"]
        self.m2_over_via = r["Mn_c"]
        self.m2_area = r["Mn_d"]
        self.via2_m2_endcap = r["Vn_c1"]
        self.psd_over_pactive = r["pSD_c"]
        self.psd_over_tie = r["pSD_c1"]
        self.psd_over_pgate = r["pSD_i"]
        self.psd_to_ngate = r["pSD_j"]
        self.psd_to_ntie = r["pSD_d1"]
        self.psd_area = r["pSD_k"]
        self.well_over_tie = r["NW_e"]
        self.well_width = r["NW_a"]
        self.well_over_pactive = r["NW_c"]
        self.psd_space = r["pSD_b"]
        self.psd_to_nactive = r["pSD_d"]
        self.sal_space = r["Sal_b"]
        self.sal_over_poly = r["Sal_c"]
        self.sal_to_other = r["Sal_d"]
        self.ext_space = r["EXTB_b"]
        self.ext_to_psd = r["EXTB_c"]
        self.res_min_width = r["Rppd_a"]
        self.res_psd_over_poly = r["Rppd_b"]
        self.res_cont_to_sal = r["Rppd_c"]
        self.res_ext_over_poly = r["Rppd_d"]
        self.res_min_length = r["Rppd_e"]
        self.pad = self.cont + 2 * self.poly_over_cont
        self.via_pad_w = self.via + 2 * self.via_m1
        self.via_pad_h = self.via + 2 * self.via_m1_endcap
        self.m2_line = max(self.m2_width, self.via + 2 * self.m2_over_via)
        # pSD and EXTBlock share one outline around a segment, SalBlock reaches a little wider
        self.res_implant = max(self.res_psd_over_poly, self.res_ext_over_poly)
        self.res_margin = max(self.res_implant, self.sal_over_poly)
        self.head_length = self.res_cont_to_sal + self.cont + self.poly_over_cont
        # Over resistors the NWell keeps only what the VDD tap needs, so each body sits in the substrate
        self.notch_top = HEIGHT_UM - TAP_HALF_UM - self.well_over_tie

    def contact_to_gate(self, length):
        return max(self.cont / 2 + self.cont_to_gate + length / 2, self.cont / 2 + self.m1_space + self.cont / 2)

    def contact_to_contact(self):
        return self.cont + 2 * self.cont_in_active + self.active_space

    def contact_to_tie(self):
        return max(self.cont / 2 + self.cont_in_active + self.poly_to_active + self.pad / 2,
                   self.cont / 2 + self.m1_space + self.via_pad_w / 2,
                   self.m2_line + self.m2_space)

    def edge_to_contact(self, kind):
        active = self.cont / 2 + self.cont_in_active
        return active + (self.psd_over_pactive if kind == "pmos" else self.active_space / 2)

    def edge_to_tie(self):
        return max(self.pad / 2 + self.poly_space / 2, self.via_pad_w / 2 + self.m1_space / 2, self.m2_line / 2 + self.m2_space / 2)

    # RESISTOR SEGMENTS

    def resistor_band(self):
        """Lowest and highest head ends that keep a segment clear of taps, rails and NWell."""
        low = TAP_HALF_UM + self.psd_over_tie + self.ext_to_psd + self.res_implant
        high = min(HEIGHT_UM - TAP_HALF_UM - self.psd_to_ntie - self.res_implant,
                   HEIGHT_UM - RAIL_HALF_UM - self.m1_space - self.m1_endcap + self.poly_over_cont,
                   self.notch_top + self.head_length)
        return _snap_up(low), _snap_down(high)

    def head_contacts(self, width):
        room = width - 2 * self.poly_over_cont
        return max(1, int((room + self.cont_space + 1e-9) // (self.cont + self.cont_space)))

    def head_m1_half(self, width):
        count = self.head_contacts(width)
        return (count * self.cont + (count - 1) * self.cont_space) / 2 + self.m1_endcap

    def resistor_pitch(self, left, right):
        """Centre to centre of two segments side by side in one strip."""
        return max((left + right) / 2 + self.poly_space, self.head_m1_half(left) + self.head_m1_half(right) + self.m1_space)

    def resistor_gap(self, left, right):
        """Centre to centre of two segments in separate strips."""
        return (left + right) / 2 + 2 * self.res_margin + max(self.sal_space, self.ext_space, self.psd_space)

    def edge_to_resistor(self, width):
        # A neighbour's pSD may touch the shared edge, and the NWell left beside the notch must keep NW_a
        return max(width / 2 + self.res_implant + self.ext_to_psd,
                   width / 2 + self.sal_over_poly + self.sal_space / 2,
                   width / 2 + self.res_margin + self.well_width - self.well_over_tie)

    def resistor_clearance(self, kind, row_kind, width):
        """Centre of a contact or tie in a transistor row to the centre of a segment beside it."""
        outline = width / 2 + self.res_margin
        head = self.head_m1_half(width)
        if kind == "tie":
            return max(self.pad / 2 + self.sal_to_other + width / 2 + self.sal_over_poly,
                       self.pad / 2 + self.poly_space + width / 2,
                       self.via_pad_w / 2 + self.m1_space + head)
        active = self.cont / 2 + self.cont_in_active
        steps = [active + self.sal_to_other + width / 2 + self.sal_over_poly,
                 self.m1_width / 2 + self.m1_space + head]
        if row_kind == "pmos":
            psd = active + self.psd_over_pactive
            steps += [psd + max(self.ext_to_psd, self.psd_space) + width / 2 + self.res_implant,
                      active + self.well_over_pactive + outline]
        else:
            steps.append(active + self.psd_to_nactive + width / 2 + self.res_implant)
        return max(steps)


def _previous(tokens, column):
    return next((c for c in range(column - 1, -1, -1) if tokens[c] != "."), None)


def _resistor_least(stick, geometry, row, column, x):
    device = stick.devices[row.tokens[column]]
    previous = _previous(row.tokens, column)
    if previous is None:
        least = geometry.edge_to_resistor(device.w_um)
    else:
        before = stick.devices[row.tokens[previous]].w_um
        step = geometry.resistor_pitch(before, device.w_um) if previous == column - 1 else geometry.resistor_gap(before, device.w_um)
        least = x[previous] + step
    # A resistor band spans most of the cell, so every other row's nearest element counts
    for other in stick.rows.values():
        nearest = _previous(other.tokens, column) if other is not row else None
        if nearest is None:
            continue
        token = other.tokens[nearest]
        if _kind_of(stick, token) == "resistor":
            step = geometry.resistor_gap(stick.devices[token].w_um, device.w_um)
        else:
            step = geometry.resistor_clearance(_kind_of(stick, token), other.kind, device.w_um)
        least = max(least, x[nearest] + step)
    return least


def column_positions(stick, geometry):
    """Places columns left to right at the least pitch every row allows, pins on site centres."""
    width = len(next(iter(stick.rows.values())).tokens) if stick.rows else 0
    pinned = {column for (_, column), _ in stick.pins.values()}
    resistor_rows = [row for row in stick.rows.values() if row.kind in RESISTOR_KINDS]
    x = []
    for column in range(width):
        least = 0.0
        for row in stick.rows.values():
            token = row.tokens[column]
            kind = _kind_of(stick, token)
            if kind == "gap":
                continue
            if kind == "resistor":
                least = max(least, _resistor_least(stick, geometry, row, column, x))
                continue
            for other in resistor_rows:
                nearest = _previous(other.tokens, column)
                if nearest is not None:
                    width_um = stick.devices[other.tokens[nearest]].w_um
                    least = max(least, x[nearest] + geometry.resistor_clearance(kind, row.kind, width_um))
            previous = _previous(row.tokens, column)
            if previous is None:
                edge = geometry.edge_to_tie() if kind == "tie" else geometry.edge_to_contact(row.kind)
                least = max(least, edge)
                continue
            before = row.tokens[previous]
            before_kind = _kind_of(stick, before)
            if kind == "gate":
                step = geometry.contact_to_gate(stick.devices[token].l_um)
            elif before_kind == "gate":
                step = geometry.contact_to_gate(stick.devices[before].l_um)
            elif kind == "tie" or before_kind == "tie":
                step = geometry.contact_to_tie()
            else:
                step = geometry.contact_to_contact()
            least = max(least, x[previous] + step)
        # Columns never step back, so a column that one row skips still sits between its neighbours
        position = _snap_up(max(least, x[-1] if x else 0.0))
        if column in pinned:
            position = _snap_up(math.ceil((position - SITE_UM / 2) / SITE_UM - 1e-6) * SITE_UM + SITE_UM / 2)
        x.append(position)
    right = 0.0
    for row in stick.rows.values():
        last = next((c for c in range(width - 1, -1, -1) if row.tokens[c] != "."), None)
        if last is None:
            continue
        kind = _kind_of(stick, row.tokens[last])
        if kind == "resistor":
            edge = geometry.edge_to_resistor(stick.devices[row.tokens[last]].w_um)
        else:
            edge = geometry.edge_to_tie() if kind == "tie" else geometry.edge_to_contact(row.kind)
        right = max(right, x[last] + edge)
    sites = max(stick.sites, math.ceil(right / SITE_UM - 1e-6), 1)
    return x, sites


class Drawing:
    """Shapes in um on named kit layers, written out through klayout.db."""

    def __init__(self, layers):
        self.layers = layers
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        self.boxes.append(((layer, purpose), _snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, _snap(x), _snap(y)))

    def write(self, cell_name, path):
        import klayout.db as db

        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        index = {}
        for (layer, purpose), x0, y0, x1, y1 in self.boxes:
            key = (layer, purpose)
            if key not in index:
                number, datatype = self.layers(layer, purpose)
                index[key] = layout.layer(number, datatype)
            cell.shapes(index[key]).insert(db.DBox(x0, y0, x1, y1))
        for layer in list(index.values()):
            region = db.Region(cell.shapes(layer))
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(region.merged())
        for layer, text, x, y in self.labels:
            for purpose in ("pin", "text"):
                number, datatype = self.layers(layer, purpose)
                target = layout.layer(number, datatype)
                cell.shapes(target).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        layout.write(str(path))


def _contacts_along(geometry, low, high):
    """Contact centres spread over a diffusion or poly span."""
    room = high - low - 2 * geometry.cont_in_active
    count = max(1, int((room + geometry.cont_space + 1e-9) // (geometry.cont + geometry.cont_space)))
    pitch = geometry.cont + geometry.cont_space
    # Snap once and step by the pitch, so rounding never eats into Cnt_b
    first = _snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [_snap(first + index * _snap(pitch)) for index in range(count)]


def draw(stick, rules=None, layers=None):
    rules = rules or read_rules()
    layers = layers or read_layers()
    g = Geometry(rules)
    d = Drawing(layers)
    x, sites = column_positions(stick, g)
    width = sites * SITE_UM
    half = g.cont / 2

    # TEMPLATE
    rail = RAIL_HALF_UM
    d.box("Metal1", 0, -rail, width, rail)
    d.box("Metal1", 0, HEIGHT_UM - rail, width, HEIGHT_UM + rail)
    for net, y in SUPPLY.items():
        d.box("Metal1", 0, y - rail, width, y + rail, "pin")
        d.label("Metal1", net, width / 2, y)
    for net, y in BIAS_RAILS.items():
        d.box("Metal3", 0, y - 0.15, width, y + 0.15)
        d.box("Metal3", 0, y - 0.15, width, y + 0.15, "pin")
        d.label("Metal3", net, width / 2, y)
    tie_half = TAP_HALF_UM
    taps = [SITE_UM / 2 + SITE_UM * k for k in range(sites)]
    for y in SUPPLY.values():
        d.box("Activ", 0, y - tie_half, width, y + tie_half)
        for cx in taps:
            d.box("Cont", cx - half, y - half, cx + half, y + half)
    # A lone narrow cell has too little pSD for its least area, so the tap's pSD grows sideways, where
    # the nearest NFET gate of any neighbour is always farther than pSD_j
    psd_half = tie_half + g.psd_over_tie
    psd_side = max(g.psd_over_tie, _snap_up((g.psd_area / (2 * psd_half) - width) / 2))
    d.box("pSD", -psd_side, -psd_half, width + psd_side, psd_half)
    well_top = HEIGHT_UM + tie_half + g.well_over_tie
    well_bottom = WELL_BOTTOM_UM
    well_left, well_right = -g.well_over_tie, width + g.well_over_tie
    d.box("NWell", well_left, g.notch_top, well_right, well_top)
    edges = [well_left]
    for left, right in _notches(stick, g, x):
        edges += [left, right]
    edges.append(well_right)
    for left, right in zip(edges[::2], edges[1::2]):
        d.box("NWell", left, well_bottom, right, g.notch_top)
    d.box("prBoundary", 0, 0, width, HEIGHT_UM, "boundary")

    # ROWS
    active_of = {}
    psd_boxes = {}
    for row in stick.rows.values():
        if row.kind in RESISTOR_KINDS:
            continue
        for start, end in _strips(row.tokens):
            widths = {round(stick.devices[t].w_um / stick.devices[t].ng, 6) for t in row.tokens[start:end + 1] if t in stick.devices}
            if len(widths) > 1:
                stick.error(row.tokens_line, f"strip at columns {start} to {end} mixes finger widths {sorted(widths)}")
            finger = widths.pop() if widths else (row.top - row.bottom)
            if row.pads == "above":
                low, high = _snap(row.top - finger), row.top
            else:
                low, high = row.bottom, _snap(row.bottom + finger)
            active_of[(row.name, start, end)] = (low, high)
            d.box("Activ", x[start] - half - g.cont_in_active, low, x[end] + half + g.cont_in_active, high)
            if row.kind == "pmos":
                box = (x[start] - half - g.cont_in_active - g.psd_over_pactive, max(low - g.psd_over_pgate, well_bottom),
                       x[end] + half + g.cont_in_active + g.psd_over_pactive, HEIGHT_UM - tie_half - g.psd_to_ntie)
                d.box("pSD", *box)
                psd_boxes.setdefault(row.name, []).append(box)
    # Neighbouring pSD closer than pSD_b is joined, so no notch is left between two strips
    for boxes in psd_boxes.values():
        for left, right in zip(boxes, boxes[1:]):
            if right[0] - left[2] < g.psd_space:
                d.box("pSD", left[2], max(left[1], right[1]), right[0], min(left[3], right[3]))
    # A neighbour's pSD may reach the shared edge, so pSD that stops nearer the edge than pSD_b runs to it
    for boxes in psd_boxes.values():
        first, last = boxes[0], boxes[-1]
        if 0 < first[0] < g.psd_space:
            d.box("pSD", 0, first[1], first[0], first[3])
        if 0 < width - last[2] < g.psd_space:
            d.box("pSD", last[2], last[1], width, last[3])
    m1 = {}
    for row in stick.rows.values():
        if row.kind in RESISTOR_KINDS:
            _draw_resistors(stick, d, g, row, x, m1)
            continue
        for start, end in _strips(row.tokens):
            low, high = active_of[(row.name, start, end)]
            for column in range(start, end + 1):
                token = row.tokens[column]
                if token in stick.devices:
                    _draw_gate(stick, d, g, row, column, x[column], stick.devices[token], low, high, m1)
                else:
                    _draw_contact(d, g, row, column, x[column], token, low, high, m1)
    for (row_name, net), (tie, _) in stick.bars.items():
        _draw_bar(stick, d, g, stick.rows[row_name], net, tie, x, active_of, m1)
    for strap in stick.straps:
        _draw_strap(stick, d, g, strap, x, m1)
    for net, (row, column), line in stick.taps:
        _draw_tap(stick, d, g, net, row, column, x, m1, line)
    for net, ((row, column), _) in stick.pins.items():
        x0, y0, x1, y1 = m1[_node(stick, row, column, net)]
        d.box("Metal1", x0, y0, x1, y1, "pin")
        d.label("Metal1", net, (x0 + x1) / 2, (y0 + y1) / 2)
    return d, sites


def _strips(tokens):
    strips, start = [], None
    for column, token in enumerate(tokens + ["."]):
        if token not in (".", "tie") and start is None:
            start = column
        elif token in (".", "tie") and start is not None:
            strips.append((start, column - 1))
            start = None
    return strips


def _m1_column(d, g, cx, low, high, m1, key):
    """A Metal1 column of least width, stretched to the least area."""
    length = max(high - low, _snap_up(g.m1_area / g.m1_width))
    middle = (low + high) / 2
    box = (cx - g.m1_width / 2, _snap(middle - length / 2), cx + g.m1_width / 2, _snap(middle + length / 2))
    m1[key] = box
    d.box("Metal1", *box)


def _draw_contact(d, g, row, column, cx, net, low, high, m1):
    half = g.cont / 2
    centres = _contacts_along(g, low, high)
    for cy in centres:
        d.box("Cont", cx - half, cy - half, cx + half, cy + half)
    bottom, top = centres[0] - half - g.m1_endcap, centres[-1] + half + g.m1_endcap
    if net in SUPPLY:
        rail = SUPPLY[net]
        bottom, top = min(bottom, rail), max(top, rail)
    _m1_column(d, g, cx, bottom, top, m1, (row.name, column))


def _pad_centre(g, row, low, high):
    if row.pads == "above":
        return high + g.cont_poly_to_active + g.cont / 2
    return low - g.cont_poly_to_active - g.cont / 2


def _draw_gate(stick, d, g, row, column, cx, device, low, high, m1):
    half = device.l_um / 2
    d.box("GatPoly", cx - half, low - g.poly_endcap, cx + half, high + g.poly_endcap)
    bar = stick.bars.get((row.name, device.gate))
    if bar is not None:
        cy = _pad_centre(g, row, low, high)
        reach = cy + g.pad / 2 if row.pads == "above" else cy - g.pad / 2
        d.box("GatPoly", cx - half, high if row.pads == "above" else low, cx + half, reach)
        if bar[0] is not None or column != _bar_pad(stick, row, device.gate):
            return
    cy = _pad_centre(g, row, low, high)
    p = g.pad / 2
    d.box("GatPoly", cx - max(p, half), cy - p, cx + max(p, half), cy + p)
    c = g.cont / 2
    d.box("Cont", cx - c, cy - c, cx + c, cy + c)
    # The pad's Metal1 runs back over the gate, so the channel stays free for bars
    length = _snap_up(g.m1_area / g.m1_width)
    if row.pads == "above":
        top = cy + c + g.m1_endcap
        _m1_column(d, g, cx, top - length, top, m1, (row.name, column))
    else:
        bottom = cy - c - g.m1_endcap
        _m1_column(d, g, cx, bottom, bottom + length, m1, (row.name, column))


def _bar_pad(stick, row, net):
    """The gate column that carries a tie-less bar's contact: its pin's, else the first."""
    columns = [c for c, t in enumerate(row.tokens) if t in stick.devices and stick.devices[t].gate == net]
    pin = stick.pins.get(net)
    if pin and pin[0][0] == row.name and pin[0][1] in columns:
        return pin[0][1]
    return columns[0]


def _draw_bar(stick, d, g, row, net, tie, x, active_of, m1):
    columns = [c for c, t in enumerate(row.tokens) if t in stick.devices and stick.devices[t].gate == net]
    strip = next(key for key in active_of if key[0] == row.name and key[1] <= columns[0] <= key[2])
    low, high = active_of[strip]
    cy = _pad_centre(g, row, low, high)
    p = g.pad / 2
    lengths = [stick.devices[row.tokens[c]].l_um for c in columns]
    left = min(x[c] - l / 2 for c, l in zip(columns, lengths))
    right = max(x[c] + l / 2 for c, l in zip(columns, lengths))
    if tie is not None:
        left, right = min(left, x[tie] - p), max(right, x[tie] + p)
    d.box("GatPoly", left, cy - p, right, cy + p)
    if tie is None:
        return
    tx = x[tie]
    c = g.cont / 2
    d.box("Cont", tx - c, cy - c, tx + c, cy + c)
    v = g.via / 2
    pad_h = max(g.via_pad_h, _snap_up(g.m1_area / g.via_pad_w))
    m1_box = (tx - g.via_pad_w / 2, cy - pad_h / 2, tx + g.via_pad_w / 2, cy + pad_h / 2)
    d.box("Metal1", *m1_box)
    m1[(row.name, tie)] = m1_box
    rail = BIAS_RAILS[net] if net in BIAS_RAILS else None
    if rail is None:
        return
    d.box("Via1", tx - v, cy - v, tx + v, cy + v)
    _riser(d, g, tx, cy, rail)


def _riser(d, g, cx, cy, rail):
    """Metal2 from a Via1 at cy to Via2 on the Metal3 rail, stretched to the least Metal2 area."""
    v = g.via / 2
    reach = v + g.via2_m2_endcap
    bottom, top = min(cy, rail) - reach, max(cy, rail) + reach
    least = _snap_up(g.m2_area / g.m2_line)
    if top - bottom < least:
        middle = (top + bottom) / 2
        bottom, top = middle - least / 2, middle + least / 2
    d.box("Metal2", cx - g.m2_line / 2, bottom, cx + g.m2_line / 2, top)
    d.box("Via2", cx - v, rail - v, cx + v, rail + v)


def _draw_strap(stick, d, g, strap, x, m1):
    (row_a, col_a), (row_b, col_b) = strap.ends
    box_a, box_b = m1[_node(stick, row_a, col_a, strap.net)], m1[_node(stick, row_b, col_b, strap.net)]
    y = strap.y
    if y is None and row_a == row_b:
        y = (box_a[1] + box_a[3]) / 2
        if abs((box_b[1] + box_b[3]) / 2 - y) > GRID_UM / 2:
            stick.error(strap.line, f"strap {strap.net} joins heads at different heights; give y=UM")
    for row, column in strap.ends:
        if _head(stick, row, column, strap.net):
            _check_head_run(stick, g, strap, y, row, column, m1)
    if col_a == col_b:
        cx = x[col_a]
        centre_a, centre_b = (box_a[1] + box_a[3]) / 2, (box_b[1] + box_b[3]) / 2
        low, high = min(centre_a, centre_b), max(centre_a, centre_b)
        if strap.layer == "m1":
            d.box("Metal1", cx - g.m1_width / 2, low, cx + g.m1_width / 2, high)
        else:
            _via_stack(d, g, cx, centre_a)
            _via_stack(d, g, cx, centre_b)
            reach = g.via / 2 + g.via_m1_endcap
            d.box("Metal2", cx - g.m2_line / 2, low - reach, cx + g.m2_line / 2, high + reach)
        return
    left, right = min(x[col_a], x[col_b]), max(x[col_a], x[col_b])
    if strap.layer == "m1":
        run = (left - g.m1_width / 2, y - g.m1_width / 2, right + g.m1_width / 2, y + g.m1_width / 2)
        _check_run_past_heads(stick, g, strap, run, m1)
        d.box("Metal1", *run)
        for column, box in ((col_a, box_a), (col_b, box_b)):
            centre = (box[1] + box[3]) / 2
            d.box("Metal1", x[column] - g.m1_width / 2, min(y, centre), x[column] + g.m1_width / 2, max(y, centre))
    else:
        for row, column, box in ((row_a, col_a, box_a), (row_b, col_b, box_b)):
            _via_stack(d, g, x[column], y)
            # An end whose own Metal1 does not reach y gets a Metal1 run up or down to it
            inside = box[1] <= y - g.via / 2 and y + g.via / 2 <= box[3]
            if _head(stick, row, column, strap.net) or not inside:
                centre = (box[1] + box[3]) / 2
                d.box("Metal1", x[column] - g.m1_width / 2, min(y, centre), x[column] + g.m1_width / 2, max(y, centre))
            if strap.layer == "m3":
                _via2_stack(d, g, x[column], y)
        reach = g.via / 2 + g.via_m1_endcap
        layer = "Metal2" if strap.layer == "m2" else "Metal3"
        d.box(layer, left - reach, y - g.m2_line / 2, right + reach, y + g.m2_line / 2)


def _check_head_run(stick, g, strap, y, row, column, m1):
    """Refuses a strap whose Metal1 run from one head would reach the segment's other head."""
    device = stick.devices[_element(stick, row, column)]
    head = _head(stick, row, column, strap.net)
    other = m1[(row, column, "minus" if head == "plus" else "plus")]
    own = m1[(row, column, head)]
    centre = (own[1] + own[3]) / 2
    low, high = min(y, centre) - g.m1_width / 2, max(y, centre) + g.m1_width / 2
    # Exactly at the spacing is legal; the tolerance keeps rounding of the 5 nm grid from refusing it
    if low < other[3] + g.m1_space - 1e-9 and high > other[1] - g.m1_space + 1e-9:
        stick.error(strap.line, f"strap {strap.net} at y={y:g} runs from the {head} head of {device.name} into its other head")


def _check_run_past_heads(stick, g, strap, run, m1):
    """Refuses a Metal1 run that would touch a resistor head of another net."""
    for key, box in m1.items():
        if len(key) != 3:
            continue
        row, column, head = key
        device = stick.devices[_element(stick, row, column)]
        net = device.plus if head == "plus" else device.minus
        if net == strap.net:
            continue
        apart = max(box[0] - run[2], run[0] - box[2], box[1] - run[3], run[1] - box[3])
        if apart < g.m1_space - 1e-9:
            stick.error(strap.line, f"strap {strap.net} at y={strap.y if strap.y is not None else (run[1] + run[3]) / 2:g} passes the {head} head of {device.name}, which is {net}")


def _notches(stick, g, x):
    """NWell gaps over resistor strips, merged where the NWell between would be under NW_a."""
    spans = []
    for row in stick.rows.values():
        if row.kind not in RESISTOR_KINDS:
            continue
        for start, end in _strips(row.tokens):
            left = x[start] - stick.devices[row.tokens[start]].w_um / 2 - g.res_margin
            right = x[end] + stick.devices[row.tokens[end]].w_um / 2 + g.res_margin
            spans.append((left, right))
    merged = []
    for left, right in sorted(spans):
        if merged and left - merged[-1][1] < g.well_width:
            merged[-1] = (merged[-1][0], max(merged[-1][1], right))
        else:
            merged.append((left, right))
    return merged


def _segment_span(g, row, length):
    """Body of a segment, centred in its band."""
    low = _snap((row.bottom + row.top) / 2 - length / 2)
    return low, _snap(low + length)


def _draw_resistors(stick, d, g, row, x, m1):
    for start, end in _strips(row.tokens):
        devices = [stick.devices[token] for token in row.tokens[start:end + 1]]
        body_low, body_high = _segment_span(g, row, devices[0].l_um)
        poly_low, poly_high = body_low - g.head_length, body_high + g.head_length
        left = x[start] - devices[0].w_um / 2
        right = x[end] + devices[-1].w_um / 2

        # One SalBlock, pSD and EXTBlock over the strip, so pinned columns leave no slots
        d.box("SalBlock", left - g.sal_over_poly, body_low, right + g.sal_over_poly, body_high)
        for layer in ("pSD", "EXTBlock"):
            d.box(layer, left - g.res_implant, poly_low - g.res_implant, right + g.res_implant, poly_high + g.res_implant)

        for column, device in zip(range(start, end + 1), devices):
            cx, half = x[column], device.w_um / 2
            d.box("PolyRes", cx - half, body_low, cx + half, body_high)
            d.box("GatPoly", cx - half, poly_low, cx + half, body_low)
            d.box("GatPoly", cx - half, body_high, cx + half, poly_high)
            # Rppd_c fixes the contact to SalBlock distance exactly, not only as a least value
            bottom = body_low - g.res_cont_to_sal - g.cont / 2
            top = body_high + g.res_cont_to_sal + g.cont / 2
            _draw_head(d, g, row, column, cx, device, "minus", bottom, +1, m1)
            _draw_head(d, g, row, column, cx, device, "plus", top, -1, m1)


def _draw_head(d, g, row, column, cx, device, head, cy, inward, m1):
    net = device.plus if head == "plus" else device.minus
    c = g.cont / 2
    count = g.head_contacts(device.w_um)
    pitch = _snap(g.cont + g.cont_space)
    first = _snap(cx - (count - 1) * pitch / 2)
    for index in range(count):
        centre = first + index * pitch
        d.box("Cont", centre - c, cy - c, centre + c, cy + c)
    half = g.head_m1_half(device.w_um)
    outer = cy - inward * (c + g.m1_endcap)
    # Short heads are stretched toward the body to reach the least Metal1 area
    length = max(g.cont + 2 * g.m1_endcap, _snap_up(g.m1_area / (2 * half)))
    inner = outer + inward * length
    box = (cx - half, min(outer, inner), cx + half, max(outer, inner))
    d.box("Metal1", *box)
    m1[(row.name, column, head)] = box
    if SUPPLY_HEADS.get(net) == head:
        rail = SUPPLY[net]
        d.box("Metal1", cx - g.m1_width / 2, min(rail, cy), cx + g.m1_width / 2, max(rail, cy))


def _draw_tap(stick, d, g, net, row, column, x, m1, line):
    """A riser from the element's Metal1 to its rail: Metal1 to VDD and VSS, Metal2 with Via1 and Via2 to VRFN and VRFP."""
    box = m1.get(_node(stick, row, column, net))
    if box is None:
        stick.error(line, f"tap {net} on {row}.{column}: the element has no Metal1 of its own (a gate on a bar has no pad)")
    if net in SUPPLY:
        rail = SUPPLY[net]
        centre = (box[1] + box[3]) / 2
        d.box("Metal1", x[column] - g.m1_width / 2, min(centre, rail), x[column] + g.m1_width / 2, max(centre, rail))
        return
    rail = BIAS_RAILS[net]
    low, high = box[1] + g.via_pad_h / 2, box[3] - g.via_pad_h / 2
    if low > high:
        stick.error(line, f"tap {net} on {row}.{column}: its Metal1 is too short for a Via1")
    cy = _snap(min(max(rail, low), high))
    _via_stack(d, g, x[column], cy)
    _riser(d, g, x[column], cy, rail)


def _via2_stack(d, g, cx, cy):
    """Via2 over a Via1 stack. The Metal2 landing is alone, so it is drawn to the least Metal2 area."""
    v = g.via / 2
    half_w = _snap_up(max(g.m2_line, g.via + 2 * g.via2_m2_endcap) / 2)
    half_h = max(v + g.via2_m2_endcap, _snap_up(g.m2_area / (4 * half_w)))
    d.box("Metal2", cx - half_w, cy - half_h, cx + half_w, cy + half_h)
    d.box("Via2", cx - v, cy - v, cx + v, cy + v)


def _via_stack(d, g, cx, cy):
    v = g.via / 2
    d.box("Via1", cx - v, cy - v, cx + v, cy + v)
    d.box("Metal1", cx - g.via_pad_w / 2, cy - g.via_pad_h / 2, cx + g.via_pad_w / 2, cy + g.via_pad_h / 2)


# BUILD

def build(root, cell, out_dir):
    """Writes build/gds/CELL.gds whole or not at all."""
    out_dir = Path(out_dir)
    final = out_dir / f"{cell}.gds"
    partial = out_dir / f".{cell}.partial.gds"
    # A stale layout must not outlive a stick file that no longer compiles
    if final.exists():
        final.unlink()
    stick = load(root, cell)
    drawing, sites = draw(stick)
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        drawing.write(cell, partial)
        os.replace(partial, final)
    finally:
        if partial.exists():
            partial.unlink()
    return final, sites


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Compile stick diagrams to GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            path, sites = build(args.root, cell, args.out)
        except StickError as error:
            print(f"stick error: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {sites} sites, {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
