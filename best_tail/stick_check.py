import math
import tomllib
from pathlib import Path

from best_tail.rules import read_rules
from best_tail.stick_file import (
    BIAS_RAILS, GRID_UM, HEIGHT_UM, NAME, RAIL_HALF_UM, RESISTOR_KINDS, SUPPLY, SUPPLY_HEADS, TAP_HALF_UM, Strap,
    read_stick,
)


# CONSISTENCY

def parse(path):
    """Reads a stick file and checks it against itself."""
    stick = read_stick(path)
    _check(stick)
    return stick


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


def _strips(tokens):
    strips, start = [], None
    for column, token in enumerate(tokens + ["."]):
        if token not in (".", "tie") and start is None:
            start = column
        elif token in (".", "tie") and start is not None:
            strips.append((start, column - 1))
            start = None
    return strips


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


# RULE GEOMETRY

def _snap(value):
    return round(value / GRID_UM) * GRID_UM


def _snap_up(value):
    return math.ceil(value / GRID_UM - 1e-6) * GRID_UM


def _snap_down(value):
    return math.floor(value / GRID_UM + 1e-6) * GRID_UM


# The sizing checks need these widths too, so Geometry is kept here and the drawing imports it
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

    def tapped_gate_to_contact(self, length):
        """A gate whose pad carries a tap has its Via1 pad over the gate, beside the contacts' Metal1."""
        return max(self.contact_to_gate(length), self.via_pad_w / 2 + self.m1_space + self.m1_width / 2)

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
