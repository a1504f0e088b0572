import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from best_tail.bench import read_figure
from best_tail.netlist import DEVICES, MODELS, PORTS

ROOT = Path(__file__).resolve().parent.parent
SWING_V = 0.3
# An output that should be high must stand this far above its complement
LOGIC_MARGIN_V = 0.05
SIZE_PARAMS = {"tail": "tail_{}", "load": "load_{}", "pair": "{}_upper", "lower": "{}_lower"}
# The vector sweep moves every input from one vector's level to the next over half a step and
# holds it over the other half, in this many points a vector
POINTS_PER_VECTOR = 20
# Set-up sweep of an input whose held state must be set first: the input high, falling to low, held
# while the other inputs move (0.4 to 0.5), then rising from -0.5 V to 0.5 V (0.5 to 1.5)
SETUP_SWEEP = "0, 0.5, 0.25, 0.5, 0.4, -0.5, 0.5, -0.5, 1.5, 0.5"
HOLD_SWEEP = "0, 0, 0.4, 0, 0.5, 1, 1.5, 1"


class TreeError(Exception):
    pass


@dataclass(frozen=True)
class Tree:
    cell: str
    inputs: tuple  # signal inputs, each with its complement NAME_N
    outputs: tuple  # true output, complement
    devices: tuple  # (name, kind, size, drain, gate, source, bulk), as the cell table
    vectors: tuple  # ({input: 0 or 1}, expected true output), in sweep order
    driver: tuple  # (input that a driver passes to its true output, {held input: level})
    sensitize: dict  # input: {held input: level} that lets it steer the output
    lower: tuple  # (lower input, device on when it is 1, device on when it is 0)
    upper: dict  # lower input's level: (steering signal, device on when it is 1, device on when 0), or None
    setup: dict = None  # input: {held input: level} that sets the state before its balanced sweep
    regenerative: tuple = ()  # inputs whose transfer jumps, judged on NM alone

    @property
    def ports(self):
        return PORTS.get(self.cell) or [name for pin in self.inputs for name in (pin, f"{pin}_N")] + list(self.outputs) + ["VDD", "VSS", "VRFN", "VRFP"]


def _vectors(inputs, logic, order=None):
    order = order or [dict(zip(inputs, bits)) for bits in _bits(len(inputs))]
    return tuple((state, int(logic(state))) for state in order)


def _bits(count):
    return [tuple((index >> (count - 1 - place)) & 1 for place in range(count)) for index in range(2 ** count)]


# The latch's vectors run in this order so that each hold vector keeps the state of the one before;
# the DC sweep starts every step from the last solution, as a slow input would
LATCH_ORDER = (
    ({"D": 1, "CLK": 1}, 1), ({"D": 1, "CLK": 0}, 1), ({"D": 0, "CLK": 0}, 1),
    ({"D": 0, "CLK": 1}, 0), ({"D": 0, "CLK": 0}, 0), ({"D": 1, "CLK": 0}, 0),
)

TREES = {
    "mcml_and2_x1": Tree(
        "mcml_and2_x1", ("A", "B"), ("Y", "Y_N"), tuple(DEVICES["mcml_and2_x1"]),
        _vectors(("A", "B"), lambda s: s["A"] and s["B"]),
        ("A", {"B": 1}), {"A": {"B": 1}, "B": {"A": 1}},
        ("B", "MB", "MBN"), {1: ("A", "MA", "MAN"), 0: None},
    ),
    "mcml_xor2_x1": Tree(
        "mcml_xor2_x1", ("A", "B"), ("Y", "Y_N"), tuple(DEVICES["mcml_xor2_x1"]),
        _vectors(("A", "B"), lambda s: s["A"] ^ s["B"]),
        ("A", {"B": 0}), {"A": {"B": 0}, "B": {"A": 0}},
        ("B", "MB", "MBN"), {1: ("A", "MA1", "MAN1"), 0: ("A", "MA0", "MAN0")},
    ),
    "mcml_mux2_x1": Tree(
        "mcml_mux2_x1", ("A0", "A1", "S"), ("Y", "Y_N"), tuple(DEVICES["mcml_mux2_x1"]),
        _vectors(("A0", "A1", "S"), lambda s: s["A1"] if s["S"] else s["A0"]),
        ("A0", {"A1": 0, "S": 0}), {"A0": {"A1": 0, "S": 0}, "A1": {"A0": 0, "S": 1}, "S": {"A0": 0, "A1": 1}},
        ("S", "MS", "MSN"), {1: ("A1", "M1", "M1N"), 0: ("A0", "M0", "M0N")},
    ),
    "mcml_latch_x1": Tree(
        "mcml_latch_x1", ("D", "CLK"), ("Q", "Q_N"), tuple(DEVICES["mcml_latch_x1"]),
        LATCH_ORDER,
        ("D", {"CLK": 1}), {"D": {"CLK": 1}, "CLK": {"D": 1}},
        ("CLK", "MC", "MCN"), {1: ("D", "MD", "MDN"), 0: ("Q", "MH", "MHN")},
        setup={"CLK": {"D": 0}}, regenerative=("CLK",),
    ),
}


# NETLIST

def parametric_subcircuit(tree):
    """The tree with its sizes as parameters: the unit's tail_* and load_*, and *_upper and *_lower for its pairs."""
    lines = [f"* Written by best_tail.trees from the cell table", f".SUBCKT {tree.cell} " + " ".join(tree.ports)]
    for name, kind, size, *nets in tree.devices:
        if size not in SIZE_PARAMS:
            raise TreeError(f"device {name} of {tree.cell} has size {size}, which has no parameters")
        w, l, ng = (SIZE_PARAMS[size].format(key) for key in ("w", "l", "ng"))
        lines.append(f"X{name} {' '.join(nets)} {MODELS[kind]} w={{{w}}} l={{{l}}} ng={{{ng}}} m=1")
    return "\n".join(lines + [".ENDS", ""])


# DECK

def _node(port):
    return port.lower()


def _instance(tree, name, nets, supply="vdd 0"):
    missing = [port for port in tree.ports[:-4] if port not in nets]
    if missing:
        raise TreeError(f"instance {name} leaves {', '.join(missing)} of {tree.cell} unconnected")
    return f"{name} {' '.join(nets[port] for port in tree.ports[:-4])} {supply} vrfn vrfp {tree.cell}"


def _held(levels, prefix=""):
    nets = {}
    for pin, level in levels.items():
        nets[pin], nets[f"{pin}_N"] = ("high", "low") if level else ("low", "high")
    return nets


def _outputs(tree, prefix):
    return {tree.outputs[0]: f"{prefix}_{_node(tree.outputs[0])}", tree.outputs[1]: f"{prefix}_{_node(tree.outputs[1])}"}


def _device(tree, name):
    for device in tree.devices:
        if device[0] == name:
            return device
    raise TreeError(f"{tree.cell} has no device {name}")


def _net(net):
    # Ports of the cell are deck nodes of the same name, and inner nets are reached through the instance
    return _node(net) if net.upper() == net else f"xdut.{net}"


def _state_expression(tree, pin):
    corners = []
    for index, (state, _) in enumerate(tree.vectors):
        level = 1 if state[pin] else -1
        corners += [(max(0, index - 0.25), level), (index + 0.25, level)]
    return "pwl(v(vec), " + ", ".join(f"{x:g}, {y}" for x, y in corners) + ")"


def _upper_at(tree, vector):
    state, expected = vector
    entry = tree.upper.get(state[tree.lower[0]])
    if entry is None:
        return None
    signal, on_high, on_low = entry
    level = expected if signal == tree.outputs[0] else state[signal]
    return on_low if level else on_high  # the OFF device


def raw_figures(tree):
    """Names that the deck prints, each with its _defined flag where it may have no value."""
    names = []
    for index, _ in enumerate(tree.vectors):
        names += [f"out_{_node(port)}_{index}" for port in tree.outputs]
        names += [f"in_{_node(pin)}{suffix}_{index}" for pin in tree.inputs for suffix in ("", "_n")]
        names += [f"tail_{index}", f"off_lower_{index}"]
        if _upper_at(tree, tree.vectors[index]) is not None:
            names.append(f"off_upper_{index}")
    for pin in tree.inputs:
        names += [f"vug_pos_{_node(pin)}", f"vug_neg_{_node(pin)}"]
        if pin not in tree.regenerative:
            names += [f"av_{_node(pin)}", f"acm_{_node(pin)}"]
    return names + ["vrfn_bias", "vrfp_bias"]


def deck_text(tree, command):
    count = len(tree.vectors)
    lines = [
        f"{tree.cell} DC and small-signal bench, biased by mcml_bias, each input driven by a cell of its own kind and a fan-out of four",
        "",
        f"* Written by {command}",
        "",
        "* PAIR DEVICE COPY SIZES",
        "* The sizing loop alters these with the cell's own *_upper and *_lower sizes",
        ".param w_upper=1.99u l_upper=0.26u ng_upper=2 w_lower=1.99u l_lower=0.26u ng_lower=2",
        "",
        "* IREF FIXTURE",
        "* The reference string copies the swing resistor of mcml_bias, twenty rppd segments whose size",
        "* equals [segment] of cells/mcml_bias/sizing.toml. The sizing loop alters it with the unit current.",
        ".param w_segment=0.5u l_segment=2.355u",
        "vsupply vdd 0 {vdd}",
        "vref_fix ref_top 0 {vref}",
    ]
    for segment in range(1, 21):
        top = "ref_top" if segment == 1 else f"ref{segment - 1}"
        bottom = "0" if segment == 20 else f"ref{segment}"
        lines.append(f"xref{segment} {top} {bottom} 0 rppd w={{w_segment}} l={{l_segment}}")
    lines += ["fref vdd iref vref_fix -1", "xbias iref vdd 0 vrfn vrfp mcml_bias", ""]

    lines += ["* HELD LEVELS", "vhigh high 0 {vdd}", "vlow low 0 {vdd-0.3}", ""]

    lines += ["* VECTORS", f"* vvec steps through the {count} vectors, and each input's state is +1 where it is high", "vvec vec 0 dc 0"]
    for pin in tree.inputs:
        node = _node(pin)
        lines += [
            f"bstate_{node} state_{node} 0 v={_state_expression(tree, pin)}",
            f"bin_{node} in_{node} 0 v={{vdd}}-0.15+0.15*v(state_{node})",
            f"bin_{node}_n in_{node}_n 0 v={{vdd}}-0.15-0.15*v(state_{node})",
        ]
    lines.append("")

    lines += ["* DRIVERS", f"* Each input pair of the cell under test comes from a {tree.cell} that passes {tree.driver[0]}"]
    passing, held = tree.driver
    for pin in tree.inputs:
        node = _node(pin)
        nets = {passing: f"in_{node}", f"{passing}_N": f"in_{node}_n", **_held(held)}
        nets[tree.outputs[0]], nets[tree.outputs[1]] = node, f"{node}_n"
        lines.append(_instance(tree, f"xdrive_{node}", nets))
    lines.append("")

    dut = {port: _node(port) for port in tree.ports[:-4]}
    lines += ["* CELL UNDER TEST AND FAN-OUT OF FOUR", _instance(tree, "xdut", dut, "vdd dut_vss"), "vtail dut_vss 0 0"]
    for load in range(1, 5):
        nets = {passing: _node(tree.outputs[0]), f"{passing}_N": _node(tree.outputs[1]), **_held(held), **_outputs(tree, f"load{load}")}
        lines.append(_instance(tree, f"xload{load}", nets))
    lines.append("")

    lines += [
        "* OFF BRANCH COPIES",
        "* Each pair device has a copy held at its terminal voltages, whose current is the device's",
        "* when it is the OFF one. The extracted netlist renumbers devices, so no probe could read it.",
    ]
    for name in _pair_devices(tree):
        _, _, size, drain, gate, source, _ = _device(tree, name)
        kind = "upper" if size == "pair" else "lower"
        node = name.lower()
        lines += [
            f"ecopy_{node}_d copy_{node}_top 0 {_net(drain)} 0 1",
            f"vcopy_{node} copy_{node}_top copy_{node}_d 0",
            f"ecopy_{node}_g copy_{node}_g 0 {_net(gate)} 0 1",
            f"ecopy_{node}_s copy_{node}_s 0 {_net(source)} 0 1",
            f"xcopy_{node} copy_{node}_d copy_{node}_g copy_{node}_s 0 sg13_lv_nmos w={{w_{kind}}} l={{l_{kind}}} ng={{ng_{kind}}}",
        ]
    lines.append("")

    for pin in tree.inputs:
        node = _node(pin)
        prefix = f"bal_{node}"
        nets = {pin: f"{prefix}_{node}", f"{pin}_N": f"{prefix}_{node}_n", **_outputs(tree, prefix)}
        for other in tree.sensitize[pin]:
            nets[other], nets[f"{other}_N"] = f"{prefix}_{_node(other)}", f"{prefix}_{_node(other)}_n"
        lines += [
            f"* BALANCED COPY, INPUT {pin}",
            "* The input common mode and the held inputs are set to the drivers' measured levels in the control block",
            f"vcm_{node} cm_{node} 0 dc {{vdd-0.15}}",
        ]
        if _is_set_up(tree, pin):
            lines += [
                f"* A held state has two solutions, so one sweep sets it first: {pin} passes the set-up levels, falls",
                f"* to hold them, the held inputs move to oppose them, and {pin} then rises through the measured part",
                f"vsweep_{node} sweep_{node} 0 dc 0",
                f"bid_{node} id_{node} 0 v=pwl(v(sweep_{node}), {SETUP_SWEEP})",
            ]
        else:
            lines.append(f"vid_{node} id_{node} 0 dc 0")
        lines += [f"e{prefix}_p {prefix}_{node} cm_{node} id_{node} 0 0.5", f"e{prefix}_n {prefix}_{node}_n cm_{node} id_{node} 0 -0.5"]
        for other, level in tree.sensitize[pin].items():
            other_node = _node(other)
            if _is_set_up(tree, pin):
                for suffix in ("", "_n"):
                    source = f"{node}_{other_node}{suffix}"
                    lines += [
                        f"vlevel_{source}_0 level_{source}_0 0 dc {{vdd}}",
                        f"vlevel_{source}_1 level_{source}_1 0 dc {{vdd}}",
                        f"bhold_{source} {prefix}_{other_node}{suffix} 0 v=v(level_{source}_0) + (v(level_{source}_1) - v(level_{source}_0))*pwl(v(sweep_{node}), {HOLD_SWEEP})",
                    ]
            else:
                high, low = ("{vdd}", "{vdd-0.3}") if level else ("{vdd-0.3}", "{vdd}")
                lines += [f"vhold_{node}_{other_node} {prefix}_{other_node} 0 dc {high}", f"vhold_{node}_{other_node}_n {prefix}_{other_node}_n 0 dc {low}"]
        # Gates draw no current at DC or at 1 kHz, so the copy needs no loads
        lines += [_instance(tree, f"x{prefix}", nets), ""]

    lines += [".control", "* VECTORS", f"dc vvec 0 {count - 1} {1 / POINTS_PER_VECTOR:g}"]
    printed = []
    for index, vector in enumerate(tree.vectors):
        for port in tree.outputs:
            printed.append(f"out_{_node(port)}_{index}")
            lines.append(f"let out_{_node(port)}_{index} = v({_node(port)})[{index * POINTS_PER_VECTOR}]")
        for pin in tree.inputs:
            for suffix in ("", "_n"):
                printed.append(f"in_{_node(pin)}{suffix}_{index}")
                lines.append(f"let in_{_node(pin)}{suffix}_{index} = v({_node(pin)}{suffix})[{index * POINTS_PER_VECTOR}]")
        state = vector[0]
        off_lower = tree.lower[2] if state[tree.lower[0]] else tree.lower[1]
        at = index * POINTS_PER_VECTOR
        lines += [f"let tail_{index} = i(vtail)[{at}]", f"let off_lower_{index} = i(vcopy_{off_lower.lower()})[{at}]"]
        printed += [f"tail_{index}", f"off_lower_{index}"]
        off_upper = _upper_at(tree, vector)
        if off_upper is not None:
            lines.append(f"let off_upper_{index} = i(vcopy_{off_upper.lower()})[{at}]")
            printed.append(f"off_upper_{index}")
    lines += ["let vrfn_bias = v(vrfn)[0]", "let vrfp_bias = v(vrfp)[0]"]
    printed += ["vrfn_bias", "vrfp_bias"]
    for first in range(0, len(printed), 6):
        lines.append("print " + " ".join(printed[first:first + 6]))

    lines += ["", "* DRIVER LEVELS"]
    for pin in tree.inputs:
        node = _node(pin)
        high = POINTS_PER_VECTOR * next(index for index, (state, _) in enumerate(tree.vectors) if state[pin])
        low = POINTS_PER_VECTOR * next(index for index, (state, _) in enumerate(tree.vectors) if not state[pin])
        lines.append(f"let mid_{node} = (v({node})[{high}] + v({node})[{low}] + v({node}_n)[{high}] + v({node}_n)[{low}])/4")
        lines.append(f'set mid_{node}_value = "$&mid_{node}"')
        for level, index in ((1, high), (0, low)):
            for suffix in ("", "_n"):
                lines += [f"let hold_{node}{suffix}_{level} = v({node}{suffix})[{index}]", f'set hold_{node}{suffix}_{level}_value = "$&hold_{node}{suffix}_{level}"']

    for pin in tree.inputs:
        node = _node(pin)
        prefix = f"bal_{node}"
        true_out, complement = f"{prefix}_{_node(tree.outputs[0])}", f"{prefix}_{_node(tree.outputs[1])}"
        lines += ["", f"* INPUT {pin}: UNITY-GAIN POINTS", f"alter vcm_{node} dc = $mid_{node}_value"]
        set_up = _is_set_up(tree, pin)
        for other, level in tree.sensitize[pin].items():
            other_node = _node(other)
            if set_up:
                start = tree.setup[pin][other]
                for suffix in ("", "_n"):
                    source = f"{node}_{other_node}{suffix}"
                    lines += [
                        f"alter vlevel_{source}_0 dc = $hold_{other_node}{suffix}_{start}_value",
                        f"alter vlevel_{source}_1 dc = $hold_{other_node}{suffix}_{level}_value",
                    ]
            else:
                lines += [
                    f"alter vhold_{node}_{other_node} dc = $hold_{other_node}_{level}_value",
                    f"alter vhold_{node}_{other_node}_n dc = $hold_{other_node}_n_{level}_value",
                ]
        if set_up:
            # The measured part runs from 0.5 to 1.5 of the sweep, where the input is the sweep less 1 V
            sweep, window, offset = f"dc vsweep_{node} 0 1.5 2m", " from=0.5 to=1.5", " - 1"
            lines += [sweep, f"let gain_{node} = abs(deriv(v({true_out}) - v({complement})))"]
            lines += [
                f"meas dc peak_{node} max gain_{node}{window}",
                f"meas dc first_{node} find gain_{node} at=0.5",
                f"meas dc final_{node} find gain_{node} at=1.5",
            ]
        else:
            window, offset = "", ""
            lines += [
                f"dc vid_{node} -0.5 0.5 2m",
                f"let gain_{node} = abs(deriv(v({true_out}) - v({complement})))",
                f"let peak_{node} = vecmax(gain_{node})",
                f"let first_{node} = gain_{node}[0]",
                f"let final_{node} = gain_{node}[length(gain_{node}) - 1]",
            ]
        lines += [
            "* A peak under 1 has no unity-gain point, nor has a curve still over 1 at 0.5 V",
            f"if peak_{node} > 1 and first_{node} < 1 and final_{node} < 1",
            f"  meas dc cross_neg_{node} when gain_{node}=1 rise=1{window}",
            f"  meas dc cross_pos_{node} when gain_{node}=1 fall=last{window}",
            f"  let vug_neg_{node} = cross_neg_{node}{offset}",
            f"  let vug_pos_{node} = cross_pos_{node}{offset}",
            f"  print vug_pos_{node} vug_neg_{node}",
            "else",
            f'  echo "vug_pos_{node}_defined = 0"',
            f'  echo "vug_neg_{node}_defined = 0"',
            "end",
        ]
        if pin in tree.regenerative:
            continue
        lines += [
            "",
            f"* INPUT {pin}: GAINS AT THE BALANCED POINT",
            f"alter vid_{node} dc = 0",
            f"alter vid_{node} acmag = 1",
            "ac lin 1 1k 1k",
            f"let av_{node} = mag(v({true_out}) - v({complement}))",
            f"print av_{node}",
            f"alter vid_{node} acmag = 0",
            f"alter vcm_{node} acmag = 1",
            "ac lin 1 1k 1k",
            f"let acm_{node} = mag(v({true_out}))",
            f"print acm_{node}",
            f"alter vcm_{node} acmag = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _is_set_up(tree, pin):
    return bool(tree.setup) and pin in tree.setup


def _pair_devices(tree):
    names = [tree.lower[1], tree.lower[2]]
    for entry in tree.upper.values():
        if entry is not None:
            names += [entry[1], entry[2]]
    return names


# FIGURES

def _value(raw, name, where):
    if name not in raw:
        raise TreeError(f"{where}: {name} is missing")
    value = raw[name]
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TreeError(f"{where}: {name} = {value!r} is not a number")
    return float(value)


def derive(tree, raw, where="figures"):
    """The DC rows' figures of a tree from what its deck prints, with the vector that bounds each."""
    true_out, complement = (_node(port) for port in tree.outputs)
    figures, logic_errors = {}, []
    high = {true_out: [], complement: []}
    low = {true_out: [], complement: []}
    for index, (state, expected) in enumerate(tree.vectors):
        values = {port: _value(raw, f"out_{port}_{index}", where) for port in (true_out, complement)}
        difference = values[true_out] - values[complement]
        if (difference if expected else -difference) < LOGIC_MARGIN_V:
            logic_errors.append(index)
        on, off = (true_out, complement) if expected else (complement, true_out)
        high[on].append(values[on])
        low[off].append(values[off])
    figures["logic_errors"] = len(logic_errors)
    for port, name in ((true_out, "swing_y"), (complement, "swing_y_n")):
        figures[name] = min(high[port]) - max(low[port])
        figures[f"{name}_max"] = max(high[port]) - min(low[port])

    gains, margins, rejections = {}, {}, {}
    for pin in tree.inputs:
        node = _node(pin)
        high_levels = [_value(raw, f"in_{node}_{i}", where) - _value(raw, f"in_{node}_n_{i}", where) for i, (s, _) in enumerate(tree.vectors) if s[pin]]
        low_levels = [_value(raw, f"in_{node}_n_{i}", where) - _value(raw, f"in_{node}_{i}", where) for i, (s, _) in enumerate(tree.vectors) if not s[pin]]
        swing = min(high_levels + low_levels)
        figures[f"driver_swing_{node}"] = swing
        positive, negative = (_value(raw, f"vug_{side}_{node}", where) for side in ("pos", "neg"))
        margins[node] = None if positive is None or negative is None else swing - max(abs(positive), abs(negative))
        figures[f"nm_{node}"] = margins[node]
        if pin in tree.regenerative:
            continue
        gains[node] = _value(raw, f"av_{node}", where)
        common = _value(raw, f"acm_{node}", where)
        if common is None or common <= 0 or gains[node] is None:
            raise TreeError(f"{where}: input {pin} has no common-mode gain to divide by")
        rejections[node] = gains[node] / common
        figures[f"av_{node}"], figures[f"cmrr_{node}"] = gains[node], rejections[node]
    figures["av"] = min(gains.values())
    figures["nm"] = None if None in margins.values() else min(margins.values())
    figures["cmrr"] = min(rejections.values())

    level_one, level_two = [], []
    for index, vector in enumerate(tree.vectors):
        tail = _value(raw, f"tail_{index}", where)
        off_lower = _value(raw, f"off_lower_{index}", where)
        if tail is None or off_lower is None or tail <= 0:
            raise TreeError(f"{where}: vector {index} has no tail current")
        level_one.append((1 - off_lower / tail, index, tail, off_lower))
        if _upper_at(tree, vector) is not None:
            upper_tail = tail - off_lower
            off_upper = _value(raw, f"off_upper_{index}", where)
            level_two.append((1 - off_upper / upper_tail, index, upper_tail, off_upper))
    ratio, index, tail, off = min(level_one)
    figures.update(i_tail_1=tail, i_off_1=off, i_on_1=tail - off, vsr_1_vector=index)
    if level_two:
        ratio, index, tail, off = min(level_two)
        figures.update(i_tail_2=tail, i_off_2=off, i_on_2=tail - off, vsr_2_vector=index)
    figures["vrfn_bias"] = _value(raw, "vrfn_bias", where)
    figures["vrfp_bias"] = _value(raw, "vrfp_bias", where)
    # A figure with no value carries its flag, as a deck prints it
    figures.update({f"{name}_defined": 0 for name, value in list(figures.items()) if value is None})
    return figures


def read_raw(path, tree):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TreeError(f"cannot read {path}: {error.strerror}") from None
    names = raw_figures(tree)
    raw = {}
    for number, line in enumerate(text.splitlines(), 1):
        try:
            figure = read_figure(line, names)
        except ValueError as error:
            raise TreeError(f"{path}:{number}: garbled line '{line.strip()}', {error}") from None
        if figure:
            name, value = figure
            if name in raw:
                raise TreeError(f"{path}:{number}: {name} is printed twice")
            raw[name] = value
    for name in names:
        flag = raw.pop(f"{name}_defined", None)
        if flag == 0:
            if name in raw:
                raise TreeError(f"{path}: {name} is printed although {name}_defined = 0")
            raw[name] = None
    return raw


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m best_tail.trees")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the DC bench of a two-level cell")
    deck.add_argument("cell", choices=sorted(TREES))
    deck.add_argument("--out", type=Path, required=True)
    derived = commands.add_parser("derive", help="print the DC rows' figures of one run of a tree's DC bench")
    derived.add_argument("cell", choices=sorted(TREES))
    derived.add_argument("log", nargs="?", help="ngspice output of one point; under signoff, $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    tree = TREES[args.cell]

    if args.command == "deck":
        command = f"python -m best_tail.trees deck {args.cell} --out {args.out}"
        args.out.write_text(deck_text(tree, command))
        print(f"wrote {args.out}")
        return 0

    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("trees: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = Path(folder) / "run.log"
    try:
        figures = derive(tree, read_raw(log, tree), str(log))
    except TreeError as error:
        print(f"trees: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not name.endswith("_defined"):
            print(f"{name}_defined = 0" if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
