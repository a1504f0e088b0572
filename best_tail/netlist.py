import argparse
import io
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

from best_tail.sticks import StickError, load

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd"}
RESISTORS = ("rppd",)
GENERATORS = ("hdl21", "jinja2")
SUPPLY_PORTS = ["VDD", "VSS", "VRFN", "VRFP"]
# Relative widths may differ by this much before the stick and the sizing files disagree
W_TOLERANCE = 1e-6

# CELL TABLE

PORTS = {
    "mcml_buf_x1": ["A", "A_N", "Y", "Y_N"] + SUPPLY_PORTS,
    "mcml_fill_1": SUPPLY_PORTS,
    "mcml_fill_2": SUPPLY_PORTS,
    "mcml_fill_4": SUPPLY_PORTS,
    "mcml_bias": ["IREF"] + SUPPLY_PORTS,
    "mcml_and2_x1": ["A", "A_N", "B", "B_N", "Y", "Y_N"] + SUPPLY_PORTS,
    "mcml_xor2_x1": ["A", "A_N", "B", "B_N", "Y", "Y_N"] + SUPPLY_PORTS,
    "mcml_mux2_x1": ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N"] + SUPPLY_PORTS,
    "mcml_latch_x1": ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"] + SUPPLY_PORTS,
}

# Rsw and the zero resistor are chains of equal rppd segments of the size [segment], which also
# sizes the IREF reference string of every fixture, so the swing and the zero follow 1 / Iu. Rsw
# carries SWING_COPY times IREF, so it needs that many times fewer segments than the string for
# a swing of vref; forty-eight segments of the string keep each short enough for the resistor row
# at 4.76 uA.
REFERENCE_SEGMENTS = 48
SWING_COPY = 2
SWING_SEGMENTS = REFERENCE_SEGMENTS // SWING_COPY
ZERO_SEGMENTS = 3


def chain(prefix, count, top, bottom, inner):
    """Segments in series from top to bottom, heads alternating so that neighbours join head to head."""
    nodes = [top] + [f"{inner}{index}" for index in range(1, count)] + [bottom]
    segments = []
    for index in range(1, count + 1):
        upper, lower = nodes[index - 1], nodes[index]
        plus, minus = (upper, lower) if index % 2 else (lower, upper)
        segments.append((f"{prefix}{index}", "rppd", "segment", plus, minus, "VSS"))
    return segments


# name, kind, size, drain, gate, source, bulk
# A resistor segment is name, kind, size, plus, minus, bulk
DEVICES = {
    "mcml_buf_x1": [
        ("MT", "nmos", "tail", "tail", "VRFN", "VSS", "VSS"),
        ("M1", "nmos", "pair", "Y_N", "A", "tail", "VSS"),
        ("M2", "nmos", "pair", "Y", "A_N", "tail", "VSS"),
        ("MP1", "pmos", "load", "Y_N", "VRFP", "VDD", "VDD"),
        ("MP2", "pmos", "load", "Y", "VRFP", "VDD", "VDD"),
    ],
    # Two-level trees: "pair" sizes the upper pairs and "lower" the lower pair
    "mcml_and2_x1": [
        # balanced: B_N reaches Y through an always-on device of the upper pair's size
        ("MT", "nmos", "tail", "tail", "VRFN", "VSS", "VSS"),
        ("MB", "nmos", "lower", "up", "B", "tail", "VSS"),
        ("MBN", "nmos", "lower", "nb", "B_N", "tail", "VSS"),
        ("MA", "nmos", "pair", "Y_N", "A", "up", "VSS"),
        ("MAN", "nmos", "pair", "Y", "A_N", "up", "VSS"),
        ("MON", "nmos", "pair", "Y", "VDD", "nb", "VSS"),
        ("MP1", "pmos", "load", "Y_N", "VRFP", "VDD", "VDD"),
        ("MP2", "pmos", "load", "Y", "VRFP", "VDD", "VDD"),
    ],
    "mcml_xor2_x1": [
        ("MT", "nmos", "tail", "tail", "VRFN", "VSS", "VSS"),
        ("MB", "nmos", "lower", "s1", "B", "tail", "VSS"),
        ("MBN", "nmos", "lower", "s0", "B_N", "tail", "VSS"),
        ("MA1", "nmos", "pair", "Y", "A", "s1", "VSS"),
        ("MAN1", "nmos", "pair", "Y_N", "A_N", "s1", "VSS"),
        ("MA0", "nmos", "pair", "Y_N", "A", "s0", "VSS"),
        ("MAN0", "nmos", "pair", "Y", "A_N", "s0", "VSS"),
        ("MP1", "pmos", "load", "Y_N", "VRFP", "VDD", "VDD"),
        ("MP2", "pmos", "load", "Y", "VRFP", "VDD", "VDD"),
    ],
    "mcml_mux2_x1": [
        ("MT", "nmos", "tail", "tail", "VRFN", "VSS", "VSS"),
        ("MS", "nmos", "lower", "s1", "S", "tail", "VSS"),
        ("MSN", "nmos", "lower", "s0", "S_N", "tail", "VSS"),
        ("M1", "nmos", "pair", "Y_N", "A1", "s1", "VSS"),
        ("M1N", "nmos", "pair", "Y", "A1_N", "s1", "VSS"),
        ("M0", "nmos", "pair", "Y_N", "A0", "s0", "VSS"),
        ("M0N", "nmos", "pair", "Y", "A0_N", "s0", "VSS"),
        ("MP1", "pmos", "load", "Y_N", "VRFP", "VDD", "VDD"),
        ("MP2", "pmos", "load", "Y", "VRFP", "VDD", "VDD"),
    ],
    "mcml_latch_x1": [
        # CLK high passes D; CLK low hands the tail to the cross-coupled hold pair
        ("MT", "nmos", "tail", "tail", "VRFN", "VSS", "VSS"),
        ("MC", "nmos", "lower", "s1", "CLK", "tail", "VSS"),
        ("MCN", "nmos", "lower", "s0", "CLK_N", "tail", "VSS"),
        ("MD", "nmos", "pair", "Q_N", "D", "s1", "VSS"),
        ("MDN", "nmos", "pair", "Q", "D_N", "s1", "VSS"),
        ("MH", "nmos", "hold", "Q_N", "Q", "s0", "VSS"),
        ("MHN", "nmos", "hold", "Q", "Q_N", "s0", "VSS"),
        ("MP1", "pmos", "load", "Q_N", "VRFP", "VDD", "VDD"),
        ("MP2", "pmos", "load", "Q", "VRFP", "VDD", "VDD"),
    ],
    "mcml_bias": [
        # reference diode, IREF filter and replica ON branch
        ("MD", "nmos", "tail", "VRFN", "VRFN", "VSS", "VSS"),
        ("RF", "rppd", "segment", "IREF", "VRFN", "VSS"),
        ("MRT", "nmos", "tail", "rtail", "VRFN", "VSS", "VSS"),
        ("MRP", "nmos", "pair", "rep", "VDD", "rtail", "VSS"),
        ("MRL", "pmos", "load", "rep", "VRFP", "VDD", "VDD"),
        # swing branch: two unit tail copies whose drain the cascodes MSC1 and MSC2 hold at the diode's VDS
        ("MST1", "nmos", "tail", "stail", "VRFN", "VSS", "VSS"),
        ("MST2", "nmos", "tail", "stail", "VRFN", "VSS", "VSS"),
        ("MSC1", "nmos", "cascode", "swref", "vcas", "stail", "VSS"),
        ("MSC2", "nmos", "cascode", "swref", "vcas", "stail", "VSS"),
        *chain("R", SWING_SEGMENTS, "VDD", "swref", "s"),
        # cascode gate: a diode stack of the unit tail and the cascode, fed through a PMOS mirror by a
        # copy of Iu on VRFN alone, so that the stack has no state without current
        ("MCT", "nmos", "tail", "cpd", "VRFN", "VSS", "VSS"),
        ("MPD", "pmos", "stack_p", "cpd", "cpd", "VDD", "VDD"),
        ("MPM", "pmos", "stack_p", "vcas", "cpd", "VDD", "VDD"),
        ("MCC", "nmos", "cascode", "vcas", "vcas", "cnd", "VSS"),
        ("MCB", "nmos", "tail", "cnd", "cnd", "VSS", "VSS"),
        # OTA
        ("MOT", "nmos", "ota_tail", "otat", "VRFN", "VSS", "VSS"),
        ("MA", "nmos", "ota_pair", "xa", "swref", "otat", "VSS"),
        ("MB", "nmos", "ota_pair", "xb", "rep", "otat", "VSS"),
        ("MPA", "pmos", "mirror_p", "xa", "xa", "VDD", "VDD"),
        ("MPA2", "pmos", "mirror_p", "ya", "xa", "VDD", "VDD"),
        ("MPB", "pmos", "mirror_p", "xb", "xb", "VDD", "VDD"),
        ("MPB2", "pmos", "mirror_p", "VRFP", "xb", "VDD", "VDD"),
        ("MNA", "nmos", "mirror_n", "ya", "ya", "VSS", "VSS"),
        ("MNB", "nmos", "mirror_n", "VRFP", "ya", "VSS", "VSS"),
        # dominant pole behind its zero resistor, and start-up
        *chain("RZ", ZERO_SEGMENTS, "VRFP", "vcap", "z"),
        ("MCP", "pmos", "cap_p", "VDD", "vcap", "VDD", "VDD"),
        ("MCN1", "nmos", "cap_n_upper", "vcap", "VDD", "vcap", "VSS"),
        ("MCN2", "nmos", "cap_n_lower", "vcap", "VDD", "vcap", "VSS"),
        ("MSU", "pmos", "startup", "VRFN", "rep", "VRFP", "VDD"),
    ],
}


class NetlistError(Exception):
    pass


# SIZES

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read sizing file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"garbled sizing file {path}: {error}") from None


def size_of(key, unit, unit_path, sizing, sizing_path, scaled=True):
    drive = sizing.get("drive", 1)
    if not isinstance(drive, int) or drive < 1:
        raise NetlistError(f"drive in {sizing_path} is not a whole number of units")
    if key in sizing:
        table, path, scale = sizing[key], sizing_path, 1
    elif key in unit:
        table, path, scale = unit[key], unit_path, drive if scaled else 1
    else:
        raise NetlistError(f"size {key} is in neither {unit_path} nor {sizing_path}")
    try:
        return float(table["w_um"]) * scale, float(table["l_um"])
    except (KeyError, TypeError, ValueError):
        raise NetlistError(f"size {key} in {path} needs numbers w_um and l_um") from None


def sized_devices(root, cell, table=None):
    devices = DEVICES.get(cell, []) if table is None else table
    unit_path = root / "cells" / "unit.toml"
    sizing_path = root / "cells" / cell / "sizing.toml"
    unit = read_toml(unit_path) if devices else {}
    sizing = read_toml(sizing_path) if devices else {}
    try:
        stick = load(root, cell)
    except StickError as error:
        raise NetlistError(f"cannot read the stick diagram of {cell}: {error}") from None

    extra = sorted(set(stick.devices) - {device[0] for device in devices})
    if extra:
        raise NetlistError(f"stick of {cell} has devices {', '.join(extra)} that the schematic lacks")

    result = []
    for name, kind, key, *nets in devices:
        resistor = kind in RESISTORS
        if len(nets) != (3 if resistor else 4):
            raise NetlistError(f"device {name} of {cell} has {len(nets)} nets, a {kind} takes {3 if resistor else 4}")
        w_um, l_um = size_of(key, unit, unit_path, sizing, sizing_path, scaled=not resistor)
        drawn = stick.devices.get(name)
        if drawn is None:
            raise NetlistError(f"device {name} of {cell} is missing from its stick diagram")
        if drawn.kind != kind:
            raise NetlistError(f"device {name} of {cell} is {drawn.kind} in the stick, {kind} in the schematic")
        if resistor and [drawn.plus, drawn.minus] != nets[:2]:
            raise NetlistError(f"resistor {name} of {cell} has heads {drawn.plus} and {drawn.minus} in the stick, {nets[0]} and {nets[1]} in the schematic")
        # The compiler draws every resistor in the substrate, which the template ties to VSS
        if resistor and nets[2] != "VSS":
            raise NetlistError(f"resistor {name} of {cell} has its body on {nets[2]}, but every {kind} is drawn over the VSS substrate")
        if abs(drawn.w_um - w_um) > W_TOLERANCE * w_um:
            raise NetlistError(f"device {name} of {cell} has W {drawn.w_um} um in the stick, {w_um} um in the sizing files")
        if abs(drawn.l_um - l_um) > W_TOLERANCE * l_um:
            raise NetlistError(f"device {name} of {cell} has L {drawn.l_um} um in the stick, {l_um} um in the sizing files")
        if drawn.ng < 1:
            raise NetlistError(f"device {name} of {cell} has no fingers in its stick diagram")
        result.append((name, kind, w_um, l_um, None if resistor else drawn.ng, nets))
    return result


# HDL21

def microns(value):
    return f"{value:.6g}"


def hdl21_statements(cell, ports, devices):
    import hdl21 as h
    from hdl21.prefix import MICRO
    from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams
    from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS, RPPD

    primitives = {"nmos": LV_NMOS, "pmos": LV_PMOS, "rppd": RPPD}
    module = h.Module(name=cell)
    for port in ports:
        module.add(h.Port(name=port))
    for name, kind, w_um, l_um, ng, nets in devices:
        for net in nets:
            if not hasattr(module, net):
                module.add(h.Signal(name=net))
        size = {key: h.Prefixed(number=Decimal(microns(value)), prefix=MICRO) for key, value in (("w", w_um), ("l", l_um))}
        signals = [getattr(module, net) for net in nets]
        if kind in RESISTORS:
            plus, minus, bulk = signals
            call = primitives[kind](IhpResParams(w=size["w"], l=size["l"], m=1))(p=plus, n=minus, b=bulk)
        else:
            drain, gate, source, bulk = signals
            call = primitives[kind](IhpMosParams(w=size["w"], l=size["l"], ng=ng, m=1))(d=drain, g=gate, s=source, b=bulk)
        module.add(call, name=name)

    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    statements = flatten(buffer.getvalue())

    expected = f".SUBCKT {cell} " + " ".join(ports)
    if not statements or statements[0] != expected or statements[-1] != ".ENDS":
        raise NetlistError(f"Hdl21 wrote no subcircuit of the form '{expected}' ... '.ENDS' for {cell}")
    body = statements[1:-1]
    if len(body) != len(devices):
        raise NetlistError(f"Hdl21 wrote {len(body)} statements for {cell}, expected {len(devices)} devices")
    lines = [statements[0]]
    for statement, (name, *_rest) in zip(body, devices):
        if statement.split()[0] != f"x{name}":
            raise NetlistError(f"Hdl21 wrote '{statement}' where device {name} was expected")
        lines.append("X" + statement[1:])
    lines.append(".ENDS")
    return lines


def flatten(text):
    # vlsirtools splits every statement over continuation lines and quotes each
    # parameter, so join and unquote its text into one line per statement here.
    statements = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"continuation line before any statement: {line}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return [" ".join(re.sub(r"='([^']*)'", r"=\1", statement).split()) for statement in statements]


# JINJA2

# A resistor has no ng, in step with the kit's rppd subcircuit
TEMPLATE = """\
.SUBCKT {{ cell }} {{ ports | join(" ") }}
{% for name, model, w, l, ng, nets in devices -%}
X{{ name }} {{ nets | join(" ") }} {{ model }} w={{ w }}u l={{ l }}u {% if ng is not none %}ng={{ ng }} {% endif %}m=1
{% endfor -%}
.ENDS
"""


def jinja2_statements(cell, ports, devices):
    import jinja2

    rows = [(name, MODELS[kind], microns(w_um), microns(l_um), ng, nets) for name, kind, w_um, l_um, ng, nets in devices]
    text = jinja2.Template(TEMPLATE, undefined=jinja2.StrictUndefined).render(cell=cell, ports=ports, devices=rows)
    return text.splitlines()


# SPICE TEXT

def spice_text(root, cell, generator, ports=None, table=None):
    """Netlist text of a cell, from the cell table or from the ports and table given."""
    ports = PORTS[cell] if ports is None else ports
    devices = sized_devices(root, cell, table)
    if generator == "hdl21":
        lines = hdl21_statements(cell, ports, devices)
    elif generator == "jinja2":
        lines = jinja2_statements(cell, ports, devices)
    else:
        raise NetlistError(f"unknown generator {generator}")
    # The text must not depend on the generator, so the header names neither
    header = ["* Generated by best_tail.netlist from the cell table, do not edit", f"* make schematics, or python -m best_tail.netlist {cell}"]
    return "\n".join(header + [""] + lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.netlist")
    parser.add_argument("cell", choices=sorted(PORTS))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--generator", choices=GENERATORS, default="hdl21")
    args = parser.parse_args(argv)

    try:
        text = spice_text(ROOT, args.cell, args.generator)
    except NetlistError as error:
        sys.exit(f"netlist: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / f"{args.cell}.spice"
    path.write_text(text)
    print(f"wrote {path} with {args.generator}")


if __name__ == "__main__":
    main()
