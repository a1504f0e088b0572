import math

from best_tail.rules import read_layers, read_rules
from best_tail.stick_check import Geometry, _element, _head, _kind_of, _node, _snap, _snap_down, _snap_up, _strips
from best_tail.stick_file import (
    BIAS_RAILS, GRID_UM, HEIGHT_UM, RAIL_HALF_UM, RESISTOR_KINDS, SITE_UM, SUPPLY, SUPPLY_HEADS, TAP_HALF_UM,
    WELL_BOTTOM_UM,
)


# COLUMN PLACEMENT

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
    tapped = {(row, column) for _, (row, column), _ in stick.taps}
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
                gate = geometry.tapped_gate_to_contact if (row.name, column) in tapped else geometry.contact_to_gate
                step = gate(stick.devices[token].l_um)
            elif before_kind == "gate":
                gate = geometry.tapped_gate_to_contact if (row.name, previous) in tapped else geometry.contact_to_gate
                step = gate(stick.devices[before].l_um)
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


# DRAWING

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


def _gate_edges(cx, length):
    """Gate edges on the grid at exactly the drawn L; an odd number of grid steps sits half a step left of the column."""
    left = _snap_down(cx - length / 2)
    return left, left + _snap(length)


def _draw_gate(stick, d, g, row, column, cx, device, low, high, m1):
    # Both edges snapped apart would draw an odd-step L one grid step short or long
    left, right = _gate_edges(cx, device.l_um)
    d.box("GatPoly", left, low - g.poly_endcap, right, high + g.poly_endcap)
    # A gate on a bar meets it with its own end cap, which runs past the bar's inner edge
    bar = stick.bars.get((row.name, device.gate))
    if bar is not None and (bar[0] is not None or column != _bar_pad(stick, row, device.gate)):
        return
    cy = _pad_centre(g, row, low, high)
    p = g.pad / 2
    d.box("GatPoly", min(cx - p, left), cy - p, max(cx + p, right), cy + p)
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
    edges = [_gate_edges(x[c], stick.devices[row.tokens[c]].l_um) for c in columns]
    left = min(edge[0] for edge in edges)
    right = max(edge[1] for edge in edges)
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
        # Snapped from the grid point below, so rounding can't take a step off the least length
        bottom = _snap_down((top + bottom) / 2 - least / 2)
        top = bottom + least
    d.box("Metal2", cx - g.m2_line / 2, bottom, cx + g.m2_line / 2, top)
    d.box("Via2", cx - v, rail - v, cx + v, rail + v)


def _draw_strap(stick, d, g, strap, x, m1):
    (row_a, col_a), (row_b, col_b) = strap.ends
    for row, column in strap.ends:
        if _node(stick, row, column, strap.net) not in m1:
            stick.error(strap.line, f"strap {strap.net} ends on {row}.{column}, a gate on a bar whose contact is at another column")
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
