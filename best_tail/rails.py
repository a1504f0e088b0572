"""Current on the Metal1 supply rails of the routed block, from the cells' measured supply currents."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from best_tail.bench import BenchError, DeckError, read_corners as bench_corners, run_corners

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rail_current.sp"
LIMITS = ROOT / "signoff" / "mcml.limits.toml"

# cell: figure read at its VDD sensor, figure read at its VSS sensor
MEASURED = {
    "mcml_bias": ("i_bias", "i_bias_vss"),
    "mcml_buf_x1": ("i_buffer", "i_buffer_vss"),
    "mcml_and2_x1": ("i_and2", "i_and2_vss"),
    "mcml_xor2_x1": ("i_xor2", "i_xor2_vss"),
}
FIGURES = [name for pair in MEASURED.values() for name in pair]
SENSOR_AGREEMENT = 0.01  # VDD and VSS sensors of one cell, relative

UNIT = "mA"
POWER = "VDD"
GROUND = "VSS"
RAIL_LAYER = "Metal1"
STRAP_LAYER = "Metal4"
STRAP_PITCH_BOUND_UM = 50.0  # the floorplan's bound on the Metal4 strap pitch
SITE_ROUNDING = 1e-9  # relative, so that a pitch of exactly n sites is not rounded down to n - 1

# cell orientations whose VSS rail is at the bottom of the row, and those whose VDD rail is
VSS_BELOW = ("N", "FN")
VDD_BELOW = ("S", "FS")

DEF_TOKEN = re.compile(r'"[^"]*"|[();]|[^\s();]+')
DEF_SECTIONS = {
    "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES",
    "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "PROPERTYDEFINITIONS",
}
# special net options that carry no shape, wiring keywords, and options inside a path
NET_OPTIONS = {"USE", "SOURCE", "VOLTAGE", "WEIGHT", "ORIGINAL", "PATTERN", "ESTCAP", "FIXEDBUMP", "PROPERTY"}
WIRING = ("ROUTED", "FIXED", "COVER", "SHIELD")
PATH_OPTIONS = ("SHAPE", "STYLE", "MASK")
INTEGER = re.compile(r"^[+-]?\d+$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


class RailError(Exception):
    pass


# LEF

@dataclass
class Macro:
    name: str
    width: float
    height: float
    spacer: bool
    site: str
    rails: dict = field(default_factory=dict)  # pin: width of its Metal1 rail across the cell


@dataclass
class Library:
    macros: dict
    sites: dict  # name: (width, height)


@dataclass
class Technology:
    density: float  # mA per um of Metal1 width
    routing: set
    vias: dict  # name: layers


def _lef_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"{path}: cannot read: {error.strerror}") from None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if words:
            yield number, words


def _lef_number(words, index, path, number):
    if index >= len(words) or not NUMBER.match(words[index]):
        raise RailError(f"{path}:{number}: garbled line '{' '.join(words)}'")
    return float(words[index])


def read_library(lef_dir):
    lef_dir = Path(lef_dir)
    files = sorted(lef_dir.glob("*.lef"))
    if not files:
        raise RailError(f"{lef_dir}: no LEF files")
    macros, sites = {}, {}
    for path in files:
        _read_lef(path, macros, sites)
    return Library(macros, sites)


def _read_lef(path, macros, sites):
    macro = site = pin = layer = None
    values = {}
    rects = []  # pin, layer, x0, y0, x1, y1
    for number, words in _lef_lines(path):
        keyword = words[0]

        # site blocks
        if site is not None:
            if keyword == "SIZE":
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise RailError(f"{path}:{number}: garbled line '{' '.join(words)}'")
                sites[site] = (_lef_number(words, 1, path, number), _lef_number(words, 3, path, number))
            elif keyword == "END" and words[1:] == [site]:
                if site not in sites:
                    raise RailError(f"{path}: site {site} has no SIZE")
                site = None
            continue
        if macro is None:
            if keyword == "MACRO" and len(words) == 2:
                macro, values, rects = words[1], {"class": []}, []
                if macro in macros:
                    raise RailError(f"{path}:{number}: macro {macro} is defined twice in the LEF folder")
            elif keyword == "SITE" and len(words) == 2:
                site = words[1]
            continue

        # macro blocks
        if keyword == "END" and len(words) == 2 and words[1] == macro:
            if "size" not in values:
                raise RailError(f"{path}: macro {macro} has no SIZE")
            width, height = values["size"]
            rails = {}
            for name, centre in ((POWER, height), (GROUND, 0.0)):
                for rail_pin, rail_layer, x0, y0, x1, y1 in rects:
                    if rail_pin == name and rail_layer == RAIL_LAYER and x0 <= 0 and x1 >= width and math.isclose((y0 + y1) / 2, centre, abs_tol=1e-6):
                        rails[name] = round(y1 - y0, 6)
            spacer = "SPACER" in values["class"]
            macros[macro] = Macro(macro, width, height, spacer, values.get("site", ""), rails)
            macro = pin = layer = None
        elif pin is not None:
            if keyword == "END" and (words[1:] == [pin] or (pin == "" and len(words) == 1)):
                pin = layer = None
            elif keyword == "LAYER":
                layer = words[1] if len(words) > 1 else None
            elif keyword == "RECT":
                coordinates = [word for word in words[1:] if word != ";"]
                if len(coordinates) != 4 or not all(NUMBER.match(word) for word in coordinates):
                    raise RailError(f"{path}:{number}: garbled line '{' '.join(words)}'")
                x0, y0, x1, y1 = (float(word) for word in coordinates)
                rects.append((pin, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif keyword == "PIN" and len(words) == 2:
            pin, layer = words[1], None
        elif keyword == "OBS":
            # obstructions go under an empty pin name, and their block ends in a bare END
            pin, layer = "", None
        elif keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise RailError(f"{path}:{number}: garbled line '{' '.join(words)}'")
            values["size"] = (_lef_number(words, 1, path, number), _lef_number(words, 3, path, number))
        elif keyword == "CLASS":
            values["class"] = words[1:]
        elif keyword == "SITE" and len(words) > 1:
            values["site"] = words[1]
    if macro is not None:
        raise RailError(f"{path}: macro {macro} has no END")
    if site is not None:
        raise RailError(f"{path}: site {site} has no END")


def read_technology(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"{path}: cannot read: {error.strerror}") from None
    text = "\n".join(line.split("#", 1)[0] for line in text.splitlines())

    # LEF keywords are taken in any case, as the kit writes some of its vias as 'Via'
    layers = {}
    for match in re.finditer(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.M | re.S | re.I):
        layers[match.group(1)] = match.group(2)
    vias = {}
    for match in re.finditer(r"^[ \t]*VIA[ \t]+(\S+)(?:[ \t]+DEFAULT)?[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.M | re.S | re.I):
        vias[match.group(1)] = set(re.findall(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*;", match.group(2), re.M | re.I))
    routing = {name for name, body in layers.items() if re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M | re.I)}

    if RAIL_LAYER not in layers:
        raise RailError(f"{path}: no layer {RAIL_LAYER}")
    for name in (RAIL_LAYER, STRAP_LAYER):
        if name not in routing:
            raise RailError(f"{path}: {name} is not a routing layer")
    statements = [part.split() for part in layers[RAIL_LAYER].split(";")]
    densities = [words for words in statements if words and words[0] == "DCCURRENTDENSITY"]
    if not densities:
        raise RailError(f"{path}: layer {RAIL_LAYER} has no DCCURRENTDENSITY")
    if len(densities) > 1:
        raise RailError(f"{path}: layer {RAIL_LAYER} has {len(densities)} DCCURRENTDENSITY statements")
    words = densities[0]
    if len(words) != 3 or words[1] != "AVERAGE" or not NUMBER.match(words[2]) or float(words[2]) <= 0:
        raise RailError(f"{path}: the DCCURRENTDENSITY of {RAIL_LAYER} is not one average value: '{' '.join(words)}'")
    return Technology(float(words[2]), routing, vias)


# CURRENTS FILE

def read_corners(limits):
    try:
        return bench_corners(limits)
    except ValueError as error:
        raise RailError(str(error)) from None


def read_currents(path, corners):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise RailError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RailError(f"{path}: garbled: {error}") from None
    if table.get("unit") != UNIT:
        raise RailError(f"{path}: unit is {table.get('unit')!r}, not '{UNIT}'")
    found = table.get("corner")
    if not isinstance(found, dict) or not found:
        raise RailError(f"{path}: no [corner.NAME] tables")

    names = [corner.name for corner in corners]
    missing = [name for name in names if name not in found]
    if missing:
        raise RailError(f"{path}: corners {', '.join(missing)} are missing")
    extra = [name for name in found if name not in names]
    if extra:
        raise RailError(f"{path}: corners {', '.join(extra)} are not corners of the limits")

    currents = {}
    for name in names:
        cells = found[name]
        if not isinstance(cells, dict) or not cells:
            raise RailError(f"{path}: corner {name} has no cell currents")
        for cell, value in cells.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise RailError(f"{path}: corner {name}, {cell}: {value!r} is not a current in {UNIT}")
        currents[name] = {cell: float(value) for cell, value in cells.items()}
    return currents


def currents_text(currents):
    lines = [f'unit = "{UNIT}"']
    for corner, cells in currents.items():
        lines += ["", f"[corner.{corner}]"]
        lines += [f"{cell} = {value:.6g}" for cell, value in cells.items()]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def measure(netlists, corners, folder, workers):
    includes = [Path(netlists) / f"{cell}.spice" for cell in MEASURED]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise RailError(f"missing netlists: {', '.join(missing)}")
    sessions = run_corners(DECK, corners, [{}], includes, FIGURES, folder, workers)

    currents = {}
    for corner in corners:
        figures = sessions[corner.name].figures[0]
        cells = {}
        for cell, (supply, ground) in MEASURED.items():
            into, out = figures[supply], figures[ground]
            if into <= 0 or out <= 0:
                raise RailError(f"{corner.name}: {cell} draws {into:g} {UNIT} at VDD and returns {out:g} {UNIT} at VSS")
            if abs(into - out) > SENSOR_AGREEMENT * max(into, out):
                raise RailError(f"{corner.name}: {cell} draws {into:g} {UNIT} at VDD but returns {out:g} {UNIT} at VSS")
            cells[cell] = max(into, out)
        currents[corner.name] = cells
    return currents


# STRAP PITCH

def rail_width(library, cells):
    widths = {}
    for cell in cells:
        macro = _macro(library, cell)
        for name in (POWER, GROUND):
            if name not in macro.rails:
                raise RailError(f"{cell}: no {RAIL_LAYER} {name} rail across the cell in its LEF")
            widths[(cell, name)] = macro.rails[name]
    values = sorted(set(widths.values()))
    if len(values) != 1:
        raise RailError(f"the cells' rails differ in width: {', '.join(f'{cell} {net} {width:g}' for (cell, net), width in widths.items())}")
    return values[0]


def densest(currents, library):
    best = None
    for corner, cells in currents.items():
        for cell, current in cells.items():
            macro = _macro(library, cell)
            per_um = current / macro.width
            if best is None or per_um > best[0]:
                best = (per_um, cell, corner)
    if best is None:
        raise RailError("no cell currents")
    return best


def site_width(library, cells):
    names = {_macro(library, cell).site for cell in cells}
    if len(names) != 1 or "" in names:
        raise RailError(f"the cells name sites {sorted(names)}, not one site")
    name = names.pop()
    if name not in library.sites:
        raise RailError(f"site {name} is not in the LEF folder")
    return library.sites[name][0]


def strap_pitch(per_um, limit, site):
    if per_um <= 0:
        raise RailError("the densest cell draws no current")
    # Two rows feed each rail, and a strap takes half of a segment from each side, so the rail
    # at a strap carries pitch/2 x 2 x per_um
    pitch = min(limit / per_um, STRAP_PITCH_BOUND_UM)
    return math.floor(pitch / site * (1 + SITE_ROUNDING)) * site


def _macro(library, cell):
    if cell not in library.macros:
        raise RailError(f"master {cell} has no LEF")
    return library.macros[cell]


# DEF

@dataclass
class Wire:
    layer: str
    width: int
    shape: str
    start: tuple
    end: tuple
    line: int


@dataclass
class Design:
    path: Path
    units: int
    rows: list  # (name, x0, x1, y, orientation, line)
    components: list  # (name, master, x, y, orientation, line)
    vias: dict  # name: layers
    wires: dict  # net: list of Wire
    placed_vias: dict  # net: list of (name, x, y, line)


def _def_tokens(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"{path}: cannot read: {error.strerror}") from None
    tokens = []
    for number, raw in enumerate(text.splitlines(), 1):
        tokens += [(word, number) for word in DEF_TOKEN.findall(raw.split("#", 1)[0])]
    return tokens


def _statement(tokens, index, path):
    start = index
    while index < len(tokens) and tokens[index][0] != ";":
        index += 1
    if index == len(tokens):
        raise RailError(f"{path}:{tokens[start][1]}: statement '{tokens[start][0]}' has no ';' before the end of the file")
    return tokens[start:index], index + 1


def read_def(path):
    path = Path(path)
    tokens = _def_tokens(path)
    sections, statements = {}, []
    index, ended = 0, False
    while index < len(tokens):
        word, number = tokens[index]
        if word == "END":
            if index + 1 < len(tokens) and tokens[index + 1][0] == "DESIGN":
                ended = True
                break
            raise RailError(f"{path}:{number}: END outside a section")
        if word in DEF_SECTIONS:
            if word in sections:
                raise RailError(f"{path}:{number}: second {word} section")
            index = _section(tokens, index, path, sections)
            continue
        statement, index = _statement(tokens, index, path)
        statements.append(statement)
    if not ended:
        raise RailError(f"{path}: no END DESIGN, the file is truncated")

    units = None
    rows = []
    for statement in statements:
        words = [word for word, _ in statement]
        number = statement[0][1]
        if words[0] == "UNITS":
            if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"] or not INTEGER.match(words[3]) or int(words[3]) <= 0:
                raise RailError(f"{path}:{number}: garbled UNITS line")
            units = int(words[3])
        elif words[0] == "ROW":
            rows.append(_row(words, path, number))
    if units is None:
        raise RailError(f"{path}: no UNITS DISTANCE MICRONS")
    if not rows:
        raise RailError(f"{path}: no ROW statements")
    for name in ("COMPONENTS", "SPECIALNETS"):
        if name not in sections:
            raise RailError(f"{path}: no {name} section")

    components = [_component(item, path) for item in sections["COMPONENTS"]]
    vias = {}
    for item in sections.get("VIAS", []):
        name, layers = _via(item, path)
        vias[name] = layers
    wires, placed_vias = {}, {}
    for item in sections["SPECIALNETS"]:
        if len(item) < 2:
            raise RailError(f"{path}:{item[0][1]}: garbled SPECIALNETS item")
        net = item[1][0]
        if net in (POWER, GROUND):
            if net in wires:
                raise RailError(f"{path}:{item[0][1]}: special net {net} is written twice")
            wires[net], placed_vias[net] = _special_net(item, path)
    for net in (POWER, GROUND):
        if net not in wires:
            raise RailError(f"{path}: no special net {net}")
    return Design(path, units, rows, components, vias, wires, placed_vias)


def _section(tokens, index, path, sections):
    name, number = tokens[index]
    index += 1
    count = None
    if name != "PROPERTYDEFINITIONS":
        header, index = _statement(tokens, index, path)
        if len(header) != 1 or not INTEGER.match(header[0][0]):
            raise RailError(f"{path}:{number}: garbled {name} header")
        count = int(header[0][0])
    items = []
    while True:
        if index >= len(tokens):
            raise RailError(f"{path}:{number}: {name} section has no END {name}")
        word, line = tokens[index]
        if word == "END":
            if index + 1 >= len(tokens) or tokens[index + 1][0] != name:
                raise RailError(f"{path}:{line}: END inside the {name} section")
            index += 2
            break
        if name != "PROPERTYDEFINITIONS" and word != "-":
            raise RailError(f"{path}:{line}: garbled {name} line, an item begins with '-' and not '{word}'")
        item, index = _statement(tokens, index, path)
        items.append(item)
    if count is not None and count != len(items):
        raise RailError(f"{path}:{number}: {name} announces {count} items and holds {len(items)}")
    sections[name] = items
    return index


def _integer(token, path, what):
    word, number = token
    if not INTEGER.match(word):
        raise RailError(f"{path}:{number}: garbled {what}, '{word}' is not a whole number of database units")
    return int(word)


def _point(item, index, path, what, previous=None):
    # ( x y ) or ( x y extension ), where * repeats the previous coordinate
    if index >= len(item) or item[index][0] != "(":
        line = item[min(index, len(item) - 1)][1]
        raise RailError(f"{path}:{line}: garbled {what}, a point begins with '('")
    end = index + 1
    while end < len(item) and item[end][0] != ")":
        end += 1
    inside = item[index + 1 : end]
    if end == len(item) or len(inside) not in (2, 3):
        raise RailError(f"{path}:{item[index][1]}: garbled {what}, a point is ( x y )")
    values = []
    for axis, token in enumerate(inside[:2]):
        if token[0] == "*" and previous is not None:
            values.append(previous[axis])
        else:
            values.append(_integer(token, path, what))
    return tuple(values), end + 1


def _row(words, path, number):
    if len(words) < 6 or not all(INTEGER.match(word) for word in words[3:5]):
        raise RailError(f"{path}:{number}: garbled ROW line")
    name, x, y, orientation = words[1], int(words[3]), int(words[4]), words[5]
    if orientation not in VSS_BELOW + VDD_BELOW:
        raise RailError(f"{path}:{number}: row {name} has orientation {orientation}, not a flip of N")
    across, step = 1, 0
    if len(words) > 6 and words[6] == "DO":
        if len(words) < 10 or words[8] != "BY" or not all(INTEGER.match(word) for word in (words[7], words[9])):
            raise RailError(f"{path}:{number}: garbled ROW line")
        across, high = int(words[7]), int(words[9])
        if high != 1:
            raise RailError(f"{path}:{number}: row {name} repeats {high} times in y, which is not read")
        if len(words) < 13 or words[10] != "STEP" or not INTEGER.match(words[11]):
            raise RailError(f"{path}:{number}: row {name} has no STEP")
        step = int(words[11])
    return (name, x, x + across * step, y, orientation, number)


def _component(item, path):
    words = [word for word, _ in item]
    number = item[0][1]
    if len(words) < 3:
        raise RailError(f"{path}:{number}: garbled COMPONENTS line")
    name, master = words[1], words[2]
    placement = None
    index = 3
    while index < len(item):
        if words[index] == "+" and index + 1 < len(item) and words[index + 1] in ("PLACED", "FIXED", "COVER", "UNPLACED"):
            if placement is not None:
                raise RailError(f"{path}:{item[index][1]}: component {name} is placed twice")
            if words[index + 1] == "UNPLACED":
                raise RailError(f"{path}:{item[index][1]}: component {name} is not placed")
            point, index = _point(item, index + 2, path, "COMPONENTS line")
            if index >= len(item) or words[index] in ("+", "("):
                raise RailError(f"{path}:{item[index - 1][1]}: garbled COMPONENTS line, component {name} has no orientation")
            placement = (point[0], point[1], words[index])
            index += 1
        elif words[index] in ("(", ")"):
            raise RailError(f"{path}:{item[index][1]}: garbled COMPONENTS line, a point outside a placement")
        else:
            index += 1
    if placement is None:
        raise RailError(f"{path}:{number}: component {name} has no placement")
    return (name, master) + placement + (number,)


def _via(item, path):
    words = [word for word, _ in item]
    if len(words) < 2:
        raise RailError(f"{path}:{item[0][1]}: garbled VIAS line")
    layers = set()
    for index, word in enumerate(words):
        if word == "LAYERS" and words[index - 1] == "+":
            if index + 3 >= len(words):
                raise RailError(f"{path}:{item[index][1]}: garbled VIAS line, LAYERS needs three layers")
            layers.update(words[index + 1 : index + 4])
        elif word in ("RECT", "POLYGON") and words[index - 1] == "+" and index + 1 < len(words):
            layers.add(words[index + 1])
    if not layers:
        raise RailError(f"{path}:{item[0][1]}: via {words[1]} names no layers")
    return words[1], layers


def _special_net(item, path):
    net = item[1][0]
    words = [word for word, _ in item]
    wires, vias = [], []
    index = 2

    # connections
    while index < len(item) and words[index] == "(":
        end = words.index(")", index) if ")" in words[index:] else -1
        if end < 0:
            raise RailError(f"{path}:{item[index][1]}: garbled SPECIALNETS line for {net}")
        index = end + 1

    while index < len(item):
        if words[index] != "+" or index + 1 >= len(item):
            raise RailError(f"{path}:{item[index][1]}: garbled SPECIALNETS line for {net} at '{words[index]}'")
        keyword = words[index + 1]
        if keyword in WIRING:
            index += 3 if keyword == "SHIELD" else 2
            while True:
                index = _path(item, index, path, net, wires, vias)
                if index < len(item) and words[index] == "NEW":
                    index += 1
                    continue
                break
        elif keyword in NET_OPTIONS:
            index += 2
            while index < len(item) and words[index] != "+":
                index += 1
        else:
            raise RailError(f"{path}:{item[index][1]}: the {keyword} shapes of special net {net} are not read")
    return wires, vias


def _path(item, index, path, net, wires, vias):
    words = [word for word, _ in item]
    what = f"SPECIALNETS line for {net}"
    if index + 1 >= len(item) or not INTEGER.match(words[index + 1]):
        line = item[min(index, len(item) - 1)][1]
        raise RailError(f"{path}:{line}: garbled {what}, a path begins with a layer and a width")
    layer, width, line = words[index], int(words[index + 1]), item[index][1]
    index += 2
    shape, previous = "", None
    while index < len(item):
        word = words[index]
        if word == "+" and index + 1 < len(item) and words[index + 1] in PATH_OPTIONS:
            if index + 2 >= len(item):
                raise RailError(f"{path}:{item[index][1]}: garbled {what}")
            if words[index + 1] == "SHAPE":
                shape = words[index + 2]
            index += 3
        elif word == "(":
            point, index = _point(item, index, path, what, previous)
            if previous is not None:
                if previous[0] != point[0] and previous[1] != point[1]:
                    raise RailError(f"{path}:{item[index - 1][1]}: {net} has a {layer} wire that is neither horizontal nor vertical")
                wires.append(Wire(layer, width, shape, previous, point, item[index - 1][1]))
            previous = point
        elif word == "MASK":
            index += 2
        elif word in ("NEW", "+"):
            break
        else:
            if previous is None:
                raise RailError(f"{path}:{item[index][1]}: garbled {what}, via {word} before any point")
            vias.append((word, previous[0], previous[1], item[index][1]))
            index += 1
    if previous is None:
        raise RailError(f"{path}:{line}: garbled {what}, a path with no point")
    return index


# RAILS

@dataclass
class Rail:
    net: str
    y: float  # um
    x0: float
    x1: float
    width: float
    straps: list = field(default_factory=list)  # x, um
    loads: list = field(default_factory=list)  # x0, x1, master

    @property
    def name(self):
        return f"{self.net} y={self.y:.2f}"


def build_rails(design, library, technology):
    scale = design.units
    rails = []
    for net in (POWER, GROUND):
        pieces = {}
        for wire in design.wires[net]:
            if wire.layer != RAIL_LAYER or wire.shape != "FOLLOWPIN":
                continue
            if wire.start[1] != wire.end[1]:
                raise RailError(f"{design.path}:{wire.line}: {net} followpin is not horizontal")
            pieces.setdefault(wire.start[1], []).append(wire)
        for y, wires in sorted(pieces.items()):
            widths = {wire.width for wire in wires}
            if len(widths) != 1:
                raise RailError(f"{design.path}: the {net} followpins at y={y / scale:g} differ in width")
            spans = sorted((min(w.start[0], w.end[0]), max(w.start[0], w.end[0])) for w in wires)
            merged = [list(spans[0])]
            for x0, x1 in spans[1:]:
                if x0 <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], x1)
                else:
                    merged.append([x0, x1])
            width = wires[0].width / scale
            for x0, x1 in merged:
                rails.append(Rail(net, y / scale, x0 / scale, x1 / scale, width))
    for net in (POWER, GROUND):
        if not any(rail.net == net for rail in rails):
            raise RailError(f"{design.path}: special net {net} has no {RAIL_LAYER} followpins")

    # straps and their via stacks
    for net in (POWER, GROUND):
        straps = [wire for wire in design.wires[net] if wire.layer == STRAP_LAYER and wire.start[0] == wire.end[0] and wire.start[1] != wire.end[1]]
        if not straps:
            raise RailError(f"{design.path}: special net {net} has no {STRAP_LAYER} straps")
        for rail in (rail for rail in rails if rail.net == net):
            band = (rail.y - rail.width / 2, rail.y + rail.width / 2)
            for strap in straps:
                x = strap.start[0] / scale
                low, high = sorted((strap.start[1] / scale, strap.end[1] / scale))
                if not (rail.x0 <= x <= rail.x1 and low <= band[1] and high >= band[0]):
                    continue
                _via_stack(design, technology, net, rail, x, strap.width / scale)
                if x not in rail.straps:
                    rail.straps.append(x)
            rail.straps.sort()
            if not rail.straps:
                raise RailError(f"{design.path}: rail {rail.name} um is crossed by no {STRAP_LAYER} strap")

    _place_loads(design, library, rails)
    return rails


def _via_stack(design, technology, net, rail, x, strap_width):
    scale = design.units
    links = {}
    for name, via_x, via_y, line in design.placed_vias[net]:
        if abs(via_x / scale - x) > strap_width / 2 or abs(via_y / scale - rail.y) > rail.width / 2:
            continue
        if name in design.vias:
            layers = design.vias[name]
        elif name in technology.vias:
            layers = technology.vias[name]
        else:
            raise RailError(f"{design.path}:{line}: via {name} is defined neither in the DEF nor in the technology LEF")
        metals = [layer for layer in layers if layer in technology.routing]
        for layer in metals:
            links.setdefault(layer, set()).update(metals)
    reached, frontier = {RAIL_LAYER}, [RAIL_LAYER]
    while frontier:
        for layer in links.get(frontier.pop(), ()):
            if layer not in reached:
                reached.add(layer)
                frontier.append(layer)
    if STRAP_LAYER not in reached:
        raise RailError(f"{design.path}: the {net} strap at x={x:.2f} um crosses rail {rail.name} um with no via stack from {RAIL_LAYER} to {STRAP_LAYER}")


def _place_loads(design, library, rails):
    scale = design.units
    for name, master, x, y, orientation, line in design.components:
        if master not in library.macros:
            raise RailError(f"{design.path}:{line}: component {name}: master {master} has no LEF")
        macro = library.macros[master]
        if orientation in VSS_BELOW:
            below, above = GROUND, POWER
        elif orientation in VDD_BELOW:
            below, above = POWER, GROUND
        else:
            raise RailError(f"{design.path}:{line}: component {name} has orientation {orientation}, which puts its rails upright")

        row = next((row for row in design.rows if row[3] == y and row[1] <= x and x + round(macro.width * scale) <= row[2]), None)
        if row is None:
            raise RailError(f"{design.path}:{line}: component {name} at ({x / scale:g}, {y / scale:g}) um lies in no row")
        if (row[4] in VSS_BELOW) != (orientation in VSS_BELOW):
            raise RailError(f"{design.path}:{line}: component {name} is {orientation} in row {row[0]}, which is {row[4]}")
        if macro.spacer:
            continue

        x0, x1 = x / scale, x / scale + macro.width
        for net, rail_y in ((below, y / scale), (above, y / scale + macro.height)):
            rail = next((rail for rail in rails if rail.net == net and math.isclose(rail.y, rail_y, abs_tol=0.5 / scale) and rail.x0 <= x0 + 0.5 / scale and x1 - 0.5 / scale <= rail.x1), None)
            if rail is None:
                raise RailError(f"{design.path}:{line}: component {name}: no {net} followpin at y={rail_y:.2f} um under it")
            rail.loads.append((x0, x1, master))


# DIVIDER

def _part(x0, x1, current, low, high):
    # the part of a load over [x0, x1] that lies between low and high, and the middle of that part
    if x1 == x0:
        return (current, x0) if low < x0 < high else (0.0, 0.0)
    u0, u1 = max(x0, low), min(x1, high)
    if u1 <= u0:
        return 0.0, 0.0
    part = current * (u1 - u0) / (x1 - x0)
    return part, (u0 + u1) / 2


def strap_currents(straps, loads):
    """Current reaching each strap from its left and from its right, as (x, left, right)."""
    straps = sorted(set(straps))
    if not straps:
        raise RailError("a rail with no strap")
    left = [0.0] * len(straps)
    right = [0.0] * len(straps)
    for x0, x1, current in loads:
        if x1 < x0 or current < 0:
            raise RailError(f"load {current} over [{x0}, {x1}] is not a load")
        left[0] += _part(x0, x1, current, -math.inf, straps[0])[0]
        right[-1] += _part(x0, x1, current, straps[-1], math.inf)[0]
        for index in range(len(straps) - 1):
            a, b = straps[index], straps[index + 1]
            # A uniform load over a piece sends to each end as much as a point load at its middle
            part, middle = _part(x0, x1, current, a, b)
            if part:
                towards_a = part * (b - middle) / (b - a)
                right[index] += towards_a
                left[index + 1] += part - towards_a
    return list(zip(straps, left, right))


def rail_peak(rail, cell_currents):
    loads = []
    for x0, x1, master in rail.loads:
        if master not in cell_currents:
            raise RailError(f"no current for master {master}")
        loads.append((x0, x1, cell_currents[master]))
    peak = (0.0, rail.straps[0])
    for x, left, right in strap_currents(rail.straps, loads):
        peak = max(peak, (left, x), (right, x), key=lambda pair: pair[0])
    return peak


@dataclass
class Finding:
    corner: str
    rail: Rail
    current: float
    x: float
    limit: float

    @property
    def over(self):
        return self.current > self.limit


def worst_rail(rails, cell_currents, density, corner):
    worst = None
    for rail in rails:
        current, x = rail_peak(rail, cell_currents)
        finding = Finding(corner, rail, current, x, density * rail.width)
        if worst is None or finding.current / finding.limit > worst.current / worst.limit:
            worst = finding
    return worst


def check_corners(rails, currents, density):
    findings = []
    for corner, cells in currents.items():
        try:
            findings.append(worst_rail(rails, cells, density, corner))
        except RailError as error:
            raise RailError(f"corner {corner}: {error}") from None
    return findings


def worst_corner(findings):
    return max(findings, key=lambda finding: finding.current / finding.limit)


def strap_spacing(rails):
    pitch, overhang = {}, {}
    for rail in rails:
        gaps = [b - a for a, b in zip(rail.straps, rail.straps[1:])]
        pitch[rail.net] = max([pitch.get(rail.net, 0.0)] + gaps)
        overhang[rail.net] = max(overhang.get(rail.net, 0.0), rail.straps[0] - rail.x0, rail.x1 - rail.straps[-1])
    return pitch, overhang


# COMMANDS

def command_currents(args):
    corners = read_corners(args.limits)
    currents = measure(args.netlists, corners, args.folder, args.workers)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(currents_text(currents))
    for corner, cells in currents.items():
        print(f"{corner:10s} " + "  ".join(f"{cell} {value:.5f} {UNIT}" for cell, value in cells.items()))
    print(f"wrote {args.out}")
    return 0


def _inputs(args):
    currents = read_currents(args.currents, read_corners(args.limits))
    return currents, read_library(args.lef_dir), read_technology(args.tech_lef)


def command_spacing(args):
    currents, library, technology = _inputs(args)
    cells = sorted({cell for values in currents.values() for cell in values})
    per_um, cell, corner = densest(currents, library)
    limit = technology.density * rail_width(library, cells)
    pitch = strap_pitch(per_um, limit, site_width(library, cells))
    line = f"strap_pitch_um = {round(pitch, 6):g}"
    print(line)
    print(f"densest cell {cell} at {corner}: {per_um * 1e3:.3f} uA/um per row, rail limit {limit:.3f} {UNIT}", file=sys.stderr)
    if args.out:
        args.out.write_text(line + "\n")
    return 0


def command_check(args):
    currents, library, technology = _inputs(args)
    design = read_def(args.def_file)
    rails = build_rails(design, library, technology)
    findings = check_corners(rails, currents, technology.density)

    print(f"{'corner':10s} {'rail mA':>9s}  {'rail':14s} {'x um':>8s} {'limit mA':>9s}")
    for finding in findings:
        print(f"{finding.corner:10s} {finding.current:9.4f}  {finding.rail.name:14s} {finding.x:8.2f} {finding.limit:9.4f}")
    worst = worst_corner(findings)
    print(f"largest: {worst.current:.4f} {UNIT} at corner {worst.corner}, rail {worst.rail.name} um, x={worst.x:.2f} um, limit {worst.limit:.4f} {UNIT}")
    pitch, overhang = strap_spacing(rails)
    print("strap pitch in the DEF: " + ", ".join(f"{net} {pitch[net]:.2f} um" for net in (POWER, GROUND))
          + "; rail past the outer strap: " + ", ".join(f"{net} {overhang[net]:.2f} um" for net in (POWER, GROUND)))

    failed = [finding for finding in findings if finding.over]
    for finding in failed:
        print(f"rails: rail {finding.rail.name} um at the strap x={finding.x:.2f} um, corner {finding.corner}: "
              f"{finding.current:.4f} {UNIT} exceeds {finding.limit:.4f} {UNIT}", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.rails")
    commands = parser.add_subparsers(dest="command", required=True)

    currents = commands.add_parser("currents")
    currents.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    currents.add_argument("--limits", type=Path, default=LIMITS)
    currents.add_argument("--workers", type=int, default=1)
    currents.add_argument("--folder", type=Path, default=ROOT / "build" / "rails")
    currents.add_argument("--out", type=Path, required=True)

    spacing = commands.add_parser("spacing")
    spacing.add_argument("--currents", type=Path, required=True)
    spacing.add_argument("--lef-dir", type=Path, required=True)
    spacing.add_argument("--tech-lef", type=Path, required=True)
    spacing.add_argument("--limits", type=Path, default=LIMITS)
    spacing.add_argument("--out", type=Path)

    check = commands.add_parser("check")
    check.add_argument("--def", dest="def_file", type=Path, required=True)
    check.add_argument("--currents", type=Path, required=True)
    check.add_argument("--lef-dir", type=Path, required=True)
    check.add_argument("--tech-lef", type=Path, required=True)
    check.add_argument("--limits", type=Path, default=LIMITS)

    args = parser.parse_args(argv)
    run = {"currents": command_currents, "spacing": command_spacing, "check": command_check}[args.command]
    try:
        return run(args)
    except (RailError, BenchError, DeckError, ValueError) as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
